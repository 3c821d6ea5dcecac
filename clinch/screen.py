# ============================================================================
# screen.py   kick screen of the compensation forms in large signal
# ============================================================================

import hashlib
import json
import math
import re
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import kit, op, spice
from .loop import ROUNDING, CompensationError
from .points import PointsError, jobs_count, label, points, read_limits
from .variants import variant_netlist

# A form that holds its margin in small signal can still keep a limit cycle
# going once a large disturbance has started one, which the loop model cannot
# see. Each stable form, in order of its worst UGBW, runs the sign-off bench of
# the screen at the screen's points, and the first form that settles at every
# point is chosen. A form stops at its first point that rings or cannot be
# measured, so the points that rang in earlier runs are listed first.

def screen_bar(limits_path, row):
    """The row's upper limit, which the screen holds the bench's ring_mv to."""
    try:
        limits = read_limits(limits_path)
    except PointsError as error:
        raise CompensationError(str(error)) from None
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if not specs or not isinstance(specs[0].get("max"), (int, float)):
        raise CompensationError(f"{limits_path} has no row {row} with a max")
    return float(specs[0]["max"]), specs[0]["figure"].partition(".")[2]


def screen_points(limits_path, row, wanted):
    """The (corner, temperature) points of the screen as points of the row."""
    found = {(point["name"], float(point["temp"])): point for point in points(limits_path, row)}
    missing = [f"{name} {temp:g}" for name, temp in wanted if (name, float(temp)) not in found]
    if missing:
        raise CompensationError(f"the screen point {', '.join(missing)} is not a point of the row {row}")
    return [found[(name, float(temp))] for name, temp in wanted]


def kick_deck(bench, netlist_path, point, vdd):
    """The bench as sign-off runs it: models, temperature, supply and the cells first,
    and $ROOT taken as the folder that the command runs in, the project's root."""
    bench = Path(bench)
    if not bench.is_file():
        raise CompensationError(f"missing screen bench {bench}")
    body = [line.replace("$ROOT", str(Path.cwd())) for line in bench.read_text().splitlines()[1:]]
    lines = [f"* {bench.name} at {label(point)}"] + kit.model_lines(point["process"], point["res"], point["cap"])
    lines += [f".temp {op.number(point['temp'], 'temperature')}", f".param vdd={op.number(vdd, 'vdd')}",
              f'.include "{Path(netlist_path).resolve()}"']
    return "\n".join(lines + body) + "\n"


def kick_job(job):
    bench, netlist, point, vdd, figure, folder = job
    try:
        result = spice.run(kick_deck(bench, netlist, point, vdd), folder, name="screen")
        return {"point": label(point), "ring_mv": result.figures([figure])[figure]}
    except spice.SpiceError as error:
        return {"point": label(point), "ring_mv": None, "reason": str(error)}


def screened(results, bar_mv):
    """A form settles where every point printed a ring within the bar. The worst
    point is the first that failed, or else the one with the largest ring."""
    if not results:
        raise CompensationError("the screen ran no point")
    failed = [result for result in results if result["ring_mv"] is None
              or not math.isfinite(result["ring_mv"]) or result["ring_mv"] > bar_mv + ROUNDING]
    worst_point = failed[0] if failed else max(results, key=lambda result: result["ring_mv"])
    return {"settled": not failed, "points": len(results), "worst": worst_point, "bar_mv": bar_mv,
            "runs": results}


def screen_form(jobs, bar_mv):
    """The screen of one form. No point is started after one has failed, because a
    queued run cannot be taken back from a process pool. The first point runs alone,
    because a form that keeps a limit cycle rings there first, and a ringing run
    takes several times as long as one that settles; the other points then share
    the cores."""
    results, waiting = [], list(jobs)
    capacity = jobs_count(len(jobs))
    with ProcessPoolExecutor(max_workers=capacity) as pool:
        running = {pool.submit(kick_job, waiting.pop(0))}
        while running:
            finished, running = wait(running, return_when=FIRST_COMPLETED)
            results += [future.result() for future in finished]
            if waiting and screened(results, bar_mv)["settled"]:
                running |= {pool.submit(kick_job, waiting.pop(0))
                            for _ in range(min(capacity - len(running), len(waiting)))}
    return screened(results, bar_mv)


def screen_forms(order, screen):
    """Screens the forms in the given order until one settles; the settled form,
    or None, and the screen of each form that ran."""
    done = {}
    for form in order:
        done[form] = screen(form)
        if done[form]["settled"]:
            return form, done
    return None, done


INCLUDE = re.compile(r'^\.include\s+"([^"]+)"', re.IGNORECASE | re.MULTILINE)


def screen_key(decks, netlist_text):
    """A digest of the decks, the netlist and every file that the decks include."""
    digest = hashlib.sha256(netlist_text.encode())
    for deck in decks:
        digest.update(deck.encode())
        for name in sorted(set(INCLUDE.findall(deck))):
            path = Path(name)
            digest.update(path.read_bytes() if path.is_file() else b"missing")
    return digest.hexdigest()


def kick_screen(sizing, compensation, order, cc_by_form, folder):
    """Runs screen_forms on the forms in the given order, each at its own Cc. A form
    whose decks, netlist and included files are those of its last screen in the
    folder takes that screen's result, which saves the runs of an unchanged form."""
    settings = compensation.screen
    bar_mv, figure = screen_bar(compensation.limits, settings.row)
    chosen_points = screen_points(compensation.limits, settings.row, settings.points)

    def screen(form):
        place = Path(folder) / form
        place.mkdir(parents=True, exist_ok=True)
        netlist = place / f"{compensation.cell}.spice"
        text = variant_netlist(sizing, compensation, form, cc_by_form[form], compensation.cell, "kick screen")
        decks = [kick_deck(settings.bench, netlist, point, sizing["vdd"]) for point in chosen_points]
        key = screen_key(decks + [f"{figure} {bar_mv!r}"], text)
        kept = place / "screen.json"
        if kept.is_file():
            try:
                last = json.loads(kept.read_text())
                if last["key"] == key:
                    return dict(last["result"], reused=str(kept))
            except (ValueError, KeyError, TypeError):
                pass
        netlist.write_text(text)
        jobs = [(settings.bench, str(netlist), point, sizing["vdd"], figure,
                 str(place / f"{point['name']}_temp{point['temp']:g}")) for point in chosen_points]
        result = screen_form(jobs, bar_mv)
        kept.write_text(json.dumps({"key": key, "result": result}, indent=2) + "\n")
        return result

    return screen_forms(order, screen)

