# ============================================================================
# r2r_comp_caps.py   MIM compensation capacitors of the op amp
# ============================================================================

import sys

import gdstk

from drawing import Box, bounding_box, label, rect, snap, to_um, via_stack
from groups import Drawn, LayoutError, Track, draw_columns, library, main
from sizing import read_sizing

CELL = "r2r_comp_caps"

PLAN = {
    "plate_gap":    3000,   # Metal5 to Metal5 between the capacitors
    "strap":        2000,   # TopMetal1 strap across the gap
    "tab_width":    1000,   # Metal5 tab of a bottom plate
    "tab_inset":    1000,   # from the plate's left edge
    "first_drop":   2000,   # plate bottom to the first track
    "drop_pitch":   1200,   # track to track below the plates
    "pad":           800,   # Metal5 landing of the top plate's via
    "topvia":        420,   # TV1.a
    "topvia_rise":   600,   # TopVia1 above the track, beside the Via4
    "topvia_enclosure": 420,   # TV1.d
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
    bottoms = [capacitor.net("n") for capacitor, _, _ in plates]
    missing = [port for port in part.ports if port != net and port not in bottoms]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} are no net of the capacitors of {cell}")

    # Ports below the plates: the bottom plates drop on Metal5 tabs, the top plates
    # on a TopMetal1 tab between the first two capacitors, each to a Metal2 track that
    # runs to its Metal3 column on the left. A track lies below the tabs that it passes.
    lowest = min(plate.bottom for _, plate, _ in plates)
    drop = lowest - PLAN["first_drop"]
    tracks, half = [], PLAN["tab_width"] // 2
    for index, (capacitor, plate, _) in enumerate(plates):
        x = plate.left + PLAN["tab_inset"] + half
        y = drop - (2 * index if index else 0) * PLAN["drop_pitch"]
        rect(top, "Metal5", Box(x - half, y - 145, x + half, plate.bottom))
        via_stack(top, x, y, 2, 5)
        tracks.append(Track(capacitor.net("n"), y, None, x + 150))
        if index == 0:
            # the top plates' tab, in the gap after the first capacitor
            first, second = plates[0][2], plates[1][2] if len(plates) > 1 else None
            tab_left, tab_right = first.right, second.left if second else first.right + 2 * PLAN["strap"]
            out_x, out_y = snap((tab_left + tab_right) / 2), drop - PLAN["drop_pitch"]
            via_y = out_y + PLAN["topvia_rise"]
            rect(top, "Metal5", Box(out_x - PLAN["pad"] // 2, out_y - PLAN["pad"] // 2, out_x + PLAN["pad"] // 2,
                                    via_y + PLAN["pad"] // 2))
            rect(top, "TopVia1", Box.centred(out_x, via_y, PLAN["topvia"], PLAN["topvia"]))
            upper = min(first.top, second.top) if second else first.top
            rect(top, "TopMetal1", Box(tab_left, via_y - PLAN["topvia"] // 2 - PLAN["topvia_enclosure"], tab_right, upper))
            via_stack(top, out_x, out_y, 2, 5)
            tracks.append(Track(net, out_y, None, out_x + 150))

    order = [port for port in part.ports]
    columns = draw_columns(top, tracks, [], order, min(plate.left for _, plate, _ in plates))
    for name, (x, low, high) in columns.items():
        label(top, "Metal3", name, x, snap((low + high) / 2))
    return library(top), top, Drawn(part, [], columns)


if __name__ == "__main__":
    sys.exit(main(CELL, sys.argv, builder=build))
