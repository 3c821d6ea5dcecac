# ============================================================================
# size.py   device widths from gm/ID and the tables
# ============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import kit
from .lut import LutError, Table


# A unit is drawn from the widest swept finger that comes within FIT of the
# width that the gm/ID needs; a unit that no finger comes within LIMIT of fails.
FIT = 0.10
LIMIT = 0.25


@dataclass
class Fingers:
    finger_w: float
    count: int
    needed_w: float

    @property
    def error(self):
        return self.finger_w * self.count / self.needed_w - 1


def fingers(needed):
    """Finger width and count of a unit, from the unit width that each swept finger width needs."""
    options = [Fingers(finger_w, max(1, round(unit_w / finger_w)), unit_w)
               for finger_w, unit_w in needed.items()]
    close = [option for option in options if abs(option.error) <= FIT + 1e-9]
    if close:
        return max(close, key=lambda option: option.finger_w)
    return min(options, key=lambda option: abs(option.error))


def drawn(needed, where):
    chosen = fingers(needed)
    if abs(chosen.error) > LIMIT + 1e-9:
        raise ValueError(f"{where}: a unit needs W = {chosen.needed_w:.3g} um, and the nearest swept "
                         f"finger width draws {chosen.finger_w * chosen.count:g} um "
                         f"({chosen.error:+.0%}); change L or the current")
    return chosen


def size_device(device, table, temp):
    where = f"device {device.name}"
    needed, errors = {}, []
    for finger_w in table.finger_widths:
        try:
            point = table.size(device.gm_id, temp, device.l_um, device.vds, device.vsb, finger_w)
        except LutError as error:
            errors.append(error)
            continue
        needed[finger_w] = device.id_ua * 1e-6 / point.id_w / device.units
    if not needed:
        raise LutError(f"{where}: {errors[-1]}")

    chosen = drawn(needed, where)
    ng = chosen.count * device.units
    w_drawn = round(chosen.finger_w * ng, 2)
    point = table.bias(device.id_ua * 1e-6 / w_drawn, temp, device.l_um, device.vds, device.vsb,
                       chosen.finger_w)
    return {
        "type": device.kind,
        "model": kit.mos(device.kind).model,
        "role": device.role,
        **device.nets,
        "gm_id": device.gm_id,
        "l_um": device.l_um,
        "id_ua": device.id_ua,
        "vds": device.vds,
        "vsb": device.vsb,
        "w_um": w_drawn,
        "ng": ng,
        "units": device.units,
        "finger_w_um": chosen.finger_w,
        "width_fit_pct": round(100 * chosen.error, 2),
        "predicted": {
            "vgs": round(point.vgs, 4),
            "id_ua": round(point.id_w * w_drawn * 1e6, 4),
            "gm_id": round(point.gm_id, 3),
            "gm_us": round(point.id_w * w_drawn * point.gm_id * 1e6, 4),
            "gm_gds": round(point.gm_gds, 1),
            "vdsat": round(point.vdsat, 4),
            "cgg_ff": round(point.cgg_w * w_drawn * 1e15, 2),
        },
    }


def size(design, lut_folder):
    tables = {kind: Table.load(kind, design.corner, lut_folder)
              for kind in sorted({device.kind for device in design.devices.values()})}
    devices = {name: size_device(device, tables[device.kind], design.temp)
               for name, device in design.devices.items()}
    cells = {
        name: {
            "ports": cell.ports,
            "devices": cell.devices,
            "groups": [{"name": group.name, "devices": group.devices, "rows": group.rows,
                        "ring": group.ring, "ring_net": group.ring_net} for group in cell.groups],
        }
        for name, cell in design.cells.items()
    }
    return {"design": design.name, "generator": f"clinch size {design.path}",
            "corner": design.corner, "temp": design.temp, "vdd": design.vdd,
            "devices": devices, "cells": cells}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def banner(name, text, comment="*"):
    rule = comment + " " + "=" * 76
    return [rule, f"{comment} {name:<24}{text}", rule]


def netlist(sizing, cell, source):
    entry = sizing["cells"][cell]
    lines = banner(f"{cell}.spice", "schematic netlist, generated")
    lines += [f"* Written by 'clinch size {source}' from the device tables; edit the design file.", ""]
    lines.append(f".subckt {cell} {' '.join(entry['ports'])}")
    for name in entry["devices"]:
        device = sizing["devices"][name]
        lines.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} "
                     f"{device['model']} w={device['w_um']:g}u l={device['l_um']:g}u ng={device['ng']}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(args):
    design = design_file.load(args.design)
    sizing = size(design, args.lut)

    folder = Path(args.out) / design.name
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
          f"{'ng':>4}{'VGS V':>8}{'ID uA':>8}{'gm uS':>8}")
    for name, device in sizing["devices"].items():
        predicted = device["predicted"]
        print(f"{name:<8}{device['type']:<6}{device['gm_id']:>7g}{predicted['gm_id']:>7.2f}"
              f"{device['l_um']:>7g}{device['w_um']:>9g}{device['finger_w_um']:>8g}{device['ng']:>4}"
              f"{predicted['vgs']:>8.4f}{predicted['id_ua']:>8.3f}{predicted['gm_us']:>8.2f}")
