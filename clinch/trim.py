# ============================================================================
# trim.py   choice of the class-AB trim code at each point
# ============================================================================

import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import op, spice
from .lut import LutError, Table
from .points import jobs_count, read_limits, signoff_variables
from .points import points as row_points

CHOICE_VCM  = 1.65
CODES       = tuple(range(8))
ROW         = "trimmed_quiescent"
MSB         = op.TRIM_BITS[0]
MSB_WEIGHT  = 2 ** (len(op.TRIM_BITS) - 1)
QUANTITIES  = ("ids", "vgs", "vds", "vsb")

# The target is rounded up to this step, in uA.
TARGET_STEP_UA = 0.5

# The prediction must lie this near the simulated current at the chosen code, in
# percent, and this near it at every code of the typical point, where the codes
# far under 4 are never chosen.
PREDICTION_LIMIT_PCT = 5.0
SWEEP_LIMIT_PCT      = 8.0

# fixed-point steps of the control device's body effect
ITERATIONS = 8

TERM = re.compile(r"^\s*([+-]?)\s*vgs_([A-Za-z][A-Za-z0-9_]*)\s*$")


class TrimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Translinear loops of the sizing
# ----------------------------------------------------------------------------

def loop_terms(expression, name):
    """(sign, device) of each VGS in a loop expression such as vgs_M29 + vgs_M30 - vgs_M19."""
    terms = []
    for piece in re.split(r"(?=[+-])", expression.replace(" ", "")):
        if not piece:
            continue
        found = TERM.match(piece)
        if found is None:
            raise TrimError(f"the loop of {name} ({expression!r}) is no sum of vgs_DEVICE terms")
        terms.append((-1 if found.group(1) == "-" else 1, found.group(2)))
    if not any(sign > 0 for sign, _ in terms):
        raise TrimError(f"the loop of {name} ({expression!r}) holds no stack device")
    return terms


class Loops:
    """The output devices, the stacks that set them, and the switch of the trim's
    most significant bit, read from the sizing."""

    def __init__(self, sizing):
        devices = sizing["devices"]
        self.devices = devices
        self.outputs = {name: loop_terms(device["loop_vgs"], name)
                        for name, device in devices.items() if device.get("loop_vgs")}
        if not self.outputs:
            raise TrimError("the sizing has no output device with a translinear loop (loop_vgs)")
        for name, terms in self.outputs.items():
            for _, member in terms:
                if member not in devices:
                    raise TrimError(f"the loop of {name} names {member}, which the sizing lacks")

        switches = [name for name, device in devices.items() if device.get("g") == MSB]
        if len(switches) != 1:
            raise TrimError(f"the sizing has {len(switches)} devices on the trim bit {MSB}, not one")
        self.switch = switches[0]

        # the stack whose current the switches add to, and that feeds the other by a mirror
        fed = [member for terms in self.outputs.values() for sign, member in terms
               if sign > 0 and devices[member]["d"] == devices[self.switch]["d"]]
        if not fed:
            raise TrimError(f"no stack device of a loop has its drain on {devices[self.switch]['d']}, "
                            f"the net that {self.switch} switches")
        self.fed = fed[0]

    def table_args(self, name, figures, temp):
        device = self.devices[name]
        return dict(temp=temp, l_um=device["l_um"], vds=abs(figures[name]["vds"]), vsb=abs(figures[name]["vsb"]),
                    finger_w=device["finger_w_um"])


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(figures, sizing, tables, temp):
    """Quiescent current of each output device and their mean at every code, in A,
    from the operating point at code 4. A code adds its value in units of a quarter
    of the current of the T2 switch to the fed stack, which the other stack copies.
    The VGS of each stack device is looked up at its new current, and the change of
    their sum moves the output device's VGS, whose current is looked up from it."""
    loops = Loops(sizing)
    for name in {loops.switch, loops.fed, *loops.outputs,
                 *(member for terms in loops.outputs.values() for _, member in terms)}:
        if name not in figures:
            raise TrimError(f"the operating point lacks {name}")
        for quantity in QUANTITIES:
            value = figures[name].get(quantity)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the operating point gives {name} no {quantity}")

    unit = abs(figures[loops.switch]["ids"]) / MSB_WEIGHT
    fed = abs(figures[loops.fed]["ids"])
    if unit <= 0 or fed <= 0:
        raise TrimError(f"{loops.switch} or {loops.fed} carries no current at code 4")

    def table(name):
        return tables[loops.devices[name]["type"]]

    def vgs_at(name, current, rise=0.0):
        args = loops.table_args(name, figures, temp)
        args["vsb"] += rise
        return table(name).bias(current / loops.devices[name]["w_um"], **args).vgs

    def current_at(name, vgs):
        return table(name).gate(vgs, **loops.table_args(name, figures, temp)).id_w * loops.devices[name]["w_um"]

    predicted = {}
    for code in CODES:
        ratio = (fed + (code - 4) * unit) / fed
        if ratio <= 0:
            raise TrimError(f"code {code} leaves the stack without current")
        found = {}
        try:
            for output, terms in loops.outputs.items():
                # Each stack device sits on the ones before it, so its VSB rises with their VGS.
                shift, rise = 0.0, 0.0
                for sign, member in terms:
                    if sign < 0:
                        continue
                    now = abs(figures[member]["ids"])
                    change = vgs_at(member, now * ratio, rise) - vgs_at(member, now)
                    shift += change
                    rise += change

                # A control device whose source is the output's gate sees its VSB move
                # with the output's VGS, and its VGS with it, which takes back part of
                # the shift.
                quiescent = abs(figures[output]["ids"])
                gate = loops.devices[output]["g"]
                moved = shift
                for _ in range(ITERATIONS):
                    back = sum(vgs_at(member, abs(figures[member]["ids"]), moved)
                               - vgs_at(member, abs(figures[member]["ids"]))
                               for sign, member in terms if sign < 0 and loops.devices[member]["s"] == gate)
                    moved = shift - back
                found[output] = current_at(output, vgs_at(output, quiescent) + moved)
        except LutError as error:
            raise TrimError(f"code {code}: {error}") from None
        found["iq"] = sum(found[output] for output in loops.outputs) / len(loops.outputs)
        predicted[code] = found
    return predicted, {"unit_ua": unit * 1e6, "fed": loops.fed, "switch": loops.switch}


def choose(currents, target):
    """The code whose current lies nearest the target; of two equally near, the
    higher, which gives the output stage more gm."""
    if not currents:
        raise TrimError("no code to choose from")
    for code, value in currents.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"the current at code {code} is {value!r}")
    return min(currents, key=lambda code: (abs(currents[code] - target), -code))


def toward(code, current_ua, target_ua):
    """The code one step from code toward the target, by the current measured at
    code, or None where the current is on the target or the step leaves 0 to 7."""
    if not isinstance(current_ua, (int, float)) or not math.isfinite(current_ua) or current_ua <= 0:
        raise TrimError(f"the current at code {code} is {current_ua!r}")
    if current_ua == target_ua:
        return None
    step = code + (1 if current_ua < target_ua else -1)
    return step if step in CODES else None


def settle(code, measure, target_ua):
    """The predicted code or its neighbour toward the target, whichever measured
    current lies nearer the target, and the measured currents in uA by code.
    measure gives the current in A at a code. The prediction errs by a few percent
    of a step of about 20 %, so where two codes straddle the target nearly equally
    it can name the farther one; one more operating point settles it."""
    def measured(at):
        value = measure(at)
        if not isinstance(value, (int, float)):
            raise TrimError(f"the current at code {at} is {value!r}")
        return value * 1e6

    found = {code: measured(code)}
    step = toward(code, found[code], target_ua)
    if step is not None:
        found[step] = measured(step)
    return choose(found, target_ua), found


def choose_target(predictions):
    """The least target, on a TARGET_STEP_UA grid, at which every point chooses a
    code above 4. The rows at the trim hold at the code below the chosen one as
    well, so no point then runs under code 4, at which Cc is sized."""
    middle = max((found[4]["iq"] + found[5]["iq"]) / 2 for found in predictions) * 1e6
    return math.ceil(middle / TARGET_STEP_UA) * TARGET_STEP_UA


def error_pct(current, target_ua):
    return 100 * (current * 1e6 - target_ua) / target_ua


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def choice_points(limits_path):
    """The 21 points of the trim row at the common mode of the choice."""
    points = [point for point in row_points(limits_path, ROW)
              if point["vcm"] is not None and math.isclose(point["vcm"], CHOICE_VCM)]
    if not points:
        raise TrimError(f"{limits_path}: the row {ROW} has no point at {CHOICE_VCM} V")
    return points


def band_pct(limits_path):
    """The half width of the row's band, in percent."""
    for spec in read_limits(limits_path).get("spec", []):
        if spec.get("name") == ROW:
            low, high = spec.get("min"), spec.get("max")
            if low is None or high is None or -low != high:
                raise TrimError(f"{limits_path}: the row {ROW} has no band symmetric about 0")
            return float(high)
    raise TrimError(f"{limits_path} has no row {ROW}")


def label(point):
    return f"{point['name']} {point['temp']:g} C"


def point_folder(out, point):
    return Path(out) / f"{point['name']}_temp{point['temp']:g}"


def load_tables(folder, process):
    return {kind: Table.load(kind, process, folder) for kind in ("nmos", "pmos")}


def operating_point(sizing, netlist, point, folder, code=4, codes=None, cache=None):
    """Figures at one code, or at each of codes, reached in steps from code 4 (see
    op.run_codes)."""
    settings = {key: point[key] for key in ("process", "res", "cap", "temp")}
    if codes is None:
        return op.run(sizing, netlist, folder, quantities=QUANTITIES, vcm=CHOICE_VCM, code=code, cache=cache,
                      **settings)
    return op.run_codes(sizing, netlist, folder, codes, quantities=QUANTITIES, cache=cache, vcm=CHOICE_VCM, **settings)


def quiescent(figures, sizing):
    outputs = Loops(sizing).outputs
    return sum(abs(figures[name]["ids"]) for name in outputs) / len(outputs)


def predict_job(job):
    sizing, netlist, point, lut, folder, cache = job
    figures = operating_point(sizing, netlist, point, Path(folder) / "code4", cache=cache)
    predicted, stack = predict(figures, sizing, load_tables(lut, point["process"]), point["temp"])
    return predicted, stack


def simulate_job(job):
    """The current at a code, reached in steps from the power-up at code 4 that the
    prediction ran."""
    sizing, netlist, point, code, folder, cache = job
    found = operating_point(sizing, netlist, point, Path(folder) / f"code{code}", codes=[code], cache=cache)
    return quiescent(found[code], sizing)


# ----------------------------------------------------------------------------
# clinch trim
# ----------------------------------------------------------------------------

def typical(points, sizing):
    for point in points:
        if (point["process"], point["res"], point["cap"]) == (sizing["corner"], "typ", "typ") \
                and float(point["temp"]) == float(sizing["temp"]):
            return point
    raise TrimError("the trim row has no point at the sizing's corner and temperature")


def run(sizing, netlist, limits, lut, folder, cache=None):
    """Target, step and the code of every point, with the prediction held against
    the simulated current at the chosen code, and at every code of the typical point."""
    points = choice_points(limits)
    band = band_pct(limits)
    folder = Path(folder)
    jobs = [(sizing, str(netlist), point, str(lut), str(point_folder(folder, point)), cache) for point in points]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        found = list(pool.map(predict_job, jobs))
    predictions = [predicted for predicted, _ in found]
    target = choose_target(predictions)
    named = [choose({code: predicted[code]["iq"] * 1e6 for code in CODES}, target) for predicted in predictions]

    # the current at the predicted code, then at its neighbour toward the target
    # (settle), and every code of the typical point
    jobs = [(sizing, str(netlist), point, code, str(point_folder(folder, point)), cache)
            for point, code in zip(points, named)]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        simulated = list(pool.map(simulate_job, jobs))
    steps = [toward(code, current * 1e6, target) for code, current in zip(named, simulated)]
    jobs = [(sizing, str(netlist), point, step, str(point_folder(folder, point)), cache)
            for point, step in zip(points, steps) if step is not None]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        stepped = iter(list(pool.map(simulate_job, jobs)))
    measured = []
    for code, current, step in zip(named, simulated, steps):
        currents = {code: current}
        if step is not None:
            currents[step] = next(stepped)
        measured.append(currents)
    chosen = [choose({at: value * 1e6 for at, value in currents.items()}, target) for currents in measured]
    base = typical(points, sizing)
    sweep = operating_point(sizing, netlist, base, point_folder(folder, base) / "codes", codes=CODES, cache=cache)
    base_prediction = predictions[points.index(base)]

    rows = []
    for point, predicted, stack, name, code, found_at in zip(points, predictions, [s for _, s in found], named, chosen,
                                                              measured):
        error = 100 * (predicted[name]["iq"] / found_at[name] - 1)
        current = found_at[code]
        reachable = [at for at in CODES if abs(error_pct(predicted[at]["iq"], target)) <= band]
        rows.append({"point": label(point), "process": point["process"], "res": point["res"], "cap": point["cap"],
                     "temp": point["temp"], "unit_ua": round(stack["unit_ua"], 4),
                     "iq_code4_ua": round(predicted[4]["iq"] * 1e6, 3),
                     "predicted_ua": {str(at): round(predicted[at]["iq"] * 1e6, 3) for at in CODES},
                     "predicted_code": name, "predicted_at_code_ua": round(predicted[name]["iq"] * 1e6, 3),
                     "measured_ua": {str(at): round(value * 1e6, 3) for at, value in sorted(found_at.items())},
                     "code": code, "simulated_at_code_ua": round(current * 1e6, 3), "prediction_error_pct": round(error, 3),
                     "error_pct": round(error_pct(current, target), 3), "in_band": abs(error_pct(current, target)) <= band,
                     "codes_in_band": reachable, "passed": abs(error) <= PREDICTION_LIMIT_PCT})
    typical_rows = []
    for at in CODES:
        current = quiescent(sweep[at], sizing)
        error = 100 * (base_prediction[at]["iq"] / current - 1)
        typical_rows.append({"code": at, "predicted_ua": round(base_prediction[at]["iq"] * 1e6, 3),
                             "simulated_ua": round(current * 1e6, 3), "prediction_error_pct": round(error, 3),
                             "passed": abs(error) <= SWEEP_LIMIT_PCT})

    step = [100 * (predicted[5]["iq"] / predicted[4]["iq"] - 1) for predicted in predictions]
    return {"generator": "clinch trim", "choice_vcm": CHOICE_VCM, "target_ua": target, "band_pct": band,
            "unit_ua_typical": rows[points.index(base)]["unit_ua"],
            "step_pct": [round(min(step), 2), round(max(step), 2)],
            "out_of_reach": [row["point"] for row in rows if not row["codes_in_band"]],
            "prediction_limit_pct": PREDICTION_LIMIT_PCT, "sweep_limit_pct": SWEEP_LIMIT_PCT,
            "typical": label(base), "points": rows, "typical_sweep": typical_rows,
            "passed": all(row["passed"] for row in rows + typical_rows)}


def report(record):
    lines = [f"target {record['target_ua']:g} uA, band +/-{record['band_pct']:g} %, chosen at {record['choice_vcm']:g} V; "
             f"one code moves the current by {record['step_pct'][0]:g} to {record['step_pct'][1]:g} % about code 4",
             "predicted: the code nearest the target by the prediction, its current predicted and simulated, and the "
             "prediction's error; code: the nearer of it and its neighbour toward the target by simulated current",
             f"{'point':<16} {'code 4':>8} {'predicted':>9} {'at it':>9} {'simulated':>9} {'error':>7} {'code':>4} "
             f"{'simulated':>9} {'to target':>9}"]
    for row in record["points"]:
        lines.append(f"{row['point']:<16} {row['iq_code4_ua']:>6.2f}uA {row['predicted_code']:>9} "
                     f"{row['predicted_at_code_ua']:>7.2f}uA {row['measured_ua'][str(row['predicted_code'])]:>7.2f}uA "
                     f"{row['prediction_error_pct']:>+6.2f}% {row['code']:>4} {row['simulated_at_code_ua']:>7.2f}uA "
                     f"{row['error_pct']:>+8.2f}%{'' if row['passed'] else '  MISS'}")
    if record["out_of_reach"]:
        lines.append(f"no code brings the predicted current into the band at {', '.join(record['out_of_reach'])}")
    else:
        lines.append("some code brings the predicted current into the band at every point")
    lines.append(f"every code at {record['typical']}:")
    for row in record["typical_sweep"]:
        lines.append(f"  code {row['code']}  predicted {row['predicted_ua']:.2f} uA  simulated {row['simulated_ua']:.2f} uA  "
                     f"{row['prediction_error_pct']:+.2f} %{'' if row['passed'] else '  MISS'}")
    lines.append(f"trim: {'PASS' if record['passed'] else 'MISS'}")
    return "\n".join(lines)


def table_rst(record):
    """The datasheet's table of the choice."""
    rule = "======================  ========  =========  =========  ====  =========  ========="
    lines = [".. generated by clinch trim (make trim) and copied by make views; edit neither",
             "", rule,
             "Point                   Code 4    Predicted  At it      Code  Simulated  Error",
             rule]
    for row in record["points"]:
        lines.append(f"{row['point']:<22}  {row['iq_code4_ua']:>5.2f} uA  {row['predicted_code']:>9}  "
                     f"{row['predicted_at_code_ua']:>6.2f} uA  {row['code']:>4}  {row['simulated_at_code_ua']:>6.2f} uA"
                     f"  {row['error_pct']:>+7.2f} %")
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(args):
    from .check import CheckError, load_sizing

    from .size import netlist

    # The operating points run on the sizing's own netlist, which compensate
    # rewrites later with Cc; Cc plays no part in them.
    try:
        sizing = load_sizing(args.sizing)
        work = Path(args.out) / "trim"
        work.mkdir(parents=True, exist_ok=True)
        path = work / f"{CELL}.spice"
        path.write_text(netlist(sizing, CELL, args.design))
        record = run(sizing, path, args.limits, args.lut, work, args.cache)
    except (TrimError, CheckError, spice.SpiceError, OSError) as error:
        print(f"trim: {error}")
        print("trim: MISS")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "trim.json").write_text(json.dumps(record, indent=2) + "\n")
    (out / "trim_table.rst").write_text(table_rst(record))
    print(report(record))

    # The record stands where the prediction misses, and check-trim fails on it.
    return 0


# ----------------------------------------------------------------------------
# clinch check-trim
# ----------------------------------------------------------------------------

# The chosen code passes where it is the best of the eight measured, or where its
# current lies this near the best one's, in percent.
CHECK_LIMIT_PCT = 2.0


def judge(chosen, measured, target_ua, band):
    """The chosen code of one point against the best of its measured currents (in A, by code)."""
    if sorted(measured) != list(CODES):
        raise TrimError(f"the measured codes are {sorted(measured)}, not 0 to 7")
    if chosen not in CODES:
        raise TrimError(f"the chosen code {chosen!r} is no code from 0 to 7")
    currents = {code: value * 1e6 for code, value in measured.items()}
    best = choose(currents, target_ua)
    apart = 100 * abs(currents[chosen] - currents[best]) / currents[best]
    error = 100 * (currents[chosen] - target_ua) / target_ua
    return {"code": chosen, "best": best, "chosen_ua": round(currents[chosen], 3), "best_ua": round(currents[best], 3),
            "apart_pct": round(apart, 3), "error_pct": round(error, 3), "in_band": abs(error) <= band,
            "reachable": any(abs(100 * (value - target_ua) / target_ua) <= band for value in currents.values()),
            "passed": chosen == best or apart <= CHECK_LIMIT_PCT}


def read_record(path):
    from .check import read_object

    record = read_object(path, "trim record", ("target_ua", "band_pct", "points", "passed"), TrimError,
                         "; run make trim")
    target = record["target_ua"]
    if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise TrimError(f"trim record {path} gives the target {target!r}")
    return record


def sweep_job(job):
    sizing, netlist, point, folder, cache = job
    found = operating_point(sizing, netlist, point, Path(folder) / "codes", codes=CODES, cache=cache)
    return {code: quiescent(figures, sizing) for code, figures in found.items()}


def check(sizing, netlist, limits, record, folder, cache=None):
    points = choice_points(limits)
    chosen = {row.get("point"): row.get("code") for row in record["points"]}
    missing = [label(point) for point in points if label(point) not in chosen]
    if missing:
        raise TrimError(f"the trim record has no code for {', '.join(missing)}")
    jobs = [(sizing, str(netlist), point, str(point_folder(folder, point)), cache) for point in points]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        measured = list(pool.map(sweep_job, jobs))
    rows = []
    for point, currents in zip(points, measured):
        row = judge(chosen[label(point)], currents, record["target_ua"], record["band_pct"])
        row.update(point=label(point), process=point["process"], res=point["res"], cap=point["cap"],
                   temp=point["temp"], measured_ua={str(code): round(value * 1e6, 3) for code, value in currents.items()})
        rows.append(row)
    predicted = record["passed"] is True
    return {"generator": "clinch check-trim", "target_ua": record["target_ua"], "band_pct": record["band_pct"],
            "limit_pct": CHECK_LIMIT_PCT, "vcm": CHOICE_VCM, "points": rows, "prediction_passed": predicted,
            "passed": predicted and all(row["passed"] for row in rows)}


def check_line(row):
    verdict = "PASS" if row["passed"] else "MISS"
    band = "in band" if row["in_band"] else ("out of band" if row["reachable"] else "no code in band")
    return (f"{row['point']:<16} code {row['code']} {row['chosen_ua']:>6.2f} uA, best {row['best']} "
            f"{row['best_ua']:>6.2f} uA, {row['apart_pct']:.2f} % apart, {row['error_pct']:+.2f} % to target, "
            f"{band}  {verdict}")


def check_main(args):
    from .check import CheckError, load_sizing

    try:
        record = read_record(args.trim)
        sizing = load_sizing(args.sizing)
        found = check(sizing, args.netlist, args.limits, record, Path(args.out) / "check_trim", args.cache)
    except (TrimError, CheckError, spice.SpiceError, OSError) as error:
        print(f"check-trim: {error}")
        print("check-trim: MISS")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_trim.json").write_text(json.dumps(found, indent=2) + "\n")
    print(f"chosen code against the best of codes 0 to 7 at {CHOICE_VCM:g} V, target {found['target_ua']:g} uA, "
          f"agreeing or within {CHECK_LIMIT_PCT:g} %:")
    for row in found["points"]:
        print(check_line(row))
    if not found["prediction_passed"]:
        print(f"the prediction of clinch trim missed the simulated current (see {args.trim})")
    print(f"check-trim: {'PASS' if found['passed'] else 'MISS'}")
    return 0 if found["passed"] else 1


# ----------------------------------------------------------------------------
# Sign-off benches trim and trimloop
# ----------------------------------------------------------------------------
# signoff runs each as a command at every point of its rows, with the point in
# SIGNOFF_* variables. The code is chosen as clinch trim chooses it, from the
# operating points at 1.65 V of the netlist under sign-off: at code 4 for the
# prediction, then at the predicted code and its neighbour toward the target.

CELL = "r2r_opamp"
LOOP_BENCHES = {"loopgain": ("dc_gain_db", "ugbw_mhz", "pm_deg"), "supply": ("idd_ua",)}
SIGNOFF_KEYS = ("HEADER", "NETLIST", "DIR", "PROCESS", "TEMP", "VDD", "VCM")


def signoff_point(environment):
    return signoff_variables(environment, SIGNOFF_KEYS, ("temp", "vdd", "vcm"), TrimError)


def netlist_sizing(sizing, netlist, vdd):
    """The sizing as the netlist holds it: without parts where the netlist has the
    devices in the op amp itself, as an extracted netlist has, and at the point's supply."""
    found = spice.subcircuits(netlist)
    if CELL not in found:
        raise TrimError(f"{netlist} holds no subcircuit {CELL}")
    names = {words[0].upper() for words in found[CELL]["lines"]}
    flat = any(f"X{name.upper()}" in names for name in sizing["devices"])
    return dict(sizing, vdd=vdd, cells={} if flat else sizing.get("cells", {}))


def with_code(text, code, ports):
    """A bench deck with the op amp's trim ports on its supplies at a code."""
    lines, found = text.splitlines(), 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or not words[0].lower().startswith("x") or words[-1] != CELL:
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise TrimError(f"the instance of {CELL} has {len(nodes)} nodes, not {len(ports)}")
        high, low = nodes[ports.index("VDD")], nodes[ports.index("VSS")]
        for position, bit in enumerate(op.TRIM_BITS):
            nodes[ports.index(bit)] = high if code >> (len(op.TRIM_BITS) - 1 - position) & 1 else low
        lines[index] = " ".join([words[0], *nodes, CELL])
        found += 1
    if found != 1:
        raise TrimError(f"the deck has {found} instances of {CELL}, not one")
    return "\n".join(lines) + "\n"


def bench_deck(path, point, root, code, ports):
    """A sign-off deck at a code, with the point's header and netlist after its title."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"missing bench deck {path}")
    title, _, body = path.read_text().partition("\n")
    body = body.replace("$ROOT", str(root))
    text = "\n".join([title, f'.include "{point["header"]}"', f'.include "{point["netlist"]}"', body])
    return with_code(text, code, ports)


def bench_main(args):
    from .check import CheckError, load_sizing

    try:
        point = signoff_point(os.environ)
        target = read_record(args.record)["target_ua"]
        sizing = netlist_sizing(load_sizing(args.sizing), point["netlist"], point["vdd"])
        ports = spice.subcircuits(point["netlist"])[CELL]["ports"]
        folder, preamble = Path(point["dir"]), [f'.include "{point["header"]}"']
        settings = dict(process=point["process"], temp=point["temp"], preamble=preamble)

        # choice
        figures = op.run(sizing, point["netlist"], folder / "choice", quantities=QUANTITIES, vcm=CHOICE_VCM,
                         code=4, **settings)
        predicted, _ = predict(figures, sizing, load_tables(args.lut, point["process"]), point["temp"])
        named = choose({at: predicted[at]["iq"] * 1e6 for at in CODES}, target)

        def measure(at):
            found = op.run(sizing, point["netlist"], folder / f"choice_code{at}", quantities=QUANTITIES,
                           vcm=CHOICE_VCM, code=at, **settings)
            return quiescent(found, sizing)

        code, found = settle(named, measure, target)
        print(f"predicted_code = {named}")
        for at, value in sorted(found.items()):
            print(f"choice_iq_code{at}_ua = {value:.6g}")
        print(f"trim_code = {code}")

        if args.bench == "trim":
            found = op.run(sizing, point["netlist"], folder / f"code{code}", quantities=QUANTITIES,
                           vcm=point["vcm"], code=code, **settings)
            print(f"iq_ua = {quiescent(found, sizing) * 1e6:.6g}")
            print(f"iq_err_pct = {error_pct(quiescent(found, sizing), target):.6g}")
            return 0

        for at in (code - 1, code, code + 1):
            if at not in CODES:
                continue
            for bench, names in LOOP_BENCHES.items():
                root = Path(args.root).resolve()
                deck = bench_deck(root / "benches" / f"{bench}.sp", point, root, at, ports)
                result = spice.run(deck, folder / f"{bench}_code{at}", name=bench, recovered=True)
                values = result.figures(names)
                for name in names:
                    print(f"{name} = {values[name]:.9g}")
        return 0
    except (TrimError, CheckError, spice.SpiceError, OSError, ValueError) as error:
        print(f"trim bench: {error}")
        return 1
