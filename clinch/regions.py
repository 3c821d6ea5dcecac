# ============================================================================
# regions.py   saturation margins of the marked devices
# ============================================================================

import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import check, compensate, instance, op, spice

BAR_MV       = 50
ROW          = "phase_margin"
COMMON_MODES = (0.3, 1.65, 3.0)
CODES        = (4, 2)
QUANTITIES   = ("vds", "vdss")
MISS_PREFIX  = "miss:regions:"

# A margin that lands on the bar must pass, even after float rounding.
ROUNDING_MV = 1e-9

# A marked common mode names a run within this many volts.
VCM_MATCH = 1e-6


class RegionsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Saturation marking
# ----------------------------------------------------------------------------

def common_modes(value, name, modes=COMMON_MODES):
    """Common modes at which a device must stay saturated, from the saturated field
    of its sizing entry: None, ["all"] or a list of common modes in V."""
    if value is None:
        return ()
    if value == ["all"]:
        return tuple(modes)
    if not isinstance(value, list) or not value:
        raise RegionsError(f"saturated of {name} must be null, [\"all\"] or a list of common modes, "
                           f"not {value!r}")
    found = set()
    for entry in value:
        if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry):
            raise RegionsError(f"saturated of {name} holds {entry!r}, not a common mode in V")
        matches = [mode for mode in modes if abs(mode - entry) <= VCM_MATCH]
        if not matches:
            raise RegionsError(f"saturated of {name} names {entry:g} V, which no run of the check sets "
                               f"({', '.join(f'{mode:g}' for mode in modes)} V)")
        found.add(matches[0])
    return tuple(sorted(found))


def marked(sizing, modes=COMMON_MODES):
    """The marked instances by netlist name, each with its device, type and common modes.
    Of a split device, only the drain-side half is marked."""
    devices = sizing["devices"]
    for name, device in devices.items():
        if "saturated" not in device:
            raise RegionsError(f"device {name} of the sizing has no saturated field")
        common_modes(device["saturated"], name, modes)

    found = {}
    for name, entry in instance.instances(sizing).items():
        chosen = common_modes(entry.get("saturated"), name, modes)
        if chosen:
            found[name] = {"device": entry["device"], "type": check.kind(entry), "modes": chosen}
    if not found:
        raise RegionsError("the sizing marks no device saturated")
    return found


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def runs(points, modes=COMMON_MODES, codes=CODES):
    """Every point at each trim code, and at each common mode where the point names none."""
    return [dict(point, vcm=vcm, code=code) for point in points
            for vcm in ([point["vcm"]] if point.get("vcm") is not None else modes) for code in codes]


def place(run):
    return f"{run['name']} {run['temp']:g} C, {run['vcm']:g} V, code {run['code']}"


def margin(figures, name, where):
    """|VDS|, VDSAT and their difference in mV of one instance."""
    if name not in figures:
        raise RegionsError(f"{name} is missing from the .op figures at {where}")
    values = {}
    for quantity in QUANTITIES:
        if quantity not in figures[name]:
            raise RegionsError(f"{quantity} of {name} is missing from the .op figures at {where}")
        value = figures[name][quantity]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise RegionsError(f"{quantity} of {name} at {where} is not a number: {value!r}") from None
        if isinstance(figures[name][quantity], bool) or not math.isfinite(value):
            raise RegionsError(f"{quantity} of {name} at {where} is {figures[name][quantity]!r}")
        values[quantity] = abs(value)
    return {"vds": values["vds"], "vdsat": values["vdss"],
            "margin_mv": 1e3 * (values["vds"] - values["vdss"])}


def margins(marking, run, figures):
    """A row for each instance that is marked at the common mode of the run."""
    rows = []
    for name, mark in marking.items():
        if not any(abs(mode - run["vcm"]) <= VCM_MATCH for mode in mark["modes"]):
            continue
        rows.append({"device": name, "type": mark["type"], **margin(figures, name, place(run)), "at": run})
    return rows


def worst(rows):
    """The row of least margin of each instance, least first. Of equal margins the
    first row stands."""
    least = {}
    for row in rows:
        if row["device"] not in least or row["margin_mv"] < least[row["device"]]["margin_mv"]:
            least[row["device"]] = row
    return sorted(least.values(), key=lambda row: (row["margin_mv"], row["device"]))


def passes(row, bar_mv=BAR_MV):
    return row["margin_mv"] >= bar_mv - ROUNDING_MV


# ----------------------------------------------------------------------------
# Listed misses and verdict
# ----------------------------------------------------------------------------

def listed_misses(path):
    return check.listed_misses(path, MISS_PREFIX)


def judge(least, failures, listed, marking, bar_mv=BAR_MV):
    """Exit status, lines and the reasons of a miss. An unlisted device under the bar
    fails, and so does a failed run, a marked instance without a margin, and a listed
    device that passes or that is not marked, because its row must go."""
    lines, reasons = [], []
    judged = {row["device"] for row in least}
    for row in least:
        row["pass"] = passes(row, bar_mv)
        row["listed"] = row["device"] in listed
        text = f"{row['device']} {row['margin_mv']:.1f} mV at {place(row['at'])}"
        if not row["pass"] and row["listed"]:
            lines.append(f"listed miss {text}")
        elif not row["pass"]:
            lines.append(f"unlisted miss {text}")
            reasons.append(text)
        elif row["listed"]:
            lines.append(f"{MISS_PREFIX}{row['device']} is listed but passes; remove the row")
            reasons.append(f"stale {MISS_PREFIX}{row['device']}")

    for name in sorted(listed - set(marking)):
        lines.append(f"{MISS_PREFIX}{name} is listed but no marked instance has that name")
        reasons.append(f"stale {MISS_PREFIX}{name}")
    if not failures:
        for name in sorted(set(marking) - judged):
            lines.append(f"{name} is marked but has no margin")
            reasons.append(f"{name} not judged")
    for failure in failures:
        lines.append(f"failed run at {place(failure['at'])}: {failure['error']}")
    if failures:
        reasons.append(f"{len(failures)} failed run{'s' if len(failures) != 1 else ''}")
    return not reasons, lines, reasons


def verdict_line(passed, least, reasons, bar_mv=BAR_MV):
    if passed:
        row = least[0]
        return (f"check-regions: PASS (least {row['device']} {row['margin_mv']:.1f} mV at {place(row['at'])}, "
                f"bar {bar_mv} mV)")
    return f"check-regions: MISS ({'; '.join(reasons)}; bar {bar_mv} mV)"


def report(least, bar_mv=BAR_MV):
    lines = [f"{'device':<8}{'type':<6}{'margin mV':>10}  {'corner':<8}{'temp C':>7}{'vcm V':>7}{'code':>5}"
             f"{'|VDS| V':>9}{'VDSAT V':>9}  verdict"]
    for row in least:
        at = row["at"]
        state = "PASS" if passes(row, bar_mv) else ("listed" if row.get("listed") else "MISS")
        lines.append(f"{row['device']:<8}{row['type']:<6}{row['margin_mv']:>10.1f}  {at['name']:<8}"
                     f"{at['temp']:>7g}{at['vcm']:>7.2f}{at['code']:>5}{row['vds']:>9.3f}{row['vdsat']:>9.3f}  {state}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_folder(out, run):
    return Path(out) / f"{run['name']}_temp{run['temp']:g}_vcm{run['vcm']:g}_code{run['code']}"


def run_op(job):
    """Figures of one run, or the ngspice error that voided it."""
    sizing, netlist, run, folder = job
    try:
        figures = op.run(sizing, netlist, folder, quantities=QUANTITIES, vcm=run["vcm"], code=run["code"],
                         process=run["process"], res=run["res"], cap=run["cap"], temp=run["temp"])
    except spice.SpiceError as error:
        return None, str(error)
    return figures, None


def measure(sizing, netlist, chosen, folder):
    jobs = [(sizing, str(netlist), run, str(run_folder(folder, run))) for run in chosen]
    with ProcessPoolExecutor(max_workers=compensate.jobs_count(len(jobs))) as pool:
        return list(pool.map(run_op, jobs))


def collect(marking, chosen, results):
    rows, failures = [], []
    for run, (figures, error) in zip(chosen, results):
        if error is not None:
            failures.append({"at": run, "error": error})
            continue
        rows += margins(marking, run, figures)
    return rows, failures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(args):
    sizing = check.load_sizing(args.sizing)
    marking = marked(sizing)
    listed = listed_misses(args.pending) if args.pending else set()
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise RegionsError(f"missing netlist {netlist}")
    chosen = runs(compensate.points(args.limits, ROW))
    out = Path(args.out)

    results = measure(sizing, netlist.resolve(), chosen, out / "check_regions")
    rows, failures = collect(marking, chosen, results)
    least = worst(rows)
    passed, lines, reasons = judge(least, failures, listed, marking)

    print(report(least))
    if lines:
        print("\n".join(lines))
    print(verdict_line(passed, least, reasons))

    record = {"generator": f"clinch {args.command}", "sizing": str(args.sizing), "netlist": str(args.netlist),
              "limits": str(args.limits), "row": ROW, "bar_mv": BAR_MV, "common_modes": list(COMMON_MODES),
              "codes": list(CODES), "runs": len(chosen), "rows": least, "failures": failures, "lines": lines,
              "verdict": check.verdict(passed)}
    check.write(out / "check_regions.json", record)
    return 0 if passed else 1
