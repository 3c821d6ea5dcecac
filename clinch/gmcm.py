# ============================================================================
# gmcm.py   input-stage transconductance over the common-mode range
# ============================================================================

import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, op, spice
from .check import read_points
from .points import PointsError, read_limits, row_spec, signoff_variables

CELL   = "r2r_opamp"
ROW    = "gm_spread"
STEP_V = 0.05

# Gm is read as the conduction current of each input device, in the sign that
# adds it to gm_n + gm_p for a differential input.
INPUTS = {"M1": +1, "M2": -1, "M3": -1, "M4": +1}
PREFIX = "gmcm_"

# Gm is read at 1 MHz and not at 100 Hz. Below the first stage's pole (near 3
# kHz at tt) the output gates A and B move by thousands of volts per volt, the
# cascodes pass a part of that to the drains of the pairs, and gds times that
# swing takes 4 % off Gm at 1.65 V and 25 % at 3.3 V. From 100 kHz to 10 MHz
# the gates are held by their own capacitance, and the reading lies within
# 0.1 % of the .op's gm. Each point is also read a decade lower, and a point
# where the two readings differ by more than FLAT_PCT fails the sweep.
FREQUENCY_HZ = 1e6
FLAT_PCT     = 0.5

# normal state, as in the supply rejection bench
SWITCH_ON_V   = -0.1
OFFSET_MAX_MV = 50.0

# The servo holds OUT at mid-supply through a pole at 1e-6 Hz, far under the
# reading. OUT carries 1 F, so that it stands still at AC and Cc passes no
# current into the fold nodes. For a power-up, the servo and the load are made
# fast (5 pF, as the other benches load the follower).
SERVO  = {"gmcm_rs": 1e6, "gmcm_cs": 1.0, "gmcm_cl": 1.0}
RAMPED = {"gmcm_rs": 1.0, "gmcm_cs": 1e-12, "gmcm_cl": 5e-12}

# The check holds the bench's Gm on the schematic against the .op's gm.
CHECK_VCM       = (0.3, 1.65, 3.0)
CHECK_LIMIT_PCT = 5.0
CHECK_JOBS      = 3

# A spread that lands on its limit passes, even after float rounding.
ROUNDING_PCT = 1e-9

NODES    = "benches/follower_nodes.inc"
NODE     = re.compile(r"\bns_([A-Za-z0-9_]+)\s*=")
OP_LINE  = re.compile(r"^gmcm_op\s+(.*)$")
AC_LINE  = re.compile(r"^gmcm_ac\s+(.*)$")


class GmcmError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ammeters on the drains of the input pairs
# ----------------------------------------------------------------------------

def instance_paths(found, cell):
    """The instance path from the cell to each subcircuit under it, by subcircuit
    name; a subcircuit placed more than once has as many paths."""
    paths, pending = {cell: [""]}, [(cell, "")]
    while pending:
        name, path = pending.pop()
        for words in found[name]["lines"]:
            if not words[0][:1].upper() == "X":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes[-1] if nodes else None
            if child in found:
                inside = f"{path}{words[0].lower()}."
                paths.setdefault(child, []).append(inside)
                pending.append((child, inside))
    return paths


def locate(text, cell=CELL):
    """(subcircuit, path) of each input device under the cell, where path is its
    instance path inside the cell's instance (empty for a flat netlist)."""
    found = spice.subcircuits_of(text)
    if cell not in found:
        raise GmcmError(f"the netlist holds no subcircuit {cell}")
    paths = instance_paths(found, cell)
    located, seen = {}, {name: 0 for name in INPUTS}
    for subcircuit, places in paths.items():
        for words in found[subcircuit]["lines"]:
            name = words[0].upper().removeprefix("X")
            if words[0][:1].upper() != "X" or name not in INPUTS:
                continue
            seen[name] += len(places)
            located[name] = (subcircuit, places[0])
    wrong = [f"{name} {count} times" for name, count in seen.items() if count != 1]
    if wrong:
        raise GmcmError(f"the input devices must each be found exactly once under {cell}; found "
                        + ", ".join(wrong))
    return located


def polarity(words, name):
    models = {device.model: device.polarity for device in kit.MOS.values()}
    model = [word for word in words[1:] if "=" not in word][-1]
    if model not in models:
        raise GmcmError(f"X{name} is a {model}, not one of the kit's MOS models {', '.join(models)}")
    return models[model]


def with_ammeters(text, cell=CELL):
    """The netlist text with a 0 V source in series with the drain of each input
    device, and the ngspice vector and sign of the current of each. Each source
    reads the device's conduction current: into an NMOS drain, out of a PMOS
    drain."""
    located = locate(text, cell)
    nets = {word.lower() for line in text.splitlines() for word in line.split()}
    probes, lines, subcircuit = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        name = words[0].upper().removeprefix("X") if words else ""
        if not words or words[0][:1].upper() != "X" or name not in INPUTS or located[name][0] != subcircuit:
            lines.append(line)
            continue
        node, source = f"{PREFIX}{name.lower()}", f"v{PREFIX}{name.lower()}"
        if node in nets:
            raise GmcmError(f"the netlist already has a net {node}")
        drain = words[1]
        forward = polarity(words, name) > 0
        lines.append(f"{source} {drain} {node} 0" if forward else f"{source} {node} {drain} 0")
        lines.append(" ".join([words[0], node, *words[2:]]))
        probes[name] = (f"i(v.xdut.{located[name][1]}{source})", INPUTS[name])
    return "\n".join(lines) + "\n", probes


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node_names(path):
    """The nets of the nodeset file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise GmcmError(f"missing nodeset file {path}")
    names = list(dict.fromkeys(NODE.findall(path.read_text())))
    if not names:
        raise GmcmError(f"{path} sets no ns_ parameter")
    return names


def common_modes(vdd, step=STEP_V):
    count = math.ceil(round(vdd / step, 9)) + 1
    return [round(min(index * step, vdd), 6) for index in range(count)]


def instance_line(ports, code=4):
    """The op amp between the bench's nets, with its trim bits at the code."""
    nets = {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "INN", "OUT": "OUT"}
    for position, bit in enumerate(op.TRIM_BITS):
        nets[bit] = "VDD" if code >> (len(op.TRIM_BITS) - 1 - position) & 1 else "VSS"
    unknown = [port for port in ports if port not in nets]
    if unknown or sorted(ports) != sorted(nets):
        raise GmcmError(f"the ports of {CELL} ({' '.join(ports)}) are not {' '.join(nets)}")
    return f"xdut   {' '.join(nets[port] for port in ports)} {CELL}"


def deck(title, includes, ports, probes, nets, vdd, nodes_file):
    vcms = common_modes(vdd)
    mid = vdd / 2
    gm = " ".join(f"{'+' if sign > 0 else '-'} {vector}" for vector, sign in probes.values()).removeprefix("+ ")
    store = [f"  foreach net {' '.join(nets)}", "    let settled = v(xdut.$net){at}",
             "    alterparam ns_$net = $&settled", "  end"]
    state = [f"  let out_mv = 1000 * (v(out) - {mid!r})",
             "  let switch_n = v(xdut.swn) - v(xdut.vbn0)",
             "  let switch_p = v(xdut.vbp0) - v(xdut.swp)"]
    abnormal = (f"(abs(out_mv) gt {OFFSET_MAX_MV!r}) or ((switch_n gt {SWITCH_ON_V!r}) "
                f"and (switch_p gt {SWITCH_ON_V!r}))")
    lines = [f"* {title}", *includes, f'.include "{Path(nodes_file).resolve()}"', "",
             "* Supplies, common mode and trim code 4",
             ".param gmcm_vcm=0 " + " ".join(f"{name}={value:g}" for name, value in SERVO.items()),
             f"vdd    VDD 0 dc {vdd!r} pwl(0 0 10u {vdd!r})",
             "vss    VSS 0 0",
             "vcm    CM  0 dc {gmcm_vcm} pwl(0 0 20u 0 50u {gmcm_vcm})",
             "vinp   INP CM  dc 0 ac 0.5",
             "vinn   INN SRV dc 0 ac 0.5 180",
             instance_line(ports), "",
             "* DC servo on INN and the output's AC ground",
             f"vmid   MID 0 dc {mid!r} pwl(0 0 10u {mid!r})",
             "ebuf   BUF 0 OUT 0 1",
             "rs     BUF SLOW {gmcm_rs}",
             "cs     SLOW 0 {gmcm_cs}",
             "eservo SRV CM SLOW MID 1",
             "cl     OUT 0 {gmcm_cl}", "",
             ".option method=gear reltol=1e-4 klu rshunt=1e12", "",
             ".control",
             "let point = 0",
             f"while point < {len(vcms)}",
             f"  let vcm = {STEP_V!r} * point",
             f"  if vcm gt {vdd!r}",
             f"    let vcm = {vdd!r}",
             "  end",
             "  set powered = 0",
             "  alterparam gmcm_vcm = $&vcm",
             "  reset",
             "  op",
             *state, "",
             "  * A point that is not in the normal state is powered up at its common",
             "  * mode, with the servo and the load made fast, and solved again.",
             f"  if {abnormal}",
             *[f"    alterparam {name} = {value:g}" for name, value in RAMPED.items()],
             "    reset",
             "    tran 100n 60u uic",
             "    let last = length(time) - 1",
             *["  " + line.format(at="[last]") for line in store],
             *[f"    alterparam {name} = {value:g}" for name, value in SERVO.items()],
             "    reset",
             "    op",
             *["  " + line for line in state],
             "    set powered = 1",
             "  end",
             "  echo gmcm_op $&point $&vcm $&out_mv $&switch_n $&switch_p $powered", "",
             "  * the next point starts from this one",
             *[line.format(at="") for line in store],
             f"  ac dec 1 {FREQUENCY_HZ / 10:g} {FREQUENCY_HZ:g}",
             f"  let gm = real({gm})",
             "  let gm_read = gm[1]",
             "  let gm_decade = gm[0]",
             "  echo gmcm_ac $&point $&gm_read $&gm_decade",
             "  destroy all",
             "  let point = point + 1",
             "end",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def fields(line, count, where):
    words = line.split()
    if len(words) != count:
        raise GmcmError(f"unparsed line '{line.strip()}' in {where}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise GmcmError(f"unparsed line '{line.strip()}' in {where}") from None
    if not all(math.isfinite(value) for value in values):
        raise GmcmError(f"a figure is not finite: '{line.strip()}' in {where}")
    return values


def read_sweep(text, vcms, where="output"):
    """The figures of every common mode, in order. A point without both lines, a
    garbled line, a point out of the normal state or a Gm that is not positive
    fails the sweep."""
    ops, gms = {}, {}
    for line in text.splitlines():
        line = line.strip()
        for pattern, found, count in ((OP_LINE, ops, 6), (AC_LINE, gms, 3)):
            match = pattern.match(line)
            if match is None:
                continue
            values = fields(match[1], count, where)
            index = values[0]
            if index != int(index) or not 0 <= index < len(vcms):
                raise GmcmError(f"point {index:g} lies outside the sweep in {where}")
            if int(index) in found:
                raise GmcmError(f"point {int(index)} is printed twice in {where}")
            found[int(index)] = values[1:]

    rows = []
    for index, vcm in enumerate(vcms):
        if index not in ops or index not in gms:
            raise GmcmError(f"no figure at {vcm:g} V in {where}; the operating point or the AC run "
                            f"failed there")
        at, out_mv, switch_n, switch_p, powered = ops[index]
        if abs(at - vcm) > 1e-6:
            raise GmcmError(f"point {index} ran at {at:g} V, not at {vcm:g} V, in {where}")
        row = {"vcm": vcm, "gm_us": gms[index][0] * 1e6, "out_mv": out_mv, "switch_n_v": switch_n,
               "switch_p_v": switch_p, "powered_up": bool(powered)}
        problem = abnormal(row)
        if problem:
            raise GmcmError(f"the op amp is not in its normal state at {vcm:g} V ({problem}) in {where}")
        if row["gm_us"] <= 0:
            raise GmcmError(f"Gm is {row['gm_us']:g} uS at {vcm:g} V in {where}, not positive")
        apart = 100 * abs(gms[index][1] / gms[index][0] - 1)
        if apart > FLAT_PCT:
            raise GmcmError(f"Gm at {vcm:g} V moves by {apart:.2f} % from {FREQUENCY_HZ / 10:g} Hz to "
                            f"{FREQUENCY_HZ:g} Hz in {where}, so it is read off its plateau")
        rows.append(row)
    return rows


def abnormal(row):
    """Why a point is out of the normal state, or None."""
    if abs(row["out_mv"]) > OFFSET_MAX_MV:
        return f"OUT {row['out_mv']:+.4g} mV from mid-supply"
    if row["switch_n_v"] > SWITCH_ON_V and row["switch_p_v"] > SWITCH_ON_V:
        return "both current switches conduct"
    return None


def run_failure(error, log, vcms):
    """The error of a failed run, with the common modes that printed no figure."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return error
    printed = {int(found[1]) for found in re.finditer(r"(?m)^gmcm_ac (\d+) ", text)}
    missing = [f"{vcm:g}" for index, vcm in enumerate(vcms) if index not in printed]
    if not missing:
        return error
    shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
    return GmcmError(f"{error}; no figure at {shown} V")


# ----------------------------------------------------------------------------
# Figures of a sweep
# ----------------------------------------------------------------------------

def spread_pct(values):
    low, high = min(values), max(values)
    if low <= 0:
        raise GmcmError(f"the least Gm is {low:g}, so no spread can be taken")
    return 100 * (high - low) / low


def within(spread, limit):
    return spread <= limit + ROUNDING_PCT


def crossing(first, second):
    """Common mode at which a switch reading crosses SWITCH_ON_V between two rows."""
    low, high = first["vcm"], second["vcm"]
    a, b = first["reading"], second["reading"]
    return low + (SWITCH_ON_V - a) / (b - a) * (high - low)


def transition(rows, key, rising):
    """Common mode at which a switch starts to conduct for good: for the NMOS
    mirror as the common mode rises to the top, for the PMOS mirror as it falls
    to 0 V. None where the switch does not conduct at that end."""
    ordered = [dict(vcm=row["vcm"], reading=row[key]) for row in rows]
    if not rising:
        ordered.reverse()
    if not ordered or ordered[-1]["reading"] <= SWITCH_ON_V:
        return None
    for index in range(len(ordered) - 1, 0, -1):
        if ordered[index - 1]["reading"] <= SWITCH_ON_V:
            return crossing(ordered[index - 1], ordered[index])
    return None


def summary(rows):
    values = [row["gm_us"] for row in rows]
    least = min(rows, key=lambda row: row["gm_us"])
    most = max(rows, key=lambda row: row["gm_us"])
    return {"gm_min_us": least["gm_us"], "gm_min_vcm_v": least["vcm"],
            "gm_max_us": most["gm_us"], "gm_max_vcm_v": most["vcm"],
            "spread_pct": spread_pct(values),
            "switch_n_vcm_v": transition(rows, "switch_n_v", rising=True),
            "switch_p_vcm_v": transition(rows, "switch_p_v", rising=False)}


def report(found):
    lines = [f"gm_min_us = {found['gm_min_us']:.6g}",
             f"gm_min_vcm_v = {found['gm_min_vcm_v']:.4g}",
             f"gm_max_us = {found['gm_max_us']:.6g}",
             f"gm_max_vcm_v = {found['gm_max_vcm_v']:.4g}",
             f"spread_pct = {found['spread_pct']:.4f}"]
    for key, what in (("switch_n_vcm_v", "M5 (NMOS mirror)"), ("switch_p_vcm_v", "M6 (PMOS mirror)")):
        if found[key] is None:
            lines.append(f"the switch {what} does not conduct at its end of the sweep")
        else:
            lines.append(f"{key} = {found[key]:.4g}")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep(netlist, includes, folder, vdd, title, root="."):
    """Gm and the state of every common mode from 0 V to the supply, on a netlist of
    the op amp, as rows, and the run's wall time in seconds."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise GmcmError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    measured, probes = with_ammeters(text)
    ports = spice.subcircuits_of(text)[CELL]["ports"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "ammeters.spice"
    copy.write_text(f"* {netlist.resolve()} with a 0 V source on the drain of each input device\n" + measured)

    nodes_file = Path(root) / NODES
    vcms = common_modes(vdd)
    text = deck(title, [*includes, f'.include "{copy.resolve()}"'], ports, probes, node_names(nodes_file), vdd,
                nodes_file)
    start = time.monotonic()
    try:
        result = spice.run(text, folder, name="gmcm")
    except spice.SpiceError as error:
        raise run_failure(error, folder / "gmcm.log", vcms) from None
    rows = read_sweep(result.text(), vcms, result.log)
    return rows, time.monotonic() - start


def record(rows, found, seconds, **where):
    return {"generator": "clinch gmcm-bench", **where, "frequency_hz": FREQUENCY_HZ, "step_v": STEP_V,
            "seconds": round(seconds, 1), **found, "points": rows}


def write_record(path, entry):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry, indent=1) + "\n")


def read_record(path):
    """A sweep record of clinch gmcm-bench, checked."""
    path = Path(path)
    entry = read_points(path, "sweep", GmcmError)
    for row in entry["points"]:
        try:
            values = [float(row[key]) for key in ("vcm", "gm_us", "switch_n_v", "switch_p_v")]
        except (KeyError, TypeError, ValueError):
            raise GmcmError(f"garbled point {row!r} in {path}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmcmError(f"a figure of {row!r} in {path} is not finite")
    return entry


def spread_limit(limits):
    entry = row_spec(limits, ROW)
    try:
        return float(entry["max"])
    except (KeyError, TypeError, ValueError):
        raise GmcmError(f"the row {ROW} of {limits} has no max") from None


def corner_of(limits, name):
    corners = [corner for corner in read_limits(limits).get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise GmcmError(f"{limits} has {len(corners)} corners named {name}, not one")
    return corners[0]


def corner_includes(corner, temp):
    return [*kit.model_lines(corner["process"], corner["res"], corner["cap"]), f".temp {temp!r}",
            f".param vdd={float(corner['vdd'])!r}"]


# ----------------------------------------------------------------------------
# clinch gmcm-bench
# ----------------------------------------------------------------------------
# signoff runs it as a command at every point of the row gm_spread, with the
# point in SIGNOFF_* variables. With --corner it runs outside sign-off at a
# corner of the limits file.

SIGNOFF_KEYS = ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")


def add_arguments(parser):
    parser.add_argument("--corner", help="a corner of the limits file, to run outside sign-off")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--netlist", default="build/extracted/r2r_opamp_lumped.spice")
    parser.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    parser.add_argument("--out", help="the folder of the run, with --corner")
    parser.add_argument("--revision", default=None, help="the revision to record, such as git describe gives")
    parser.add_argument("--root", default=".")


def signoff_point(environment):
    return signoff_variables(environment, SIGNOFF_KEYS, ("vdd", "temp"), GmcmError, ", or give --corner")


def main(args):
    try:
        if args.corner is None:
            point = signoff_point(os.environ)
            where = dict(netlist=point["netlist"], corner=os.environ.get("SIGNOFF_CORNER", ""),
                         temp=point["temp"], vdd=point["vdd"])
            includes, folder = [f'.include "{point["header"]}"'], Path(point["dir"])
            title = f"{CELL} input-stage Gm over the common mode, {where['corner']} {point['temp']:g} C"
        else:
            if args.out is None:
                raise GmcmError("--corner needs --out")
            corner = corner_of(args.limits, args.corner)
            temp = float(corner["temp"]) if args.temp is None else args.temp
            command = f"clinch gmcm-bench --corner {args.corner} --temp {temp:g} --netlist {args.netlist}"
            where = dict(command=command, revision=args.revision, netlist=args.netlist, corner=args.corner,
                         process=corner["process"], res=corner["res"], cap=corner["cap"], temp=temp,
                         vdd=float(corner["vdd"]))
            includes, folder = corner_includes(corner, temp), Path(args.out)
            title = f"{CELL} input-stage Gm over the common mode, {args.corner} {temp:g} C"
        rows, seconds = sweep(where["netlist"], includes, folder, where["vdd"], title, args.root)
        found = summary(rows)
        write_record(folder / "gmcm.json", record(rows, found, seconds, **where))
        limit = None if args.corner is None else spread_limit(args.limits)
    except (GmcmError, PointsError, kit.KitError, spice.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"gmcm bench: {error}")
        return 1
    for line in report(found):
        print(line)
    if limit is not None:
        print(f"the spread {'meets' if within(found['spread_pct'], limit) else 'misses'} the {limit:g} % "
              f"of row {ROW}")
    print(f"run_s = {seconds:.1f}")
    powered = [f"{row['vcm']:g}" for row in rows if row["powered_up"]]
    if powered:
        print(f"powered up again at {', '.join(powered)} V, where the solution from the point before was "
              f"not the normal state")
    print(f"the sweep is written to {folder / 'gmcm.json'}")
    return 0


# ----------------------------------------------------------------------------
# clinch check-gmcm
# ----------------------------------------------------------------------------
# The bench's Gm on the schematic at tt and 27 C against half the sum of the gm
# of the four input devices from the follower's .op at three common modes.

def op_gm(sizing, netlist, folder, vcm, cache):
    figures = op.run(sizing, netlist, folder, vcm=vcm, quantities=("gm",), process=sizing["corner"],
                     temp=sizing["temp"], cache=cache)
    missing = [name for name in INPUTS if name not in figures]
    if missing:
        raise GmcmError(f"the .op at {vcm:g} V gives no gm of {', '.join(missing)}")
    return sum(figures[name]["gm"] for name in INPUTS) / 2 * 1e6


def check(sizing, netlist, limits, folder, cache=None, root="."):
    folder = Path(folder)
    corner = corner_of(limits, sizing["corner"])
    if float(corner["vdd"]) != float(sizing["vdd"]):
        raise GmcmError(f"the corner {corner['name']} is at {corner['vdd']} V, the sizing at {sizing['vdd']} V")
    includes = corner_includes(corner, float(sizing["temp"]))
    title = f"{CELL} input-stage Gm over the common mode, schematic, {corner['name']} {sizing['temp']:g} C"

    def job(vcm):
        try:
            if vcm is None:
                return sweep(netlist, includes, folder / "sweep", float(sizing["vdd"]), title, root)
            return op_gm(sizing, netlist, folder / f"op_{vcm:g}", vcm, cache)
        except (GmcmError, spice.SpiceError, OSError, ValueError) as error:
            return error

    with ThreadPoolExecutor(max_workers=CHECK_JOBS) as pool:
        results = list(pool.map(job, [None, *CHECK_VCM]))
    failed = [str(result) for result in results if isinstance(result, Exception)]
    if failed:
        raise GmcmError("; ".join(failed))
    (rows, _), sums = results[0], dict(zip(CHECK_VCM, results[1:]))
    return compare(rows, sums)


def compare(rows, sums):
    """Rows of the check: the bench's Gm at each common mode of sums against half
    the .op's gm sum there."""
    by_vcm = {round(row["vcm"], 6): row["gm_us"] for row in rows}
    compared = []
    for vcm, expected in sums.items():
        if round(vcm, 6) not in by_vcm:
            raise GmcmError(f"the sweep has no point at {vcm:g} V")
        bench = by_vcm[round(vcm, 6)]
        error = 100 * (bench / expected - 1)
        compared.append({"vcm": vcm, "bench_gm_us": round(bench, 4), "op_gm_us": round(expected, 4),
                         "error_pct": round(error, 3), "passed": abs(error) <= CHECK_LIMIT_PCT + ROUNDING_PCT})
    return compared


def check_main(args):
    from .check import CheckError, load_sizing

    try:
        sizing = load_sizing(args.sizing)
        rows = check(sizing, args.netlist, args.limits, Path(args.out) / "check_gmcm", args.cache, args.root)
    except (GmcmError, CheckError, PointsError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"check-gmcm: {error}")
        print("check-gmcm: MISS")
        return 1
    passed = all(row["passed"] for row in rows)
    entry = {"generator": "clinch check-gmcm", "sizing": str(args.sizing), "netlist": str(args.netlist),
             "corner": sizing["corner"], "temp": sizing["temp"], "frequency_hz": FREQUENCY_HZ,
             "limit_pct": CHECK_LIMIT_PCT, "points": rows, "passed": passed}
    write_record(Path(args.out) / "check_gmcm.json", entry)
    print(f"bench Gm at {FREQUENCY_HZ / 1e6:g} MHz against (gm1 + gm2 + gm3 + gm4) / 2 of the .op, "
          f"{sizing['corner']} {sizing['temp']:g} C, within {CHECK_LIMIT_PCT:g} %:")
    for row in rows:
        print(f"{row['vcm']:>5.2f} V  bench {row['bench_gm_us']:8.3f} uS  .op {row['op_gm_us']:8.3f} uS  "
              f"{row['error_pct']:+6.2f} %  {'PASS' if row['passed'] else 'MISS'}")
    print(f"check-gmcm: {'PASS' if passed else 'MISS'}")
    return 0 if passed else 1
