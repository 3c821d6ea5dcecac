# ============================================================================
# size.py   device widths from gm/ID and the tables
# ============================================================================

import json
import math
from pathlib import Path

from . import design as design_file
from . import kit
from .lut import Table


def split(kind, w_um, units):
    """Total width over units and fingers, each finger on the 10 nm grid."""
    device = kit.mos(kind)
    unit_w = w_um / units
    fingers = max(1, math.ceil(unit_w / device.finger_w_max_um - 1e-9))
    finger_w = round(round(unit_w / fingers / kit.GRID_UM) * kit.GRID_UM, 2)
    if finger_w < device.finger_w_min_um:
        raise ValueError(f"{device.model}: a finger of {finger_w:g} um is under the model's "
                         f"{device.finger_w_min_um} um; raise the current or lower gm/ID")
    return finger_w, fingers


def size_device(device, table, temp):
    point = table.size(device.gm_id, temp, device.l_um, device.vds, device.vsb)
    w_um = device.id_ua * 1e-6 / point.id_w
    finger_w, fingers_per_unit = split(device.kind, w_um, device.units)
    ng = fingers_per_unit * device.units
    w_drawn = round(finger_w * ng, 2)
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
        "finger_w_um": finger_w,
        "predicted": {
            "vgs": round(point.vgs, 4),
            "id_ua": round(point.id_w * w_drawn * 1e6, 4),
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

    print(f"{'device':<8}{'type':<6}{'gm/ID':>7}{'L um':>7}{'W um':>9}{'ng':>4}{'ID uA':>8}{'gm uS':>8}")
    for name, device in sizing["devices"].items():
        print(f"{name:<8}{device['type']:<6}{device['gm_id']:>7g}{device['l_um']:>7g}"
              f"{device['w_um']:>9g}{device['ng']:>4}{device['predicted']['id_ua']:>8.3f}"
              f"{device['predicted']['gm_us']:>8.2f}")
