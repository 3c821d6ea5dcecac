# ============================================================================
# size.py   device widths from gm/ID and the tables
# ============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file
from . import control, instance, kit, spice
from .lut import LutError, Table


# A unit is drawn from the widest swept finger that comes within FIT of the
# width that the gm/ID needs; a unit that no finger comes within LIMIT of fails.
# A device that shares a gate takes its width error as a current error, so its
# fit is GATE_FIT.
FIT = 0.10
GATE_FIT = 0.02
LIMIT = 0.25


@dataclass
class Fingers:
    finger_w: float
    count: int
    needed_w: float

    @property
    def error(self):
        return self.finger_w * self.count / self.needed_w - 1


def fingers(needed, fit=FIT):
    """Finger width and count of a unit, from the unit width that each swept finger width needs."""
    options = [Fingers(finger_w, max(1, round(unit_w / finger_w)), unit_w)
               for finger_w, unit_w in needed.items()]
    close = [option for option in options if abs(option.error) <= fit + 1e-9]
    if close:
        return max(close, key=lambda option: option.finger_w)
    return min(options, key=lambda option: abs(option.error))


def drawn(needed, where, fit=FIT, clamped=None):
    """The fingers of a unit. Past LIMIT it fails, unless clamped is a list (a draft,
    clinch size --clamp): then the nearest fingers are drawn and the reason is added to it."""
    chosen = fingers(needed, fit)
    if abs(chosen.error) > LIMIT + 1e-9:
        reason = (f"a unit needs W = {chosen.needed_w:.3g} um, and the nearest swept finger width "
                  f"draws {chosen.finger_w * chosen.count:g} um ({chosen.error:+.0%})")
        if clamped is None:
            raise ValueError(f"{where}: {reason}; change L or the current")
        clamped.append(reason)
    return chosen


def looked_up(table, by, value, temp, l_um, vds, vsb, finger_w, clamped=None):
    """The table's point by gm/ID, VGS or ID/W (see Table.look). Out of the table's range
    it fails, unless clamped is a list (a draft): then the nearest legal point is taken
    and what moved, and by how much, is added to it."""
    try:
        return table.look(by, value, temp, l_um, vds, vsb, finger_w)
    except LutError as error:
        if clamped is None:
            raise
        point, moved = table.nearest(by, value, temp, l_um, vds, vsb, finger_w)
        shifts = ", ".join(f"{name} {asked:.4g} taken at {taken:.4g}"
                           + (f" ({taken / asked - 1:+.0%})" if name in ("gm/ID", "ID/W")
                              else f" ({taken - asked:+.3g} V)")
                           for name, asked, taken in moved)
        note = f"{error}; {shifts or 'taken at the same point'}"
        if note not in clamped:
            clamped.append(note)
        return point


def record(device, point, w_drawn, chosen, values, sized_by, stack=1.0, clamped=()):
    """The sizing entry of a device, with its prediction at the drawn width. A split
    device's current and gm are the table's times its stack factor. A device of a
    draft that was drawn or looked up at the nearest legal point carries the reasons
    under "clamped"."""
    entry = {
        "type": device.kind,
        "model": kit.mos(device.kind).model,
        "role": device.role,
        **device.nets,
        "sized_by": sized_by,
        "gm_id": device.gm_id or None,
        "l_um": device.l_um,
        "id_ua": round(values["id_ua"], 4),
        "vds": round(values["vds"], 4),
        "vsb": round(values["vsb"], 4),
        "vcm": round(values["vcm"], 4),
        "w_um": w_drawn,
        "ng": chosen.count * device.units,
        "units": device.units,
        "finger_w_um": chosen.finger_w,
        "width_fit_pct": round(100 * chosen.error, 2),
        "code": device.code,
        "split": None if not device.split else {
            "net": device.split, "halves": [f"{device.name}{half}" for half in instance.HALVES],
            "l_um": round(device.l_um / 2, 4), "stack_factor": round(stack, 4)},
        "saturated": list(device.saturated) or None,
        "share": device.share,
        "predicted": None if point is None else {
            "vgs": round(point.vgs, 4),
            "id_ua": round(point.id_w * w_drawn * stack * 1e6, 4),
            "gm_id": round(point.gm_id, 3),
            "gm_us": round(point.id_w * w_drawn * stack * point.gm_id * 1e6, 4),
            "gm_gds": round(point.gm_gds, 1),
            "vdsat": round(point.vdsat, 4),
            "cgg_ff": round(point.cgg_w * w_drawn * 1e15, 2),
        },
    }
    if clamped:
        entry["clamped"] = "; ".join(clamped)
    return entry


def size_device(device, table, temp, values=None, gate=None, clamp=False, stack=1.0):
    """Width and prediction of one device. values holds its current, VDS, VSB and
    common mode; gate, for a device that shares a gate, the sizing entry of that device.
    With clamp (a draft), a device that cannot be drawn or looked up is taken at the
    nearest legal size and point, and its entry says so under "clamped". stack is the
    current of a split device's two halves over that of the whole."""
    where = f"device {device.name}"
    if values is None:
        values = {"id_ua": device.id_ua, "vds": device.vds, "vsb": device.vsb, "vcm": 0.0}
    id_a = values["id_ua"] * 1e-6 / stack
    if id_a <= 0:
        raise ValueError(f"{where}: its current comes out at {values['id_ua']:.4g} uA")
    vgs = None
    if gate is not None:
        vgs = gate["predicted"]["vgs"] + gate["vsb"] - values["vsb"]

    # A drawn device keeps its width and is not predicted: its current is set by
    # the circuit around it (switches, start-up).
    if device.w_um:
        chosen = Fingers(round(device.w_um / device.ng, 2), device.ng, device.w_um)
        return record(device, None, device.w_um, chosen, values, "drawn")

    widths = table.finger_widths
    if device.finger_w:
        if device.finger_w not in widths:
            raise ValueError(f"{where}: finger {device.finger_w:g} um is not a swept finger width "
                             f"({', '.join(f'{w:g}' for w in widths)} um)")
        widths = (device.finger_w,)
    by, value = ("gm_id", device.gm_id) if vgs is None else ("vgs", vgs)
    errors = []

    def widths_needed(notes):
        """The width a unit needs at each finger that can be read; with notes (a
        draft), at the nearest legal point, and a finger that cannot be read even
        there is passed over."""
        needed = {}
        for finger_w in widths:
            note = None if notes is None else notes.setdefault(finger_w, [])
            try:
                point = looked_up(table, by, value, temp, device.l_um, values["vds"], values["vsb"],
                                  finger_w, note)
            except LutError as error:
                errors.append(error)
                continue
            needed[finger_w] = id_a / point.id_w / device.units
        return needed

    notes = {}
    needed = widths_needed(None)
    if not needed and clamp:
        needed = widths_needed(notes)
    if not needed:
        raise LutError(f"{where}: {errors[-1]}")

    # A device that shares a gate keeps the finger of that device where it fits.
    fit = FIT if gate is None else GATE_FIT
    if gate is not None and gate["finger_w_um"] in needed:
        same = {gate["finger_w_um"]: needed[gate["finger_w_um"]]}
        if abs(fingers(same).error) <= fit + 1e-9:
            needed = same
    clamped = notes.get(fingers(needed, fit).finger_w, []) if clamp else None
    chosen = drawn(needed, where, fit, clamped)
    w_drawn = round(chosen.finger_w * chosen.count * device.units, 2)
    if vgs is None:
        point = looked_up(table, "id_w", id_a / w_drawn, temp, device.l_um, values["vds"], values["vsb"],
                          chosen.finger_w, clamped)
        return record(device, point, w_drawn, chosen, values, "gm_id", stack, clamped or ())
    point = looked_up(table, "vgs", vgs, temp, device.l_um, values["vds"], values["vsb"], chosen.finger_w,
                      clamped)
    return record(device, point, w_drawn, chosen, values, f"gate of {gate['name']}", stack, clamped or ())


# ----------------------------------------------------------------------------
# Split devices
# ----------------------------------------------------------------------------
# Two halves of L/2 in series carry more than one device of length L at the same
# bias in this kit's models (12 % for the PMOS summing source at L 3 um), which the
# tables, swept on single devices, do not hold. The factor comes from an .op of
# both at the device's own bias.

STACK_DECK = """* stack factor of a split {kind}, L {l_um:g} um
.lib {mos_lib} {section}
.temp {temp}
vg g 0 {vg!r}
vd d 0 {vd!r}
vd2 d2 0 {vd!r}
vb b 0 {vb!r}
xwhole d g 0 b {model} w={w:g}u l={l_um:g}u ng=1
xsource m g 0 b {model} w={w:g}u l={half:g}u ng=1
xdrain d2 g m b {model} w={w:g}u l={half:g}u ng=1
.control
op
let stack_factor = i(vd2) / i(vd)
print stack_factor
.endc
.end
"""


def stack_factor(kind, vgs, vds, vsb, l_um, finger_w, corner, temp, folder):
    """Current of two series halves of a split device over that of the whole device."""
    sign = 1.0 if kind == "nmos" else -1.0
    deck = STACK_DECK.format(kind=kind, l_um=l_um, half=l_um / 2, w=finger_w, temp=temp,
                             mos_lib=kit.MOS_LIB, section=kit.mos_section(corner),
                             model=kit.mos(kind).model, vg=sign * abs(vgs), vd=sign * abs(vds),
                             vb=-sign * abs(vsb))
    factor = spice.run(deck, folder).figures(["stack_factor"])["stack_factor"]
    if not 0.5 < factor < 2:
        raise ValueError(f"split {kind} of L {l_um:g} um: stack factor {factor:.3g} is out of reason")
    return factor


# ----------------------------------------------------------------------------
# Mirror ratio of the current switches
# ----------------------------------------------------------------------------

def ratio_for_gm(gm, current):
    """k such that one pair at (1 + k) times its tail current gives the gm of two
    pairs at the tail current. gm(i) is the gm of one device at drain current i,
    and current the drain current of one device at the tail current."""
    target = 2 * gm(current)
    low, high = current, 16 * current
    if gm(high) < target:
        raise ValueError(f"the pair's gm does not double below {high / current:g} times its current")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if gm(middle) < target:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-9:
            break
    return np.sqrt(low * high) / current - 1


def mirror_ratio(ratio, sized, tables, temp):
    device = sized[ratio.device]
    table = tables[device["type"]]

    def gm(current):
        point = table.bias(current / device["w_um"], temp, device["l_um"], ratio.vds, ratio.vsb,
                           device["finger_w_um"])
        return current * point.gm_id

    return ratio_for_gm(gm, device["id_ua"] * 1e-6)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

RESISTOR_DECK = """* rppd of {l_um:g} um
.lib {res_lib} {section}
.temp {temp}
v1 a 0 1
xr1 a 0 0 rppd w={w_um:g}u l={l_um:g}u
.control
op
let r_ohm = 1 / abs(i(v1))
print r_ohm
.endc
.end
"""


def resistance(w_um, l_um, corner, temp, folder):
    """rppd resistance in ohm from an ngspice .op, so that the heads and contacts count."""
    deck = RESISTOR_DECK.format(l_um=l_um, w_um=w_um, temp=temp, res_lib=kit.RES_LIB,
                                section=kit.res_section(corner))
    return spice.run(deck, folder / f"l{l_um:g}").figures(["r_ohm"])["r_ohm"]


def size_resistor(resistor, r_kohm, temp, folder):
    """Length of an rppd body for a resistance, from two ngspice points; the
    resistance is linear in L."""
    where = f"resistor {resistor.name}"
    if r_kohm <= 0:
        raise ValueError(f"{where}: its resistance comes out at {r_kohm:.4g} kOhm")
    short, long = 10.0, 100.0
    r_short = resistance(resistor.w_um, short, "typ", temp, folder)
    r_long = resistance(resistor.w_um, long, "typ", temp, folder)
    per_um = (r_long - r_short) / (long - short)
    l_um = round(short + (r_kohm * 1e3 - r_short) / per_um, 2)
    if l_um < resistor.w_um:
        raise ValueError(f"{where}: {r_kohm:.4g} kOhm needs L = {l_um:g} um, under its width")
    return {"model": kit.RESISTOR, "role": resistor.role, **resistor.nets, "w_um": resistor.w_um,
            "l_um": l_um, "r_kohm": round(r_kohm, 4),
            "predicted_kohm": round(resistance(resistor.w_um, l_um, "typ", temp, folder) / 1e3, 4)}


def mim_capacitance(side_um):
    return kit.MIM_F_PER_UM2 * side_um ** 2 + kit.MIM_F_PER_UM * 4 * side_um


def mim_side(c_pf):
    """The side of a square plate: area and edge terms of the model card solved for it."""
    a, b, c = kit.MIM_F_PER_UM2, 4 * kit.MIM_F_PER_UM, -c_pf * 1e-12
    return max(round(float((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)), 2), kit.MIM_SIDE_MIN_UM)


def size_capacitor(capacitor, c_pf):
    where = f"capacitor {capacitor.name}"
    if c_pf <= 0:
        raise ValueError(f"{where}: its capacitance comes out at {c_pf:.4g} pF")
    side = mim_side(c_pf)
    return {"model": kit.CAPACITOR, "role": capacitor.role, **capacitor.nets, "w_um": side,
            "l_um": side, "c_pf": round(c_pf, 4), "drawn_pf": round(mim_capacitance(side) * 1e12, 4)}


# ----------------------------------------------------------------------------
# Whole design
# ----------------------------------------------------------------------------

class Sizer:
    def __init__(self, design, lut_folder, work, clamp=False):
        self.design = design
        self.tables = {kind: Table.load(kind, design.corner, lut_folder)
                       for kind in sorted({device.kind for device in design.devices.values()})}
        self.work = Path(work)
        self.devices = {}
        self.ratios = {}
        self.clamp = clamp
        self.sized_clamps = {}

    def lookup(self, name):
        if name in self.design.parameters:
            return self.design.parameters[name]
        if name in self.design.ratios:
            if name not in self.ratios:
                ratio = self.design.ratios[name]
                if ratio.device not in self.devices:
                    raise design_file.DesignError(f"ratio {name} is used before {ratio.device} is sized")
                self.ratios[name] = mirror_ratio(ratio, self.devices, self.tables, self.design.temp)
            return self.ratios[name]
        figure, _, device = name.partition("_")
        if device not in self.devices:
            raise design_file.DesignError(f"{name} is used before {device} is sized; "
                                          f"move {device} up in the design file")
        entry = self.devices[device]
        if figure in ("id", "gm"):
            return entry["predicted"][f"{figure}_{'ua' if figure == 'id' else 'us'}"]
        if figure == "vgs":
            return entry["predicted"]["vgs"]
        return entry[figure]

    def value(self, value, where):
        if isinstance(value, design_file.Expression):
            try:
                return value(self.lookup)
            except design_file.DesignError as error:
                raise design_file.DesignError(f"{where}: {error}") from None
        return value

    def loops(self):
        """Devices whose gate voltage a translinear loop sets are predicted at the VGS of
        that loop, at their drawn width, in place of the current that sized them."""
        for name, device in self.design.devices.items():
            if device.loop is None:
                continue
            entry = self.devices[name]
            vgs = self.value(device.loop, f"device {name}")
            table = self.tables[device.kind]
            clamped = [] if self.clamp else None
            point = looked_up(table, "vgs", vgs, self.design.temp, device.l_um, entry["vds"], entry["vsb"],
                              entry["finger_w_um"], clamped)
            # Run again after the control solve, a loop keeps only the clamps of its last VGS.
            reasons = [self.sized_clamps[name]] if name in self.sized_clamps else []
            reasons += [f"loop VGS: {reason}" for reason in clamped or ()]
            entry.pop("clamped", None)
            if reasons:
                entry["clamped"] = "; ".join(reasons)
            w_um = entry["w_um"]
            entry["loop_vgs"] = device.loop.text if hasattr(device.loop, "text") else device.loop
            entry["predicted"] = dict(entry["predicted"], vgs=round(point.vgs, 4),
                                      id_ua=round(point.id_w * w_um * 1e6, 4),
                                      gm_id=round(point.gm_id, 3),
                                      gm_us=round(point.id_w * w_um * point.gm_id * 1e6, 4),
                                      gm_gds=round(point.gm_gds, 1), vdsat=round(point.vdsat, 4),
                                      cgg_ff=round(point.cgg_w * w_um * 1e15, 2))

    def size(self):
        design = self.design
        for name, device in design.devices.items():
            where = f"device {name}"
            values = {key: self.value(getattr(device, key), where) for key in ("id_ua", "vds", "vsb")}
            values["vcm"] = (design.vdd / 2 if device.vcm is None else self.value(device.vcm, where))
            gate = None
            if device.gate:
                if device.gate not in self.devices:
                    raise design_file.DesignError(f"{where}: its gate device {device.gate} must come "
                                                  f"first in the design file")
                gate = dict(self.devices[device.gate], name=device.gate)
            self.devices[name] = size_device(device, self.tables[device.kind], design.temp, values, gate,
                                             self.clamp)
            if device.split:
                # A split device on the gate of a split device of its length takes that
                # device's factor, so that the two are drawn alike.
                entry = self.devices[name]
                if gate is not None and gate.get("split") and gate["l_um"] == device.l_um:
                    factor = gate["split"]["stack_factor"]
                else:
                    factor = stack_factor(device.kind, entry["predicted"]["vgs"], values["vds"], values["vsb"],
                                          device.l_um, entry["finger_w_um"], design.corner, design.temp,
                                          self.work / "stacks" / name)
                self.devices[name] = size_device(device, self.tables[device.kind], design.temp, values, gate,
                                                 self.clamp, factor)
            if "clamped" in self.devices[name]:
                self.sized_clamps[name] = self.devices[name]["clamped"]

        self.loops()

        # Ratios that no expression used are still reported.
        for name in design.ratios:
            self.lookup(name)

        resistors = {name: size_resistor(resistor, self.value(resistor.r_kohm, f"resistor {name}"),
                                         design.temp, self.work / "resistors" / name)
                     for name, resistor in design.resistors.items()}
        capacitors = {name: size_capacitor(capacitor, self.value(capacitor.c_pf, f"capacitor {name}"))
                      for name, capacitor in design.capacitors.items()}
        cells = {name: cell_entry(cell) for name, cell in design.cells.items()}
        sized = {"design": design.name,
                 "generator": f"clinch size {'--clamp ' if self.clamp else ''}{design.path}",
                 "corner": design.corner, "temp": design.temp, "vdd": design.vdd,
                 "ratios": {name: round(value, 4) for name, value in self.ratios.items()},
                 "devices": self.devices, "resistors": resistors, "capacitors": capacitors,
                 "cells": cells}
        return sized


def cell_entry(cell):
    """A cell of the sizing file. A group carries rows and fingers only where the design
    file gives them."""
    groups = []
    for group in cell.groups:
        entry = {"name": group.name, "devices": group.devices}
        if group.rows is not None:
            entry["rows"] = group.rows
        if group.fingers is not None:
            entry["fingers"] = group.fingers
        groups.append(dict(entry, ring=group.ring, ring_net=group.ring_net))
    entry = {"ports": cell.ports, "devices": cell.devices, "groups": groups}
    if cell.parts:
        entry["parts"] = cell.parts
    return entry


def element_nets(sizing, name):
    """The nets of a sized element in terminal order, as design.element_nets gives them."""
    if name in sizing["devices"]:
        device = sizing["devices"][name]
        split = [device["split"]["net"]] if device.get("split") else []
        return [device[terminal] for terminal in design_file.TERMINALS] + split
    if name in sizing.get("resistors", {}):
        return [sizing["resistors"][name][terminal] for terminal in design_file.RESISTOR_TERMINALS]
    return [sizing["capacitors"][name][terminal] for terminal in design_file.CAPACITOR_TERMINALS]


def part_ports(sizing, part):
    """The ports of a part from the nets of its sized elements."""
    return design_file.ordered_ports(net for name in sizing["cells"][part]["devices"]
                                     for net in element_nets(sizing, name))


def size(design, lut_folder, work="build/size", solve=True, clamp=False):
    """The sizing of a design; with solve, the control pair is then set at the .op. With
    clamp, a draft: see size_device."""
    sizer = Sizer(design, lut_folder, work, clamp)
    sizing = sizer.size()
    if solve and design.control is not None:
        vcm = sizer.value(design.control.vcm, "control")
        control.solve(sizing, design.control, vcm, design.control.cell,
                      lambda sized, path: Path(path).write_text(
                          netlist(sized, design.control.cell, design.path)),
                      sizer.tables, Path(work) / "control")

        # The loops through the control pair move with its solve.
        sizer.loops()
    return sizing


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def banner(name, text, comment="*"):
    rule = comment + " " + "=" * 76
    return [rule, f"{comment} {name:<24}{text}", rule]


def subcircuit(sizing, cell):
    """The .subckt of one cell: its devices, or one instance of each of its parts."""
    entry = sizing["cells"][cell]
    lines = [f".subckt {cell} {' '.join(entry['ports'])}"]
    for part in entry.get("parts", []):
        lines.append(f"X{part} {' '.join(sizing['cells'][part]['ports'])} {part}")
    if entry.get("parts"):
        return lines + [".ends"]

    mos = instance.instances(sizing, entry["devices"])
    for name in entry["devices"]:
        if name in sizing["devices"]:
            for mos_name, device in mos.items():
                if device["device"] == name:
                    lines.append(f"X{mos_name} {device['d']} {device['g']} {device['s']} {device['b']} "
                                 f"{device['model']} w={device['w_um']:g}u l={device['l_um']:g}u "
                                 f"ng={device['ng']}")
        elif name in sizing.get("resistors", {}):
            resistor = sizing["resistors"][name]
            lines.append(f"X{name} {resistor['p']} {resistor['n']} {resistor['b']} {resistor['model']} "
                         f"w={resistor['w_um']:g}u l={resistor['l_um']:g}u")
        else:
            capacitor = sizing["capacitors"][name]
            lines.append(f"X{name} {capacitor['p']} {capacitor['n']} {capacitor['model']} "
                         f"w={capacitor['w_um']:g}u l={capacitor['l_um']:g}u")
    return lines + [".ends"]


def netlist(sizing, cell, source, command="clinch size"):
    """The netlist of a cell; a cell with parts holds the subcircuit of each part ahead
    of its own."""
    lines = banner(f"{cell}.spice", "schematic netlist, generated")
    lines += [f"* Written by '{command} {source}' from the device tables; edit the design file.", ""]
    for part in sizing["cells"][cell].get("parts", []):
        lines += subcircuit(sizing, part) + [""]
    lines += subcircuit(sizing, cell) + [""]
    return "\n".join(lines)


def main(args):
    design = design_file.load(args.design)
    folder = Path(args.out) / design.name
    clamp = getattr(args, "clamp", False)
    sizing = size(design, args.lut, folder / "size", clamp=clamp)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(sizing, indent=2) + "\n")
    print(f"wrote {folder / 'sizing.json'}")

    netlists = Path(args.netlists)
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in sizing["cells"]:
        path = netlists / f"{cell}.spice"
        path.write_text(netlist(sizing, cell, args.design))
        print(f"wrote {path}")

    print(f"{'device':<8}{'type':<6}{'gm/ID':>7}{'drawn':>7}{'L um':>7}{'W um':>9}{'finger':>8}"
          f"{'ng':>4}{'VGS V':>8}{'ID uA':>8}{'gm uS':>8}  sized by")
    for name, device in sizing["devices"].items():
        predicted = device["predicted"]
        if predicted is None:
            print(f"{name:<8}{device['type']:<6}{'-':>7}{'-':>7}{device['l_um']:>7g}{device['w_um']:>9g}"
                  f"{device['finger_w_um']:>8g}{device['ng']:>4}{'-':>8}{'-':>8}{'-':>8}  drawn")
            continue
        asked = f"{device['gm_id']:g}" if device["gm_id"] else "-"
        print(f"{name:<8}{device['type']:<6}{asked:>7}{predicted['gm_id']:>7.2f}"
              f"{device['l_um']:>7g}{device['w_um']:>9g}{device['finger_w_um']:>8g}{device['ng']:>4}"
              f"{predicted['vgs']:>8.4f}{predicted['id_ua']:>8.3f}{predicted['gm_us']:>8.2f}  "
              f"{device['sized_by']}{', CLAMPED' if 'clamped' in device else ''}")
    if "control" in sizing:
        solved = sizing["control"]
        runs = ", ".join(f"ng {run['ng']}: {run['gm_ratio']:.3f}" for run in solved["runs"])
        print(f"control {solved['second']}/{solved['first']} gm ratio: first pass "
              f"{solved['first_pass']['gm_ratio']:.3f} at ng {solved['first_pass']['ng']}, final "
              f"{solved['final']['gm_ratio']:.3f} at ng {solved['final']['ng']} ({runs})")
    for name, value in sizing["ratios"].items():
        print(f"ratio {name} = {value:.3f}")
    for name, resistor in sizing["resistors"].items():
        print(f"{name}  rppd w = {resistor['w_um']:g} um, l = {resistor['l_um']:g} um, "
              f"{resistor['r_kohm']:.2f} kOhm asked, {resistor['predicted_kohm']:.2f} kOhm drawn")
    for name, capacitor in sizing["capacitors"].items():
        print(f"{name}  cap_cmim {capacitor['w_um']:g} x {capacitor['l_um']:g} um, "
              f"{capacitor['c_pf']:.3f} pF asked, {capacitor['drawn_pf']:.3f} pF drawn")

    # A draft says what it clamped last, a line a device.
    clamped = {name: device["clamped"] for name, device in sizing["devices"].items() if "clamped" in device}
    if clamp and not clamped:
        print("clinch size --clamp: no device clamped; the sizing is not a draft")
    elif clamped:
        print(f"DRAFT (clinch size --clamp): {len(clamped)} clamped device(s); check-sizing fails "
              f"this sizing, and compensate and the layout refuse it")
        for name, reason in clamped.items():
            print(f"CLAMPED {name}: {reason}")
