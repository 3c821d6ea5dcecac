# ============================================================================
# op.py   operating point of the op amp in a unity follower
# ============================================================================

import math
import re
from pathlib import Path

from . import instance, kit, spice

QUANTITIES = ("ids", "gm", "gmb", "gds", "vgs", "vds", "vsb", "vth", "vdss")
TRIM_BITS  = ("T2", "T1", "T0")
NAME       = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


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


def power_up(sizing, netlist_path, folder, cell="r2r_opamp", **deck_args):
    """Node voltages of the follower after a supply ramp, which seed the .op, so that
    it finds the state that the circuit powers up into."""
    errors = []
    for steps, name in zip((STEPS, *RETRY_STEPS), ("power_up", "power_up_finer", "power_up_coarser")):
        text = power_up_deck(sizing, netlist_path, cell=cell, steps=steps, **deck_args)
        nets = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran net.")]
        try:
            result = spice.run(text, folder, name=name)
        except spice.SpiceError as error:
            errors.append(f"{steps} steps: {error}")
            continue
        found = spice.figures(result.text(), nets, result.log)
        return {net.removeprefix("net."): value for net, value in found.items()}
    raise spice.SpiceError("the power-up failed at every step tried (" + "; ".join(errors) + ")")


def deck(sizing, netlist_path, vcm=None, code=4, process="tt", res="typ", cap="typ", temp=None,
         cell="r2r_opamp", nodeset=None, quantities=QUANTITIES, signed=False, codes=None, preamble=None):
    """The operating point at the trim code, or at each of codes, whose figures are
    printed under the prefix c<code>. (see read). The codes are reached in steps of
    one from the code, each .op starting from the solution of the one before."""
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
    prints = []
    for name, device in instance.instances(sizing).items():
        if not NAME.match(name):
            raise ValueError(f"device name {name!r} cannot name an ngspice vector")
        if parts and device["device"] not in parts:
            raise ValueError(f"device {device['device']} lies in no part of {cell}")
        for quantity in quantities:
            prints.append((figure(name, quantity),
                           vector(name, device["model"], quantity, parts.get(device["device"], ""))))

    for step, (at, printed) in enumerate(chain):
        if step and at == code:
            lines.append("reset")
        else:
            lines += [f"alter v{bit.lower()} = {vdd if at >> (len(TRIM_BITS) - 1 - place) & 1 else 0.0!r}"
                      for place, bit in enumerate(TRIM_BITS)] if step else []
        lines.append("op")
        if not printed:
            continue
        prefix = "" if codes is None else f"c{at}."
        for name, value in prints:
            lines.append(f"let {prefix}{name} = {value if signed else f'abs({value})'}")
            lines.append(f"print {prefix}{name}")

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


def read(text, sizing, where="output", quantities=QUANTITIES, prefix=""):
    """Figures of every instance, and of every split device as a whole."""
    mos = instance.instances(sizing)
    names = [prefix + figure(name, quantity) for name in mos for quantity in quantities]
    found = spice.figures(text, names, where)
    figures = {name: {quantity: found[prefix + figure(name, quantity)] for quantity in quantities} for name in mos}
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


def run(sizing, netlist_path, folder, seed=True, quantities=QUANTITIES, signed=False, **deck_args):
    """Device figures of the .op, as magnitudes unless signed; with seed, the .op starts
    from a power-up run."""
    folder = Path(folder)
    nodeset = power_up(sizing, netlist_path, folder, **deck_args) if seed else None
    result = spice.run(deck(sizing, netlist_path, nodeset=nodeset, quantities=quantities, signed=signed,
                            **deck_args), folder, name="op")
    return read(result.text(), sizing, result.log, quantities)
