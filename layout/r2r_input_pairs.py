# ============================================================================
# r2r_input_pairs.py   common-centroid input pairs of the op amp
# ============================================================================

import dataclasses
import json
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import RULES, Box, bounding_box, boxes_of, cuts_along, label, rect, ring, snap, to_um, via_stack  # noqa: E402
from sizing import SizingError, read_sizing  # noqa: E402

CELL = "r2r_input_pairs"

# ----------------------------------------------------------------------------
# Floor plan in nm
# ----------------------------------------------------------------------------

PLAN = {
    "unit_gap":          400,   # Activ to Activ along a row
    "ring_gap":          600,   # row end to ring
    "ring_width":        500,
    "ring_clearance":    300,   # far gate track to ring
    "track_width":       300,
    "track_pitch":       600,
    "row_offset":       1650,   # centre line to row
    "stub_width":        290,
    "gate_pad_start":    180,   # from the Activ edge
    "gate_pad_end":      700,
    "gate_metal_start":  240,
    "gate_metal_end":    640,
    "dummy_bar":         350,   # dummy tie beyond the Activ edge
    "column_width":      300,
    "column_pitch":      600,
    "column_clearance":  600,   # ring to first Metal3 column
    "group_gap":        2000,   # ring to ring, for TGO.e and NW.f1
    "psd_beyond_pad":    100,
}

ROWS = ((0, 1), (1, -1))


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Unit transistor
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class UnitShape:
    cell: gdstk.Cell
    width: int             # Activ along x
    finger: int            # Activ along y
    gates: list            # (left, right) of each gate
    columns: list          # x of each source or drain column

    @classmethod
    def read(cls, cell):
        activ = bounding_box(cell, "Activ")
        if activ is None or (activ.left, activ.bottom) != (0, 0):
            raise LayoutError(f"{cell.name} is no unit transistor with its Activ at the origin")
        gates = sorted({(box.left, box.right) for box in boxes_of(cell, "GatPoly") if box.bottom < 0 < activ.top < box.top})
        columns = sorted({box.centre[0] for box in boxes_of(cell, "Metal1") if box.bottom <= 0 and box.top >= activ.top})
        if len(columns) != len(gates) + 1:
            raise LayoutError(f"{cell.name} has {len(gates)} gates and {len(columns)} contact columns")
        return cls(cell, activ.width, activ.height, gates, columns)

    @property
    def gate_span(self):
        return self.gates[0][0], self.gates[-1][1]

    @property
    def gate_centre(self):
        return snap(sum(self.gate_span) / 2)


@dataclasses.dataclass
class Placed:
    """A unit in a row. Local coordinates are the PCell's, and local y < 0 faces the centre line."""
    shape: UnitShape
    row: int
    column: int
    letter: str            # A, B, or D for a dummy
    left: int
    flip_x: bool
    flip_y: bool
    origin_y: int

    @property
    def origin_x(self):
        return self.left + self.shape.width if self.flip_x else self.left

    def point(self, x, y):
        return (self.origin_x - x if self.flip_x else self.origin_x + x,
                self.origin_y - y if self.flip_y else self.origin_y + y)

    def box(self, x0, y0, x1, y1):
        return Box.spanning(*self.point(x0, y0), *self.point(x1, y1))

    @property
    def activ(self):
        return self.box(0, 0, self.shape.width, self.shape.finger)

    def reference(self):
        return gdstk.Reference(self.shape.cell, (to_um(self.origin_x), to_um(self.origin_y)),
                               rotation=math.pi if self.flip_x else 0, x_reflection=self.flip_x != self.flip_y)


# ----------------------------------------------------------------------------
# Group plan
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class GroupPlan:
    group: object
    shape: UnitShape
    centre_y: int = 0

    @property
    def row_width(self):
        count = len(self.group.rows[0]) + 2
        return count * self.shape.width + (count - 1) * PLAN["unit_gap"]

    @property
    def near_gate(self):
        return PLAN["row_offset"] + self.shape.finger + (PLAN["gate_metal_start"] + PLAN["gate_metal_end"]) // 2

    @property
    def far_gate(self):
        return self.near_gate + PLAN["track_pitch"]

    @property
    def inner(self):
        half_width = snap(self.row_width / 2) + PLAN["ring_gap"]
        half_height = self.far_gate + PLAN["track_width"] // 2 + PLAN["ring_clearance"]
        return Box(-half_width, self.centre_y - half_height, half_width, self.centre_y + half_height)

    @property
    def outer(self):
        return self.inner.grown(PLAN["ring_width"])

    def tracks(self):
        """{(net, row): y} of the Metal2 tracks.

        The device met first in a row takes the tracks nearer that row. The
        rows start with different devices, so A and B have alike wires over
        the whole group."""
        pitch, centre = PLAN["track_pitch"], self.centre_y
        found = {}
        for row, sign in ROWS:
            near, far = (self.group.device(letter) for letter in dict.fromkeys(self.group.rows[row] + "AB"))
            found[self.group.source, row] = centre
            found[near.drain, row] = centre + sign * 2 * pitch
            found[far.drain, row] = centre + sign * pitch
            found[near.gate, row] = centre + sign * self.near_gate
            found[far.gate, row] = centre + sign * self.far_gate
        return found

    def units(self):
        placed, left = [], -snap(self.row_width / 2)
        pitch = self.shape.width + PLAN["unit_gap"]
        for row, sign in ROWS:
            for column, letter in enumerate("D" + self.group.rows[row] + "D"):
                unit_left = left + column * pitch
                flip_x = 2 * unit_left + self.shape.width > 0
                placed.append(Placed(self.shape, row, column, letter, unit_left, flip_x, sign < 0,
                                     self.centre_y + sign * PLAN["row_offset"]))
        return placed


# ----------------------------------------------------------------------------
# Group drawing
# ----------------------------------------------------------------------------

def draw_unit(top, unit):
    shape, finger = unit.shape, unit.shape.finger
    gate_left, gate_right = shape.gate_span
    top.add(unit.reference())

    # gate bar
    rect(top, "GatPoly", unit.box(gate_left, finger + PLAN["gate_pad_start"], gate_right, finger + PLAN["gate_pad_end"]))
    cut_y = finger + (PLAN["gate_pad_start"] + PLAN["gate_pad_end"] - RULES["cont"]) // 2
    cut_row = unit.box(gate_left + RULES["cont_in_poly"], cut_y, gate_right - RULES["cont_in_poly"], cut_y + RULES["cont"])
    cuts_along(top, "Cont", cut_row, RULES["cont"], RULES["cont_pitch"])
    rect(top, "Metal1", unit.box(gate_left, finger + PLAN["gate_metal_start"], gate_right, finger + PLAN["gate_metal_end"]))

    # widened source and drain columns
    half = PLAN["stub_width"] // 2
    for x in shape.columns:
        rect(top, "Metal1", unit.box(x - half, 0, x + half, finger))


def wire_unit(top, plan, unit, tracks):
    device, half = plan.group.device(unit.letter), PLAN["stub_width"] // 2
    row_edge = unit.point(0, 0)[1]

    # source and drain down to the channel
    for index, x in enumerate(unit.shape.columns):
        net = device.drain if index % 2 else device.source
        depth = abs(row_edge - tracks[net, unit.row])
        rect(top, "Metal1", unit.box(x - half, -depth - half, x + half, 0))
        via_stack(top, *unit.point(x, -depth), 1, 2)

    # gate up to its track
    gate_x, finger = unit.shape.gate_centre, unit.shape.finger
    height = abs(tracks[device.gate, unit.row] - row_edge)
    if height > finger + PLAN["gate_metal_end"]:
        rect(top, "Metal1", unit.box(gate_x - half, finger + PLAN["gate_metal_start"], gate_x + half, height + half))
    via_stack(top, *unit.point(gate_x, height), 1, 2)


def tie_dummy(top, plan, unit):
    shape, finger, inner = unit.shape, unit.shape.finger, plan.inner
    half, gate_left, gate_right = PLAN["stub_width"] // 2, *shape.gate_span
    ring_x = inner.left - PLAN["ring_width"] // 2 if unit.column == 0 else inner.right + PLAN["ring_width"] // 2
    for wire in (unit.box(shape.columns[0] - half, -PLAN["dummy_bar"], shape.columns[-1] + half, RULES["via_end"]),
                 unit.box(gate_left, finger + PLAN["gate_metal_start"], gate_right, finger + PLAN["gate_metal_end"])):
        rect(top, "Metal1", Box(min(wire.left, ring_x), wire.bottom, max(wire.right, ring_x), wire.top))


def draw_group(top, plan, columns):
    group, shape, tracks = plan.group, plan.shape, plan.tracks()

    # units and dummies
    units = plan.units()
    for unit in units:
        draw_unit(top, unit)
        if unit.letter == "D":
            tie_dummy(top, plan, unit)
        else:
            wire_unit(top, plan, unit, tracks)

    # tracks out to the Metal3 columns
    for net, y in sorted({(net, y) for (net, _), y in tracks.items()}):
        left, right = columns[net]
        rect(top, "Metal2", Box(left - PLAN["column_width"] // 2, y - PLAN["track_width"] // 2,
                                right + PLAN["column_width"] // 2, y + PLAN["track_width"] // 2))
        for x in (left, right):
            via_stack(top, x, y, 2, 3)

    # ring, implant and wells
    outer = ring(top, group.ring, plan.inner, PLAN["ring_width"])
    if group.kind == "pmos":
        reach = PLAN["row_offset"] + shape.finger + PLAN["gate_pad_end"] + PLAN["psd_beyond_pad"]
        half_row = snap(plan.row_width / 2) + RULES["psd_over_pactiv"]
        rect(top, "pSD", Box(-half_row, plan.centre_y - reach, half_row, plan.centre_y + reach))
        rect(top, "NWell", outer.grown(RULES["nwell_over_tgo_activ"]))
        rect(top, "ThickGateOx", outer.grown(RULES["nwell_over_tgo_activ"]))
    else:
        rect(top, "ThickGateOx", outer.grown(RULES["tgo_over_activ"]))
    return units, outer


# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------

def column_order(plan):
    """Nets of the columns on the left, from the ring outwards.

    The right side holds them in reverse, so that the nets of A and B have
    alike neighbours and alike lengths of track."""
    first, second = plan.group.devices
    return [first.gate, first.drain, plan.group.source, second.drain, second.gate]


def column_places(plans):
    slots = {}
    for plan in plans:
        for slot, net in enumerate(column_order(plan)):
            if slots.setdefault(net, slot) != slot:
                raise LayoutError(f"group {plan.group.name} puts {net} in Metal3 column {slot} and an earlier group in column "
                                  f"{slots[net]}; list the devices of every group in the same order of gates")
    count = max(len(column_order(plan)) for plan in plans)
    reach = max(plan.outer.right for plan in plans)

    def x(slot):
        return reach + PLAN["column_clearance"] + slot * PLAN["column_pitch"] + PLAN["column_width"] // 2

    return {net: (-x(slot), x(count - 1 - slot)) for net, slot in slots.items()}


def column_spans(drawn):
    spans = {}
    for plan, _, outer in drawn:
        for net in column_order(plan):
            low, high = spans.get(net, (outer.bottom, outer.top))
            spans[net] = (min(low, outer.bottom), max(high, outer.top))
    return spans


def check_columns(columns, spans):
    # Columns of one slot only meet where a net skips a group between two others.
    for side in (0, 1):
        taken = sorted((columns[net][side], *spans[net], net) for net in spans)
        for (x, _, top, net), (next_x, bottom, _, other) in zip(taken, taken[1:]):
            if x == next_x and bottom < top + RULES["metal_space"]:
                raise LayoutError(f"the Metal3 columns of {net} and {other} overlap")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def build(sizing_path, pcells_path):
    groups, ports = read_sizing(sizing_path, CELL)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(pcells_path)).cells}
    plans = []
    for group in groups:
        if group.unit.name not in cells:
            raise LayoutError(f"{pcells_path} has no cell {group.unit.name} for group {group.name}; run layout/pcells.py first")
        plans.append(GroupPlan(group, UnitShape.read(cells[group.unit.name])))

    # groups upwards in file order
    bottom = 0
    for plan in plans:
        plan.centre_y = bottom + plan.outer.height // 2
        bottom += plan.outer.height + PLAN["group_gap"]

    columns = column_places(plans)
    top = gdstk.Cell(CELL)
    drawn = [(plan, *draw_group(top, plan, columns)) for plan in plans]

    # Metal3 columns
    spans = column_spans(drawn)
    check_columns(columns, spans)
    for net, (low, high) in spans.items():
        for x in columns[net]:
            rect(top, "Metal3", Box(x - PLAN["column_width"] // 2, low, x + PLAN["column_width"] // 2, high))

    # port labels
    for net, (low, high) in spans.items():
        label(top, "Metal3", net, columns[net][0], snap((low + high) / 2))
    rails = {}
    for plan, _, outer in drawn:
        rails.setdefault(plan.group.ring_net, (outer.left + PLAN["ring_width"] // 2, plan.centre_y))
    for net, (x, y) in rails.items():
        label(top, "Metal1", net, x, y)
    missing = [port for port in ports if port not in spans and port not in rails]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} are no net of the groups of {CELL}")

    output = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    used = {cell.name: cell for plan in plans for cell in [plan.shape.cell, *plan.shape.cell.dependencies(True)]}
    output.add(top, *used.values())
    return output, top, drawn


# ----------------------------------------------------------------------------
# Groups file
# ----------------------------------------------------------------------------

def describe(top, drawn):
    (left, bottom), (right, upper) = top.bounding_box()
    groups = []
    for plan, units, outer in drawn:
        group = plan.group
        groups.append({
            "name":        group.name,
            "device_type": group.kind,
            "model":       group.devices[0].model,
            "unit_cell":   plan.shape.cell.name,
            "devices":     {"A": group.devices[0].name, "B": group.devices[1].name},
            "rows":        group.rows,
            "ring":        {"type": group.ring, "net": group.ring_net, "outer": outer.um(), "inner": plan.inner.um(),
                            "width": to_um(PLAN["ring_width"])},
            "units":       [{"device": group.device(unit.letter).name, "row": unit.row, "column": unit.column,
                             "bbox": unit.activ.um(), "mirrored": unit.flip_x}
                            for unit in units if unit.letter != "D"],
            "dummies":     [{"row": unit.row, "column": unit.column, "bbox": unit.activ.um(), "net": group.ring_net}
                            for unit in units if unit.letter == "D"],
        })
    return {"cell": CELL, "unit": "um", "bbox": [round(value, 4) for value in (left, bottom, right, upper)],
            "area_um2": round((right - left) * (upper - bottom), 3), "groups": groups}


def main(argv):
    if len(argv) != 5:
        sys.stderr.write(f"usage: {argv[0]} SIZING.json PCELLS.gds OUT.gds GROUPS.json\n")
        return 2
    sizing_path, pcells_path, gds_path, groups_path = map(Path, argv[1:])
    if not pcells_path.is_file():
        sys.stderr.write(f"{CELL}: {pcells_path} does not exist; run layout/pcells.py first\n")
        return 1
    try:
        library, top, drawn = build(sizing_path, pcells_path)
    except (SizingError, LayoutError) as error:
        sys.stderr.write(f"{CELL}: {error}\n")
        return 1

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    described = describe(top, drawn)
    groups_path.parent.mkdir(parents=True, exist_ok=True)
    groups_path.write_text(json.dumps(described, indent=2) + "\n")
    print(f"{CELL}: {gds_path}, {described['area_um2']} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
