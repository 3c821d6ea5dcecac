# ============================================================================
# wiring.py   wiring capacitance and resistance of each net of an extracted netlist
# ============================================================================
"""Sums the extracted capacitance on each net of a flat netlist that signoff wrote.

With resistance extracted, a net lies in pieces: the piece that bears the net's
name and pieces named NET__SUFFIX, joined by resistors. Every capacitor that
touches a piece counts for its net; a capacitor between two nets counts for both,
and one between two pieces of a net once. A resistor must join pieces of one net.
Devices, and the drawn capacitors (cap_cmim), which are subcircuits, are no wiring.
"""

import json
from pathlib import Path

from . import spice

GROUND = {"0", "gnd"}


class WiringError(ValueError):
    pass


def value_of(text, where):
    """A SPICE number with an optional scale suffix: 1.5f, 20.3, 4e-15."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise WiringError(f"{where}: {text!r} is no number") from None


def net_of(node):
    return node.split("__", 1)[0].lower()


def read(path, cell):
    """({net: {"c_f": farads, "pieces": count}}, total farads) of the subcircuit cell,
    where the total counts each capacitor once."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist {path} does not exist")
    nets, inside, found, ended, total = {}, False, False, False, 0.0
    lines = path.read_text().splitlines()

    def entry(net):
        return nets.setdefault(net, {"c_f": 0.0, "pieces": set()})

    # continuation lines join their card
    cards = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))

    for number, line in cards:
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise WiringError(f"{where}: a .subckt line without a name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            if inside:
                for port in words[2:]:
                    entry(net_of(port))["pieces"].add(port.lower())
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        kind = head[0]
        if kind in "cr":
            if len(words) < 4:
                raise WiringError(f"{where}: {words[0]} needs two nodes and a value")
            first, second = words[1].lower(), words[2].lower()
            value = value_of(words[3], where)
            if value < 0:
                raise WiringError(f"{where}: {words[0]} has a negative value {words[3]}")
            for node in (first, second):
                if node not in GROUND:
                    entry(net_of(node))["pieces"].add(node)
            touched = {net_of(node) for node in (first, second) if node not in GROUND}
            if kind == "c":
                total += value
                for net in touched:
                    entry(net)["c_f"] += value
            elif len(touched) != 1 or first == second:
                raise WiringError(f"{where}: {words[0]} joins {first} and {second}, which are not one net")
        elif kind == "x":
            for node in words[1:]:
                if "=" in node:
                    break
                if node.lower() not in GROUND:
                    entry(net_of(node))["pieces"].add(node.lower())
    if not found:
        raise WiringError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise WiringError(f"{path}: subcircuit {cell} has no .ends")
    return {net: {"c_f": values["c_f"], "pieces": len(values["pieces"])}
            for net, values in nets.items()}, total


def pairs_table(nets, pairs):
    """Rows of matched pairs: (first, second, C first, C second, difference in % of the mean)."""
    rows = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net.lower() not in nets]
        if missing:
            raise WiringError(f"nets {', '.join(missing)} are not in the extracted netlist")
        a, b = nets[first.lower()]["c_f"], nets[second.lower()]["c_f"]
        mean = (a + b) / 2
        rows.append((first, second, a, b, 0.0 if mean == 0 else 100 * (a - b) / mean))
    return rows


def main(args):
    nets, total = read(args.netlist, args.cell)
    chosen = [net.lower() for net in args.nets]
    missing = [net for net in chosen if net not in nets]
    if missing:
        raise WiringError(f"nets {', '.join(missing)} are not in the extracted netlist {args.netlist}")
    pairs = [tuple(pair.split(":")) for pair in args.pairs]
    if any(len(pair) != 2 for pair in pairs):
        raise WiringError("a pair is written FIRST:SECOND")
    rows = pairs_table(nets, pairs)

    lines = [f"wiring of {args.cell} in {args.netlist}", f"{'net':<8}{'C (fF)':>10}{'pieces':>8}"]
    for net in chosen:
        values = nets[net]
        lines.append(f"{net.upper():<8}{values['c_f'] * 1e15:>10.2f}{values['pieces']:>8}")
    lines.append(f"all wiring of the cell, each capacitor once: {total * 1e15:.1f} fF")
    lines.append("pairs (difference in % of their mean)")
    for first, second, a, b, difference in rows:
        lines.append(f"{first}/{second}: {a * 1e15:.2f} and {b * 1e15:.2f} fF, {difference:+.1f} %")
    print("\n".join(lines))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    record = {"netlist": str(args.netlist), "cell": args.cell, "total_ff": round(total * 1e15, 3),
              "nets": {net.upper(): {"c_ff": round(nets[net]["c_f"] * 1e15, 3), "pieces": nets[net]["pieces"]}
                       for net in chosen},
              "pairs": [{"nets": [first, second], "c_ff": [round(a * 1e15, 3), round(b * 1e15, 3)],
                         "difference_pct": round(difference, 2)} for first, second, a, b, difference in rows]}
    (out / "wiring.json").write_text(json.dumps(record, indent=2) + "\n")
    return 0


# ----------------------------------------------------------------------------
# Lumped netlist
# ----------------------------------------------------------------------------
# The schematic's devices, flattened, with the extracted capacitance summed
# between each pair of nets. It drops the wire resistance of the extracted
# netlist and the split of every device into its fingers, which make a run of
# a bench ten times longer there.

def couplings(path, cell):
    """({(net, net): farads}, nets that meet a device) of the subcircuit. The nets of
    each pair are in sorted order, and a capacitor between pieces of one net is left
    out."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist {path} does not exist")
    pairs, devices, inside, found = {}, set(), False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise WiringError(f"{path}:{number}: {words[0]} needs two nodes and a value")
            first, second = sorted(net_of(node) for node in words[1:3])
            value = value_of(words[3], f"{path}:{number}")
            if first != second:
                pairs[first, second] = pairs.get((first, second), 0.0) + value
        elif inside and head.startswith("x"):
            devices.update(net_of(word) for word in words[1:] if "=" not in word)
    if not found:
        raise WiringError(f"{path} holds no subcircuit {cell}")
    return pairs, devices


def flattened(schematic, cell):
    """Element lines of cell with every part instance expanded, in the top cell's nets."""
    if not Path(schematic).is_file():
        raise WiringError(f"schematic {schematic} does not exist")
    cells = spice.subcircuits(schematic)
    if cell not in cells:
        raise WiringError(f"schematic {schematic} holds no subcircuit {cell}")
    ports, elements = cells[cell]["ports"], cells[cell]["lines"]
    lines = []
    for words in elements:
        name = words[-1]
        if words[0][0].lower() == "x" and name in cells:
            inner_ports, inner = cells[name]["ports"], cells[name]["lines"]
            nets = words[1:-1]
            if len(nets) != len(inner_ports):
                raise WiringError(f"{words[0]} gives {len(nets)} nets to {name}, which has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, nets))
            for element in inner:
                nodes = [word for word in element[1:] if "=" not in word][:-1]
                rest = element[1 + len(nodes):]
                unknown = [node for node in nodes if node not in mapping]
                if unknown:
                    raise WiringError(f"{element[0]} of {name} meets {', '.join(unknown)}, which is no port of {name}")
                lines.append(" ".join([element[0], *(mapping[node] for node in nodes), *rest]))
        else:
            lines.append(" ".join(words))
    return ports, lines


def lumped_netlist(extracted, schematic, cell, command, name=None):
    """The flat netlist of the schematic's devices with the extracted coupling
    capacitors, the capacitance left out to metal that meets no device, and the
    capacitance kept."""
    ports, lines = flattened(schematic, cell)
    pairs, devices = couplings(extracted, cell)
    names = {port.lower(): port for port in ports}
    for line in lines:
        for word in line.split()[1:]:
            if "=" not in word:
                names.setdefault(word.lower(), word)
    unknown = {net for pair in pairs for net in pair} - set(names)
    wired = sorted(unknown & devices)
    if wired:
        raise WiringError(f"the extracted nets {', '.join(wired)} meet devices but are no nets of the schematic "
                          f"of {cell}")
    floating = sum(value for pair, value in pairs.items() if set(pair) & unknown)
    pairs = {pair: value for pair, value in pairs.items() if not set(pair) & unknown}
    text = ["* " + "=" * 76,
            f"* {name or cell + '.spice'}   schematic devices with the extracted capacitance, generated",
            "* " + "=" * 76,
            f"* Written by '{command}' from {extracted} and {schematic}.",
            "",
            f".subckt {cell} {' '.join(ports)}"]
    text += lines
    for index, ((first, second), value) in enumerate(sorted(pairs.items())):
        text.append(f"Cw{index} {names[first]} {names[second]} {value * 1e15:.4f}f")
    text += [".ends", ""]
    return "\n".join(text), floating, sum(pairs.values())


def lumped_main(args):
    command = f"clinch lumped {args.extracted} {args.schematic} --cell {args.cell} --out {args.out}"
    out = Path(args.out)
    text, floating, total = lumped_netlist(args.extracted, args.schematic, args.cell, command, out.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: {args.cell} with {total * 1e15:.1f} fF of extracted capacitance between its nets, "
          f"{floating * 1e15:.1f} fF to metal that meets no device left out")
    return 0
