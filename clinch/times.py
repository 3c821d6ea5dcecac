# ============================================================================
# times.py   wall and CPU time of the flow's steps and faults
# ============================================================================

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

LINE = re.compile(r"^time: (?P<name>\S+) wall (?P<wall>[\d.]+) s cpu (?P<cpu>[\d.]+) s exit (?P<status>-?\d+)$")


class TimesError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# One timed command
# ----------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def line(name, wall, cpu, status):
    return f"time: {name} wall {wall:.1f} s cpu {cpu:.1f} s exit {status}"


def timed(name, command, record=None):
    """Runs the command, prints its time line and appends it to record. The CPU time
    is that of every process that the command started and waited for."""
    if not command:
        raise TimesError(f"{name}: no command to time")
    begin, cpu_begin = time.monotonic(), children_cpu()
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        raise TimesError(f"{name}: {error}") from None
    text = line(name, time.monotonic() - begin, children_cpu() - cpu_begin, status)
    print(text, flush=True)
    if record:
        Path(record).parent.mkdir(parents=True, exist_ok=True)
        with open(record, "a") as file:
            file.write(text + "\n")
    return status


# ----------------------------------------------------------------------------
# Reading the records
# ----------------------------------------------------------------------------

def read_lines(text, where):
    """Every time line of a log, in order; a line that starts as one and does not
    parse is an error, never a skipped step."""
    found = []
    for number, row in enumerate(text.splitlines(), 1):
        if not row.startswith("time: "):
            continue
        match = LINE.match(row.strip())
        if match is None:
            raise TimesError(f"{where}:{number}: garbled time line {row.strip()!r}")
        found.append({"name": match["name"], "wall": float(match["wall"]), "cpu": float(match["cpu"]),
                      "status": int(match["status"])})
    return found


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise TimesError(f"missing {path}")
    return read_lines(path.read_text(), path)


def signoff_checks(folder):
    """Wall seconds and status of each check of a sign-off run, from its report."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TimesError(f"missing {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: (float(entry["seconds"]), str(entry["status"])) for name, entry in checks.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise TimesError(f"garbled {path}: {error!r}") from None


def fault_times(folder):
    """Wall seconds of each planted fault, from the files in its folder: the build
    from the end of the patch to the end of its log, and the judging run or command
    from there to its last file. The build's CPU comes from the time lines that the
    flow's make printed into the build log; the judging run's CPU is not recorded by
    sign-off."""
    base = Path(folder) / "faults"
    if not base.is_dir():
        raise TimesError(f"missing {base}")
    found = {}
    for place in sorted(path for path in base.iterdir() if path.is_dir() and not path.name.startswith("clean-")):
        patch, build = place / "patch.log", place / "build.log"
        if not patch.is_file() or not build.is_file():
            raise TimesError(f"{place} lacks its patch.log or build.log")
        start, built = patch.stat().st_mtime, build.stat().st_mtime
        last = max(path.stat().st_mtime for path in place.rglob("*") if path.is_file())
        steps = read_lines(build.read_text(errors="replace"), build)
        found[place.name] = {"build_wall": built - start, "judge_wall": last - built,
                             "build_cpu": sum(step["cpu"] for step in steps), "steps": [step["name"] for step in steps]}
    if not found:
        raise TimesError(f"{base} holds no fault")
    return found


def report(record, signoff_folders):
    rows = [f"{'step':<28}{'wall s':>9}{'cpu s':>9}"]
    for step in read_record(record):
        rows.append(f"{step['name']:<28}{step['wall']:>9.1f}{step['cpu']:>9.1f}")
    for folder in signoff_folders:
        name = Path(folder).name
        checks = signoff_checks(folder)
        rows.append(f"sign-off {name}, wall s of each check (sign-off records no CPU time of a check; the "
                    f"time line of the whole run above gives it):")
        rows += [f"  {check:<26}{seconds:>9.1f}  {status}" for check, (seconds, status) in checks.items()]
        if checks.get("faults", (0, "n/a"))[1] == "n/a":
            continue
        rows.append(f"faults of {name}, the build's CPU from its time lines; the judging run's CPU is not recorded:")
        rows.append(f"  {'fault':<24}{'build wall s':>14}{'build cpu s':>12}{'judge wall s':>14}  stages rebuilt")
        for fault, entry in fault_times(folder).items():
            rows.append(f"  {fault:<24}{entry['build_wall']:>14.1f}{entry['build_cpu']:>12.1f}"
                        f"{entry['judge_wall']:>14.1f}  {' '.join(entry['steps']) or 'none'}")
    return "\n".join(rows)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m clinch.times")
    commands = top.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="time one command, and append its line to $CLINCH_TIMES where set")
    run.add_argument("name")
    run.add_argument("line", nargs=argparse.REMAINDER, help="-- COMMAND...")
    shown = commands.add_parser("report", help="the time of each step, sign-off check and fault")
    shown.add_argument("record")
    shown.add_argument("signoff", nargs="*", help="folders of sign-off runs (build/signoff/NAME)")
    args = top.parse_args(argv)
    try:
        if args.command == "run":
            line = args.line[1:] if args.line[:1] == ["--"] else args.line
            return timed(args.name, line, os.environ.get("CLINCH_TIMES"))
        print(report(args.record, args.signoff))
        return 0
    except TimesError as error:
        print(f"clinch.times: {error}", file=sys.stderr)
        return 1

if __name__ == "__main__":
    sys.exit(main())
