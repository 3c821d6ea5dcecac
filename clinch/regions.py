# ============================================================================
# regions.py   saturation margins of the marked devices
# ============================================================================

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import check, instance, op, spice
from .points import jobs_count
from .points import points as row_points

BAR_MV       = 50
ROW          = "phase_margin"
COMMON_MODES = (0.3, 1.65, 3.0)
CODES        = (4, 2)
SHARE_CODES  = tuple(range(8))
MARGIN       = ("vds", "vdss")
QUANTITIES   = MARGIN + ("ids",)
MISS_PREFIX  = "miss:regions:"
SHARE_PREFIX = "miss:share:"

# A margin or share that lands on its bar must pass, even after float rounding.
ROUNDING_MV    = 1e-9
ROUNDING_SHARE = 1e-12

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
# Current shares
# ----------------------------------------------------------------------------

def shared(sizing):
    """The floating sources by device name, each with the device of its branch (of)
    and the least share of that device's current that it must carry."""
    devices = sizing["devices"]
    found = {}
    for name, device in devices.items():
        share = device.get("share")
        if share is None:
            continue
        if not isinstance(share, dict) or set(share) != {"of", "least"}:
            raise RegionsError(f"share of {name} must give of and least, not {share!r}")
        of, least = share["of"], share["least"]
        if of not in devices or of == name:
            raise RegionsError(f"share of {name} names {of!r}, which is no other device of the sizing")
        if isinstance(least, bool) or not isinstance(least, (int, float)) or not 0 < least <= 1:
            raise RegionsError(f"share least of {name} must lie above 0 and at most 1, not {least!r}")
        found[name] = {"of": of, "least": float(least)}
    return found


def current(figures, name, where):
    """|ID| in A of one device at one run."""
    if name not in figures or "ids" not in figures[name]:
        raise RegionsError(f"ids of {name} is missing from the .op figures at {where}")
    value = figures[name]["ids"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RegionsError(f"ids of {name} at {where} is {value!r}")
    return abs(value)


def shares(sharing, run, figures):
    """A row for each floating source at the run: its current over that of its branch."""
    rows = []
    for name, mark in sharing.items():
        own, branch = current(figures, name, place(run)), current(figures, mark["of"], place(run))
        if branch <= 0:
            raise RegionsError(f"{mark['of']} carries no current at {place(run)}, so no share of it is read")
        rows.append({"device": name, "of": mark["of"], "least": mark["least"], "id_ua": 1e6 * own,
                     "branch_ua": 1e6 * branch, "share": own / branch, "at": run})
    return rows


def least_shares(rows):
    """The row of least share of each floating source, least first."""
    least = {}
    for row in rows:
        if row["device"] not in least or row["share"] < least[row["device"]]["share"]:
            least[row["device"]] = row
    return sorted(least.values(), key=lambda row: (row["share"], row["device"]))


def share_passes(row):
    return row["share"] >= row["least"] - ROUNDING_SHARE


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

# Every run of the check, margins at CODES and shares at every code.
ALL_CODES = CODES + tuple(code for code in SHARE_CODES if code not in CODES)


def point_label(run):
    return f"{run['name']} {run['temp']:g} C"


def chosen_codes(path):
    """The code that clinch trim chose at each point, by point label, from its
    record."""
    path = Path(path)
    record = check.read_points(path, "trim record", RegionsError, "; run make trim")
    codes = {}
    for entry in record["points"]:
        try:
            label, code = str(entry["point"]), entry["code"]
        except (KeyError, TypeError):
            raise RegionsError(f"garbled point {entry!r} in the trim record {path}") from None
        if isinstance(code, bool) or not isinstance(code, int) or code not in SHARE_CODES:
            raise RegionsError(f"the trim record {path} gives {label} the code {code!r}, not one of "
                               f"{SHARE_CODES[0]} to {SHARE_CODES[-1]}")
        if label in codes:
            raise RegionsError(f"the trim record {path} gives {label} twice")
        codes[label] = code
    return codes


def margin_codes(run, trimmed=None):
    """Codes at which a run's margins are judged: CODES, and where the trim's
    choice is known, the chosen code and the codes beside it, which mismatch
    can move a part to."""
    if trimmed is None:
        return set(CODES)
    label = point_label(run)
    if label not in trimmed:
        raise RegionsError(f"the trim record gives no code at {label}")
    chosen = trimmed[label]
    return set(CODES) | {code for code in (chosen - 1, chosen, chosen + 1) if code in SHARE_CODES}


def runs(points, modes=COMMON_MODES, codes=ALL_CODES):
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
    for quantity in MARGIN:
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

def listed_misses(path, prefix=MISS_PREFIX):
    return check.listed_misses(path, prefix)


def sort_listed(least, listed, known, prefix, noun, passed, describe):
    """Lines and the reasons of a miss: an unlisted row that fails, and a listed
    device that passes or that is not known, because its row must go."""
    lines, reasons = [], []
    for row in least:
        row["pass"] = passed(row)
        row["listed"] = row["device"] in listed
        text = describe(row)
        if not row["pass"] and row["listed"]:
            lines.append(f"listed miss {text}")
        elif not row["pass"]:
            lines.append(f"unlisted miss {text}")
            reasons.append(text)
        elif row["listed"]:
            lines.append(f"{prefix}{row['device']} is listed but passes; remove the row")
            reasons.append(f"stale {prefix}{row['device']}")
    for name in sorted(listed - set(known)):
        lines.append(f"{prefix}{name} is listed but no {noun} has that name")
        reasons.append(f"stale {prefix}{name}")
    return lines, reasons


def judge(least, failures, listed, marking, bar_mv=BAR_MV):
    """Exit status, lines and the reasons of a miss. An unlisted device under the bar
    fails, and so does a failed run, a marked instance without a margin, and a listed
    device that passes or that is not marked, because its row must go."""
    lines, reasons = sort_listed(least, listed, marking, MISS_PREFIX, "marked instance",
                                 lambda row: passes(row, bar_mv),
                                 lambda row: f"{row['device']} {row['margin_mv']:.1f} mV at {place(row['at'])}")
    if not failures:
        for name in sorted(set(marking) - {row["device"] for row in least}):
            lines.append(f"{name} is marked but has no margin")
            reasons.append(f"{name} not judged")
    for failure in failures:
        lines.append(f"failed run at {place(failure['at'])}: {failure['error']}")
    if failures:
        reasons.append(f"{len(failures)} failed run{'s' if len(failures) != 1 else ''}")
    return not reasons, lines, reasons


def share_text(row):
    return (f"{row['device']} {row['share']:.3f} of {row['of']} ({row['id_ua']:.2f} of {row['branch_ua']:.2f} uA) "
            f"at {place(row['at'])}")


def judge_shares(least, failures, listed, sharing):
    """Lines and the reasons of a miss of the floating sources, as judge gives them for
    the margins, with the bar that the sizing gives each source."""
    lines, reasons = sort_listed(least, listed, sharing, SHARE_PREFIX, "floating source", share_passes,
                                 lambda row: f"share {share_text(row)}, bar {row['least']:g}")
    if not failures:
        for name in sorted(set(sharing) - {row["device"] for row in least}):
            lines.append(f"{name} is a floating source but has no share")
            reasons.append(f"{name} share not judged")
    return lines, reasons


def verdict_line(passed, least, reasons, bar_mv=BAR_MV, least_share=()):
    if passed:
        row = least[0]
        shares_text = f"; least share {share_text(least_share[0])}, bar {least_share[0]['least']:g}" if least_share else ""
        return (f"check-regions: PASS (least {row['device']} {row['margin_mv']:.1f} mV at {place(row['at'])}, "
                f"bar {bar_mv} mV{shares_text})")
    return f"check-regions: MISS ({'; '.join(reasons)}; bar {bar_mv} mV)"


def share_report(least):
    lines = [f"{'device':<8}{'of':<6}{'share':>7}{'bar':>6}  {'corner':<8}{'temp C':>7}{'vcm V':>7}{'code':>5}"
             f"{'ID uA':>9}{'branch uA':>11}  verdict"]
    for row in least:
        at = row["at"]
        state = "PASS" if share_passes(row) else ("listed" if row.get("listed") else "MISS")
        lines.append(f"{row['device']:<8}{row['of']:<6}{row['share']:>7.3f}{row['least']:>6.2f}  {at['name']:<8}"
                     f"{at['temp']:>7g}{at['vcm']:>7.2f}{at['code']:>5}{row['id_ua']:>9.2f}{row['branch_ua']:>11.2f}"
                     f"  {state}")
    return "\n".join(lines)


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
    return Path(out) / f"{run['name']}_temp{run['temp']:g}_vcm{run['vcm']:g}"


def run_codes(job):
    """Figures of one point at each of its codes (see op.run_codes), or the ngspice
    error that voided each."""
    sizing, netlist, point, codes, folder, cache = job
    settings = {key: point[key] for key in ("vcm", "process", "res", "cap", "temp")}
    found = op.run_codes(sizing, netlist, folder, codes, quantities=QUANTITIES, cache=cache, strict=False, **settings)
    return [(None, str(found[code])) if isinstance(found[code], spice.SpiceError) else (found[code], None)
            for code in codes]


def measure(sizing, netlist, chosen, folder, cache=None):
    """The results of the runs in their order, one job for the codes of each point."""
    groups = {}
    for index, run in enumerate(chosen):
        key = (run["name"], run["temp"], run["vcm"])
        groups.setdefault(key, []).append(index)
    jobs = [(sizing, str(netlist), chosen[indices[0]], [chosen[index]["code"] for index in indices],
             str(run_folder(folder, chosen[indices[0]])), cache) for indices in groups.values()]
    results = [None] * len(chosen)
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        for indices, found in zip(groups.values(), pool.map(run_codes, jobs)):
            for index, result in zip(indices, found):
                results[index] = result
    return results


def collect(marking, sharing, chosen, results, trimmed=None):
    """Margins at the runs of the margin codes, shares at every run, and failed runs."""
    rows, share_rows, failures = [], [], []
    for run, (figures, error) in zip(chosen, results):
        if error is not None:
            failures.append({"at": run, "error": error})
            continue
        if run["code"] in margin_codes(run, trimmed):
            rows += margins(marking, run, figures)
        share_rows += shares(sharing, run, figures)
    return rows, share_rows, failures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(args):
    sizing = check.load_sizing(args.sizing)
    marking = marked(sizing)
    sharing = shared(sizing)
    listed = listed_misses(args.pending) if args.pending else set()
    listed_shares = listed_misses(args.pending, SHARE_PREFIX) if args.pending else set()
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise RegionsError(f"missing netlist {netlist}")
    chosen = runs(row_points(args.limits, ROW))
    trimmed = chosen_codes(args.trim) if args.trim else None
    if trimmed is not None:
        for run in chosen:
            margin_codes(run, trimmed)
    out = Path(args.out)

    results = measure(sizing, netlist.resolve(), chosen, out / "check_regions", args.cache)
    rows, share_rows, failures = collect(marking, sharing, chosen, results, trimmed)
    least = worst(rows)
    least_share = least_shares(share_rows)
    passed, lines, reasons = judge(least, failures, listed, marking)
    share_lines, share_reasons = judge_shares(least_share, failures, listed_shares, sharing)
    passed = passed and not share_reasons
    lines, reasons = lines + share_lines, reasons + share_reasons

    where = f"margins at codes {' and '.join(str(code) for code in CODES)}"
    if trimmed is not None:
        chosen_set = sorted(set(trimmed.values()))
        where += (f", and at the code that {args.trim} chose at each point ({', '.join(map(str, chosen_set))}) "
                  f"with the codes beside it")
    print(where + ":")
    print(report(least))
    if sharing:
        print(f"least share of each floating source at codes {SHARE_CODES[0]} to {SHARE_CODES[-1]}:")
        print(share_report(least_share))
    if lines:
        print("\n".join(lines))
    print(verdict_line(passed, least, reasons, least_share=least_share))

    record = {"generator": f"clinch {args.command}", "sizing": str(args.sizing), "netlist": str(args.netlist),
              "limits": str(args.limits), "row": ROW, "bar_mv": BAR_MV, "common_modes": list(COMMON_MODES),
              "codes": list(CODES), "trim": str(args.trim) if args.trim else None, "trim_codes": trimmed,
              "share_codes": list(SHARE_CODES), "runs": len(chosen), "rows": least,
              "shares": least_share, "failures": failures, "lines": lines, "verdict": check.verdict(passed)}
    check.write(out / "check_regions.json", record)
    return 0 if passed else 1
