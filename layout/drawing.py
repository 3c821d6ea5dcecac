# ============================================================================
# drawing.py   shared gdstk drawing helpers for SG13G2 layouts
# ============================================================================

import dataclasses
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clinch.kit import LAYERS, TEXT_TYPE  # noqa: E402

METALS    = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS      = ["Via1", "Via2", "Via3", "Via4"]

# ----------------------------------------------------------------------------
# Rules in nm (the kit's DRC deck)
# ----------------------------------------------------------------------------

GRID = 5

# Geometry is held in integer nm so that every shape stays on the 5 nm grid.
# It is turned into um only where gdstk draws it.

RULES = {
    "cont":                 160,   # Cnt.a
    "cont_space":           180,   # Cnt.b
    "cont_pitch":           360,   # Cnt.b with room for grid snapping
    "cont_in_activ":         70,   # Cnt.c
    "cont_in_poly":          70,   # Cnt.d
    "poly_cont_to_activ":   140,   # Cnt.e
    "metal1_width":         160,   # M1.a
    "metal1_space":         180,   # M1.b
    "metal1_wide_space":    220,   # M1.e
    "metal_width":          200,   # Mn.a
    "metal_space":          210,   # Mn.b
    "metal_min_area":    144000,   # Mn.d, nm2
    "via":                  190,   # V1.a, Vn.a
    "via_space":            220,   # V1.b, Vn.b
    "via_end":               50,   # V1.c1, Mn.c1
    "psd_over_ptap":         30,   # pSD.c1
    "psd_over_pactiv":      180,   # pSD.c
    "tgo_over_activ":       270,   # TGO.a
    "tgo_space":            860,   # TGO.e
    "nwell_over_tgo_activ": 620,   # NW.c1, NW.e1
    "nwell_to_tgo_activ":   620,   # NW.d1, NW.f1
}


def snap(value):
    return GRID * round(value / GRID)


def to_nm(microns):
    return round(microns * 1000)


def to_um(nanometres):
    return round(nanometres / 1000, 4)


# ----------------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    @classmethod
    def spanning(cls, x0, y0, x1, y1):
        return cls(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return snap((self.left + self.right) / 2), snap((self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def um(self):
        return [to_um(self.left), to_um(self.bottom), to_um(self.right), to_um(self.top)]


def bounding_box(cell, layer):
    number, datatype = LAYERS[layer]
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]
    if not boxes:
        return None
    return Box(to_nm(min(box[0][0] for box in boxes)), to_nm(min(box[0][1] for box in boxes)),
               to_nm(max(box[1][0] for box in boxes)), to_nm(max(box[1][1] for box in boxes)))


def boxes_of(cell, layer):
    number, datatype = LAYERS[layer]
    return [Box(*(to_nm(value) for corner in polygon.bounding_box() for value in corner))
            for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def rect(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((to_um(box.left), to_um(box.bottom)), (to_um(box.right), to_um(box.top)), layer=number, datatype=datatype))
    return box


def cuts_along(cell, layer, box, size, pitch, margin=0):
    """Square cuts along the middle line of box, spread evenly over its long side."""
    horizontal = box.width >= box.height
    length = (box.width if horizontal else box.height) - 2 * margin
    count = max(1, (length - size) // pitch + 1)
    start = (box.left if horizontal else box.bottom) + margin + (length - size - (count - 1) * pitch) / 2
    across = (box.bottom + box.top - size) / 2 if horizontal else (box.left + box.right - size) / 2
    for index in range(count):
        along = snap(start + index * pitch)
        x, y = (along, snap(across)) if horizontal else (snap(across), along)
        rect(cell, layer, Box(x, y, x + size, y + size))
    return count


def via_stack(cell, x, y, lower, upper):
    """Single cuts from metal lower to metal upper (1 to 5) at (x, y), with landing pads.

    The pads of the end metals are just wide enough for the cut, so the wires
    that they land on must be at least that wide. A pad between two cuts is
    stretched in y to the metal's minimum area."""
    pad = RULES["via"] + 2 * RULES["via_end"]
    for level in range(lower, upper + 1):
        height = pad
        if lower < level < upper:
            height = max(pad, snap(RULES["metal_min_area"] / pad + GRID))
        rect(cell, METALS[level - 1], Box.centred(x, y, pad, height))
        if level < upper:
            rect(cell, CUTS[level - 1], Box.centred(x, y, RULES["via"], RULES["via"]))


def label(cell, metal, text, x, y):
    number, _ = LAYERS[metal]
    cell.add(gdstk.Label(text, (to_um(x), to_um(y)), layer=number, texttype=TEXT_TYPE))


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def ring(cell, kind, inner, width):
    """A closed tap ring of Activ, contacts and Metal1 around inner; returns its outer box.

    A ptap ring gets its own pSD. An ntap ring takes no implant, and the
    caller draws the NWell, which also holds the devices inside."""
    outer = inner.grown(width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom), Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, outer.bottom, inner.left, outer.top), Box(inner.right, outer.bottom, outer.right, outer.top)]
    for side in sides:
        rect(cell, "Activ", side)
        rect(cell, "Metal1", side)

    # contacts, corners on the horizontal sides
    size, pitch = RULES["cont"], RULES["cont_pitch"]
    for side in sides[:2]:
        cuts_along(cell, "Cont", side, size, pitch, margin=(width - size) // 2)
    for side in (Box(outer.left, inner.bottom, inner.left, inner.top), Box(inner.right, inner.bottom, outer.right, inner.top)):
        cuts_along(cell, "Cont", side, size, pitch, margin=RULES["cont_space"])

    if kind == "ptap":
        grow = RULES["psd_over_ptap"]
        implant_inner, implant_outer = inner.grown(-grow), outer.grown(grow)
        for side in (Box(implant_outer.left, implant_outer.bottom, implant_outer.right, implant_inner.bottom),
                     Box(implant_outer.left, implant_inner.top, implant_outer.right, implant_outer.top),
                     Box(implant_outer.left, implant_outer.bottom, implant_inner.left, implant_outer.top),
                     Box(implant_inner.right, implant_outer.bottom, implant_outer.right, implant_outer.top)):
            rect(cell, "pSD", side)
    elif kind != "ntap":
        raise ValueError(f"ring kind {kind!r} is neither ptap nor ntap")
    return outer
