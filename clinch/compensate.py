# ============================================================================
# compensate.py   cascode compensation, its loop model and netlist variants
# ============================================================================

import hashlib
import json
import math
import os
import re
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import scipy.linalg

from . import check, kit, op, size, spice

TERMINALS    = "dgsb"
CHARGES      = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
SMALL_SIGNAL = ("ids", "gm", "gmb", "gds") + CHARGES + ("cgsol", "cgdol", "cjs", "cjd")
TEST_FORM    = "mirror_tap"
FREQUENCIES  = np.logspace(3, 9.5, 391)
HALF         = 0.5
ZERO_BAND_HZ = 1e10

# A figure that lands on its limit must pass, even after float rounding.
ROUNDING     = 1e-9


class CompensationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Linear network
# ----------------------------------------------------------------------------
# Nodal admittance of the signal nets. Every other net is an AC ground, except
# the driven net, whose voltage is 1 and whose stamps move to the right side.

class Network:
    def __init__(self, nodes, driven):
        self.nodes = list(nodes)
        self.index = {net: number for number, net in enumerate(self.nodes)}
        self.driven = driven
        count = len(self.nodes)
        self.g = np.zeros((count, count))
        self.c = np.zeros((count, count))
        self.g_drive = np.zeros(count)
        self.c_drive = np.zeros(count)

    def _stamp(self, matrix, drive, out_from, out_to, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) from out_from to out_to."""
        for row, sign_row in ((out_from, 1.0), (out_to, -1.0)):
            if row not in self.index:
                continue
            for column, sign_column in ((control_plus, 1.0), (control_minus, -1.0)):
                if column in self.index:
                    matrix[self.index[row], self.index[column]] += sign_row * sign_column * value
                elif column == self.driven:
                    drive[self.index[row]] += sign_row * sign_column * value

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        self._stamp(self.g, self.g_drive, out_from, out_to, control_plus, control_minus, value)

    def conductance(self, a, b, value):
        self._stamp(self.g, self.g_drive, a, b, a, b, value)

    def capacitance(self, a, b, value):
        self._stamp(self.c, self.c_drive, a, b, a, b, value)

    def charge(self, terminal, other, value):
        """A charge derivative dQ(terminal)/dV(other): a current s * value * v(other)
        into terminal."""
        self._stamp(self.c, self.c_drive, terminal, "", other, "", value)

    def response(self, net, frequencies=FREQUENCIES):
        """Voltage of net for 1 V on the driven net, at each frequency."""
        s = 2j * np.pi * np.asarray(frequencies)
        matrix = self.g[None, :, :] + s[:, None, None] * self.c[None, :, :]
        right = -(self.g_drive[None, :] + s[:, None] * self.c_drive[None, :])
        solved = np.linalg.solve(matrix, right[:, :, None])[:, :, 0]
        return solved[:, self.index[net]]

    def poles(self):
        """Natural frequencies in Hz, as negative real parts for stable poles."""
        finite = np.linalg.eigvals(np.linalg.solve(self.c, -self.g))
        return np.sort_complex(finite / (2 * np.pi))

    def zeros(self, net, band=ZERO_BAND_HZ):
        """Zeros in Hz of the response at net, those within band in magnitude, by
        Cramer's rule: the determinant with the column of net replaced by the drive
        vanishes there. A left-half-plane zero has a negative real part."""
        column = self.index[net]
        g, c = self.g.copy(), self.c.copy()
        g[:, column] = -self.g_drive
        c[:, column] = -self.c_drive
        with np.errstate(divide="ignore", invalid="ignore"):
            found = scipy.linalg.eigvals(g, -c) / (2 * np.pi)
        found = found[np.isfinite(found) & (np.abs(found) < band)]
        return found[np.argsort(np.abs(found))]


def margins(frequencies, loop):
    """Unity-gain frequency and phase margin of a loop gain sampled over frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 1:
        raise CompensationError("the loop gain does not exceed 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise CompensationError("the loop gain never falls to 1 in the swept range")
    k = below[0]
    log_f = np.log10(frequencies)
    log_m = np.log10(magnitude)
    share = log_m[k - 1] / (log_m[k - 1] - log_m[k])
    ugbw = 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])

    # The margin is 180 deg plus the phase, taken into -180 to 180 deg, so that a
    # loop whose phase has turned the other way reads as a negative margin.
    pm = (180 + phase_at + 180) % 360 - 180
    return ugbw, pm


# ----------------------------------------------------------------------------
# Op amp model
# ----------------------------------------------------------------------------

def mos_terminals(netlist_path, cell):
    """d, g, s and b of every MOS instance in the cell, through its parts, keyed by
    instance name. A net inside a part that is not one of its ports takes the path
    of the part's instance."""
    cells = spice.subcircuits(netlist_path)
    models = {mos.model for mos in kit.MOS.values()}
    terminals = {}

    def expand(name, nets, prefix):
        for words in (line for line in cells[name]["lines"] if line[0][0] in "Xx"):
            pins = [word for word in words[1:] if "=" not in word]
            target, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
            if target in models and len(pins) == 4:
                if words[0][1:] in terminals:
                    raise CompensationError(f"{netlist_path}: {words[0][1:]} is drawn twice in {cell}")
                terminals[words[0][1:]] = dict(zip("dgsb", pins))
            elif target in cells:
                expand(target, dict(zip(cells[target]["ports"], pins)), f"{prefix}{words[0].lower()}.")

    if cell in cells:
        expand(cell, {port: port for port in cells[cell]["ports"]}, "")
    if not terminals:
        raise CompensationError(f"{netlist_path} holds no MOS device in a subcircuit {cell}")
    return terminals


def small_signal_values(figures, name):
    values = {}
    for quantity in SMALL_SIGNAL:
        value = figures.get(quantity)
        if value is None or not math.isfinite(value):
            raise CompensationError(f"{name}: {quantity} is missing from the .op data")
        values[quantity] = value
    for quantity in ("gm", "gmb", "gds", "cgsol", "cgdol", "cjs", "cjd"):
        values[quantity] = abs(values[quantity])
    return values


def opamp_network(figures, terminals, signal, taps, cc_f, load_f, driven="INN", output="OUT"):
    """The follower loop opened at INN, with the compensation capacitors on taps.

    The intrinsic charges enter as the device's whole capacitance matrix, because
    in saturation the drain charge follows the gate (cdg) while the gate charge
    barely follows the drain (cgd), which a set of two-terminal capacitors
    cannot hold. The kit's figures give cXY as -dQX/dVY off the diagonal."""
    network = Network(signal, driven)
    drive_loads = []
    for name, nets in terminals.items():
        if not any(net in signal or net == driven for net in nets.values()):
            continue
        values = small_signal_values(figures[name], name)
        d, g, s, b = (nets[terminal] for terminal in TERMINALS)
        network.transconductance(d, s, g, s, values["gm"])
        network.transconductance(d, s, b, s, values["gmb"])
        network.conductance(d, s, values["gds"])
        for row in TERMINALS:
            for column in TERMINALS:
                value = values[f"c{row}{column}"]
                network.charge(nets[row], nets[column], value if row == column else -value)
        extrinsic = ((g, s, values["cgsol"]), (g, d, values["cgdol"]), (d, b, values["cjd"]),
                     (s, b, values["cjs"]))
        for a, other, value in extrinsic:
            network.capacitance(a, other, value)
        for a, other, value in extrinsic + ((g, s, values["cgs"]), (g, d, values["cgd"]), (g, b, values["cgb"])):
            if a == driven:
                drive_loads.append((other, abs(value)))

    # The opened input still loads the output as it does in the closed loop.
    for other, value in drive_loads:
        network.capacitance(output, other, value)
    for tap in taps:
        network.capacitance(output, tap, cc_f)
    network.capacitance(output, "0", load_f)
    return network


def predict(figures, terminals, compensation, form, cc_f):
    """UGBW in MHz and phase margin in deg of one form at one Cc on each tap."""
    network = opamp_network(figures, terminals, compensation.signal, compensation.forms[form], cc_f,
                            compensation.load_pf * 1e-12, output=compensation.output)
    loop = -network.response(compensation.output)
    ugbw, pm = margins(FREQUENCIES, loop)
    return {"ugbw_mhz": float(ugbw / 1e6), "pm_deg": float(pm)}


# ----------------------------------------------------------------------------
# Named poles and zeros
# ----------------------------------------------------------------------------
# Hand expressions of the poles and zeros that the loop model carries, at one
# point, for the report. The loop model itself is solved whole.

def node_capacitance(figures, terminals, net):
    total = 0.0
    for name, nets in terminals.items():
        if net not in nets.values():
            continue
        values = small_signal_values(figures[name], name)
        if nets["g"] == net:
            total += abs(values["cgg"]) + values["cgsol"] + values["cgdol"]
        if nets["d"] == net:
            total += abs(values["cdd"]) + values["cgdol"] + values["cjd"]
        if nets["s"] == net:
            total += abs(values["css"]) + values["cgsol"] + values["cjs"]
    return total


def followers(terminals, tap):
    """The common-gate devices whose source is the tap, which carry the current
    through Cc on into the output branch."""
    return sorted(name for name, nets in terminals.items() if nets["s"] == tap)


def tap_conductance(figures, terminals, tap):
    """Conductance looking into a tap: gm + gmb + gds of each device whose source is
    on it, and gds of each device whose drain is on it."""
    total = 0.0
    for name, nets in terminals.items():
        values = figures[name]
        if nets["s"] == tap:
            total += abs(values["gm"]) + abs(values["gmb"]) + abs(values["gds"])
        elif nets["d"] == tap:
            total += abs(values["gds"])
    return total


def hand_zeros(figures, terminals, compensation, form, cc_f):
    """Hand expressions of the zeros that each tap of a form brings, with their inputs.
    A tap that carries no input signal gives one left-half-plane zero at
    g_tap / (Cc + Cx), where g_tap is the conductance looking into the tap. A tap
    into which an input device also drives gives the pair +/- sqrt(gmc gm2 / (Cc C1)),
    where gm2 is the output device on the cascode's drain and C1 that drain's
    capacitance."""
    rows = []
    for tap in compensation.forms[form]:
        devices = followers(terminals, tap)
        if not devices:
            raise CompensationError(f"{form}: no device has its source on the tap {tap}")
        gmc = sum(abs(figures[name]["gm"]) for name in devices)
        row = {"tap": tap, "followers": devices, "cc_ff": cc_f * 1e15}
        if form == "single_zero":
            c_tap = node_capacitance(figures, terminals, tap)
            g_tap = tap_conductance(figures, terminals, tap)
            row.update(g_tap_us=g_tap * 1e6, cx_ff=c_tap * 1e15,
                       zero_mhz=-g_tap / (2 * math.pi * (cc_f + c_tap)) / 1e6)
        elif form == "zero_pair":
            drains = sorted({terminals[name]["d"] for name in devices})
            outputs = sorted(name for name, nets in terminals.items()
                             if nets["g"] in drains and nets["d"] == compensation.output)
            if not outputs:
                raise CompensationError(f"{form}: no output device has its gate on {', '.join(drains)}")
            gm2 = sum(abs(figures[name]["gm"]) for name in outputs)
            c1 = sum(node_capacitance(figures, terminals, net) for net in drains)
            row.update(gmc_us=gmc * 1e6, outputs=outputs, gm2_us=gm2 * 1e6, c1_ff=c1 * 1e15,
                       zero_mhz=math.sqrt(gmc * gm2 / (cc_f * c1)) / (2 * math.pi) / 1e6)
        else:
            continue
        rows.append(row)
    return rows


def model_zeros(figures, terminals, compensation, form, cc_f):
    """Zeros of the loop model in MHz, as [real, imaginary], nearest the origin first."""
    network = opamp_network(figures, terminals, compensation.signal, compensation.forms[form], cc_f,
                            compensation.load_pf * 1e-12, output=compensation.output)
    return [[float(zero.real / 1e6), float(zero.imag / 1e6)] for zero in network.zeros(compensation.output)]


def nearest_zero(model, hand_mhz):
    """The model zero nearest in magnitude to a hand figure, and their ratio of
    magnitudes (model over hand)."""
    if not model:
        raise CompensationError("the loop model has no zero in the band")
    size = abs(hand_mhz)
    chosen = min(model, key=lambda zero: abs(math.log(math.hypot(*zero) / size)))
    return chosen, math.hypot(*chosen) / size


def named(figures, terminals, compensation, cc_f):
    """Poles of the hand model at one point, for the report."""
    devices = compensation.devices

    def gm(role):
        return sum(abs(figures[name]["gm"]) for name in devices[role])

    def to_mhz(rate):
        return float(rate / (2 * math.pi) / 1e6)

    load = compensation.load_pf * 1e-12
    cc_total = cc_f * len(compensation.capacitors)
    gates = {terminals[name]["g"] for name in devices["output"]}
    c_gates = sum(node_capacitance(figures, terminals, net) for net in gates)
    c_mirror = node_capacitance(figures, terminals, compensation.mirror_node)
    gm_out = gm("output")
    return {
        "unity_gain_mhz": to_mhz(gm("input") / cc_total),
        "output_pole_mhz": to_mhz(gm_out * cc_total / (c_gates * (load + cc_total))),
        "mirror_pole_mhz": to_mhz(gm("mirror") / c_mirror),
        "control_pole_mhz": to_mhz(gm("control") / c_gates),
    }


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def points(limits_path, row):
    """Process, resistor and capacitor corner, temperature and common mode of every
    point of a row; vcm is None where the row names no common mode."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompensationError(f"cannot read the limits file {limits_path}: {error}") from None
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if not specs:
        raise CompensationError(f"{limits_path} has no row {row}")
    at = specs[0].get("at", {})
    temps = at.get("temp")
    common_modes = at.get("vcm", [None])
    if not isinstance(common_modes, list):
        common_modes = [common_modes]
    corners = limits.get("corner", [])
    if not corners:
        raise CompensationError(f"{limits_path} lists no corner")
    found = []
    for vcm in common_modes:
        for corner in corners:
            for temp in temps or [corner["temp"]]:
                found.append({"name": corner["name"], "process": corner["process"], "res": corner["res"],
                              "cap": corner["cap"], "temp": temp, "vcm": vcm})
    return found


def mim_factor(cap_corner, side_um, folder):
    """Capacitance of a drawn MIM square at a corner over its typical value."""
    values = {}
    for corner in sorted({"typ", cap_corner}):
        deck = "\n".join([f"* cap_cmim {side_um:g} um square, {corner}",
                          *kit.model_lines("tt", "typ", corner),
                          f"xc a 0 {kit.CAPACITOR} w={side_um:g}u l={side_um:g}u",
                          "va a 0 dc 0 ac 1",
                          ".control", "ac lin 1 1meg 1meg",
                          "let c_pf = abs(imag(i(va))) / (2 * pi * 1e6) * 1e12",
                          "print c_pf", ".endc", ".end", ""])
        result = spice.run(deck, Path(folder) / f"mim_{corner}")
        values[corner] = result.figures(["c_pf"])["c_pf"]
    return values[cap_corner] / values["typ"]


def point_op(job):
    sizing, netlist, point, code, folder = job
    figures = op.run(sizing, netlist, folder, quantities=SMALL_SIGNAL, signed=True, vcm=point.get("vcm"),
                     process=point["process"], res=point["res"], cap=point["cap"], temp=point["temp"], code=code)
    return figures


def point_folder(out, point, code=4):
    common_mode = "" if point.get("vcm") is None else f"_vcm{point['vcm']}"
    return Path(out) / "op" / f"{point['name']}_temp{point['temp']}{common_mode}{'' if code == 4 else f'_code{code}'}"


def trim_codes(path, points):
    """The codes at which each point is modelled: code 4, at which every binding row
    runs, and the code that clinch trim chose for the point's corner and temperature
    with the codes one above and one below it, at which the rows at the trim run."""
    from .trim import TrimError, read_record
    from .trim import label as trim_label

    if path is None:
        return {index: [4] for index in range(len(points))}
    try:
        chosen = {row["point"]: int(row["code"]) for row in read_record(path)["points"]}
    except (TrimError, KeyError, TypeError, ValueError) as error:
        raise CompensationError(f"cannot read the trim codes of {path}: {error}") from None
    found = {}
    for index, point in enumerate(points):
        key = trim_label(point)
        if key not in chosen:
            raise CompensationError(f"{path} chooses no code for {key}")
        code = chosen[key]
        found[index] = sorted({4} | {at for at in (code - 1, code, code + 1) if 0 <= at <= 7})
    return found


def jobs_count(count):
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(cores, count))


# ----------------------------------------------------------------------------
# Choice of Cc
# ----------------------------------------------------------------------------

def worst(results):
    """The result with the least phase margin, and the one with the least UGBW."""
    least_pm = min(results, key=lambda result: result["pm_deg"])
    least_ugbw = min(results, key=lambda result: result["ugbw_mhz"])
    return least_pm, least_ugbw


def at_every_point(models, compensation, form, cc_f):
    """Predictions at each point, with the MIM corner applied to Cc."""
    return [dict(predict(model["figures"], model["terminals"], compensation, form, cc_f * model["mim"]),
                 point=model["label"], site=label(model["point"]), code=model.get("code", 4),
                 vcm=model["point"].get("vcm")) for model in models]


def summary(results, cc_f):
    least_pm, least_ugbw = worst(results)
    return {"cc_pf": round(cc_f * 1e12, 4), "worst_pm_deg": least_pm["pm_deg"],
            "worst_pm_point": least_pm["point"], "worst_ugbw_mhz": least_ugbw["ugbw_mhz"],
            "worst_ugbw_point": least_ugbw["point"]}


def by_common_mode(results, cc_f):
    """The worst figures among the points of each common mode."""
    common_modes = sorted({result["vcm"] for result in results if result["vcm"] is not None})
    return {f"{vcm:g}": summary([result for result in results if result["vcm"] == vcm], cc_f)
            for vcm in common_modes}


def least_cc(worst_pm, count, target_pm):
    """The least step of a rising Cc grid at which worst_pm(step) keeps target_pm, by
    bisection, because the margin rises with Cc; None where even the last fails."""
    if worst_pm(count - 1) < target_pm:
        return None
    low, high = -1, count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if worst_pm(middle) >= target_pm:
            high = middle
        else:
            low = middle
    return high


def preference(worst_ugbw_by_form):
    """The forms that some Cc in the grid makes stable (the others are None), most
    UGBW at their worst point first."""
    found = {form: ugbw for form, ugbw in worst_ugbw_by_form.items() if ugbw is not None}
    if not found:
        raise CompensationError("no Cc in the swept range keeps the target margin at every point in any form")
    return sorted(found, key=found.get, reverse=True)


def drawn_cc(cc_f):
    """Cc as a drawn MIM square gives it, in F."""
    return size.size_capacitor(SimpleNamespace(name="Cc", role="", nets={}), cc_f * 1e12)["drawn_pf"] * 1e-12


# ----------------------------------------------------------------------------
# Kick screen
# ----------------------------------------------------------------------------
# A form that holds its margin in small signal can still keep a limit cycle
# going once a large disturbance has started one, which the loop model cannot
# see. Each stable form, in order of its worst UGBW, runs the sign-off bench of
# the screen at the screen's points, and the first form that settles at every
# point is chosen. A form stops at its first point that rings or cannot be
# measured, so the points that rang in earlier runs are listed first.

def screen_bar(limits_path, row):
    """The row's upper limit, which the screen holds the bench's ring_mv to."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompensationError(f"cannot read the limits file {limits_path}: {error}") from None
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
    queued run cannot be taken back from a process pool."""
    results, waiting = [], list(jobs)
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        running = {pool.submit(kick_job, waiting.pop(0)) for _ in range(jobs_count(len(jobs)))}
        while running:
            finished, running = wait(running, return_when=FIRST_COMPLETED)
            results += [future.result() for future in finished]
            if waiting and screened(results, bar_mv)["settled"]:
                running |= {pool.submit(kick_job, waiting.pop(0)) for _ in range(min(len(finished), len(waiting)))}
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


# ----------------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------------

def variant_name(cell, form):
    return f"{cell}_{form}"


def compensated(sizing, compensation, taps, cc_pf):
    """A copy of the sizing whose capacitors take the chosen Cc on the given taps. A part
    that holds them takes its ports again from its nets where the taps change them."""
    changed = json.loads(json.dumps(sizing))
    for name, tap in zip(compensation.capacitors, taps):
        entry = changed["capacitors"][name]
        capacitor = SimpleNamespace(name=name, role=entry["role"],
                                    nets={"p": compensation.output, "n": tap})
        changed["capacitors"][name] = size.size_capacitor(capacitor, cc_pf)
    for part in capacitor_parts(changed, compensation):
        entry = changed["cells"][part]
        ports = size.part_ports(changed, part)
        if set(ports) != set(entry["ports"]):
            entry["ports"] = ports
    return changed


def capacitor_parts(sizing, compensation):
    """The parts that hold a compensation capacitor."""
    cells = sizing.get("cells", {})
    parts = {part for entry in cells.values() for part in entry.get("parts", [])}
    return [part for part in cells if part in parts
            and any(name in cells[part]["devices"] for name in compensation.capacitors)]


def variant_netlist(sizing, compensation, form, cc_pf, name, source):
    """The netlist of one form at a Cc, as a cell of the given name."""
    changed = compensated(sizing, compensation, compensation.forms[form], cc_pf)
    changed["cells"][name] = changed["cells"][compensation.cell]
    return size.netlist(changed, name, source, command="clinch compensate")


def write_netlists(sizing, compensation, record, folder, source):
    """Every form as a variant at its own Cc, and the chosen form as the cell itself and
    as each part that holds a compensation capacitor."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = compensation.cell
    written = []
    for form in compensation.forms:
        cc_pf = record["forms"][form]["cc_pf"]
        names = [cell, variant_name(cell, form)] if form == record["form"] else [variant_name(cell, form)]
        for name in names:
            path = folder / f"{name}.spice"
            path.write_text(variant_netlist(sizing, compensation, form, cc_pf, name, source))
            written.append(path)
        if form == record["form"]:
            chosen = compensated(sizing, compensation, compensation.forms[form], cc_pf)
            for part in capacitor_parts(chosen, compensation):
                path = folder / f"{part}.spice"
                path.write_text(size.netlist(chosen, part, source, command="clinch compensate"))
                written.append(path)
    return written


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def label(point):
    common_mode = "" if point.get("vcm") is None else f" {point['vcm']:g} V"
    return f"{point['name']} {point['temp']:g} C{common_mode}"


def build_models(sizing, netlist, compensation, folder, trim=None):
    """Small-signal figures of every point of the row at each of its codes (see
    trim_codes), from the .op after a power-up."""
    chosen = points(compensation.limits, compensation.row)
    codes = trim_codes(trim, chosen)
    side = sizing["capacitors"][compensation.capacitors[0]]["w_um"]
    factors = {cap: mim_factor(cap, side, Path(folder) / "mim") for cap in sorted({p["cap"] for p in chosen})}
    runs = [(point, code) for index, point in enumerate(chosen) for code in codes[index]]
    jobs = [(sizing, str(netlist), point, code, str(point_folder(folder, point, code))) for point, code in runs]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        figures = list(pool.map(point_op, jobs))
    terminals = mos_terminals(netlist, compensation.cell)
    return [{"label": label(point) + ("" if code == 4 else f" code {code}"), "point": point, "code": code,
             "figures": found, "terminals": terminals, "mim": factors[point["cap"]]}
            for (point, code), found in zip(runs, figures)]


def typical(models, sizing):
    """The point at the sizing's corner and temperature, at mid-supply where the row
    names common modes."""
    for model in models:
        point = model["point"]
        if (model.get("code", 4) == 4 and point["process"] == sizing["corner"] and point["res"] == "typ"
                and point["cap"] == "typ" and float(point["temp"]) == float(sizing["temp"])
                and (point.get("vcm") is None or float(point["vcm"]) == float(sizing["vdd"]) / 2)):
            return model
    raise CompensationError("the row has no typical point at the sizing's corner and temperature")


def form_entry(models, base, compensation, form, cc_f):
    results = at_every_point(models, compensation, form, cc_f)
    half = at_every_point(models, compensation, form, cc_f * HALF)
    typical_cc = cc_f * base["mim"]
    return {"taps": compensation.forms[form], "netlist_cell": variant_name(compensation.cell, form),
            "cc_pf": round(cc_f * 1e12, 4), "at_cc": summary(results, cc_f),
            "by_common_mode": by_common_mode(results, cc_f), "at_half_cc": summary(half, cc_f * HALF),
            "typical": predict(base["figures"], base["terminals"], compensation, form, typical_cc),
            "typical_half_cc": predict(base["figures"], base["terminals"], compensation, form, typical_cc * HALF),
            "zeros_mhz": model_zeros(base["figures"], base["terminals"], compensation, form, typical_cc),
            "hand_zeros": hand_zeros(base["figures"], base["terminals"], compensation, form, typical_cc),
            "points": results, "points_half_cc": half}


def run(design, sizing, netlist, folder, trim=None):
    compensation = design.compensation
    if compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    models = build_models(sizing, netlist, compensation, folder, trim)
    base = typical(models, sizing)
    least, greatest, step = compensation.cc_pf
    grid = np.arange(least, greatest + step / 2, step) * 1e-12

    # Each stable form gets its own least Cc that keeps the target at every point.
    record = {"generator": "clinch compensate", "design": str(design.path),
              "target_pm_deg": compensation.target_pm, "capacitors": compensation.capacitors,
              "mim_factor": {model["point"]["cap"]: model["mim"] for model in models},
              "typical": base["label"], "points": len({label(model["point"]) for model in models}),
              "models": len(models), "trim": None if trim is None else str(trim), "forms": {},
              "named": {}}
    worst_ugbw = {}
    for form in compensation.forms:
        if form == TEST_FORM:
            continue
        cache = {}

        def worst_pm(index, form=form):
            if index not in cache:
                cache[index] = summary(at_every_point(models, compensation, form, grid[index]), grid[index])
            return cache[index]["worst_pm_deg"]

        # A form that misses the target even at the greatest Cc is written there,
        # marked, and never chosen; check-compensation fails it.
        index = least_cc(worst_pm, len(grid), compensation.target_pm)
        entry = form_entry(models, base, compensation, form, drawn_cc(grid[-1 if index is None else index]))
        entry["stable"] = index is not None
        record["forms"][form] = entry
        worst_ugbw[form] = entry["at_cc"]["worst_ugbw_mhz"] if entry["stable"] else None
    # Stable forms are screened in large signal, most worst-case UGBW first.
    if compensation.screen is None:
        raise CompensationError(f"{design.path} gives no [compensation.screen], and no form is chosen unscreened")
    order = preference(worst_ugbw)
    chosen, screens = kick_screen(sizing, compensation, order,
                                  {form: record["forms"][form]["cc_pf"] for form in order}, Path(folder) / "screen")
    for form, entry in record["forms"].items():
        entry["screen"] = screens.get(form)
    record["screen"] = {"bench": compensation.screen.bench, "row": compensation.screen.row,
                        "points": [f"{name} {temp:g} C" for name, temp in compensation.screen.points]}
    if chosen is None:
        raise CompensationError("no stable form settles at every point of the screen: " + "; ".join(
            f"{form} at {entry['worst']['point']}" for form, entry in screens.items()))
    record["form"] = chosen
    record["cc_pf"] = record["forms"][record["form"]]["cc_pf"]

    # The mirror-branch tap is kept as a test of the model, at the chosen Cc.
    if TEST_FORM in compensation.forms:
        entry = form_entry(models, base, compensation, TEST_FORM, record["cc_pf"] * 1e-12)
        entry["stable"] = entry["at_cc"]["worst_pm_deg"] > 0
        record["forms"][TEST_FORM] = entry
    record["named"] = named(base["figures"], base["terminals"], compensation, record["cc_pf"] * 1e-12 * base["mim"])
    return record


def zero_text(zero):
    real, imaginary = zero
    return f"{real:+.2f}{imaginary:+.2f}j" if abs(imaginary) > 1e-6 * max(1.0, abs(real)) else f"{real:+.2f}"


def taken(result):
    return f" (bar {result['bar_mv']:g} mV" + (f", taken from {result['reused']})" if result.get("reused") else ")")


def report(record):
    lines = [f"chosen: {record['form']} (most UGBW at its worst point of the forms that settle in the screen), "
             f"Cc {record['cc_pf']:.3f} pF on each of "
             f"{', '.join(record['capacitors'])}; each form at its own Cc for {record['target_pm_deg']:g} deg "
             f"at the worst of {record['points']} points",
             f"{'form':<13}{'taps':<10}{'Cc pF':>7}{'worst PM deg':>14}  {'at':<20}{'worst UGBW MHz':>16}  {'at':<20}"]
    for form, entry in record["forms"].items():
        taps = "/".join(entry["taps"])
        for key, scale in (("at_cc", 1.0), ("at_half_cc", HALF)):
            row = entry[key]
            lines.append(f"{form:<13}{taps:<10}{row['cc_pf']:>7.3f}{row['worst_pm_deg']:>14.1f}  "
                         f"{row['worst_pm_point']:<20}{row['worst_ugbw_mhz']:>16.2f}  {row['worst_ugbw_point']:<20}")
    def ring(run):
        if run["ring_mv"] is None:
            return f"{run['point']}, no ring measured ({run.get('reason', 'no reason given')})"
        return f"{run['point']}, ring {run['ring_mv']:.4g} mV"

    screen = record["screen"]
    lines.append(f"screen: {screen['bench']} at {len(screen['points'])} points ({', '.join(screen['points'])}), "
                 f"each form stopping at its first point that fails")
    for form, entry in record["forms"].items():
        result = entry.get("screen")
        if result is None:
            lines.append(f"  {form:<13}not screened")
        elif result["settled"]:
            lines.append(f"  {form:<13}settles at all {result['points']} points, worst {ring(result['worst'])}"
                         f"{taken(result)}")
        else:
            failed = [ring(run) for run in result["runs"] if run["ring_mv"] is None or run["ring_mv"] > result["bar_mv"]]
            lines.append(f"  {form:<13}fails at {'; '.join(failed)}{taken(result)}")
    lines.append("worst figures of each common mode:")
    for form, entry in record["forms"].items():
        for vcm, row in entry.get("by_common_mode", {}).items():
            lines.append(f"  {form:<13}{vcm:>5} V  PM {row['worst_pm_deg']:6.1f} deg ({row['worst_pm_point']}), "
                         f"UGBW {row['worst_ugbw_mhz']:6.2f} MHz ({row['worst_ugbw_point']})")
    lines.append(f"zeros at {record['typical']}, loop model against hand expressions, MHz:")
    for form, entry in record["forms"].items():
        model = entry["zeros_mhz"][:6]
        lines.append(f"  {form:<13}model {', '.join(zero_text(zero) for zero in model) or 'none'}")
        for row in entry["hand_zeros"]:
            inputs = ", ".join(f"{key.removesuffix('_us').removesuffix('_ff')} {row[key]:.1f} "
                               f"{'uS' if key.endswith('_us') else 'fF'}"
                               for key in ("g_tap_us", "gmc_us", "gm2_us", "cc_ff", "cx_ff", "c1_ff") if key in row)
            sign = "-" if form == "single_zero" else "+/-"
            lines.append(f"  {'':<13}hand {row['tap']}: {sign}{abs(row['zero_mhz']):.2f} "
                         f"({', '.join(row['followers'])}; {inputs})")
    lines.append(f"poles at {record['typical']}: " + ", ".join(
        f"{key.removesuffix('_mhz').replace('_', ' ')} {value:.1f} MHz" for key, value in record["named"].items()))
    return "\n".join(lines)


def main(args):
    from . import design as design_file
    design = design_file.load(args.design)
    sizing = check.load_sizing(args.sizing)
    folder = Path(args.out) / design.name

    if design.compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")

    # The models run on the sizing's own netlist, with Cc on the design file's taps,
    # never on a netlist that an earlier run of this command rewrote.
    work = folder / "compensate"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{design.compensation.cell}.spice"
    netlist.write_text(size.netlist(sizing, design.compensation.cell, args.design))
    record = run(design, sizing, netlist, work, args.trim)
    record.update(sizing=str(args.sizing), netlist=str(netlist))
    (folder / "compensation.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {folder / 'compensation.json'}")
    for path in write_netlists(sizing, design.compensation, record, args.netlists, args.design):
        print(f"wrote {path}")

    # The sizing with the chosen capacitors, from which the layout is drawn
    chosen = compensated(sizing, design.compensation, design.compensation.forms[record["form"]], record["cc_pf"])
    chosen.update(generator=f"clinch compensate {args.design}",
                  compensation={"form": record["form"], "cc_pf": record["cc_pf"]})
    (folder / "compensated.json").write_text(json.dumps(chosen, indent=2) + "\n")
    print(f"wrote {folder / 'compensated.json'}")
    print(report(record))


# ----------------------------------------------------------------------------
# Compensation check
# ----------------------------------------------------------------------------
# The loop model against a loop-gain probe (Tian) of the schematic at the
# typical point, for every form.

UGBW_LIMIT_PCT = 20
PM_LIMIT_DEG   = 10
ZERO_LIMIT     = 0.10
STEPS_A_DECADE = 40


def loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp, code=4, vcm=None):
    vdd, vcm, temp = op.settings(sizing, vcm, code, temp)
    lines = op.header(netlist_path, vcm, code, process, res, cap, temp, cell, "loop gain")
    lines += op.sources(vdd, vcm, code)
    lines += [f"xdut VDD VSS INP INN OUT T0 T1 T2 {cell}", f"cload OUT 0 {op.number(load_pf, 'load')}p",
              "vprobe INN OUT dc 0 ac 1", "iprobe 0 INN dc 0 ac 0"]
    if nodeset:
        lines.append(op.nodeset_line(nodeset))
    sweep = f"ac dec {STEPS_A_DECADE} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op",
              sweep, "let vx = v(inn)",
              "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
              sweep, "let ip = -i(vprobe)",

              # Return ratio from the voltage and the current injection
              "let tv = (1 - ac1.vx) / ac1.vx", "let ti = -ip / (ip + 1)",
              "let loop = (tv * ti - 1) / (tv + ti + 2)",
              "let loop_re = real(loop)", "let loop_im = imag(loop)",
              "wrdata loop.txt loop_re loop_im", ".endc", ".end", ""]
    return "\n".join(lines)


def read_loop(path, where=None):
    data = spice.read_wrdata(path, 2, where)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def probe_loop(sizing, netlist_path, cell, load_pf, folder, process, res, cap, temp, nodeset, vcm=None, code=4):
    folder = Path(folder)
    result = spice.run(loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp, code=code,
                                 vcm=vcm), folder, name="loop")
    frequencies, loop = read_loop(folder / "loop.txt", result.log)
    ugbw, pm = margins(frequencies, loop)
    return {"ugbw_mhz": float(ugbw / 1e6), "pm_deg": float(pm)}


def judge(form, predicted, measured, where=""):
    """A stable form must match the probe within the limits; the test form must be
    unstable in both, which holds the model's sense of the mirror-branch feedback."""
    ugbw_error = 100 * (predicted["ugbw_mhz"] / measured["ugbw_mhz"] - 1)
    pm_error = predicted["pm_deg"] - measured["pm_deg"]
    if form == TEST_FORM:
        passed = predicted["pm_deg"] < 0 and measured["pm_deg"] < 0
    else:
        passed = abs(ugbw_error) <= UGBW_LIMIT_PCT + ROUNDING and abs(pm_error) <= PM_LIMIT_DEG + ROUNDING
    return {"form": form, "point": where, "predicted": predicted, "measured": measured,
            "ugbw_error_pct": ugbw_error, "pm_error_deg": pm_error, "pass": passed}


def judge_zeros(entry):
    """Each single-zero hand figure against the nearest zero of the loop model."""
    rows = []
    for hand in entry["hand_zeros"]:
        model, ratio = nearest_zero(entry["zeros_mhz"], hand["zero_mhz"])
        rows.append({"tap": hand["tap"], "hand_mhz": hand["zero_mhz"], "model_mhz": model, "ratio": ratio,
                     "pass": abs(ratio - 1) <= ZERO_LIMIT + ROUNDING and model[0] * hand["zero_mhz"] > 0})
    return rows


def check_report(rows, zero_rows, record):
    lines = [f"{'form':<13}{'at':<22}{'Cc pF':>7}{'pred UGBW':>11}{'probe UGBW':>12}{'error %':>9}"
             f"{'pred PM':>9}{'probe PM':>10}{'error deg':>11}  verdict"]
    for row in rows:
        lines.append(f"{row['form']:<13}{row['point']:<22}{record['forms'][row['form']]['cc_pf']:>7.3f}"
                     f"{row['predicted']['ugbw_mhz']:>11.3f}{row['measured']['ugbw_mhz']:>12.3f}"
                     f"{row['ugbw_error_pct']:>+9.2f}{row['predicted']['pm_deg']:>9.1f}"
                     f"{row['measured']['pm_deg']:>10.1f}{row['pm_error_deg']:>+11.1f}  "
                     f"{'PASS' if row['pass'] else 'MISS'}")
    lines.append(f"UGBW in MHz and PM in deg, every form at {record['typical']} and each stable form at its worst "
                 f"UGBW point; limits {UGBW_LIMIT_PCT} % and {PM_LIMIT_DEG} deg; {TEST_FORM} must read unstable in both")
    for form, entry in record["forms"].items():
        if form == TEST_FORM:
            lines.append(f"{form}: worst predicted PM {entry['at_cc']['worst_pm_deg']:.1f} deg at the chosen Cc "
                         f"({entry['at_cc']['worst_pm_point']}), unstable as the mirror's inversion makes it")
        elif not entry["stable"]:
            lines.append(f"{form}: no Cc in the grid keeps the target at every point (MISS)")
        half = entry["at_half_cc"]
        lines.append(f"{form}: predicted PM at Cc/2 {entry['typical_half_cc']['pm_deg']:.1f} deg at "
                     f"{record['typical']}, {half['worst_pm_deg']:.1f} deg at the worst point "
                     f"({half['worst_pm_point']})")
    lines.append(f"single-zero hand zeros against the loop model at {record['typical']} (limit {ZERO_LIMIT:.0%}):")
    for row in zero_rows:
        lines.append(f"  {row['tap']}: hand {row['hand_mhz']:+.2f} MHz, model {zero_text(row['model_mhz'])} MHz, "
                     f"ratio {row['ratio']:.3f}  {'PASS' if row['pass'] else 'MISS'}")
    pair = record["forms"].get("zero_pair")
    if pair:
        lines.append("zero-pair hand zeros, printed and not judged, because the pair expression leaves out "
                     "the class-AB coupling of the output gates: " + ", ".join(
                         f"{row['tap']} +/-{row['zero_mhz']:.2f} MHz" for row in pair["hand_zeros"])
                     + "; model " + ", ".join(zero_text(zero) for zero in pair["zeros_mhz"][:6]) + " MHz")
    return "\n".join(lines)


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise CompensationError(f"missing {path}; run 'make compensate' first")
    try:
        record = json.loads(path.read_text())
        forms = record["forms"]
        for entry in forms.values():
            for key in ("ugbw_mhz", "pm_deg"):
                if not math.isfinite(float(entry["typical"][key])):
                    raise ValueError(key)
                for result in entry["points"]:
                    if not math.isfinite(float(result[key])):
                        raise ValueError(f"{key} at {result['point']}")
            float(entry["cc_pf"])
            bool(entry["stable"])
            str(entry["at_cc"]["worst_ugbw_point"])
        record["cc_pf"] = float(record["cc_pf"])
        record["netlist"] = str(record["netlist"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CompensationError(f"garbled {path}: {error!r}") from None
    return record


def check_main(args):
    from . import design as design_file
    design = design_file.load(args.design)
    compensation = design.compensation
    if compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    sizing = check.load_sizing(args.sizing)
    record = load_record(args.compensation)
    out = Path(args.out)
    folder = out / "check_compensation"

    # One power-up of the sizing's netlist seeds every probe, because the operating
    # point does not depend on Cc and a form that rings would not power up cleanly.
    nodeset = op.power_up(sizing, record["netlist"], folder / "power_up", process=sizing["corner"],
                          res="typ", cap="typ", temp=sizing["temp"])
    rows = []
    for form in compensation.forms:
        if form not in record["forms"]:
            raise CompensationError(f"{args.compensation} lacks the form {form}")
        cell = variant_name(compensation.cell, form)
        netlist = Path(args.netlists) / f"{cell}.spice"
        measured = probe_loop(sizing, netlist, cell, compensation.load_pf, folder / form,
                              sizing["corner"], "typ", "typ", sizing["temp"], nodeset)
        row = judge(form, record["forms"][form]["typical"], measured, record["typical"])
        row["pass"] = row["pass"] and (form == TEST_FORM or record["forms"][form]["stable"])
        rows.append(row)

    # Each stable form is probed again where its model puts the worst UGBW, because
    # the bias there can differ from that of the typical point.
    chosen = {label(point): point for point in points(compensation.limits, compensation.row)}
    for form, entry in record["forms"].items():
        if form == TEST_FORM or not entry["stable"]:
            continue
        where = entry["at_cc"]["worst_ugbw_point"]
        predicted = [result for result in entry["points"] if result["point"] == where]
        if len(predicted) != 1:
            raise CompensationError(f"{args.compensation} holds {len(predicted)} predictions of {form} at {where}")
        site, code = predicted[0].get("site", where), predicted[0].get("code", 4)
        if site not in chosen:
            raise CompensationError(f"{args.compensation}: the worst point {where} of {form} is no point of the row")
        point = chosen[site]
        place = folder / f"{form}_worst"
        seed = op.power_up(sizing, record["netlist"], place / "power_up", vcm=point["vcm"], code=code,
                           process=point["process"], res=point["res"], cap=point["cap"], temp=point["temp"])
        cell = variant_name(compensation.cell, form)
        measured = probe_loop(sizing, Path(args.netlists) / f"{cell}.spice", cell, compensation.load_pf, place,
                              point["process"], point["res"], point["cap"], point["temp"], seed, vcm=point["vcm"],
                              code=code)
        rows.append(judge(form, predicted[0], measured, where))
    zero_rows = judge_zeros(record["forms"]["single_zero"]) if "single_zero" in record["forms"] else []
    passed = all(row["pass"] for row in rows + zero_rows) and bool(zero_rows)
    print(check_report(rows, zero_rows, record))
    print(f"check-compensation: {'PASS' if passed else 'MISS'}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_compensation.json").write_text(json.dumps(
        {"generator": "clinch check-compensation", "ugbw_limit_pct": UGBW_LIMIT_PCT, "pm_limit_deg": PM_LIMIT_DEG,
         "zero_limit": ZERO_LIMIT, "rows": rows, "zeros": zero_rows, "verdict": "PASS" if passed else "MISS"},
        indent=2) + "\n")
    return 0 if passed else 1
