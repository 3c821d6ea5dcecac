# ============================================================================
# intent.py   guard rings and dummies of a layout against its groups file
# ============================================================================

import json
from pathlib import Path

import klayout.db as db

from .check import CheckError, listed_misses, read_object
from .gds import Flat, GdsError

# ring of each device type, as the plan draws it
RINGS = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}
TAP_NAMES = {"ptap": "p+", "ntap": "n+"}

# A dummy is looked for this far beyond a row end; the rows place units 0.4 um apart.
DUMMY_REACH = 1.0

# drawn figures that must agree with the groups file, in um
TOLERANCE = 0.002

MISS_PREFIX = "miss:layout:"


class IntentError(Exception):
    pass


# ----------------------------------------------------------------------------
# Groups file
# ----------------------------------------------------------------------------

def read_groups(path):
    described = read_object(path, "groups file", ("cell", "groups", "singles"), IntentError)
    for entry in described["groups"] + described["singles"]:
        for key in ("name", "device_type", "ring", "units", "dummies"):
            if key not in entry:
                raise IntentError(f"groups file {path}: group {entry.get('name', '?')} has no {key}")
        if entry["device_type"] not in RINGS:
            raise IntentError(f"groups file {path}: group {entry['name']} has device type "
                              f"{entry['device_type']!r}, neither nmos nor pmos")
        if not entry["units"]:
            raise IntentError(f"groups file {path}: group {entry['name']} has no units")
        for unit in entry["units"] + entry["dummies"]:
            bbox = unit.get("bbox")
            if not (isinstance(bbox, list) and len(bbox) == 4 and all(isinstance(value, (int, float)) for value in bbox)
                    and bbox[0] < bbox[2] and bbox[1] < bbox[3]):
                raise IntentError(f"groups file {path}: group {entry['name']} has a unit without a box")
        for key in ("type", "net", "outer"):
            if key not in entry["ring"]:
                raise IntentError(f"groups file {path}: the ring of group {entry['name']} has no {key}")
    return described


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

class Layers:
    """Taps, transistors and wells of a flat layout."""

    def __init__(self, flat):
        self.flat = flat
        activ, psd, nwell, cont = (flat.region(name) for name in ("Activ", "pSD", "NWell", "Cont"))
        self.activ, self.poly, self.nwell = activ, flat.region("GatPoly"), nwell
        self.gates = activ & self.poly
        self.taps = {
            "ptap": ((activ & psd) - nwell).interacting(cont),
            "ntap": ((activ - psd) & nwell).interacting(cont),
        }

    def box(self, bbox):
        return self.flat.box(*bbox)

    def ring_around(self, kind, boxes):
        """The tap polygon of kind whose holes hold every box, or None."""
        wanted = db.Region()
        for box in boxes:
            wanted.insert(box)
        for polygon in self.taps[kind].each():
            if polygon.holes() == 0 or not wanted.bbox().inside(polygon.bbox()):
                continue
            holes = db.Region(db.Polygon([point for point in polygon.each_point_hull()])) - db.Region(polygon)
            if wanted.inside(holes).count() == wanted.count():
                return polygon
        return None

    def transistor_at(self, bbox):
        """The Activ polygon at a unit's box, if it is crossed by a gate."""
        box = self.box(bbox)
        for polygon in self.activ.interacting(db.Region(box.enlarged(-1, -1))).each():
            if polygon.bbox() == box and not (self.gates & db.Region(box)).is_empty():
                return polygon
        return None

    def gate_lengths(self, box):
        """Widths along x of the gate crossings inside a box, in dbu."""
        return sorted({gate.bbox().width() for gate in (self.gates & db.Region(box)).each()})

    def beside(self, box, side, reach):
        """The nearest Activ polygon left or right of a box that spans its height, within reach (dbu)."""
        if side == "left":
            search = db.Box(box.left - reach, box.bottom + 1, box.left - 1, box.top - 1)
        else:
            search = db.Box(box.right + 1, box.bottom + 1, box.right + reach, box.top - 1)
        found = list(self.activ.interacting(db.Region(search)).each())
        if not found:
            return None
        return min(found, key=lambda polygon: box.left - polygon.bbox().right if side == "left"
                   else polygon.bbox().left - box.right)


def inner_point(polygon):
    """A point inside a polygon, in um."""
    piece = next(iter(db.Region(polygon).decompose_convex_to_region().each()))
    return piece.bbox().center()


# ----------------------------------------------------------------------------
# Checks of one group
# ----------------------------------------------------------------------------

def check_ring(layers, nets, entry):
    """Faults of the group's ring, and its polygon."""
    flat, faults = layers.flat, []
    kind, net = RINGS[entry["device_type"]]
    ring = entry["ring"]
    if (ring["type"], ring["net"]) != (kind, net):
        faults.append(f"groups file gives a {ring['type']} ring on {ring['net']}, not {kind} on {net}")

    boxes = [layers.box(unit["bbox"]) for unit in entry["units"] + entry["dummies"]]
    polygon = layers.ring_around(kind, boxes)
    if polygon is None:
        other = "ntap" if kind == "ptap" else "ptap"
        if layers.ring_around(other, boxes) is not None:
            faults.append(f"the closed ring around the group is {TAP_NAMES[other]}, not {TAP_NAMES[kind]}")
        else:
            faults.append(f"no closed {TAP_NAMES[kind]} ring around the group")
        return faults, None

    drawn = [flat.to_um(value) for value in (polygon.bbox().left, polygon.bbox().bottom,
                                             polygon.bbox().right, polygon.bbox().top)]
    if any(abs(a - b) > TOLERANCE for a, b in zip(drawn, ring["outer"])):
        faults.append(f"ring drawn at {drawn}, groups file gives {ring['outer']}")

    point = inner_point(polygon)
    found = nets.at("diffusion", flat.to_um(point.x), flat.to_um(point.y))
    if found != net:
        faults.append(f"ring is on {found or 'an unnamed net'}, not {net}")

    well = layers.nwell
    for unit in entry["units"]:
        inside = not db.Region(layers.box(unit["bbox"])).inside(well).is_empty()
        if entry["device_type"] == "pmos" and not inside:
            faults.append(f"{unit['device']} (row {unit['row']}, column {unit['column']}) lies outside the NWell")
        if entry["device_type"] == "nmos" and not db.Region(layers.box(unit["bbox"])).interacting(well).is_empty():
            faults.append(f"{unit['device']} (row {unit['row']}, column {unit['column']}) lies in an NWell")
    return faults, polygon


def check_units(layers, entry):
    faults = []
    for unit in entry["units"]:
        if layers.transistor_at(unit["bbox"]) is None:
            faults.append(f"no transistor of {unit['device']} at {unit['bbox']} (row {unit['row']}, "
                          f"column {unit['column']})")
    return faults


def check_dummies(layers, nets, entry, units_elsewhere):
    """Faults of the dummies at the row ends of a matched set, and the dummies found."""
    flat, faults, found = layers.flat, [], []
    net = RINGS[entry["device_type"]][1]
    reach = flat.to_dbu(DUMMY_REACH)
    listed = {tuple(dummy["bbox"]) for dummy in entry["dummies"]}

    for row in sorted({unit["row"] for unit in entry["units"]}):
        units = sorted((unit for unit in entry["units"] if unit["row"] == row), key=lambda unit: unit["bbox"][0])
        for side, end in (("left", units[0]), ("right", units[-1])):
            box = layers.box(end["bbox"])
            where = f"row {row} {side} end"
            polygon = layers.beside(box, side, reach)
            if polygon is None:
                faults.append(f"{where}: no dummy within {DUMMY_REACH} um of {end['device']}")
                continue
            dummy = polygon.bbox()
            bbox = [flat.to_um(value) for value in (dummy.left, dummy.bottom, dummy.right, dummy.top)]
            if tuple(bbox) in units_elsewhere:
                faults.append(f"{where}: {end['device']} is followed by a device, not a dummy")
                continue

            # same finger and gate length as the unit beside it
            if (dummy.bottom, dummy.top) != (box.bottom, box.top):
                faults.append(f"{where}: dummy finger {flat.to_um(dummy.height())} um, unit {flat.to_um(box.height())} um")
            lengths, unit_lengths = layers.gate_lengths(dummy), layers.gate_lengths(box)
            if not lengths or lengths != unit_lengths:
                faults.append(f"{where}: dummy gate length {[flat.to_um(value) for value in lengths]} um, "
                              f"unit {[flat.to_um(value) for value in unit_lengths]} um")

            # gate, source and drain on the rail, so that LVS drops it
            terminals = []
            for gate in (layers.gates & db.Region(dummy)).each():
                centre = gate.bbox().center()
                terminals.append(("gate", nets.at("poly", flat.to_um(centre.x), flat.to_um(centre.y))))
            for piece in (db.Region(dummy) - layers.poly).each():
                point = inner_point(piece)
                terminals.append(("diffusion", nets.at("diffusion", flat.to_um(point.x), flat.to_um(point.y))))
            loose = sorted({f"{terminal} on {on or 'an unnamed net'}" for terminal, on in terminals if on != net})
            if loose:
                faults.append(f"{where}: dummy not tied to {net} ({', '.join(loose)})")
            if tuple(bbox) not in listed:
                faults.append(f"{where}: dummy at {bbox} is not in the groups file")
            found.append(bbox)
    return faults, found


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def check_layout(gds_path, groups_path):
    """One result a group: {group, kind, matched, ring, dummies, faults}."""
    described = read_groups(groups_path)
    try:
        flat = Flat(gds_path, described["cell"])
    except GdsError as error:
        raise IntentError(str(error)) from None
    layers, nets = Layers(flat), flat.nets
    entries = [(entry, True) for entry in described["groups"]] + [(entry, False) for entry in described["singles"]]
    every_unit = {tuple(unit["bbox"]) for entry, _ in entries for unit in entry["units"]}

    results = []
    for entry, matched in entries:
        faults = check_units(layers, entry)
        ring_faults, polygon = check_ring(layers, nets, entry)
        faults += ring_faults
        dummies = []
        if matched:
            dummy_faults, dummies = check_dummies(layers, nets, entry, every_unit)
            faults += dummy_faults
        kind, net = RINGS[entry["device_type"]]
        results.append({"cell": described["cell"], "group": entry["name"], "device_type": entry["device_type"],
                        "matched": matched, "ring": f"{kind} on {net}" if polygon is not None else None,
                        "dummies": len(dummies), "faults": faults})
    return results


def line(result):
    if result["faults"]:
        text = "; ".join(result["faults"])
    else:
        text = f"closed {result['ring']}"
        if result["matched"]:
            text += f", {result['dummies']} dummies tied"
    verdict = "MISS" if result["faults"] else "PASS"
    return f"{result['cell']:<18} {result['group']:<32} {result['device_type']:<5} {text}  {verdict}"


def main(args):
    """check-layout over CELL names, each read as GDS_DIR/CELL.gds and GROUPS_DIR/CELL.groups.json."""
    listed = set()
    results, failed = [], False
    try:
        if args.pending:
            listed = listed_misses(args.pending, MISS_PREFIX)
    except CheckError as error:
        print(f"check-layout: {error}")
        print("check-layout: MISS")
        return 1

    for cell in args.cells:
        try:
            found = check_layout(Path(args.gds) / f"{cell}.gds", Path(args.groups) / f"{cell}.groups.json")
        except IntentError as error:
            print(f"{cell:<18} cannot be checked: {error}")
            failed = True
            continue
        if not found:
            print(f"{cell:<18} has no groups to check")
        for result in found:
            key = f"{result['cell']}:{result['group']}"
            print(line(result) + ("  (listed)" if result["faults"] and key in listed else ""))
            if result["faults"] and key not in listed:
                failed = True
            if key in listed and not result["faults"]:
                print(f"{key} is listed as a miss but passes; its pending row must go")
                failed = True
            listed.discard(key)
        results += found

    for key in sorted(key for key in listed if key.split(":")[0] in args.cells):
        print(f"{key} is listed as a miss but no such group was checked; its pending row must go")
        failed = True

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_layout.json").write_text(json.dumps({"passed": not failed, "groups": results}, indent=2) + "\n")
    print(f"check-layout: {'MISS' if failed else 'PASS'}")
    return 1 if failed else 0


def add_arguments(parser):
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--groups", default="build/layout")
    parser.add_argument("--out", default="build/r2r_opamp/check")
    parser.add_argument("--pending", default=None, help="a pending list whose miss:layout:CELL:GROUP rows hold known misses")
