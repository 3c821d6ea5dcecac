# ============================================================================
# check.py   sizing predictions against the ngspice operating point
# ============================================================================

import json
import math
from pathlib import Path

from . import op

ID_LIMIT_PCT       = 10
GM_LIMIT_PCT       = 15
GM_MATCH_LIMIT_PCT = 10

# Class-AB control devices
FIRST  = "M19"
SECOND = "M20"

# A figure that lands on a limit must pass, even after float rounding.
ROUNDING_PCT = 1e-9


class CheckError(RuntimeError):
    pass


def positive(entry, key, what):
    if not isinstance(entry, dict) or key not in entry:
        raise CheckError(f"{what} is missing")
    try:
        value = float(entry[key])
    except (TypeError, ValueError):
        raise CheckError(f"{what} is not a number: {entry[key]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{what} is {value}, not a positive number")
    return value


def error_pct(predicted, measured):
    return 100 * (predicted / measured - 1)


def within(figure, limit):
    return abs(figure) <= limit + ROUNDING_PCT


def sized(sizing, name):
    if name not in sizing["devices"]:
        raise CheckError(f"{name} is not a device of the sizing")
    return sizing["devices"][name]


def operating_point(measured, name):
    if name not in measured:
        raise CheckError(f"{name} of the sizing is missing from the .op data")
    return measured[name]


def kind(device):
    return device.get("type") or device.get("model", "")


def clamp_reason(name, device):
    """Why clinch size --clamp drew or looked up a device at the nearest legal point, or
    None for a device sized as asked. A clamp entry must name its reason."""
    if not isinstance(device, dict) or "clamped" not in device:
        return None
    reason = device["clamped"]
    if not isinstance(reason, str) or not reason.strip():
        raise CheckError(f"garbled clamp entry of {name}: {reason!r}; a clamped device names its reason")
    if device.get("sized_by") == "drawn":
        raise CheckError(f"garbled clamp entry of {name}: a drawn device is never clamped")
    return reason


def clamped_devices(sizing):
    return {name: reason for name, device in sizing["devices"].items()
            if (reason := clamp_reason(name, device)) is not None}


# ----------------------------------------------------------------------------
# Sizing against .op
# ----------------------------------------------------------------------------

def sizing_rows(sizing, measured):
    """A row a device. measured holds each device's .op figures at its own common
    mode and trim code. A drawn device has no prediction; its row is printed only. A
    clamped device (clinch size --clamp) misses, whatever its figures."""
    rows = []
    for name, device in sizing["devices"].items():
        clamped = clamp_reason(name, device)
        op_point = operating_point(measured, name)
        op_id_ua = 1e6 * positive(op_point, "ids", f".op ID of {name}")
        op_gm_us = 1e6 * positive(op_point, "gm", f".op gm of {name}")
        if device.get("sized_by") == "drawn":
            rows.append({"device": name, "type": kind(device), "drawn": True, "op_id_ua": op_id_ua,
                         "op_gm_us": op_gm_us, "vcm": device.get("vcm"), "code": device.get("code")})
            continue
        predicted = device.get("predicted", {})
        predicted_id_ua = positive(predicted, "id_ua", f"predicted ID of {name}")
        predicted_gm_us = positive(predicted, "gm_us", f"predicted gm of {name}")

        id_error = error_pct(predicted_id_ua, op_id_ua)
        gm_error = error_pct(predicted_gm_us, op_gm_us)
        rows.append({
            "device": name,
            "type": kind(device),
            "drawn": False,
            "vcm": device.get("vcm"),
            "code": device.get("code"),
            "predicted_id_ua": predicted_id_ua,
            "op_id_ua": op_id_ua,
            "id_error_pct": id_error,
            "predicted_gm_us": predicted_gm_us,
            "op_gm_us": op_gm_us,
            "gm_error_pct": gm_error,
            "pass": clamped is None and within(id_error, ID_LIMIT_PCT) and within(gm_error, GM_LIMIT_PCT),
        })
        if clamped is not None:
            rows[-1]["clamped"] = clamped
    if not any(not row["drawn"] for row in rows):
        raise CheckError("the sizing holds no sized devices")
    return rows


def judged(rows):
    return [row for row in rows if not row.get("drawn")]


def worst(rows, figure):
    """The device furthest off in a figure, of those sized as asked."""
    rows = [row for row in judged(rows) if "clamped" not in row]
    if not rows:
        raise CheckError("no rows to pick a worst device from")
    return max(rows, key=lambda row: abs(row[f"{figure}_error_pct"]))


def verdict(passed):
    return "PASS" if passed else "MISS"


def point_text(row):
    vcm = "-" if row.get("vcm") is None else f"{row['vcm']:g}"
    code = "-" if row.get("code") is None else f"{row['code']}"
    return f"{vcm:>6}{code:>5}"


def sizing_report(rows):
    lines = [f"{'device':<8}{'type':<6}{'vcm':>6}{'code':>5}{'pred ID uA':>12}{'.op ID uA':>12}"
             f"{'ID err %':>10}{'pred gm uS':>12}{'.op gm uS':>12}{'gm err %':>10}  verdict"]
    for row in rows:
        if row.get("drawn"):
            lines.append(f"{row['device']:<8}{row['type']:<6}{point_text(row)}{'-':>12}"
                         f"{row['op_id_ua']:>12.3f}{'-':>10}{'-':>12}{row['op_gm_us']:>12.2f}"
                         f"{'-':>10}  drawn, not predicted")
            continue
        lines.append(f"{row['device']:<8}{row['type']:<6}{point_text(row)}{row['predicted_id_ua']:>12.3f}"
                     f"{row['op_id_ua']:>12.3f}{row['id_error_pct']:>+10.2f}"
                     f"{row['predicted_gm_us']:>12.2f}{row['op_gm_us']:>12.2f}"
                     f"{row['gm_error_pct']:>+10.2f}  {verdict(row['pass'])}"
                     + (f", clamped: {row['clamped']}" if "clamped" in row else ""))

    passed = all(row["pass"] for row in judged(rows))
    clamped = [row["device"] for row in judged(rows) if "clamped" in row]
    figures = []
    lines.append("")
    if len(clamped) < len(judged(rows)):
        worst_id = worst(rows, "id")
        worst_gm = worst(rows, "gm")
        lines += [f"worst ID  {worst_id['device']:<8}{worst_id['id_error_pct']:+.2f} % "
                  f"(limit {ID_LIMIT_PCT} %)",
                  f"worst gm  {worst_gm['device']:<8}{worst_gm['gm_error_pct']:+.2f} % "
                  f"(limit {GM_LIMIT_PCT} %)"]
        figures = [f"worst ID {worst_id['device']} {worst_id['id_error_pct']:+.2f} %",
                   f"worst gm {worst_gm['device']} {worst_gm['gm_error_pct']:+.2f} %"]
    if clamped:
        lines.append(f"clamped   {', '.join(clamped)} (a draft of clinch size --clamp; a clamped "
                     f"device always misses)")
        figures.insert(0, f"{len(clamped)} clamped: {', '.join(clamped)}")
    lines.append(f"check-sizing: {verdict(passed)} ({', '.join(figures)})")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Class-AB control pair
# ----------------------------------------------------------------------------

def gm_match(sizing, measured, first=FIRST, second=SECOND):
    devices = []
    for name in (first, second):
        device = sized(sizing, name)
        op_point = operating_point(measured, name)
        devices.append({
            "device": name,
            "type": kind(device),
            "op_id_ua": 1e6 * positive(op_point, "ids", f".op ID of {name}"),
            "op_gm_us": 1e6 * positive(op_point, "gm", f".op gm of {name}"),
        })

    mismatch = error_pct(devices[1]["op_gm_us"], devices[0]["op_gm_us"])
    return {"first": first, "second": second, "devices": devices,
            "gm_mismatch_pct": mismatch, "pass": within(mismatch, GM_MATCH_LIMIT_PCT)}


def gm_match_report(match):
    lines = [f"{'device':<8}{'type':<6}{'.op ID uA':>12}{'.op gm uS':>12}"]
    for device in match["devices"]:
        lines.append(f"{device['device']:<8}{device['type']:<6}{device['op_id_ua']:>12.3f}"
                     f"{device['op_gm_us']:>12.2f}")

    ratio = f"gm {match['second']}/{match['first']} {match['gm_mismatch_pct']:+.2f} %"
    lines += ["",
              f"{ratio} (limit {GM_MATCH_LIMIT_PCT} %)",
              f"check-gm-match: {verdict(match['pass'])} ({ratio})"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def load_sizing(path, drafts=False):
    """The sizing file, checked. With drafts, a sizing that holds clamped devices is read too."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing sizing file {path}")
    try:
        sizing = json.loads(path.read_text())
    except ValueError as error:
        raise CheckError(f"sizing file {path} is not valid JSON ({error})") from None

    missing = [key for key in ("corner", "temp", "vdd", "devices") if key not in sizing]
    if missing:
        raise CheckError(f"sizing file {path} lacks {', '.join(missing)}")
    if not isinstance(sizing["devices"], dict) or not sizing["devices"]:
        raise CheckError(f"sizing file {path} holds no devices")
    for name, device in sizing["devices"].items():
        if "model" not in device:
            raise CheckError(f"device {name} of {path} has no model")

    # A draft is judged by check-sizing alone; every other step refuses it.
    clamped = clamped_devices(sizing)
    if clamped and not drafts:
        raise CheckError(f"sizing file {path} is a draft of clinch size --clamp, with {len(clamped)} "
                         f"clamped device(s) ({', '.join(clamped)}); size without --clamp")
    return sizing


def point(sizing, device):
    """The common mode and trim code at which a device is judged."""
    vcm = device.get("vcm")
    vcm = float(sizing["vdd"]) / 2 if vcm is None else float(vcm)
    code = device.get("code", 4)
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise CheckError(f"trim code {code!r} of a device is not an integer from 0 to 7")
    return round(vcm, 4), code


def points(sizing):
    return sorted({point(sizing, device) for device in sizing["devices"].values()})


def measure(sizing, netlist, folder):
    """Each device's .op figures at its own common mode and trim code."""
    measured = {}
    for vcm, code in points(sizing):
        at_point = op.run(sizing, netlist, Path(folder) / f"vcm{vcm:g}_code{code}", vcm=vcm, code=code,
                          process=sizing["corner"])
        for name, device in sizing["devices"].items():
            if point(sizing, device) == (vcm, code):
                measured[name] = operating_point(at_point, name)
    return measured


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_object(path, what, keys, error, hint=""):
    """The JSON object of a record that holds keys, or error(message) for a missing,
    garbled or short one; hint says how to write it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"missing {what} {path}{hint}")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as failed:
        raise error(f"{what} {path} is no valid JSON ({failed})") from None
    if not isinstance(found, dict):
        raise error(f"{what} {path} holds no object")
    missing = [key for key in keys if key not in found]
    if missing:
        raise error(f"{what} {path} has no {', '.join(missing)}")
    return found


def read_points(path, what, error, hint=""):
    """The object of read_object whose "points" is a list of at least one entry."""
    found = read_object(path, what, ("points",), error, hint)
    if not isinstance(found["points"], list) or not found["points"]:
        raise error(f"{what} {Path(path)} holds no points")
    return found


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

MISS_PREFIX = "miss:sizing:"


def listed_misses(path, prefix=MISS_PREFIX):
    """Devices that signoff/pending lists as known misses of one check."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing pending list {path}")
    listed = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            listed.add(words[0].removeprefix(prefix))
    return listed


def against_list(rows, listed):
    """Exit status and lines: an unlisted miss fails, and so does a listed device
    that now passes or that the sizing does not hold, because its row must go."""
    lines, failed = [], False
    names = {row["device"] for row in judged(rows)}
    for row in judged(rows):
        if "clamped" in row:
            failed = True
            lines.append(f"clamped {row['device']}: a clamped device fails, listed or not")
        elif not row["pass"] and row["device"] in listed:
            lines.append(f"listed miss {row['device']}: {row['id_error_pct']:+.2f} % ID, "
                         f"{row['gm_error_pct']:+.2f} % gm")
        elif not row["pass"]:
            failed = True
            lines.append(f"unlisted miss {row['device']}")
        elif row["device"] in listed:
            failed = True
            lines.append(f"{MISS_PREFIX}{row['device']} is listed but passes; remove the row")
    for name in sorted(listed - names):
        failed = True
        lines.append(f"{MISS_PREFIX}{name} is listed but no sized device has that name")
    return failed, lines


def write(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def main(args):
    sizing = load_sizing(args.sizing, drafts=args.command == "check-sizing")
    out = Path(args.out)
    record = {"generator": f"clinch {args.command}", "sizing": str(args.sizing),
              "netlist": str(args.netlist), "corner": sizing["corner"], "temp": sizing["temp"],
              "vdd": sizing["vdd"]}

    if args.command == "check-sizing":
        clamped = clamped_devices(sizing)
        try:
            rows = sizing_rows(sizing, measure(sizing, args.netlist, out / "check_sizing"))
        except (CheckError, RuntimeError, ValueError) as error:
            if not clamped:
                raise

            # A draft misses whatever its .op gives, and so also when the .op gives nothing.
            print(f"check-sizing: MISS ({len(clamped)} clamped: {', '.join(clamped)}; "
                  f"no .op figures: {error})")
            record.update(clamped=clamped, verdict=verdict(False))
            write(out / "check_sizing.json", record)
            return 1
        passed = all(row["pass"] for row in judged(rows))
        print(sizing_report(rows))
        record.update(id_limit_pct=ID_LIMIT_PCT, gm_limit_pct=GM_LIMIT_PCT, rows=rows,
                      verdict=verdict(passed))
        if args.pending:
            failed, lines = against_list(rows, listed_misses(args.pending))
            print("\n".join(lines))
            passed = not failed
            record["listed_misses"] = lines
        write(out / "check_sizing.json", record)
    else:
        # Missing devices fail here, ahead of the simulation.
        sized(sizing, FIRST)
        sized(sizing, SECOND)
        measured = op.run(sizing, args.netlist, out / "check_gm_match", process=sizing["corner"])
        match = gm_match(sizing, measured)
        passed = match["pass"]
        print(gm_match_report(match))
        record.update(gm_match_limit_pct=GM_MATCH_LIMIT_PCT, **match, verdict=verdict(passed))
        write(out / "check_gm_match.json", record)

    return 0 if passed else 1
