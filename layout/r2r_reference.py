# ============================================================================
# r2r_reference.py   constant-gm reference, start-up and R1
# ============================================================================

import math
import sys

import gdstk

from drawing import Box, boxes_of, rect, snap, to_um, via_stack
from groups import PLAN, LayoutError, Track, main

CELL = "r2r_reference"

# The far contact of R1 rises by this much on Metal1, so that its track passes over
# the near contact's landing pad.
RISE = 800


def draw_resistor(top, part, cells, bottom):
    """R1 lies along x above the sections, centred on the cell; its contacts join Metal2 tracks."""
    tracks = []
    for passive in part.passives:
        if passive.pcell != "rppd":
            raise LayoutError(f"{passive.name}: {CELL} draws only rppd resistors, not {passive.pcell}")
        if passive.cell_name not in cells:
            raise LayoutError(f"the PCell file has no cell {passive.cell_name} for {passive.name}; run layout/pcells.py first")
        cell = cells[passive.cell_name]

        # the PCell draws the body along y; a quarter turn lays it along x
        contacts = sorted((box for box in boxes_of(cell, "Metal1")), key=lambda box: box.bottom)
        if len(contacts) != 2:
            raise LayoutError(f"{passive.cell_name} has {len(contacts)} Metal1 contacts, not 2")
        (low_x, low_y), (high_x, high_y) = cell.bounding_box()
        length = round((high_y - low_y) * 1000)
        origin_x = snap(length / 2 + low_y * 1000)
        origin_y = bottom - round(low_x * 1000)
        top.add(gdstk.Reference(cell, (to_um(origin_x), to_um(origin_y)), rotation=math.pi / 2))

        def turned(box):
            return Box.spanning(origin_x - box.bottom, origin_y + box.left, origin_x - box.top, origin_y + box.right)

        far, near = (turned(box) for box in contacts)
        (near_x, near_y), (far_x, far_y) = near.centre, far.centre
        nets = [net for _, net in passive.nets[:2]]
        via_stack(top, near_x, near_y, 1, 2)
        half = PLAN["stub_width"] // 2
        rect(top, "Metal1", Box(far_x - half, far_y - half, far_x + half, far_y + RISE + half))
        via_stack(top, far_x, far_y + RISE, 1, 2)
        left = min(near.left, far.left)
        tracks += [Track(nets[0], near_y, left, near_x + half), Track(nets[1], far_y + RISE, left, far_x + half)]
    return tracks


if __name__ == "__main__":
    sys.exit(main(CELL, sys.argv, draw_resistor))
