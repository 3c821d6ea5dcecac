# ============================================================================
# make_rule_cases.py   small layouts for check-rules
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from clinch.kit import LAYERS  # noqa: E402

FOLDER = Path(__file__).resolve().parents[2] / "build" / "cases" / "rules"
COMMAND = "python3 tests/cases/make_rule_cases.py"

# Just past a limit
STEP = 0.005


class Case:
    def __init__(self, name):
        self.name = name
        self.boxes = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top, contact=True):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        if contact:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return self

    def nplus(self, left, bottom, right, top):
        return self.box("Activ", left, bottom, right, top)

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, *corners in self.boxes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*corners))
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = COMMAND
        path = Path(folder) / f"{self.name}.gds"
        layout.write(str(path), options)
        return path


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_cases():
    # a tie from x 0 to 2 um and N+ strips within its height, so the worst
    # distance is the strip's far edge less 2 um
    yield Case("lu_inside").tie(0, 0, 2, 4).nplus(10, 1, 21.99, 3)
    yield Case("lu_past").tie(0, 0, 2, 4).nplus(10, 1, 22.01, 3)

    # farthest corner (7, 9) from the tie's corner (1, 1): 6 by 8 um
    yield Case("lu_hand").tie(0, 0, 1, 1).nplus(4, 5, 7, 9)

    yield Case("lu_order_right").tie(0, 0, 2, 4).nplus(-10, 1, -8, 3).nplus(10, 1, 17, 3)
    yield Case("lu_order_left").tie(0, 0, 2, 4).nplus(-15, 1, -8, 3).nplus(10, 1, 12, 3)

    yield (Case("lu_nwell").tie(0, 0, 2, 4).nplus(4, 1, 7, 3)
           .box("NWell", 40, -10, 80, 14).nplus(50, 1, 70, 3))
    yield (Case("lu_nwell_tie").tie(0, 0, 2, 4).nplus(4, 1, 17, 3)
           .box("NWell", 17.5, -2, 24, 6).tie(18.5, 0, 20, 4))
    yield Case("lu_no_contact").tie(0, 0, 2, 4).nplus(4, 1, 17, 3).tie(18, 0, 20, 4, contact=False)
    yield Case("lu_no_tie").nplus(0, 0, 5, 5)

    # a ring 10 um wide about a hole 40 um square, N+ at its centre 20 um from every side
    yield (Case("lu_ring").tie(0, 0, 60, 10).tie(0, 50, 60, 60).tie(0, 10, 10, 50).tie(50, 10, 60, 50)
           .nplus(20, 20, 40, 40))


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wide:
    prefix:    str
    layer:     str
    space:     float
    width:     float
    run:       float
    neighbour: float


WIDE = [
    #    prefix      layer        space  width  run   neighbour
    Wide("m1e",      "Metal1",    0.22,  0.30,  1.0,  0.16),
    Wide("m2e",      "Metal2",    0.24,  0.39,  1.0,  0.20),
    Wide("m5e",      "Metal5",    0.24,  0.39,  1.0,  0.20),
    Wide("m1f",      "Metal1",    0.60,  10.0,  10.0, 0.20),
    Wide("m4f",      "Metal4",    0.60,  10.0,  10.0, 0.20),
    Wide("tm2",      "TopMetal2", 5.00,  5.0,   50.0, 2.00),
]


def pair(rule, name, space=None, width=None, run=None, neighbour=None):
    """A wide line from x 0 and y 0 and a neighbour to its right that starts below the
    line's top by the run and goes on 2 um past it, so the two overlap by the run."""
    space = rule.space if space is None else space
    width = rule.width + 0.2 if width is None else width
    run = rule.run + 1 if run is None else run
    neighbour = rule.neighbour if neighbour is None else neighbour
    length = run + 2
    return (Case(f"{rule.prefix}_{name}").box(rule.layer, 0, 0, width, length)
            .box(rule.layer, width + space, length - run, width + space + neighbour, length + 2))


def between(rule, name, left, right):
    """A wide line with a neighbour at each side, spaced left and right."""
    width, length = rule.width + 0.2, rule.run + 3
    return (Case(f"{rule.prefix}_{name}").box(rule.layer, 0, 0, width, length)
            .box(rule.layer, -left - rule.neighbour, 1, -left, length - 1)
            .box(rule.layer, width + right, 1, width + right + rule.neighbour, length - 1))


def pad(rule, name, notch=None):
    """A wide pad with a narrow arm from the middle of its right side or, with notch,
    an arm that turns down beside the pad at that space."""
    side, arm = max(rule.width, rule.run) + 3, rule.neighbour
    case = Case(f"{rule.prefix}_{name}").box(rule.layer, 0, 0, side, side)
    if notch is None:
        return case.box(rule.layer, side, side / 2 - arm / 2, side + rule.run + 2, side / 2 + arm / 2)
    return (case.box(rule.layer, side, side - arm, side + notch + arm, side)
            .box(rule.layer, side + notch, 0, side + notch + arm, side))


def wide_cases():
    for rule in WIDE:
        yield pair(rule, "space_inside")
        yield pair(rule, "space_past", space=rule.space - STEP)
        yield pair(rule, "width_inside", space=rule.space - STEP, width=rule.width)
        yield pair(rule, "width_past", space=rule.space - STEP, width=rule.width + STEP)
        yield pair(rule, "run_inside", space=rule.space - STEP, run=rule.run)
        yield pair(rule, "run_past", space=rule.space - STEP, run=rule.run + STEP)
        yield pair(rule, "both_wide", space=rule.space - STEP, neighbour=rule.width + 0.2)
        yield between(rule, "order_right", rule.space + 0.3, rule.space + 0.1)
        yield between(rule, "order_left", rule.space + 0.1, rule.space + 0.3)
        yield pair(rule, "hand", space=rule.space + 0.137, run=rule.run + 0.4)
        yield pad(rule, "arm")
        yield pad(rule, "notch", notch=rule.space + 0.05)


def cases():
    return [*tie_cases(), *wide_cases()]


def write_all(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [case.write(folder) for case in cases()]


def main():
    for path in write_all():
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
