# ============================================================================
# network.py   netlist of the switched-capacitor biquad
# ============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

from . import biquad, kit, size, switches

CELL = "sc_biquad"
TRIM_CELL = "sc_trim_array"
PORTS = ("VDD", "VSS", "VCM", "VIN", "VOUT", "PH1", "PH1B", "PH2", "PH2B", "D0", "D1", "D2", "D3")

# Nodes of the network description as the netlist names them
NODES = {"V2": "VOUT"}

# Nodes of the op amps' inputs and outputs in the netlist
AMPLIFIERS = (("XA1", "X1", "V1"), ("XA2", "X2", "VOUT"))


def node(name):
    return NODES.get(name, name)


# ----------------------------------------------------------------------------
# Plates and switches
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plate:
    """The plates of one or more capacitors that meet the same nodes in both
    phases, so that they share a node and its switches."""
    node: str
    capacitors: tuple
    phases: tuple


@dataclass(frozen=True)
class Switch:
    name: str
    plate: str
    to: str
    phase: str
    load_units: int


def plates(choice_units):
    """The switched plates of the network, each with the capacitors that share it
    and their units, and the nodes that it meets in PH1 and PH2."""
    groups = {}
    for capacitor in biquad.NETWORK:
        for side, phases in (("TOP", capacitor.top), ("BOT", capacitor.bottom)):
            if phases[0] != phases[1]:
                groups.setdefault((side, phases), []).append(capacitor.name)
    found = []
    for (side, phases), names in groups.items():
        found.append(Plate(f"{'_'.join(names)}_{side}", tuple(names), tuple(node(name) for name in phases)))
    return found


def clocked_switches(choice_units):
    found = []
    for plate in plates(choice_units):
        units = sum(choice_units[name] for name in plate.capacitors)
        for phase, to in zip(biquad.PHASES, plate.phases):
            found.append(Switch(f"S_{plate.node}_{phase}", plate.node, to, phase, units))
    return found


def units_of(choice):
    return {"CIN": choice["input"], "CFB": choice["feedback"], "CC": choice["coupling"], "CD": choice["damping"]}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def time_limit_s(design):
    """Each of the two switches in a capacitor's path takes half of the time constant."""
    return design["switch"]["tau_fraction"] * design["clock"]["half_period_ns"] * 1e-9 / 2


def size_switches(design, choice, lut):
    """A gate for every clocked switch and for the trim switches of each bit, by
    the capacitance that each carries."""
    unit_f = design["capacitor"]["unit_ff"] * 1e-15
    switch = design["switch"]
    conductances = switches.Conductances(lut, design["vdd"], design["vcm"], switch["swing_v"],
                                         switch["finger_w_um"])
    cache = {}

    def gate(units):
        if units not in cache:
            limit = time_limit_s(design) / (units * unit_f)
            cache[units] = switches.size_gate(conductances, limit, switch["finger_w_um"], switch["pmos_ratio"])
        return cache[units]

    clocked = {entry.name: (entry, gate(entry.load_units)) for entry in clocked_switches(units_of(choice))}
    trim = {bit: gate(2 ** bit * choice["lsb"]) for bit in range(design["trim"]["bits"])}
    return clocked, trim


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def mos_line(name, drain, gate, source, kind, w_um, l_um, fingers):
    body = "VSS" if kind == "nmos" else "VDD"
    return (f"{name} {drain} {gate} {source} {body} {kit.mos(kind).model} "
            f"w={w_um:g}u l={l_um:g}u ng={fingers}")


def gate_lines(name, one, other, clock, complement, gate):
    """A transmission gate: NMOS on the clock, PMOS on its complement."""
    return [mos_line(f"XMN_{name}", one, clock, other, "nmos", gate.nmos_w_um, gate.nmos_l_um, gate.nmos_fingers),
            mos_line(f"XMP_{name}", one, complement, other, "pmos", gate.pmos_w_um, gate.pmos_l_um,
                     gate.pmos_fingers)]


def unit_lines(prefix, top, bottom, count, side_um):
    return [f"X{prefix}_{index} {top} {bottom} {kit.CAPACITOR} w={side_um:g}u l={side_um:g}u"
            for index in range(1, count + 1)]


def trim_array(design, choice, trim_gates, side_um):
    """Binary groups on the virtual ground X; a group's bottom plate goes to OUT
    while its bit is low and to VCM while it is high."""
    bits = design["trim"]["bits"]
    ports = ["X", "OUT", "VCM"] + [f"D{bit}" for bit in range(bits)] + [f"D{bit}B" for bit in range(bits)] \
        + ["VDD", "VSS"]
    lines = [f".subckt {TRIM_CELL} {' '.join(ports)}"]
    for bit in range(bits):
        plate = f"G{bit}"
        lines.append(f"* bit {bit}, {2 ** bit * choice['lsb']} units")
        lines += unit_lines(f"CT{bit}", "X", plate, 2 ** bit * choice["lsb"], side_um)
        lines += gate_lines(f"IN{bit}", plate, "OUT", f"D{bit}B", f"D{bit}", trim_gates[bit])
        lines += gate_lines(f"OUT{bit}", plate, "VCM", f"D{bit}", f"D{bit}B", trim_gates[bit])
    return lines + [".ends"], ports


def opamp_line(name, design, inverting, output):
    opamp = design["opamp"]
    ports, bits = opamp["ports"].split(), opamp["bits"].split()
    nodes = {"VDD": "VDD", "VSS": "VSS", "INP": "VCM", "INN": inverting, "OUT": output}
    for position, bit in enumerate(bits):
        nodes[bit] = "VDD" if opamp["code"] >> (len(bits) - 1 - position) & 1 else "VSS"
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise biquad.FilterError(f"the op amp's port {missing[0]} has no node in the filter")
    return f"{name} {' '.join(nodes[port] for port in ports)} {opamp['cell']}"


def netlist(design, choice, clocked, trim_gates, source):
    unit_pf = design["capacitor"]["unit_ff"] * 1e-3
    side_um = size.mim_side(unit_pf)
    bits = design["trim"]["bits"]
    lines = size.banner(f"{CELL}.spice", "switched-capacitor biquad, generated")
    lines += [f"* Written by 'clinch filter {source}' from the z-domain solve and the device tables;",
              "* edit the design file.", ""]

    array, array_ports = trim_array(design, choice, trim_gates, side_um)
    lines += array + [""]

    lines.append(f".subckt {CELL} {' '.join(PORTS)}")
    lines.append(f"* op amps at trim code {design['opamp']['code']}")
    for name, inverting, output in AMPLIFIERS:
        lines.append(opamp_line(name, design, inverting, output))

    lines.append("* code bits' complements")
    for bit in range(bits):
        lines += [mos_line(f"XMN_INV{bit}", f"D{bit}B", f"D{bit}", "VSS", "nmos", design["inverter"]["nmos_w_um"],
                           kit.mos("nmos").l_min_um, 1),
                  mos_line(f"XMP_INV{bit}", f"D{bit}B", f"D{bit}", "VDD", "pmos", design["inverter"]["pmos_w_um"],
                           kit.mos("pmos").l_min_um, 1)]

    units = units_of(choice)
    for capacitor in biquad.NETWORK:
        top, bottom = (node(capacitor.top[0]) if capacitor.top[0] == capacitor.top[1] else None,
                       node(capacitor.bottom[0]) if capacitor.bottom[0] == capacitor.bottom[1] else None)
        for found in plates(units):
            if capacitor.name in found.capacitors:
                if found.node.endswith("_TOP"):
                    top = found.node
                else:
                    bottom = found.node
        count = units.get(capacitor.name, choice["fixed"])
        lines.append(f"* {capacitor.name}, {capacitor.role}, {count} units")
        lines += unit_lines(capacitor.name, top, bottom, count, side_um)

    lines.append("* trim arrays")
    for name, inverting, output in AMPLIFIERS:
        nodes = {"X": inverting, "OUT": output, "VCM": "VCM", "VDD": "VDD", "VSS": "VSS"}
        nodes.update({f"D{bit}": f"D{bit}" for bit in range(bits)})
        nodes.update({f"D{bit}B": f"D{bit}B" for bit in range(bits)})
        lines.append(f"XT{name[-1]} {' '.join(nodes[port] for port in array_ports)} {TRIM_CELL}")

    lines.append("* clocked switches")
    for name, (entry, gate) in clocked.items():
        lines += gate_lines(name[2:], entry.plate, entry.to, entry.phase, f"{entry.phase}B", gate)
    lines += [".ends", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def table_rst(prediction):
    """The capacitors and the prediction at every code, for the datasheet."""
    unit = prediction["unit_ff"]
    capacitors = prediction["capacitors"]
    rows = [("CIN", "input", capacitors["input"]), ("CFB", "feedback from VOUT", capacitors["feedback"]),
            ("CC", "coupling from V1", capacitors["coupling"]), ("CD", "damping", capacitors["damping"]),
            ("CA, CB", "integrating, fixed part", capacitors["fixed"]),
            ("CA, CB", "trim LSB", capacitors["lsb"])]
    lines = [".. Generated by 'clinch filter designs/sc_biquad.toml'; edit the design file.", "",
             ".. table:: Capacitors in units of the cap_cmim unit", "",
             "   ======  ========================  =====  ========",
             "   Name    Role                      Units  fF",
             "   ======  ========================  =====  ========"]
    for name, role, count in rows:
        lines.append(f"   {name:<6}  {role:<24}  {count:>5}  {count * unit:>8.0f}")
    lines += ["   ======  ========================  =====  ========", "",
              ".. table:: Prediction at every trim code", "",
              "   ====  ============  ========  ========  ==========",
              "   Code  Integrating   f0 (Hz)   Q         DC gain",
              "   ====  ============  ========  ========  =========="]
    for code, entry in prediction["codes"].items():
        lines.append(f"   {int(code):>4}  {entry['integrating_units']:>12}  {entry['f0_hz']:>8.1f}  "
                     f"{entry['q']:>8.4f}  {entry['dc_gain']:>10.6f}")
    lines += ["   ====  ============  ========  ========  ==========", ""]

    gates = {**prediction.get("switches", {}),
             **{f"trim bit {bit}": entry for bit, entry in prediction.get("trim_switches", {}).items()}}
    if gates:
        lines += [".. table:: Transmission gates, with the worst on-resistance over VCM +/- the swing",
                  "", "   ==================  =====  ======  ======  ==========  ========================",
                  "   Switch              Units  NMOS W  PMOS W  Worst       At",
                  "   ==================  =====  ======  ======  ==========  ========================"]
        for name, entry in gates.items():
            lines.append(f"   {name:<18}  {entry['load_units']:>5}  {entry['nmos_w_um']:>4g} u  "
                         f"{entry['pmos_w_um']:>4g} u  {entry['worst_ohm'] / 1e3:>5.2f} kOhm  {entry['worst_at']:<24}".rstrip())
        lines += ["   ==================  =====  ======  ======  ==========  ========================", ""]
    return "\n".join(lines)


def main(args):
    design = biquad.load(args.design)
    model = biquad.Model.build()
    choice = biquad.choose(design, model)
    prediction = biquad.predict(design, choice, model)
    clocked, trim_gates = size_switches(design, choice, args.lut)

    prediction["generated_by"] = f"clinch filter {args.design}"
    prediction["switches"] = {
        name: {"load_units": entry.load_units, "nmos_w_um": gate.nmos_w_um, "pmos_w_um": gate.pmos_w_um,
               "nmos_fingers": gate.nmos_fingers, "pmos_fingers": gate.pmos_fingers,
               "worst_ohm": round(gate.worst_ohm, 1), "worst_at": gate.worst_where}
        for name, (entry, gate) in clocked.items()}
    prediction["trim_switches"] = {
        str(bit): {"load_units": 2 ** bit * choice["lsb"], "nmos_w_um": gate.nmos_w_um, "pmos_w_um": gate.pmos_w_um,
                   "worst_ohm": round(gate.worst_ohm, 1), "worst_at": gate.worst_where}
        for bit, gate in trim_gates.items()}

    folder = Path(args.out) / CELL
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "prediction.json").write_text(json.dumps(prediction, indent=2) + "\n")
    (folder / "prediction.rst").write_text(table_rst(prediction))
    netlists = Path(args.netlists)
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / f"{CELL}.spice").write_text(netlist(design, choice, clocked, trim_gates, args.design))
    for path in (folder / "prediction.json", folder / "prediction.rst", netlists / f"{CELL}.spice"):
        print(f"wrote {path}")

    print(f"capacitors: {biquad.describe(choice)}, {prediction['total_units']} units in all")
    print(f"code {design['trim']['untrimmed_code']}: f0 {prediction['f0_error_pct']:+.3f} %, "
          f"Q {prediction['q_error_pct']:+.3f} % against the target")
    trim = prediction["trim"]
    print(f"trim span: {trim['up_pct']:+.2f} % up, {-trim['down_pct']:+.2f} % down "
          f"(1 / C estimate {trim['estimate_up_pct']:+.2f} %, {-trim['estimate_down_pct']:+.2f} %)")
    print(f"{'code':>4}{'units':>7}{'f0 Hz':>11}{'Q':>9}{'DC gain':>10}")
    for code, entry in prediction["codes"].items():
        print(f"{code:>4}{entry['integrating_units']:>7}{entry['f0_hz']:>11.1f}{entry['q']:>9.4f}"
              f"{entry['dc_gain']:>10.5f}")
    for name, entry in {**prediction["switches"],
                        **{f"trim bit {bit}": value for bit, value in prediction["trim_switches"].items()}}.items():
        print(f"{name:<16} {entry['load_units']:>3} units  NMOS {entry['nmos_w_um']:g} um  PMOS "
              f"{entry['pmos_w_um']:g} um  worst {entry['worst_ohm'] / 1e3:.2f} kOhm ({entry['worst_at']})")
