# ============================================================================
# make_intent_cases.py   small layouts for the layout intent check
# ============================================================================
# Writes CASE.gds and CASE.groups.json into FOLDER (build/cases/intent by
# default); the tests write them once a session:
#   python3 tests/cases/make_intent_cases.py [FOLDER]

import json
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from clinch.kit import LAYERS, TEXT_TYPE  # noqa: E402

OUT = Path(__file__).resolve().parents[2] / "build" / "cases" / "intent"


# ----------------------------------------------------------------------------
# Geometry in nm
# ----------------------------------------------------------------------------

SD         = 600     # source or drain strip
CONT       = 160
GAP        = 400     # unit to unit along a row
FINGER     = 2000
LENGTH     = 500
RING       = 500     # ring width
MARGIN     = 1500    # row to ring
PAD        = 500     # gate pad above the Activ
STUB       = 260


def um(value):
    return value / 1000


def box(cell, layer, left, bottom, right, top):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((um(left), um(bottom)), (um(right), um(top)), layer=number, datatype=datatype))
    return [um(left), um(bottom), um(right), um(top)]


def cut(cell, x, y):
    box(cell, "Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)


def transistor(cell, left, bottom, fingers, finger=FINGER, length=LENGTH, tie=None, psd=False):
    """Activ crossed by fingers; tie=(low, high) runs Metal1 from every terminal to the ring."""
    width = fingers * length + (fingers + 1) * SD
    activ = box(cell, "Activ", left, bottom, left + width, bottom + finger)
    if psd:
        box(cell, "pSD", left - 200, bottom - 200, left + width + 200, bottom + finger + 200)
    top = bottom + finger
    for index in range(fingers + 1):
        x = left + index * (SD + length) + SD // 2
        cut(cell, x, bottom + finger // 2)
        low = tie[0] if tie else bottom + finger // 2 - STUB
        box(cell, "Metal1", x - STUB // 2, low, x + STUB // 2, bottom + finger // 2 + STUB)
    for index in range(fingers):
        gate_left = left + SD + index * (SD + length)
        box(cell, "GatPoly", gate_left, bottom - 180, gate_left + length, top + PAD)
        x = gate_left + length // 2
        if length >= CONT + 140:
            cut(cell, x, top + PAD - 200)
        high = tie[1] if tie else top + PAD - 200 + STUB
        box(cell, "Metal1", x - STUB // 2, top + PAD - 200 - STUB // 2, x + STUB // 2, high)
    return activ


def ring(cell, kind, inner, net, sides=("bottom", "top", "left", "right"), label=True):
    left, bottom, right, top = inner
    outer = (left - RING, bottom - RING, right + RING, top + RING)
    shapes = {"bottom": (outer[0], outer[1], outer[2], bottom), "top": (outer[0], top, outer[2], outer[3]),
              "left": (outer[0], outer[1], left, outer[3]), "right": (right, outer[1], outer[2], outer[3])}
    for side in sides:
        x0, y0, x1, y1 = shapes[side]
        box(cell, "Activ", x0, y0, x1, y1)
        box(cell, "Metal1", x0, y0, x1, y1)
        if kind == "ptap":
            box(cell, "pSD", x0 - 30, y0 - 30, x1 + 30, y1 + 30)
        horizontal = x1 - x0 > y1 - y0
        steps = range(x0 + 400, x1 - 300, 2000) if horizontal else range(y0 + 400, y1 - 300, 2000)
        for step in steps:
            cut(cell, step, (y0 + y1) // 2) if horizontal else cut(cell, (x0 + x1) // 2, step)
    if label:
        cell.add(gdstk.Label(net, (um(outer[0] + RING // 2), um((outer[1] + outer[3]) // 2)),
                             layer=LAYERS["Metal1"][0], texttype=TEXT_TYPE))
    return [um(value) for value in outer], [um(value) for value in inner]


# ----------------------------------------------------------------------------
# One group in its ring
# ----------------------------------------------------------------------------

def group(cell, name, device_type, origin, options):
    """A matched pair A B B A in one row between two dummies, in its ring."""
    pmos = device_type == "pmos"
    kind, net = ("ntap", "VDD") if pmos else ("ptap", "VSS")
    kind = options.get("ring_kind", kind)
    x0, y0 = origin
    row_bottom = y0 + RING + MARGIN + 500
    unit_width = 2 * LENGTH + 3 * SD
    dummy_width = LENGTH + 2 * SD

    gaps = [options.get("dummy_gap", GAP), GAP, GAP, GAP, GAP]
    widths = [dummy_width, unit_width, unit_width, unit_width, unit_width, dummy_width]
    decoy = options.get("decoy")
    lefts, x = [], x0 + RING + MARGIN + (dummy_width + GAP if decoy else 0)
    for index, width in enumerate(widths):
        lefts.append(x)
        x += width + (gaps[index] if index < len(gaps) else 0)
    right_end = x
    inner = (x0 + RING, y0 + RING, right_end + MARGIN, row_bottom + FINGER + PAD + MARGIN)
    tie = (inner[1] - RING // 2, inner[3] + RING // 2)

    units, dummies = [], []
    for column, (left, letter) in enumerate(zip(lefts, " ABBA ")):
        if letter == " ":
            if column == 0 and options.get("no_dummy"):
                continue
            finger = options.get("dummy_finger", FINGER) if column == 0 else FINGER
            length = options.get("dummy_length", LENGTH) if column == 0 else LENGTH
            loose = column == 0 and options.get("dummy_loose")

            # a transistor of a shorter finger beyond the dummy, or between the dummy and the row
            if column == 0 and decoy:
                far = left - GAP - dummy_width
                transistor(cell, far if decoy == "far" else left, row_bottom, 1, FINGER - 500, tie=tie, psd=pmos)
                left = left if decoy == "far" else far
            bbox = transistor(cell, left, row_bottom, 1, finger, length, None if loose else tie, psd=pmos)
            dummies.append({"row": 0, "column": column, "bbox": bbox, "net": net})
        else:
            if column == 1 and options.get("unit_missing"):
                bbox = [um(left), um(row_bottom), um(left + unit_width), um(row_bottom + FINGER)]
            else:
                bbox = transistor(cell, left, row_bottom, 2, psd=pmos)
            units.append({"device": "M1" if letter == "A" else "M2", "row": 0, "column": column, "bbox": bbox})

    sides = [side for side in ("bottom", "top", "left", "right") if side != options.get("open_side")]
    outer, inner_um = ring(cell, kind, inner, options.get("ring_net", net), sides)
    if pmos or kind == "ntap":
        well = (inner[0] - RING - 620, inner[1] - RING - 620, inner[2] + RING + 620, inner[3] + RING + 620)
        if options.get("well_hole"):
            # a frame of NWell that leaves the second unit out
            hole = (lefts[2] - 300, row_bottom - 300, lefts[2] + unit_width + 300, row_bottom + FINGER + 300)
            box(cell, "NWell", well[0], well[1], hole[0], well[3])
            box(cell, "NWell", hole[2], well[1], well[2], well[3])
            box(cell, "NWell", hole[0], well[1], hole[2], hole[1])
            box(cell, "NWell", hole[0], hole[3], hole[2], well[3])
        else:
            box(cell, "NWell", *well)

    file_outer = list(outer)
    if options.get("file_offset"):
        file_outer[0] = round(file_outer[0] - options["file_offset"], 4)
    return {
        "name": name, "device_type": device_type,
        "model": "sg13_hv_pmos" if pmos else "sg13_hv_nmos", "devices": ["M1", "M2"],
        "ring": {"type": "ntap" if pmos else "ptap", "net": net, "outer": file_outer, "inner": inner_um,
                 "width": um(RING), "ties": []},
        "units": units, "dummies": dummies, "letters": {"M1": "A", "M2": "B"}, "rows": ["ABBA"],
        "arrangement": "common centroid",
    }


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CASES = {
    "good":             ({}, {}),
    "open_ring":        ({"open_side": "right"}, {}),
    "open_ring_pmos":   ({}, {"open_side": "top"}),
    "missing_dummy":    ({"no_dummy": True}, {}),
    "wrong_net":        ({"ring_net": "VDD"}, {}),
    "wrong_type":       ({"ring_kind": "ntap"}, {}),
    "dummy_finger":     ({"dummy_finger": 1500}, {}),
    "dummy_length":     ({"dummy_length": 600}, {}),
    "dummy_loose":      ({}, {"dummy_loose": True}),
    "dummy_inside":     ({"dummy_gap": 995}, {}),
    "dummy_past":       ({"dummy_gap": 1005}, {}),
    "decoy_near":       ({"decoy": "near"}, {}),
    "decoy_far":        ({"decoy": "far"}, {}),
    "outside_well":     ({}, {"well_hole": True}),
    "ring_moved":       ({"file_offset": 0.1}, {}),
    "unit_missing":     ({"unit_missing": True}, {}),
}


def write(name, nmos_options, pmos_options, out):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    groups = [group(cell, "pair_n", "nmos", (0, 0), nmos_options),
              group(cell, "pair_p", "pmos", (0, 12000), pmos_options)]
    library.write_gds(str(out / f"{name}.gds"))
    described = {"cell": name, "unit": "um", "generator": "tests/cases/make_intent_cases.py",
                 "groups": groups, "singles": []}
    (out / f"{name}.groups.json").write_text(json.dumps(described, indent=2) + "\n")


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    out.mkdir(parents=True, exist_ok=True)
    for name, (nmos_options, pmos_options) in CASES.items():
        write(name, nmos_options, pmos_options, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
