# ============================================================================
# groups.py   device groups in rows, rings, tracks and columns
# ============================================================================

import dataclasses
import json
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import RULES, Box, bounding_box, boxes_of, cuts_along, label, rect, ring, snap, to_um, via_stack  # noqa: E402
from sizing import LETTERS, SizingError, read_sizing  # noqa: E402

# ----------------------------------------------------------------------------
# Floor plan in nm
# ----------------------------------------------------------------------------

PLAN = {
    "unit_gap":          400,   # Activ to Activ along a row
    "ring_gap":          600,   # row end to ring
    "ring_width":        500,
    "ring_clearance":    300,   # outer track to ring
    "track_width":       300,
    "track_pitch":       600,
    "tracks_to_activ":   800,   # upper source and drain track to the Activ
    "activ_to_tracks":  1000,   # Activ to the lower gate track
    "stub_width":        290,
    "gate_pad_start":    180,   # from the Activ edge
    "gate_pad_end":      700,
    "gate_metal_start":  240,
    "gate_metal_end":    640,
    "dummy_bar":         350,   # dummy tie beyond the Activ edge
    "column_width":      300,
    "column_pitch":      600,
    "column_clearance":  600,   # ring to first Metal3 column
    "column_least":     1000,   # shortest Metal3 column
    "section_gap":      2000,   # ring to ring, for TGO.e and NW.f1
    "passive_gap":      2000,   # ring or well to a passive device
    "psd_beyond_pad":    100,
    "psd_below_activ":   700,   # past the PCell's own pSD, which would leave notches
    "row_width":       60000,   # widest row that the arrangement aims for
    "tie_reach":       19000,   # Activ of an NMOS unit to the nearest substrate tie (LU.b, 20 um)
    "tie_clearance":     600,   # row's tracks to a tie across the section
}

SECTION_ORDER = ("nmos", "pmos")   # from the bottom up


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

def spread(counts):
    """One half-row: each device's units spread evenly over it."""
    total = sum(counts)
    places = sorted(((index + 0.5) * total / count, letter)
                    for letter, count in zip(LETTERS, counts) for index in range(count))
    return "".join(letter for _, letter in places)


def symmetric_row(counts):
    """A row that mirrors about its centre; the odd units of each device go to the middle."""
    half = spread([count // 2 for count in counts])
    middle = "".join(letter for letter, count in zip(LETTERS, counts) if count % 2)
    return half + middle + half[::-1]


def shares(counts, rows):
    """Units of each device in each row. The extra units of a device go to the rows
    that hold least so far, taken alternately from the outer rows inwards, so that
    every row has about the same length and the centroid stays in the middle."""
    table = [[count // rows for count in counts] for _ in range(rows)]
    preference = [row for pair in zip(range(rows), reversed(range(rows))) for row in pair][:rows]
    preference = list(dict.fromkeys(preference))
    for index in sorted(range(len(counts)), key=lambda index: -counts[index]):
        order = preference if index % 2 == 0 else preference[1:] + preference[:1]
        for _ in range(counts[index] % rows):
            row = min((row for row in order if table[row][index] == counts[index] // rows),
                      key=lambda row: (sum(table[row]), order.index(row)))
            table[row][index] += 1
    return table


def arrange(counts, rows=1):
    """Rows of letters (A for the first device) for a matched set."""
    if rows < 1 or any(count < 1 for count in counts):
        raise LayoutError(f"cannot arrange {counts} units in {rows} rows")
    return [symmetric_row(share) for share in shares(counts, rows)]


def centroid_offset(rows, letter):
    """Distance of a device's centroid from the array's centre, in unit pitches (x, y)."""
    places = [(column - (len(row) - 1) / 2, index - (len(rows) - 1) / 2)
              for index, row in enumerate(rows) for column, found in enumerate(row) if found == letter]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def is_common_centroid(rows, letters):
    return all(max(abs(value) for value in centroid_offset(rows, letter)) < 1e-9 for letter in letters)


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
    """A unit in a row; device is None for a dummy. Local coordinates are the PCell's."""
    shape: UnitShape
    device: object
    row: int
    column: int
    left: int
    bottom: int
    flip_x: bool

    @property
    def dummy(self):
        return self.device is None

    @property
    def origin_x(self):
        return self.left + self.shape.width if self.flip_x else self.left

    def point(self, x, y):
        return (self.origin_x - x if self.flip_x else self.origin_x + x, self.bottom + y)

    def box(self, x0, y0, x1, y1):
        return Box.spanning(*self.point(x0, y0), *self.point(x1, y1))

    @property
    def activ(self):
        return self.box(0, 0, self.shape.width, self.shape.finger)

    def reference(self):
        return gdstk.Reference(self.shape.cell, (to_um(self.origin_x), to_um(self.bottom)),
                               rotation=math.pi if self.flip_x else 0, x_reflection=self.flip_x)


# ----------------------------------------------------------------------------
# Rows and sections
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    """Units of one or more groups between two dummies, with its channels."""
    slots: list            # (device, shape) from left to right, without the dummies
    groups: list
    dummies: tuple         # shapes of the left and right dummy
    index: int = 0
    bottom: int = 0
    placed: list = dataclasses.field(default_factory=list)

    @property
    def shapes(self):
        return [self.dummies[0]] + [shape for _, shape in self.slots] + [self.dummies[1]]

    @property
    def width(self):
        shapes = self.shapes
        return sum(shape.width for shape in shapes) + (len(shapes) - 1) * PLAN["unit_gap"]

    @property
    def finger(self):
        return max(shape.finger for _, shape in self.slots)

    def nets(self, which):
        found = []
        for device, _ in self.slots:
            for net in ((device.source, device.drain) if which == "sd" else (device.gate,)):
                if net not in found:
                    found.append(net)
        # odd rows take the reverse order, so that alike devices see alike wires over the group
        return found[::-1] if self.index % 2 else found

    @property
    def activ_bottom(self):
        return self.bottom + PLAN["track_width"] // 2 + (len(self.nets("sd")) - 1) * PLAN["track_pitch"] \
            + PLAN["tracks_to_activ"]

    @property
    def activ_top(self):
        return self.activ_bottom + self.finger

    def tracks(self):
        """{(net, kind): y} of the row's Metal2 tracks, kind sd or gate."""
        found = {}
        for index, net in enumerate(self.nets("sd")):
            found[net, "sd"] = self.bottom + PLAN["track_width"] // 2 + index * PLAN["track_pitch"]
        for index, net in enumerate(self.nets("gate")):
            found[net, "gate"] = self.activ_top + PLAN["activ_to_tracks"] + index * PLAN["track_pitch"]
        return found

    @property
    def top(self):
        return max(self.tracks().values()) + PLAN["track_width"] // 2

    def place(self):
        left = -snap(self.width / 2)
        self.placed = []
        devices = [None] + [device for device, _ in self.slots] + [None]
        for column, (device, shape) in enumerate(zip(devices, self.shapes)):
            flip_x = 2 * left + shape.width > 0
            self.placed.append(Placed(shape, device, self.index, column, left, self.activ_bottom, flip_x))
            left += shape.width + PLAN["unit_gap"]
        return self.placed


@dataclasses.dataclass
class Section:
    """Every group of one device type, in one ring. ties holds the rows above which
    a substrate tie crosses a ptap section."""
    kind: str
    ring: str
    ring_net: str
    rows: list
    bottom: int = 0
    ties: list = dataclasses.field(default_factory=list)

    @property
    def width(self):
        return max(row.width for row in self.rows)

    def stack(self):
        y = self.bottom + PLAN["ring_width"] + PLAN["ring_clearance"]
        for index, row in enumerate(self.rows):
            row.index, row.bottom = index, y
            y = row.top + PLAN["track_pitch"] - PLAN["track_width"]
            if index in self.ties:
                y = row.top + 2 * PLAN["tie_clearance"] + PLAN["ring_width"]

    def tie_bars(self):
        """The ties across the section, from ring side to ring side."""
        inner = self.inner
        return [Box(inner.left, self.rows[index].top + PLAN["tie_clearance"], inner.right,
                    self.rows[index].top + PLAN["tie_clearance"] + PLAN["ring_width"]) for index in sorted(self.ties)]

    def farthest_gap(self):
        """Where a ptap section's units lie beyond tie_reach of the ring and its ties,
        the row above which a new tie would lie nearest the middle of that stretch;
        None when every unit is within reach."""
        inner = self.inner
        lines = sorted([inner.bottom, inner.top] + [y for bar in self.tie_bars() for y in (bar.bottom, bar.top)])
        for row in self.rows:
            low, high = row.activ_bottom, row.activ_top
            points = [low, high] + [(a + b) / 2 for a, b in zip(lines, lines[1:]) if low < (a + b) / 2 < high]
            for y in points:
                if min(abs(y - line) for line in lines) > PLAN["tie_reach"]:
                    below = max(line for line in lines if line <= y)
                    above = min(line for line in lines if line >= y)
                    middle = (below + above) / 2
                    gaps = [index for index in range(len(self.rows) - 1) if index not in self.ties]
                    if not gaps:
                        raise LayoutError(f"a row of the {self.kind} section is {to_um(high - low)} um tall, "
                                          f"beyond the reach of a substrate tie on both sides")
                    return min(gaps, key=lambda index: abs(self.rows[index].top - middle))
        return None

    def place_ties(self):
        """Stack the rows, adding substrate ties across a ptap section until every
        unit's Activ lies within tie_reach of the ring or a tie (the kit's LU.b)."""
        self.stack()
        while self.ring == "ptap":
            gap = self.farthest_gap()
            if gap is None:
                break
            self.ties.append(gap)
            self.stack()

    @property
    def inner(self):
        half = snap(self.width / 2) + PLAN["ring_gap"]
        top = self.rows[-1].top + PLAN["ring_clearance"]
        return Box(-half, self.bottom + PLAN["ring_width"], half, top)

    @property
    def outer(self):
        return self.inner.grown(PLAN["ring_width"])

    @property
    def reach(self):
        """The section's extent with its well and oxide."""
        return self.outer.grown(RULES["nwell_over_tgo_activ"] if self.kind == "pmos" else RULES["tgo_over_activ"])


def group_rows(group, shapes):
    """Rows of a matched set: as given, or arranged to about the planned row width."""
    if group.rows is not None:
        patterns = group.rows
    else:
        patterns = arrange(group.counts, row_count(group.counts, shapes[group.unit.name].width + PLAN["unit_gap"]))
    return [row_of([(group.device(letter), shapes[group.device(letter).unit.name]) for letter in pattern], [group],
                   shapes) for pattern in patterns]


def row_of(slots, groups, shapes):
    """A row with a one-finger dummy of its end unit at each end."""
    return Row(slots, groups, (shapes[slots[0][0].unit.dummy.name], shapes[slots[-1][0].unit.dummy.name]))


def row_count(counts, pitch):
    """Rows for about the planned width; a nearby count that gives a common centroid is
    taken first, fewer rows before more."""
    needed = max(1, math.ceil(sum(counts) * pitch / PLAN["row_width"]))
    for rows in [*range(needed, needed + 3), *range(needed - 1, 0, -1)]:
        if rows <= sum(counts) and is_common_centroid(arrange(counts, rows), LETTERS[:len(counts)]):
            return rows
    return needed


def single_rows(groups, shapes):
    """Unmatched devices side by side, a new row where the planned width is passed."""
    rows, slots, width = [], [], 0
    for group in groups:
        device = group.devices[0]
        shape = shapes[device.unit.name]
        added = device.count * (shape.width + PLAN["unit_gap"])
        if slots and width + added > PLAN["row_width"]:
            rows.append(row_of(slots, [], shapes))
            slots, width = [], 0
        slots += [(device, shape)] * device.count
        width += added
    if slots:
        rows.append(row_of(slots, [], shapes))
    for row in rows:
        row.groups = [group for group in groups if any(device is group.devices[0] for device, _ in row.slots)]
    return rows


def sections(part, shapes):
    found = []
    for kind in SECTION_ORDER:
        groups = part.section(kind)
        if not groups:
            continue
        rows = [row for group in groups if group.matched for row in group_rows(group, shapes)]
        rows += single_rows([group for group in groups if not group.matched], shapes)
        found.append(Section(kind, groups[0].ring, groups[0].ring_net, rows))
    return found


# ----------------------------------------------------------------------------
# Units and dummies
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


def wire_unit(top, unit, tracks):
    device, half = unit.device, PLAN["stub_width"] // 2

    # source and drain down to their tracks
    for index, x in enumerate(unit.shape.columns):
        net = device.drain if index % 2 else device.source
        depth = unit.bottom - tracks[net, "sd"]
        rect(top, "Metal1", unit.box(x - half, -depth - half, x + half, 0))
        via_stack(top, *unit.point(x, -depth), 1, 2)

    # gate up to its track
    gate_x, finger = unit.shape.gate_centre, unit.shape.finger
    height = tracks[device.gate, "gate"] - unit.bottom
    rect(top, "Metal1", unit.box(gate_x - half, finger + PLAN["gate_metal_start"], gate_x + half, height + half))
    via_stack(top, *unit.point(gate_x, height), 1, 2)


def tie_dummy(top, unit, inner):
    shape, finger = unit.shape, unit.shape.finger
    half, (gate_left, gate_right) = PLAN["stub_width"] // 2, shape.gate_span
    ring_x = inner.left - PLAN["ring_width"] // 2 if unit.column == 0 else inner.right + PLAN["ring_width"] // 2
    for wire in (unit.box(shape.columns[0] - half, -PLAN["dummy_bar"], shape.columns[-1] + half, RULES["via_end"]),
                 unit.box(gate_left, finger + PLAN["gate_metal_start"], gate_right, finger + PLAN["gate_metal_end"])):
        rect(top, "Metal1", Box(min(wire.left, ring_x), wire.bottom, max(wire.right, ring_x), wire.top))


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Track:
    net: str
    y: int
    left: int
    right: int


def tie_bar(top, bar):
    """A ptap bar that joins the ring's sides: Activ, contacts, Metal1 and pSD."""
    rect(top, "Activ", bar)
    rect(top, "Metal1", bar)
    cuts_along(top, "Cont", bar, RULES["cont"], RULES["cont_pitch"], margin=RULES["cont_space"])
    rect(top, "pSD", bar.grown(0, RULES["psd_over_ptap"]))


def draw_section(top, section):
    """Units, dummies, ring, implant and wells; returns the tracks that leave the section.
    A track of the ring's net is tied to the ring at both ends instead."""
    inner, leaving = section.inner, []
    for row in section.rows:
        tracks = row.tracks()
        for unit in row.place():
            draw_unit(top, unit)
            if unit.dummy:
                tie_dummy(top, unit, inner)
            else:
                wire_unit(top, unit, tracks)

        for (net, _), y in tracks.items():
            half = PLAN["track_width"] // 2
            if net == section.ring_net:
                left, right = inner.left - PLAN["ring_width"] // 2, inner.right + PLAN["ring_width"] // 2
                rect(top, "Metal2", Box(left - half, y - half, right + half, y + half))
                for x in (left, right):
                    via_stack(top, x, y, 1, 2)
            else:
                leaving.append(Track(net, y, None, snap(row.width / 2)))

    outer = ring(top, section.ring, inner, PLAN["ring_width"])
    for bar in section.tie_bars():
        tie_bar(top, bar)
    if section.kind == "pmos":
        last = section.rows[-1]
        bottom = section.rows[0].activ_bottom - PLAN["psd_below_activ"]
        upper = last.activ_top + PLAN["gate_pad_end"] + PLAN["psd_beyond_pad"]
        half_row = snap(section.width / 2) + RULES["psd_over_pactiv"]
        rect(top, "pSD", Box(-half_row, bottom, half_row, upper))
        rect(top, "NWell", outer.grown(RULES["nwell_over_tgo_activ"]))
        rect(top, "ThickGateOx", outer.grown(RULES["nwell_over_tgo_activ"]))
    else:
        rect(top, "ThickGateOx", outer.grown(RULES["tgo_over_activ"]))
    return leaving


# ----------------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------------

def draw_columns(top, tracks, straps, order, reach):
    """One Metal3 column a net on the left of the cell, joined to each of its tracks.
    straps are (net, x, y) points on a ring that join a ring to its net's column."""
    nets = [net for net in order if any(track.net == net for track in tracks)]
    unknown = sorted({track.net for track in tracks} - set(nets))
    if unknown:
        raise LayoutError(f"nets {', '.join(unknown)} are no ports of the cell")
    places = {net: reach - PLAN["column_clearance"] - slot * PLAN["column_pitch"] - PLAN["column_width"] // 2
              for slot, net in enumerate(nets)}

    half = PLAN["track_width"] // 2
    for track in tracks:
        x = places[track.net]
        rect(top, "Metal2", Box(x - half, track.y - half, track.right, track.y + half))
        via_stack(top, x, track.y, 2, 3)
    spans = {}
    for net, x, y in straps:
        if net in places:
            rect(top, "Metal2", Box(places[net] - half, y - half, x + half, y + half))
            via_stack(top, x, y, 1, 2)
            via_stack(top, places[net], y, 2, 3)
            spans.setdefault(net, []).append(y)
    for track in tracks:
        spans.setdefault(track.net, []).append(track.y)

    columns = {}
    for net, x in places.items():
        low, high = min(spans[net]), max(spans[net])
        if high - low < PLAN["column_least"]:
            middle = (low + high) // 2
            low, high = middle - PLAN["column_least"] // 2, middle + PLAN["column_least"] // 2
        half_width = PLAN["column_width"] // 2
        rect(top, "Metal3", Box(x - half_width, low - half_width, x + half_width, high + half_width))
        columns[net] = (x, low, high)
    return columns


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Drawn:
    part: object
    sections: list
    columns: dict          # net: (x, low, high) of its Metal3 column


def read_shapes(part, cells, pcells_path):
    shapes = {}
    for device in (device for group in part.groups for device in group.devices):
        for unit in (device.unit, device.unit.dummy):
            if unit.name not in cells:
                raise LayoutError(f"{pcells_path} has no cell {unit.name} for {device.name}; run layout/pcells.py first")
            shapes.setdefault(unit.name, UnitShape.read(cells[unit.name]))
    return shapes


def build(cell, sizing_path, pcells_path, passives=None):
    """The cell of a part. passives(top, part, cells, bottom) may draw the part's passive
    devices above the sections, and returns their tracks (Track) and its own upper edge."""
    part = read_sizing(sizing_path, cell)
    cells = {found.name: found for found in gdstk.read_gds(str(pcells_path)).cells}
    shapes = read_shapes(part, cells, pcells_path)
    top = gdstk.Cell(cell)

    placed = sections(part, shapes)
    bottom, tracks, straps, rails = 0, [], [], {}
    for section in placed:
        section.bottom = bottom
        section.place_ties()
        tracks += draw_section(top, section)
        outer = section.outer
        straps.append((section.ring_net, outer.left + PLAN["ring_width"] // 2, outer.bottom + PLAN["ring_width"] // 2))
        rails.setdefault(section.ring_net, (outer.left + PLAN["ring_width"] // 2, (outer.bottom + outer.top) // 2))
        bottom = section.outer.top + PLAN["section_gap"]

    extra = []
    if part.passives:
        if passives is None:
            raise LayoutError(f"cell {cell} holds passive devices ({', '.join(p.name for p in part.passives)}) "
                              "that its generator does not draw")
        start = max((section.reach.top for section in placed), default=0) + PLAN["passive_gap"]
        extra = passives(top, part, cells, start)
        tracks += extra

    lefts = [section.reach.left for section in placed] + [track.left for track in extra if track.left is not None]
    columns = draw_columns(top, tracks, straps, part.ports, min(lefts)) if tracks else {}

    # port labels
    for net, (x, low, high) in columns.items():
        if net not in rails:
            label(top, "Metal3", net, x, snap((low + high) / 2))
    for net, (x, y) in rails.items():
        label(top, "Metal1", net, x, y)
    missing = [port for port in part.ports if port not in columns and port not in rails]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} are no net of the devices of {cell}")

    return library(top), top, Drawn(part, placed, columns)


def library(top):
    """The top cell with every cell that it places."""
    output = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    used = {}
    for reference in top.references:
        for found in [reference.cell, *reference.cell.dependencies(True)]:
            used[found.name] = found
    output.add(top, *used.values())
    return output


# ----------------------------------------------------------------------------
# Groups file
# ----------------------------------------------------------------------------

def ring_entry(section):
    return {"type": section.ring, "net": section.ring_net, "outer": section.outer.um(), "inner": section.inner.um(),
            "width": to_um(PLAN["ring_width"]), "ties": [bar.um() for bar in section.tie_bars()]}


def describe(top, drawn):
    (left, bottom), (right, upper) = top.bounding_box()
    groups, singles = [], []
    for section in drawn.sections:
        for group in {id(group): group for row in section.rows for group in row.groups}.values():
            rows = [row for row in section.rows if any(found is group for found in row.groups)]
            units = [unit for row in rows for unit in row.placed if not unit.dummy and unit.device in group.devices]
            entry = {
                "name":        group.name,
                "device_type": group.kind,
                "model":       group.devices[0].model,
                "devices":     [device.name for device in group.devices],
                "ring":        ring_entry(section),
                "units":       [{"device": unit.device.name, "row": unit.row, "column": unit.column,
                                 "cell": unit.shape.cell.name, "bbox": unit.activ.um(), "mirrored": unit.flip_x}
                                for unit in units],
                "dummies":     [{"row": unit.row, "column": unit.column, "cell": unit.shape.cell.name,
                                 "bbox": unit.activ.um(), "net": section.ring_net}
                                for row in rows for unit in row.placed if unit.dummy],
            }
            if group.matched:
                letters = {device.name: letter for letter, device in zip(LETTERS, group.devices)}
                patterns = ["".join(letters[device.name] for device, _ in row.slots) for row in rows]

                # the halves of a split device count as one device
                parents = list(dict.fromkeys(device.parent for device in group.devices))
                whole = {device.name: LETTERS[parents.index(device.parent)] for device in group.devices}
                centred = is_common_centroid(["".join(whole[device.name] for device, _ in row.slots) for row in rows],
                                             LETTERS[:len(parents)])
                entry.update(unit_cell=group.unit.name, letters=letters, rows=patterns,
                             arrangement="common centroid" if centred else "interdigitated")
                groups.append(entry)
            else:
                singles.append(entry)
    # the port columns and the rings, from which the block is assembled
    ports = {net: {"layer": "Metal3", "x": to_um(x), "low": to_um(low), "high": to_um(high),
                   "width": to_um(PLAN["column_width"])}
             for net, (x, low, high) in drawn.columns.items()}
    rings = [dict(ring_entry(section), kind=section.kind) for section in drawn.sections]
    return {"cell": drawn.part.name, "unit": "um", "bbox": [round(value, 4) for value in (left, bottom, right, upper)],
            "area_um2": round((right - left) * (upper - bottom), 3), "groups": groups, "singles": singles,
            "passives": [passive.name for passive in drawn.part.passives], "ports": ports, "rings": rings}


def main(cell, argv, passives=None, builder=None):
    if len(argv) != 5:
        sys.stderr.write(f"usage: {argv[0]} SIZING.json PCELLS.gds OUT.gds GROUPS.json\n")
        return 2
    sizing_path, pcells_path, gds_path, groups_path = map(Path, argv[1:])
    if not pcells_path.is_file():
        sys.stderr.write(f"{cell}: {pcells_path} does not exist; run layout/pcells.py first\n")
        return 1
    try:
        library, top, drawn = (builder or build)(cell, sizing_path, pcells_path, passives)
    except (SizingError, LayoutError) as error:
        sys.stderr.write(f"{cell}: {error}\n")
        return 1

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    described = describe(top, drawn)
    groups_path.parent.mkdir(parents=True, exist_ok=True)
    groups_path.write_text(json.dumps(described, indent=2) + "\n")
    print(f"{cell}: {gds_path}, {described['area_um2']} um2")
    return 0
