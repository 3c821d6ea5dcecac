# ============================================================================
# spice.py   ngspice batch runs, one folder and one thread each
# ============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit


class SpiceError(RuntimeError):
    pass


# Lines that void a run even when ngspice exits with 0. A run halted by a stop
# breakpoint of its deck says "simulation interrupted" and stands.
FAULT = re.compile(
    r"^\s*error\b|\berror:|fatal|could not find|unknown subckt|unknown model|no such vector"
    r"|timestep too small|singular matrix|simulation\(s\) aborted|interrupted due to error"
    r"|measure .* failed|no simulations run|source stepping failed",
    re.IGNORECASE)

# A failed gmin stepping is followed by the next aid, so it voids a run only
# when no later stepping completes.
GMIN_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)


# A sign-off bench deck judges its own operating point, and prints no figure
# outside the normal state, so there a failed stepping that ngspice's transient
# operating point recovered does not void the run, as in sign-off.
STEPPING_FAILED = re.compile(r"stepping failed", re.IGNORECASE)
RECOVERED       = re.compile(r"transient op finished successfully", re.IGNORECASE)


def fault(text, recovered=False):
    """First line of an ngspice log that voids the run, or None. With recovered, a
    failed stepping does not void a run in which a transient operating point
    finished."""
    recovered = recovered and RECOVERED.search(text) is not None
    pending = None
    for line in text.splitlines():
        if recovered and STEPPING_FAILED.search(line):
            continue
        if FAULT.search(line):
            return line.strip()
        if GMIN_FAILED.search(line):
            pending = pending or line.strip()
        elif STEPPING_DONE.search(line):
            pending = None
    return pending

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


@dataclass
class Run:
    folder: Path
    deck: Path
    log: Path

    def text(self):
        return self.log.read_text(errors="replace")

    def figures(self, names):
        return figures(self.text(), names, self.log)

    def table(self, name, columns):
        return read_wrdata(self.folder / name, columns, self.log)


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, name="deck", recovered=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # One thread a run, because the runs are spread over the cores.
    init = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    # The notes that ngspice writes to stderr are added after its output, because
    # written as they come they can break into a printed line.
    env = dict(os.environ, PDK=kit.PDK, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run([executable(), "-b", deck_path.name], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    with open(log_path, "ab") as log:
        log.write(b"\n" + result.stderr)

    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {log_path}")
    line = fault(text, recovered)
    if line is not None:
        raise SpiceError(f"ngspice reported '{line}'; see {log_path}")
    return Run(folder, deck_path, log_path)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

LEADING_NAME = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")


def figures(text, names, where="output"):
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        leading = LEADING_NAME.match(line)
        if leading is None or leading.group(1) not in wanted:
            continue
        name = leading.group(1)
        match = FIGURE.match(line)
        if match is None or match.group(1) != name:
            raise SpiceError(f"unparsed line for {name}: '{line.strip()}' in {where}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{name} is not a number: '{line.strip()}' in {where}") from None
        if not np.isfinite(value):
            raise SpiceError(f"{name} is {match.group(2)} in {where}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"missing {', '.join(missing)} in {where}")
    return found


def read_wrdata(path, columns, where=None):
    path = Path(path)
    where = where or path
    if not path.is_file():
        raise SpiceError(f"missing output {path}; see {where}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SpiceError(f"unparsed line {number} of {path}: '{line.strip()}'") from None
    expected = 1 + columns
    if len(header) != expected:
        raise SpiceError(f"{path} has {len(header)} columns, expected {expected}")
    if not rows or any(len(row) != expected for row in rows):
        raise SpiceError(f"{path} is empty or has ragged rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return data


def subcircuits(netlist_path):
    """Ports and element lines, split into words, of every subcircuit of a netlist,
    by name."""
    return subcircuits_of(Path(netlist_path).read_text())


def subcircuits_of(text):
    """The subcircuits of a netlist given as text."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = found[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found
