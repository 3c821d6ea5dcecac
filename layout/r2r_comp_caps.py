# ============================================================================
# r2r_comp_caps.py   MIM compensation capacitors of the op amp
# ============================================================================

import sys

import gdstk

from drawing import Box, bounding_box, label, rect, snap, to_um
from groups import Drawn, LayoutError, library, main
from sizing import read_sizing

CELL = "r2r_comp_caps"

PLAN = {
    "plate_gap":  3000,   # Metal5 to Metal5 between the capacitors
    "strap":      2000,   # TopMetal1 strap across the gap
}


def build(cell, sizing_path, pcells_path, passives=None):
    """The capacitors side by side on their bottoms; a TopMetal1 strap joins the top plates,
    which must share one net."""
    part = read_sizing(sizing_path, cell)
    capacitors = [passive for passive in part.passives if passive.pcell == "cmim"]
    if not capacitors or len(capacitors) != len(part.passives) or part.groups:
        raise LayoutError(f"{cell} must hold MIM capacitors only")
    tops = {capacitor.net("p") for capacitor in capacitors}
    if len(tops) != 1:
        raise LayoutError(f"the top plates of {', '.join(c.name for c in capacitors)} are on "
                          f"{', '.join(sorted(tops))}, not one net")
    cells = {found.name: found for found in gdstk.read_gds(str(pcells_path)).cells}
    top = gdstk.Cell(cell)

    left, plates = 0, []
    for capacitor in capacitors:
        if capacitor.cell_name not in cells:
            raise LayoutError(f"{pcells_path} has no cell {capacitor.cell_name} for {capacitor.name}; "
                              "run layout/pcells.py first")
        found = cells[capacitor.cell_name]
        bottom_plate = bounding_box(found, "Metal5")
        x, y = left - bottom_plate.left, -bottom_plate.bottom
        top.add(gdstk.Reference(found, (to_um(x), to_um(y))))
        upper = bounding_box(found, "TopMetal1")
        plates.append((capacitor, Box(bottom_plate.left + x, bottom_plate.bottom + y, bottom_plate.right + x,
                                      bottom_plate.top + y), Box(upper.left + x, upper.bottom + y, upper.right + x,
                                                                 upper.top + y)))
        left += bottom_plate.width + PLAN["plate_gap"]

    # top plates
    for (_, _, first), (_, _, second) in zip(plates, plates[1:]):
        middle = snap((max(first.bottom, second.bottom) + min(first.top, second.top)) / 2)
        rect(top, "TopMetal1", Box(first.right, middle - PLAN["strap"] // 2, second.left, middle + PLAN["strap"] // 2))
    net = tops.pop()
    x, y = plates[0][2].centre
    label(top, "TopMetal1", net, x, y)

    # bottom plates, labelled beside the top plate
    for capacitor, bottom_plate, upper in plates:
        label(top, "Metal5", capacitor.net("n"), snap((bottom_plate.left + upper.left) / 2), upper.centre[1])
    missing = [port for port in part.ports if port != net and port not in {c.net("n") for c in capacitors}]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} are no net of the capacitors of {cell}")
    return library(top), top, Drawn(part, [], {})


if __name__ == "__main__":
    sys.exit(main(CELL, sys.argv, builder=build))
