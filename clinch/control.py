# ============================================================================
# control.py   equal-gm solve of the class-AB control pair
# ============================================================================

import math
from pathlib import Path

from . import op
from .lut import LutError

# The solve stops once the gm ratio is this close to one, or after ITERATIONS runs.
TOLERANCE = 0.02
ITERATIONS = 6


def ratio(measured, first, second):
    return measured[second]["gm"] / measured[first]["gm"]


def entry(device, count):
    """The sizing entry of a device drawn with count fingers of its finger width."""
    changed = dict(device)
    changed["ng"] = count * device["units"]
    changed["w_um"] = round(device["finger_w_um"] * changed["ng"], 2)
    return changed


def next_count(history):
    """Finger count of the next run, by a secant in log gm ratio against log count."""
    count_b, ratio_b = history[-1]
    if len(history) > 1:
        count_a, ratio_a = history[-2]
        if count_a != count_b and ratio_a != ratio_b:
            slope = math.log(ratio_b / ratio_a) / math.log(count_b / count_a)
            return max(1, round(count_b * math.exp(-math.log(ratio_b) / slope)))

    # gm moves about as the square root of the width at a fixed share of the branch
    guess = count_b / ratio_b ** 2
    return max(1, round(guess))


def predict(device, measured, table, temp):
    """The device's prediction at the current, VDS and VSB of the .op."""
    id_a = measured["ids"]
    point = table.bias(id_a / device["w_um"], temp, device["l_um"], measured["vds"], measured["vsb"],
                       device["finger_w_um"])
    changed = dict(device)
    changed.update(id_ua=round(id_a * 1e6, 4), vds=round(measured["vds"], 4),
                   vsb=round(measured["vsb"], 4), bias="operating point")
    changed["predicted"] = dict(device["predicted"], vgs=round(point.vgs, 4),
                                id_ua=round(point.id_w * device["w_um"] * 1e6, 4),
                                gm_id=round(point.gm_id, 3),
                                gm_us=round(point.id_w * device["w_um"] * point.gm_id * 1e6, 4),
                                gm_gds=round(point.gm_gds, 1), vdsat=round(point.vdsat, 4),
                                cgg_ff=round(point.cgg_w * device["w_um"] * 1e15, 2))
    return changed


def solve(sizing, control, vcm, cell, write_netlist, tables, folder):
    """Sets the finger count of the second control device for equal gm at the .op.
    write_netlist(sizing, path) writes the cell's netlist; the sizing is changed in place."""
    folder = Path(folder)
    first, second = control.first, control.second
    start = dict(sizing["devices"][second])
    if start.get("sized_by") == "drawn":
        raise ValueError(f"control: {second} is drawn; the solve sizes it")
    count = start["ng"] // start["units"]

    runs, history = {}, []
    for _ in range(ITERATIONS):
        sizing["devices"][second] = entry(start, count)
        path = folder / f"ng{count}" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_netlist(sizing, path)
        measured = op.run(sizing, path, path.parent, vcm=vcm, code=4,
                          process=sizing["corner"], cell=cell)
        runs[count] = measured
        history.append((count, ratio(measured, first, second)))
        if abs(history[-1][1] - 1) <= TOLERANCE:
            break
        count = next_count(history)
        if count in runs:
            # The secant came back; step from the best count toward a ratio of one.
            best_count, best_ratio = min(history, key=lambda item: abs(math.log(item[1])))
            count = best_count + (-1 if best_ratio > 1 else 1)
            if count in runs or count < 1:
                break

    best, best_ratio = min(history, key=lambda item: abs(math.log(item[1])))
    measured = runs[best]
    sizing["devices"][second] = entry(start, best)
    for name in (first, second):
        device = sizing["devices"][name]
        try:
            sizing["devices"][name] = predict(device, measured[name], tables[device["type"]],
                                              sizing["temp"])
        except LutError as error:
            raise ValueError(f"control: {name} cannot be predicted at its .op: {error}") from None

    first_count, first_ratio = history[0]
    sizing["control"] = {
        "first": first,
        "second": second,
        "vcm": vcm,
        "first_pass": {"ng": first_count * start["units"], "w_um": start["w_um"],
                       "gm_ratio": round(first_ratio, 4)},
        "final": {"ng": sizing["devices"][second]["ng"], "w_um": sizing["devices"][second]["w_um"],
                  "gm_ratio": round(best_ratio, 4)},
        "runs": [{"ng": count * start["units"], "gm_ratio": round(value, 4)} for count, value in history],
    }
    return sizing["control"]

