# ============================================================================
# r2r_opamp.py   floor plan of the op amp: the groups placed, wired and fed
# ============================================================================

import dataclasses
import json
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import CUTS, METALS, RULES, Box, label, rect, snap, to_nm, to_um, via_stack  # noqa: E402
from groups import LayoutError  # noqa: E402
from sizing import SizingError, read_json  # noqa: E402

CELL = "r2r_opamp"

# Two columns, bottom to top, around a routing channel. The left column is
# mirrored so that every cell's port columns face the channel. The input pairs
# sit on the summing circuit, the class-AB control and the output devices beside
# it, and the compensation capacitors between the output stage and their taps on
# the fold nodes.
FLOOR = {
    "left":  ["r2r_reference", "r2r_summing", "r2r_input_pairs"],
    "right": ["r2r_cascode_bias", "r2r_tails", "r2r_trim", "r2r_class_ab", "r2r_output", "r2r_comp_caps"],
}

SUPPLIES = {"VSS": "Metal5", "VDD": "TopMetal1"}
RING_NETS = {"ptap": "VSS", "ntap": "VDD"}

PLAN = {
    "cell_gap":        1000,   # cell to cell in a column
    "channel_margin":   600,   # cell edge to the nearest trunk
    "trunk_width":      300,
    "trunk_pitch":      600,
    "trunk_least":     1000,   # shortest trunk (Metal3 area)
    "stub_width":       300,
    "stub_pitch":       600,   # Metal4 stub to stub anywhere in the block
    "stub_step":        100,   # search step for a stub's height
    "strap_width":     2000,   # Metal5 and TopMetal1 supply straps
    "spine_width":     2000,   # supply spines in the channel
    "supply_run":      2000,   # length of the ring's top side that the vias take
    "topmetal_space":  1640,   # TM1.b
    "metal5_space":     600,   # Mn wide-metal space, both width and run over 10 um
    "topvia":           420,   # TV1.a
    "topvia_space":     420,   # TV1.b
    "topvia_in_metal5": 100,   # TV1.c
    "topvia_in_top":    420,   # TV1.d
}


@dataclasses.dataclass
class Placed:
    """A group cell in the block: x' = origin_x -/+ x, y' = origin_y + y."""
    name: str
    side: str
    cell: gdstk.Cell
    groups: dict
    origin_x: int = 0
    origin_y: int = 0

    @property
    def mirrored(self):
        return self.side == "left"

    @property
    def bbox(self):
        return [to_nm(value) for value in self.groups["bbox"]]

    def x(self, x):
        return self.origin_x - x if self.mirrored else self.origin_x + x

    def y(self, y):
        return self.origin_y + y

    def box(self, left, bottom, right, top):
        return Box.spanning(self.x(left), self.y(bottom), self.x(right), self.y(top))

    @property
    def outline(self):
        return self.box(*self.bbox)

    def reference(self):
        return gdstk.Reference(self.cell, (to_um(self.origin_x), to_um(self.origin_y)),
                               rotation=3.141592653589793 if self.mirrored else 0, x_reflection=self.mirrored)


@dataclasses.dataclass
class Stub:
    net: str
    cell: Placed
    column: int            # x of the port column in the cell
    low: int
    high: int
    y: int = None

    @property
    def x(self):
        return self.cell.x(self.column)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_plan(sizing_path, gds_dir, groups_dir):
    sizing = read_json(sizing_path)
    cells = sizing.get("cells")
    if not isinstance(cells, dict) or CELL not in cells:
        raise SizingError(f"sizing file {sizing_path} has no cell {CELL}")
    block = cells[CELL]
    parts = block.get("parts")
    if not isinstance(parts, list) or not isinstance(block.get("ports"), list):
        raise SizingError(f"sizing file {sizing_path}: cell {CELL} has no parts or ports")

    placed_names = [name for side in FLOOR.values() for name in side]
    missing = [name for name in parts if name not in placed_names]
    extra = [name for name in placed_names if name not in parts]
    if missing or extra:
        raise LayoutError(f"the floor plan places {', '.join(extra) or 'every part'} that the sizing lacks and "
                          f"misses {', '.join(missing) or 'nothing'}")

    placed = []
    for side, names in FLOOR.items():
        for name in names:
            entry = cells.get(name)
            if not isinstance(entry, dict) or not isinstance(entry.get("ports"), list):
                raise SizingError(f"sizing file {sizing_path}: part {name} has no ports")
            groups_path = Path(groups_dir) / f"{name}.groups.json"
            gds_path = Path(gds_dir) / f"{name}.gds"
            for path in (groups_path, gds_path):
                if not path.is_file():
                    raise LayoutError(f"{path} does not exist; run make layout for {name} first")
            try:
                groups = json.loads(groups_path.read_text())
            except json.JSONDecodeError as error:
                raise LayoutError(f"groups file {groups_path} is no valid JSON: {error}") from None
            for key in ("bbox", "ports", "rings", "groups", "singles"):
                if key not in groups:
                    raise LayoutError(f"groups file {groups_path} has no {key}; draw {name} again")
            library = gdstk.read_gds(str(gds_path))
            found = {cell.name: cell for cell in library.cells}
            if name not in found:
                raise LayoutError(f"{gds_path} has no cell {name}")
            groups["nets"] = entry["ports"]
            placed.append(Placed(name, side, found[name], groups))
    return block, placed


# ----------------------------------------------------------------------------
# Placement and stubs
# ----------------------------------------------------------------------------

def stack(placed):
    """Each column from y = 0 upwards."""
    for side in FLOOR:
        y = 0
        for cell in (cell for cell in placed if cell.side == side):
            _, bottom, _, top = cell.bbox
            cell.origin_y = y - bottom
            y += top - bottom + PLAN["cell_gap"]


def routed_nets(block, placed):
    """Nets that join two or more cells, and the block's signal ports."""
    count = {}
    for cell in placed:
        for net in cell.groups["nets"]:
            count[net] = count.get(net, 0) + 1
    ports = [port for port in block["ports"] if port not in SUPPLIES]
    return [net for net in count if net not in SUPPLIES and (count[net] > 1 or net in ports)]


def stubs_of(nets, placed):
    stubs = []
    for cell in placed:
        for net in cell.groups["nets"]:
            if net not in nets:
                continue
            port = cell.groups["ports"].get(net)
            if port is None:
                raise LayoutError(f"{cell.name} has no port column for {net}")
            low, high = cell.y(to_nm(port["low"])), cell.y(to_nm(port["high"]))
            stubs.append(Stub(net, cell, to_nm(port["x"]), low, high))
    return stubs


STUB_TRIES = 200000


def stub_options(stub, target, taken):
    """Free heights of a stub's column, nearest its target first. A gap of
    exactly one pitch between two taken stubs can lie off the step grid, so the
    heights one pitch from each taken stub are offered too."""
    pitch = PLAN["stub_pitch"]
    candidates = set(range(stub.low, stub.high + 1, PLAN["stub_step"]))
    candidates |= {other + side * pitch for other in taken for side in (-1, 1)
                   if stub.low <= other + side * pitch <= stub.high}
    free = [y for y in candidates if all(abs(y - other) >= pitch for other in taken)]
    return sorted(free, key=lambda y: (abs(y - target), y))


def choose_heights(stubs):
    """A height for each stub within its column, at least a stub pitch from every
    other stub, as near as it can to the middle of its net's columns. The
    shortest columns choose first. A choice that leaves a later stub without a
    free height is undone, and the search gives up after STUB_TRIES choices."""
    middles = {}
    for stub in stubs:
        middles.setdefault(stub.net, []).append((stub.low + stub.high) / 2)
    order = sorted(stubs, key=lambda stub: (stub.high - stub.low, stub.net, stub.cell.name))
    targets = [snap(sum(middles[stub.net]) / len(middles[stub.net])) for stub in order]
    taken, tries, blocked = [], 0, [order[0]] if order else []

    def place(index):
        nonlocal tries
        if index == len(order):
            return True
        for y in stub_options(order[index], targets[index], taken):
            tries += 1
            if tries > STUB_TRIES:
                raise LayoutError(f"no stub heights found within {STUB_TRIES} choices")
            taken.append(y)
            starved = next((order[other] for other in range(index + 1, len(order))
                            if not stub_options(order[other], targets[other], taken)), None)
            if starved is None and place(index + 1):
                order[index].y = y
                return True
            if starved is not None:
                blocked[0] = starved
            taken.pop()
        return False

    if not place(0):
        stub = blocked[0]
        raise LayoutError(f"no room for a stub of {stub.net} on the column of {stub.cell.name} "
                          f"({to_um(stub.low)} to {to_um(stub.high)} um)")


def assign_trunks(stubs, ports):
    """Trunks packed into channel slots by the left-edge rule: {net: (slot, low, high)}."""
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub.net, (stub.y, stub.y))
        spans[stub.net] = (min(low, stub.y), max(high, stub.y))
    for net, (low, high) in spans.items():
        if high - low < PLAN["trunk_least"]:
            middle = (low + high) // 2
            spans[net] = (middle - PLAN["trunk_least"] // 2, middle + PLAN["trunk_least"] // 2)
    slots, trunks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for slot, last in enumerate(slots):
            if last + PLAN["trunk_pitch"] <= low:
                break
        else:
            slot = len(slots)
            slots.append(None)
        slots[slot] = high
        trunks[net] = (slot, low, high)
    unrouted = [port for port in ports if port not in trunks]
    if unrouted:
        raise LayoutError(f"ports {', '.join(unrouted)} have no column in any cell")
    return trunks, len(slots)


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

def cut_array(top, layer, box, size, space, enclosure):
    """Cuts of one size in rows and columns inside box, each enclosed by enclosure."""
    pitch = size + space
    inner = box.grown(-enclosure)
    columns = max(1, (inner.width - size) // pitch + 1)
    rows = max(1, (inner.height - size) // pitch + 1)
    x0 = snap(inner.left + (inner.width - size - (columns - 1) * pitch) / 2)
    y0 = snap(inner.bottom + (inner.height - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(top, layer, Box(x, y, x + size, y + size))
    return columns * rows


def supply_drop(top, box, net):
    """Vias from a ring's Metal1 up to the supply's strap layer over box, a stretch of
    the ring's side. The Metal5 landing of TopVia1 grows past the ring by TV1.c."""
    for level in range(2, 5):
        rect(top, METALS[level - 1], box)
    for level in range(1, 5):
        cut_array(top, CUTS[level - 1], box, RULES["via"], RULES["via_space"], RULES["via_end"])
    if SUPPLIES[net] == "TopMetal1":
        grow = max(0, (PLAN["topvia"] + 2 * PLAN["topvia_in_metal5"] - box.height + 1) // 2)
        landing = Box(box.left, box.bottom - grow, box.right, box.top + grow)
        rect(top, "Metal5", landing)
        cut_array(top, "TopVia1", landing, PLAN["topvia"], PLAN["topvia_space"], PLAN["topvia_in_metal5"])
    else:
        rect(top, "Metal5", box)


def feed(top, placed, spine_x):
    """A strap from the top side of each ring, at its far corner, to the spine of its net."""
    straps = []
    for cell in placed:
        for entry in cell.groups["rings"]:
            net = RING_NETS.get(entry["type"])
            if net is None or entry["net"] != net:
                raise LayoutError(f"{cell.name}: a {entry['type']} ring on {entry['net']} has no supply here")
            outer = Box(*(to_nm(value) for value in entry["outer"]))
            width = to_nm(entry["width"])
            drop = cell.box(outer.right - PLAN["supply_run"], outer.top - width, outer.right, outer.top)
            supply_drop(top, drop, net)
            middle = drop.centre[1]
            # past the drop by the top vias' enclosure, TV1.d
            far = drop.left - PLAN["topvia_in_top"] if cell.mirrored else drop.right + PLAN["topvia_in_top"]
            strap = Box.spanning(far, middle - PLAN["strap_width"] // 2, spine_x, middle + PLAN["strap_width"] // 2)
            rect(top, SUPPLIES[net], strap)
            straps.append((net, cell.name, strap))
    check_straps(straps)
    return straps


def check_straps(straps):
    """Straps of one layer either touch or keep the layer's space."""
    space = {"VSS": PLAN["metal5_space"], "VDD": PLAN["topmetal_space"]}
    for index, (net, cell, strap) in enumerate(straps):
        for other_net, other_cell, other in straps[index + 1:]:
            if other_net != net:
                continue
            apart_y = max(other.bottom - strap.top, strap.bottom - other.top)
            apart_x = max(other.left - strap.right, strap.left - other.right)
            if apart_x < 0 and 0 < apart_y < space[net]:
                raise LayoutError(f"the {net} straps of {cell} and {other_cell} lie {to_um(apart_y)} um apart, "
                                  f"under the {to_um(space[net])} um space of {SUPPLIES[net]}")


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def build(sizing_path, gds_dir, groups_dir):
    block, placed = read_plan(sizing_path, gds_dir, groups_dir)
    stack(placed)
    nets = routed_nets(block, placed)
    ports = [port for port in block["ports"] if port not in SUPPLIES]
    stubs = stubs_of(nets, placed)
    choose_heights(stubs)
    trunks, slots = assign_trunks(stubs, ports)

    # channel: the left column ends at x = 0
    margin, pitch = PLAN["channel_margin"], PLAN["trunk_pitch"]
    channel = max(2 * margin + slots * pitch, PLAN["spine_width"] + 2 * PLAN["topmetal_space"])
    for cell in placed:
        left, _, right, _ = cell.bbox
        cell.origin_x = left if cell.mirrored else channel - left
    spine_x = channel // 2

    top = gdstk.Cell(CELL)
    for cell in placed:
        top.add(cell.reference())

    # trunks and stubs
    slot_x = {net: margin + pitch // 2 + slot * pitch for net, (slot, _, _) in trunks.items()}
    half = PLAN["trunk_width"] // 2
    for net, (slot, low, high) in trunks.items():
        rect(top, "Metal3", Box(slot_x[net] - half, low - half, slot_x[net] + half, high + half))
        if net in ports:
            label(top, "Metal3", net, slot_x[net], snap((low + high) / 2))
    half = PLAN["stub_width"] // 2
    for stub in stubs:
        x = slot_x[stub.net]
        rect(top, "Metal4", Box.spanning(stub.x, stub.y - half, x, stub.y + half))
        via_stack(top, stub.x, stub.y, 3, 4)
        via_stack(top, x, stub.y, 3, 4)

    # supplies
    straps = feed(top, placed, spine_x)
    low = min(strap.bottom for _, _, strap in straps)
    high = max(strap.top for _, _, strap in straps)
    half = PLAN["spine_width"] // 2
    for net, layer in SUPPLIES.items():
        spine = rect(top, layer, Box(spine_x - half, low, spine_x + half, high))
        label(top, layer, net, spine_x, spine.centre[1])

    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    used = {}
    for cell in placed:
        for found in [cell.cell, *cell.cell.dependencies(True)]:
            used.setdefault(found.name, found)
    library.add(top, *used.values())

    (left, bottom), (right, upper) = top.bounding_box()
    described = {
        "cell": CELL, "unit": "um", "generator": "layout/r2r_opamp.py",
        "bbox": [round(value, 4) for value in (left, bottom, right, upper)],
        "area_um2": round((right - left) * (upper - bottom), 3),
        "channel_um": to_um(channel),
        "cells": [{"name": cell.name, "side": cell.side, "mirrored": cell.mirrored,
                   "origin": [to_um(cell.origin_x), to_um(cell.origin_y)], "outline": cell.outline.um()}
                  for cell in placed],
        "trunks": {net: {"x": to_um(slot_x[net]), "low": to_um(low), "high": to_um(high)}
                   for net, (_, low, high) in trunks.items()},
        "stubs": [{"net": stub.net, "cell": stub.cell.name, "x": to_um(stub.x), "y": to_um(stub.y)} for stub in stubs],
        "straps": [{"net": net, "cell": cell, "box": strap.um()} for net, cell, strap in straps],
        "groups": [entry for cell in placed for entry in placed_groups(cell, "groups")],
        "singles": [entry for cell in placed for entry in placed_groups(cell, "singles")],
    }
    return library, described


def placed_groups(cell, key):
    """A part's groups with their units, dummies and ring in the block's coordinates."""
    def moved(box):
        return cell.box(*(to_nm(value) for value in box)).um()

    found = []
    for group in cell.groups[key]:
        entry = dict(group, name=f"{cell.name}/{group['name']}", cell=cell.name)
        entry["units"] = [dict(unit, bbox=moved(unit["bbox"]), mirrored=unit["mirrored"] != cell.mirrored)
                          for unit in group["units"]]
        entry["dummies"] = [dict(dummy, bbox=moved(dummy["bbox"])) for dummy in group["dummies"]]
        ring = group["ring"]
        entry["ring"] = dict(ring, outer=moved(ring["outer"]), inner=moved(ring["inner"]),
                             ties=[moved(tie) for tie in ring["ties"]])
        found.append(entry)
    return found


def main(argv):
    if len(argv) != 6:
        sys.stderr.write(f"usage: {argv[0]} SIZING.json GDS_DIR GROUPS_DIR OUT.gds OUT.groups.json\n")
        return 2
    sizing_path, gds_dir, groups_dir, gds_path, groups_path = map(Path, argv[1:])
    try:
        library, described = build(sizing_path, gds_dir, groups_dir)
    except (SizingError, LayoutError) as error:
        sys.stderr.write(f"{CELL}: {error}\n")
        return 1
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    groups_path.parent.mkdir(parents=True, exist_ok=True)
    groups_path.write_text(json.dumps(described, indent=2) + "\n")
    print(f"{CELL}: {gds_path}, {described['area_um2']} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
