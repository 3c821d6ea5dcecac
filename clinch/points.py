# ============================================================================
# points.py   corner points of a specification row, and job counts
# ============================================================================

import os
import tomllib
from pathlib import Path


class PointsError(RuntimeError):
    pass


def read_limits(limits_path):
    try:
        return tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PointsError(f"cannot read the limits file {limits_path}: {error}") from None


def row_spec(limits_path, row):
    """The row's entry of the limits file."""
    specs = [spec for spec in read_limits(limits_path).get("spec", []) if spec.get("name") == row]
    if not specs:
        raise PointsError(f"{limits_path} has no row {row}")
    return specs[0]


def points(limits_path, row):
    """Process, resistor and capacitor corner, temperature and common mode of every
    point of a row; vcm is None where the row names no common mode."""
    limits = read_limits(limits_path)
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if not specs:
        raise PointsError(f"{limits_path} has no row {row}")
    at = specs[0].get("at", {})
    temps = at.get("temp")
    common_modes = at.get("vcm", [None])
    if not isinstance(common_modes, list):
        common_modes = [common_modes]
    corners = limits.get("corner", [])
    if not corners:
        raise PointsError(f"{limits_path} lists no corner")
    found = []
    for vcm in common_modes:
        for corner in corners:
            for temp in temps or [corner["temp"]]:
                found.append({"name": corner["name"], "process": corner["process"], "res": corner["res"],
                              "cap": corner["cap"], "temp": temp, "vcm": vcm})
    return found


def label(point):
    common_mode = "" if point.get("vcm") is None else f" {point['vcm']:g} V"
    return f"{point['name']} {point['temp']:g} C{common_mode}"


def jobs_count(count):
    """Worker processes for count jobs: at most one for each core this process may use."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(cores, count))


def signoff_variables(environment, keys, numbers=(), error=PointsError, hint=""):
    """The point of a command that signoff runs, from its SIGNOFF_ variables: each
    of keys by its name in lower case, with numbers read as floats."""
    missing = [f"SIGNOFF_{key}" for key in keys if not environment.get(f"SIGNOFF_{key}")]
    if missing:
        raise error(f"{', '.join(missing)} not set; signoff runs this bench{hint}")
    point = {key.lower(): environment[f"SIGNOFF_{key}"] for key in keys}
    try:
        for key in numbers:
            point[key] = float(point[key])
    except ValueError as failed:
        raise error(f"a SIGNOFF_ variable is no number ({failed})") from None
    return point
