# ============================================================================
# op.py   operating point of the op amp in a unity follower
# ============================================================================

import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from . import instance, kit, spice

QUANTITIES = ("ids", "gm", "gmb", "gds", "vgs", "vds", "vsb", "vth", "vdss")
TRIM_BITS  = ("T2", "T1", "T0")
NAME       = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# The operating point's printed figures: a mark that names the code, then every
# saved vector as "@n.xdut...x<instance>.n<model>[<quantity>] = value".
MARK          = "figures at code"
SAVED_A_LINE  = 20
PRINTED       = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")
DEVICE_FIGURE = re.compile(r"\.x([a-z0-9_]+)\.n[a-z0-9_]+\[([a-z0-9_]+)\]$")


def number(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return repr(value)


def vector(name, model, quantity, part=""):
    """The ngspice vector of a quantity of a MOS instance of the follower's op amp,
    inside the instance of its part where the op amp has parts."""
    inside = f"x{part.lower()}." if part else ""
    return f"@n.xdut.{inside}x{name.lower()}.n{model}[{quantity}]"


def figure(name, quantity):
    return f"{name.lower()}.{quantity}"


def cell_nets(netlist_path, cell):
    """The nets inside the cell, without its ports."""
    lines = Path(netlist_path).read_text().splitlines()
    inside, nets, ports = False, set(), None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "Xx":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(terminals)
    if ports is None:
        raise spice.SpiceError(f"{netlist_path} holds no subcircuit {cell}")
    return sorted(nets - set(ports))


def sources(vdd, vcm, code, ramp=None):
    """Supplies, input and trim bits; with ramp, each rises from 0 over that time."""
    def level(value, what):
        value = number(value, what)
        return f"pwl(0 0 {ramp} {value})" if ramp else value

    lines = [f"vdd  VDD 0 {level(vdd, 'vdd')}",
             "vss  VSS 0 0",
             f"vinp INP 0 {level(vcm, 'common mode')}"]
    for position, bit in enumerate(TRIM_BITS):
        high = code >> (len(TRIM_BITS) - 1 - position) & 1
        lines.append(f"v{bit.lower()}  {bit:<3} 0 {level(vdd, bit) if high else '0.0'}")
    return lines


def header(netlist_path, vcm, code, process, res, cap, temp, cell, what, preamble=None):
    """Title, models, netlist and temperature. A preamble, such as the header file of
    a sign-off bench, stands for the models and the temperature."""
    netlist = Path(netlist_path).resolve()
    if not netlist.is_file():
        raise spice.SpiceError(f"missing netlist {netlist}")
    lines = [f"* {cell} {what}, unity follower at {vcm:g} V, trim code {code}, {process} {temp} C"]
    if preamble is None:
        lines += kit.model_lines(process, res, cap)
        lines += [f'.include "{netlist}"', f".temp {number(temp, 'temperature')}", ""]
    else:
        lines += [*preamble, f'.include "{netlist}"', ""]
    return lines


def settings(sizing, vcm, code, temp):
    vdd = float(sizing["vdd"])
    vcm = vdd / 2 if vcm is None else float(vcm)
    temp = sizing["temp"] if temp is None else temp
    if not 0 <= vcm <= vdd:
        raise ValueError(f"common mode {vcm} V lies outside the supply 0 to {vdd} V")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 7")
    return vdd, vcm, temp


# The supply ramps over RAMP and the run ends at END, in STEPS fixed steps. At
# -40 C the ramp can stall on DN1 (time step too small) at one step and pass at
# a finer or a coarser one, so a stalled power-up is run again at those.
RAMP, END, STEPS = 10e-6, 50e-6, 2500
RETRY_STEPS = (2 * STEPS, STEPS // 2)


def power_up_deck(sizing, netlist_path, vcm=None, code=4, process="tt", res="typ", cap="typ",
                  temp=None, cell="r2r_opamp", steps=STEPS, preamble=None):
    """The follower powered up from zero, printing every net at the end of the run."""
    vdd, vcm, temp = settings(sizing, vcm, code, temp)
    lines = header(netlist_path, vcm, code, process, res, cap, temp, cell, "power-up", preamble)

    # Gear integration, because the trapezoidal rule stalls on the ramp at some sizes.
    lines += [".option method=gear reltol=1e-4", ""]
    lines += sources(vdd, vcm, code, ramp=f"{RAMP:g}")
    lines += [f"xdut VDD VSS INP OUT OUT T0 T1 T2 {cell}", "", ".control",
              f"tran {END / steps:g} {END:g} uic"]
    for net in cell_nets(netlist_path, cell) + ["OUT"]:
        if not NAME.match(net):
            raise ValueError(f"net {net!r} cannot name an ngspice vector")
        lines.append(f"meas tran net.{net.lower()} find v({probe(net)}) at={END:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def nodeset_line(nodeset):
    """A .nodeset of the follower's nets, from a power-up run."""
    return ".nodeset " + " ".join(f"v({probe(net.upper()).lower()})={number(value, net)}"
                                  for net, value in sorted(nodeset.items()))


def probe(net):
    return net if net == "OUT" else f"xdut.{net}"


TRIES = ("power_up", "power_up_finer", "power_up_coarser")


def power_up(sizing, netlist_path, folder, cell="r2r_opamp", cache=None, **deck_args):
    """Node voltages of the follower after a supply ramp, which seed the .op, so that
    it finds the state that the circuit powers up into. With cache, a folder, a
    power-up of the same deck and netlist content is read back from there."""
    if cache is None:
        return ramp(sizing, netlist_path, folder, cell, **deck_args)[1]

    text = power_up_deck(sizing, netlist_path, cell=cell, **deck_args)
    nets = [net.removeprefix("net.") for net in measured_nets(text)]
    stored = Path(cache) / f"{cache_key(text, netlist_path, folder)}.json"
    nodeset = cached(stored, nets)
    if nodeset is not None:
        return nodeset
    name, nodeset = ramp(sizing, netlist_path, folder, cell, **deck_args)
    store(stored, name, nodeset)
    return nodeset


def ramp(sizing, netlist_path, folder, cell, **deck_args):
    """The try that powered up, and the node voltages it found."""
    errors = []
    for steps, name in zip((STEPS, *RETRY_STEPS), TRIES):
        text = power_up_deck(sizing, netlist_path, cell=cell, steps=steps, **deck_args)
        nets = measured_nets(text)
        try:
            result = spice.run(text, folder, name=name)
        except spice.SpiceError as error:
            errors.append(f"{steps} steps: {error}")
            continue
        found = spice.figures(result.text(), nets, result.log)
        return name, {net.removeprefix("net."): value for net, value in found.items()}
    raise spice.SpiceError("the power-up failed at every step tried (" + "; ".join(errors) + ")")


def measured_nets(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith("meas tran net.")]


# ----------------------------------------------------------------------------
# Power-up cache
# ----------------------------------------------------------------------------

# Bump CACHE_FORMAT whenever the stored file or the key changes, so that older
# files are no longer found.
CACHE_FORMAT = "clinch power-up 1"
INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)
LIBRARY = re.compile(r"""^\s*\.lib\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s+\S""", re.IGNORECASE)


def content_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def in_kit(path):
    value = os.environ.get("PDK_ROOT")
    return bool(value) and Path(value).resolve() in path.parents


def included(text, base):
    """The file named by each .include and .lib line of a deck, resolved against the
    folder of the deck, or None where no such file is found."""
    for line in text.splitlines():
        match = INCLUDE.match(line) or LIBRARY.match(line)
        if match is None:
            continue
        name = next(group for group in match.groups() if group)
        path = (Path(base) / name).resolve()
        yield name, path if path.is_file() else None


def cache_key(text, netlist_path, folder):
    """SHA-256 of the deck with the netlist named by the digest of its content, and
    of every included file outside the kit by its content."""
    netlist = Path(netlist_path).resolve()
    text = text.replace(f'.include "{netlist}"', f'.include "sha256:{content_digest(netlist)}"')
    parts = [CACHE_FORMAT, text]

    # Kit files are read-only and named by their path alone. A name that is found
    # nowhere, such as a kit library reached through the sourcepath, is in the text.
    pending, seen = [(text, Path(folder)), (netlist.read_text(errors="replace"), netlist.parent)], {netlist}
    while pending:
        body, base = pending.pop(0)
        for name, path in included(body, base):
            if path is None or path in seen:
                continue
            seen.add(path)
            if in_kit(path):
                parts.append(f"kit {path}")
                continue
            parts.append(f"file {name} {content_digest(path)}")
            pending.append((path.read_text(errors="replace"), path.parent))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def cached(stored, nets):
    """The nodeset of a cache file, or None where the file is missing, unreadable,
    garbled or of other nets."""
    try:
        entry = json.loads(stored.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(entry, dict) or entry.get("format") != CACHE_FORMAT or entry.get("try") not in TRIES:
        return None
    nodeset = entry.get("nodeset")
    if not isinstance(nodeset, dict) or sorted(nodeset) != sorted(nets):
        return None
    if not all(type(value) in (int, float) and math.isfinite(value) for value in nodeset.values()):
        return None
    return {net: float(value) for net, value in nodeset.items()}


def store(stored, name, nodeset):
    """Writes a cache file whole. Up to eight runs of the flow share a cache, so the
    file is written under a name of its own and then renamed over the old one, and
    a reader never sees half a file."""
    stored.parent.mkdir(parents=True, exist_ok=True)
    entry = {"format": CACHE_FORMAT, "try": name, "nodeset": nodeset}
    handle, temporary = tempfile.mkstemp(prefix=f".{stored.stem}.", suffix=".tmp", dir=stored.parent)
    try:
        with os.fdopen(handle, "w") as file:
            json.dump(entry, file, indent=1, sort_keys=True)
        os.replace(temporary, stored)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def deck(sizing, netlist_path, vcm=None, code=4, process="tt", res="typ", cap="typ", temp=None,
         cell="r2r_opamp", nodeset=None, quantities=QUANTITIES, codes=None, preamble=None):
    """The operating point at the trim code, or at each of codes, each printed after
    a line that names its code (see read). The codes are reached in steps of one
    from the code, each .op starting from the solution of the one before."""
    vdd, vcm, temp = settings(sizing, vcm, code, temp)
    if not sizing["devices"]:
        raise ValueError("the sizing holds no devices")
    chain = codes_chain(code, codes)
    lines = header(netlist_path, vcm, code, process, res, cap, temp, cell, "operating point", preamble)
    lines += sources(vdd, vcm, code)

    # INN and OUT share a net, which closes the follower.
    lines.append(f"xdut VDD VSS INP OUT OUT T0 T1 T2 {cell}")
    if nodeset:
        lines.append(nodeset_line(nodeset))
    lines += ["", ".control"]

    parts = instance.parts(sizing, cell)
    vectors = []
    for name, device in instance.instances(sizing).items():
        if not NAME.match(name):
            raise ValueError(f"device name {name!r} cannot name an ngspice vector")
        if parts and device["device"] not in parts:
            raise ValueError(f"device {device['device']} lies in no part of {cell}")
        vectors += [vector(name, device["model"], quantity, parts.get(device["device"], "")) for quantity in quantities]

    # The device figures are saved and printed whole after each .op, because a let
    # and a print for each figure took several times as long as the .op itself. A
    # reset forgets the saved list, so the list follows each reset again.
    saves = [f"save {' '.join(vectors[start:start + SAVED_A_LINE])}" for start in range(0, len(vectors), SAVED_A_LINE)]
    lines += saves
    for step, (at, printed) in enumerate(chain):
        if step and at == code:
            lines += ["reset", *saves]
        else:
            lines += [f"alter v{bit.lower()} = {vdd if at >> (len(TRIM_BITS) - 1 - place) & 1 else 0.0!r}"
                      for place, bit in enumerate(TRIM_BITS)] if step else []
        lines.append("op")
        if printed:
            lines += [f"echo {MARK} {at}", "print all"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def codes_chain(code, codes):
    """(code, printed) for each .op: the code, then upwards to the greatest of codes,
    and downwards to the least, after a reset to the code where it went up first."""
    if codes is None:
        return [(code, True)]
    wanted = sorted(set(codes))
    if not wanted or not all(isinstance(c, int) and not isinstance(c, bool) and 0 <= c <= 7 for c in wanted):
        raise ValueError(f"codes {codes!r} are not trim codes from 0 to 7")
    up = [(at, at in wanted) for at in range(code, max(wanted + [code]) + 1)]
    down = [(at, at in wanted) for at in range(code - 1, min(wanted + [code]) - 1, -1)]
    return up + ([(code, False)] if down and len(up) > 1 else []) + down


def printed_blocks(text, where):
    """The lines printed after each code's mark, by code."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith(MARK):
            words = line.split()
            try:
                at = int(words[-1])
            except ValueError:
                raise spice.SpiceError(f"unparsed line '{line.strip()}' in {where}") from None
            if at in found:
                raise spice.SpiceError(f"the figures at code {at} are printed twice in {where}")
            current = found[at] = []
        elif current is not None:
            current.append(line)
    return found


def read(text, sizing, where="output", quantities=QUANTITIES, code=None, signed=False):
    """Figures of every instance, and of every split device as a whole, at the code or,
    where code is None, at the one code printed; magnitudes unless signed."""
    blocks = printed_blocks(text, where)
    if code is None:
        if len(blocks) != 1:
            raise spice.SpiceError(f"{where} prints the figures at {len(blocks)} codes, not one")
        [lines] = blocks.values()
    elif code not in blocks:
        raise spice.SpiceError(f"{where} prints no figures at code {code}")
    else:
        lines = blocks[code]

    values = {}
    for line in lines:
        if not line.lstrip().startswith("@"):
            continue
        match = PRINTED.match(line)
        found = match and DEVICE_FIGURE.search(match[1].lower())
        if not found:
            raise spice.SpiceError(f"unparsed line '{line.strip()}' in {where}")
        name = figure(found[1], found[2])
        try:
            value = float(match[2])
        except ValueError:
            raise spice.SpiceError(f"{name} is not a number: '{line.strip()}' in {where}") from None
        if not math.isfinite(value):
            raise spice.SpiceError(f"{name} is {match[2]} in {where}")
        values[name] = value if signed else abs(value)

    mos = instance.instances(sizing)
    missing = [figure(name, quantity) for name in mos for quantity in quantities if figure(name, quantity) not in values]
    if missing:
        raise spice.SpiceError(f"missing {', '.join(missing)} in {where}")
    figures = {name: {quantity: values[figure(name, quantity)] for quantity in quantities} for name in mos}
    for name, device in sizing["devices"].items():
        if device.get("split"):
            source_half, drain_half = device["split"]["halves"]
            figures[name] = series(figures[source_half], figures[drain_half])
    return figures


def series(upper, lower):
    """Figures of two series devices on one gate, seen as one device. upper is the
    source-side half, whose drain is the source of lower. The small-signal figures
    come from the nodal equation of the node between them."""
    whole = {}
    for quantity in ("ids", "vgs", "vsb", "vth"):
        if quantity in lower:
            whole[quantity] = lower[quantity] if quantity == "ids" else upper[quantity]
    if "vds" in lower:
        whole["vds"] = upper["vds"] + lower["vds"]
    if all(quantity in lower for quantity in ("gm", "gmb", "gds")):
        gm_a, gmb_a, gds_a = abs(upper["gm"]), abs(upper["gmb"]), abs(upper["gds"])
        gm_b, gmb_b, gds_b = abs(lower["gm"]), abs(lower["gmb"]), abs(lower["gds"])
        node = gds_a + gm_b + gmb_b + gds_b
        whole["gm"] = math.copysign(gm_a + gds_a * (gm_b - gm_a) / node, lower["gm"])
        whole["gmb"] = math.copysign(gmb_a + gds_a * (gmb_b - gmb_a) / node, lower["gmb"])
        whole["gds"] = math.copysign(gds_a * gds_b / node, lower["gds"])
    return whole


def run_codes(sizing, netlist_path, folder, codes, quantities=QUANTITIES, signed=False, cache=None, strict=True,
              **deck_args):
    """Device figures at each of codes, by code. The codes are reached in steps from
    code 4 in one run after a power-up at code 4. Where a step fails, each code is
    solved from a power-up of its own, and a code that fails there as well raises
    its SpiceError, or with strict False stands as that error."""
    folder = Path(folder)
    try:
        nodeset = power_up(sizing, netlist_path, folder / "power_up", code=4, cache=cache, **deck_args)
        text = deck(sizing, netlist_path, code=4, codes=codes, nodeset=nodeset, quantities=quantities, **deck_args)
        result = spice.run(text, folder, name="op")
        return {at: read(result.text(), sizing, result.log, quantities, code=at, signed=signed) for at in codes}
    except spice.SpiceError:
        pass
    found = {}
    for at in codes:
        try:
            found[at] = run(sizing, netlist_path, folder / f"code{at}", quantities=quantities, signed=signed,
                            cache=cache, code=at, **deck_args)
        except spice.SpiceError as error:
            if strict:
                raise
            found[at] = error
    return found


def run(sizing, netlist_path, folder, seed=True, quantities=QUANTITIES, signed=False, cache=None, **deck_args):
    """Device figures of the .op, as magnitudes unless signed; with seed, the .op starts
    from a power-up run, which is read from cache where it holds one."""
    folder = Path(folder)
    nodeset = power_up(sizing, netlist_path, folder, cache=cache, **deck_args) if seed else None
    result = spice.run(deck(sizing, netlist_path, nodeset=nodeset, quantities=quantities, **deck_args), folder,
                       name="op")
    return read(result.text(), sizing, result.log, quantities, signed=signed)
