# ============================================================================
# rules.py   LU.b and wide-metal spacing of a layout
# ============================================================================

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import check
from .gds import Flat, GdsError

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name:      str
    layer:     str
    space_um:  float
    width_um:  float
    run_um:    float
    search_um: float


WIDE_RULES = [
    #        name            layer        space  width   run   search
    WideRule("Metal1.e",     "Metal1",    0.22,  0.30,   1.0,  2.0),
    WideRule("Metal1.f",     "Metal1",    0.60,  10.0,  10.0,  2.0),
    WideRule("Metal2.e",     "Metal2",    0.24,  0.39,   1.0,  2.0),
    WideRule("Metal2.f",     "Metal2",    0.60,  10.0,  10.0,  2.0),
    WideRule("Metal3.e",     "Metal3",    0.24,  0.39,   1.0,  2.0),
    WideRule("Metal3.f",     "Metal3",    0.60,  10.0,  10.0,  2.0),
    WideRule("Metal4.e",     "Metal4",    0.24,  0.39,   1.0,  2.0),
    WideRule("Metal4.f",     "Metal4",    0.60,  10.0,  10.0,  2.0),
    WideRule("Metal5.e",     "Metal5",    0.24,  0.39,   1.0,  2.0),
    WideRule("Metal5.f",     "Metal5",    0.60,  10.0,  10.0,  2.0),
    WideRule("TopMetal2.bR", "TopMetal2", 5.00,  5.0,   50.0, 10.0),
]

RULE_NAMES = ["LU.b"] + [rule.name for rule in WIDE_RULES]

MISS_PREFIX = "miss:rules:"

# The tie is grown by a polygon inscribed in the circle, whose sides fall short of
# the circle by at most this many database units, so a figure is never too small.
CHORD_DBU = 1
LEAST_SIDES = 64


class RulesError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def sides_for(radius):
    if radius <= CHORD_DBU:
        return LEAST_SIDES
    sides = math.pi / math.acos(1 - CHORD_DBU / radius)
    return max(LEAST_SIDES, 8 * math.ceil(sides / 8))


def circle(radius):
    """Vertices of a polygon inscribed in a circle, counterclockwise from +x, each
    rounded towards the centre so that it stays inside the circle."""
    sides = sides_for(radius)
    quarter = sides // 4
    first = [(radius, 0)]
    for step in range(1, quarter):
        angle = 2 * math.pi * step / sides
        first.append((math.floor(radius * math.cos(angle)), math.floor(radius * math.sin(angle))))
    turns = [(1, 0, 0, 1), (0, -1, 1, 0), (-1, 0, 0, -1), (0, 1, -1, 0)]
    return [(a * x + b * y, c * x + d * y) for a, b, c, d in turns for x, y in first]


def convex_sum(points, disc):
    """The Minkowski sum of a convex polygon and the disc polygon. Each corner takes
    the disc vertices whose directions lie between the outward normals of its two
    sides, so an axis-parallel side moves out by exactly the radius."""
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    count, sides = len(points), len(disc)
    step = 2 * math.pi / sides
    normals = []
    for index in range(count):
        (x0, y0), (x1, y1) = points[index], points[(index + 1) % count]
        normals.append(math.atan2(-(x1 - x0), y1 - y0) % (2 * math.pi))

    summed = []
    for index, (x, y) in enumerate(points):
        start, end = normals[index - 1], normals[index]
        if end < start - 1e-12:
            end += 2 * math.pi
        for k in range(math.ceil(start / step - 1e-9), math.floor(end / step + 1e-9) + 1):
            dx, dy = disc[k % sides]
            summed.append(db.Point(x + dx, y + dy))
    return db.Polygon(summed)


def grown(pieces, distance):
    disc = circle(distance)
    region = db.Region()
    for points in pieces:
        region.insert(convex_sum(points, disc))
    return region


def tie_regions(flat):
    activ, psd, nwell, cont = (flat.region(name) for name in ("Activ", "pSD", "NWell", "Cont"))
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(cont)
    return nplus, ties


def uncovered(nplus, pieces, distance):
    return nplus - grown(pieces, distance)


def lu_b(flat):
    """The greatest distance from N+ area to its nearest substrate tie, found by bisection
    on the distance by which the ties are grown, and the place left uncovered last."""
    nplus, ties = tie_regions(flat)
    row = {"rule": "LU.b", "layer": "Activ", "kind": "worst", "limit_um": TIE_REACH_UM}
    if nplus.is_empty():
        return dict(row, figure_um=None, at=None, note="no N+ area outside NWell, nothing to judge", passed=True)
    if ties.is_empty():
        return dict(row, figure_um=None, at=None, note="N+ area but no substrate tie", passed=False)

    pieces = [[(point.x, point.y) for point in piece.each_point_hull()]
              for piece in ties.decompose_trapezoids_to_region().each()]
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / LEAST_SIDES)) + 4
    if not uncovered(nplus, pieces, high).is_empty():
        raise RulesError(f"{flat.path}: the ties grown by {flat.to_um(high)} um leave N+ area uncovered")
    low = 0
    while high - low > 1:
        middle = (high + low) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    left = list(uncovered(nplus, pieces, low).each())
    chosen = max(left, key=lambda polygon: (polygon.area(), -polygon.bbox().center().x, -polygon.bbox().center().y))
    centre = chosen.bbox().center()
    figure = flat.to_um(high)
    return dict(row, figure_um=figure, at=[flat.to_um(centre.x), flat.to_um(centre.y)],
                passed=high <= flat.to_dbu(TIE_REACH_UM))


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def run_of(pair):
    """The overlap of the second edge's projection with the first edge."""
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def wide_space(flat, rule):
    """The least space between a wide part and the metal that faces it over a run
    above the rule's, searched up to the rule's space plus its search distance."""
    row = {"rule": rule.name, "layer": rule.layer, "kind": "least", "limit_um": rule.space_um,
           "width_um": rule.width_um, "run_limit_um": rule.run_um,
           "search_um": round(rule.space_um + rule.search_um, 4)}
    metal = flat.region(rule.layer)
    if metal.is_empty():
        return dict(row, figure_um=None, at=None, note=f"no {rule.layer}, nothing to judge", passed=True)
    half = flat.to_dbu(rule.width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return dict(row, figure_um=None, at=None, passed=True,
                    note=f"no {rule.layer} wider than {rule.width_um:g} um, nothing to judge")

    # Shielding is off. With it, KLayout takes the wide copy's edge, which lies on the
    # metal's own edge, for a shield, so two wide lines never see each other, and the
    # notch between a pad and its own arm bent back beside it is hidden too.
    reach = flat.to_dbu(rule.space_um + rule.search_um)
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, None, None, False)
    run_limit = flat.to_dbu(rule.run_um)
    least = None
    for pair in pairs.each():
        run = run_of(pair)
        if run <= run_limit:
            continue
        centre = pair.bbox().center()
        key = (pair.distance(), -run, centre.x, centre.y)
        if least is None or key < least:
            least = key
    if least is None:
        return dict(row, figure_um=None, at=None, passed=True,
                    note=f"no wide {rule.layer} with a neighbour within {row['search_um']:g} um "
                         f"over a run above {rule.run_um:g} um")
    space, run, x, y = least
    return dict(row, figure_um=flat.to_um(space), at=[flat.to_um(x), flat.to_um(y)],
                run_um=flat.to_um(-run), passed=space >= flat.to_dbu(rule.space_um))


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

def measure(path):
    """Every rule's row of one GDS file."""
    flat = Flat(path)
    rows = [lu_b(flat)] + [wide_space(flat, rule) for rule in WIDE_RULES]
    for row in rows:
        row.update(cell=flat.name, gds=str(path))
    return rows


def key(row):
    return f"{row['cell']}:{row['rule']}"


def judge(rows, listed):
    """Lines and the reasons of a miss: an unlisted miss, and a listed key that passes
    or that names no cell and rule checked, because its row must go."""
    lines, reasons = [], []
    for row in rows:
        row["listed"] = key(row) in listed
        if not row["passed"] and not row["listed"]:
            reasons.append(f"{key(row)} misses")
        elif row["passed"] and row["listed"]:
            lines.append(f"{MISS_PREFIX}{key(row)} is listed but passes; remove the row")
            reasons.append(f"stale {MISS_PREFIX}{key(row)}")
    for name in sorted(listed - {key(row) for row in rows}):
        lines.append(f"{MISS_PREFIX}{name} is listed but names no cell and rule checked; remove the row")
        reasons.append(f"stale {MISS_PREFIX}{name}")
    return lines, reasons


def place(at):
    return f"({at[0]:.2f}, {at[1]:.2f})"


def row_line(row, width):
    if row["passed"]:
        state = "PASS"
    else:
        state = "MISS (listed)" if row.get("listed") else "MISS"
    head = f"{row['cell']:<{width}}  {row['rule']:<14}"
    if row["figure_um"] is None:
        limit = f"  limit {row['limit_um']:g} um" if not row["passed"] else ""
        return f"{head}{row['note']}{limit}  {state}"
    if row["kind"] == "worst":
        return (f"{head}worst {row['figure_um']:.3f} um at {place(row['at'])}  "
                f"limit {row['limit_um']:g} um  {state}")
    return (f"{head}least {row['figure_um']:.3f} um at {place(row['at'])} run {row['run_um']:.3f} um  "
            f"limit {row['limit_um']:g} um  {state}")


def report(rows):
    width = max([len(row["cell"]) for row in rows], default=0)
    return "\n".join(row_line(row, width) for row in rows)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("gds", nargs="+", help="GDS files, each with a single top cell")
    parser.add_argument("--out", default="build/r2r_opamp/check")
    parser.add_argument("--pending", default=None,
                        help="a pending list whose miss:rules:CELL:RULE rows hold known misses")


def main(args):
    errors, rows = [], []
    try:
        listed = check.listed_misses(args.pending, MISS_PREFIX) if args.pending else set()
    except check.CheckError as error:
        errors.append(str(error))
        listed = set()

    for path in args.gds:
        try:
            rows += measure(path)
        except (GdsError, RulesError, RuntimeError) as error:
            errors.append(f"{path}: {error}" if str(path) not in str(error) else str(error))

    lines, reasons = judge(rows, listed)
    if rows:
        print(report(rows))
    if lines:
        print("\n".join(lines))
    for error in errors:
        print(f"check-rules: {error}", file=sys.stderr)
    passed = not reasons and not errors
    print(f"check-rules: {check.verdict(passed)}")

    record = {"generator": f"clinch {getattr(args, 'command', 'check-rules')}",
              "gds": [str(path) for path in args.gds], "pending": args.pending,
              "tie_reach_um": TIE_REACH_UM, "wide_rules": [vars(rule) for rule in WIDE_RULES],
              "rows": rows, "errors": errors, "lines": lines, "reasons": reasons,
              "verdict": check.verdict(passed)}
    check.write(Path(args.out) / "check_rules.json", record)
    return 0 if passed else 1
