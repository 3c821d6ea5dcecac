# ============================================================================
# compensate.py   cascode compensation, its loop model and netlist variants
# ============================================================================

import json
import math
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import check, kit, op, size, spice

TERMINALS    = "dgsb"
CHARGES      = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
SMALL_SIGNAL = ("ids", "gm", "gmb", "gds") + CHARGES + ("cgsol", "cgdol", "cjs", "cjd")
FORMS        = ("single_zero", "zero_pair")
FREQUENCIES  = np.logspace(3, 9.5, 391)
HALF         = 0.5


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
    """d, g, s and b of every MOS instance in the cell, keyed by device name."""
    terminals, inside = {}, False
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "Xx" and len(words) >= 6 and words[5] in {mos.model for mos in kit.MOS.values()}:
            terminals[words[0][1:]] = dict(zip("dgsb", words[1:5]))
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


def named(figures, terminals, compensation, cc_f):
    devices = compensation.devices

    def gm(role):
        return sum(figures[name]["gm"] for name in devices[role])

    def to_mhz(rate):
        return float(rate / (2 * math.pi) / 1e6)

    load = compensation.load_pf * 1e-12
    taps = compensation.forms["single_zero"]
    cc_total = cc_f * len(taps)
    gates = {terminals[name]["g"] for name in devices["output"]}
    c_gates = sum(node_capacitance(figures, terminals, net) for net in gates)
    c_tap = node_capacitance(figures, terminals, taps[0])
    c_mirror = node_capacitance(figures, terminals, compensation.mirror_node)
    gm_out = gm("output")
    gmc = gm("cascode") / len(devices["cascode"])
    return {
        "unity_gain_mhz": to_mhz(gm("input") / cc_total),
        "output_pole_mhz": to_mhz(gm_out * cc_total / (c_gates * (load + cc_total))),
        "cascode_node_pole_mhz": to_mhz(gmc / c_tap),
        "mirror_pole_mhz": to_mhz(gm("mirror") / c_mirror),
        "control_pole_mhz": to_mhz(gm("control") / c_gates),
        "zero_mhz": to_mhz(gmc / cc_f),
        "zero_pair_mhz": to_mhz(math.sqrt(gmc * gm_out / (cc_f * c_gates))),
    }


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def points(limits_path, row):
    """Process, resistor and capacitor corner and temperature of every point of a row."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompensationError(f"cannot read the limits file {limits_path}: {error}") from None
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if not specs:
        raise CompensationError(f"{limits_path} has no row {row}")
    temps = specs[0].get("at", {}).get("temp")
    corners = limits.get("corner", [])
    if not corners:
        raise CompensationError(f"{limits_path} lists no corner")
    found = []
    for corner in corners:
        for temp in temps or [corner["temp"]]:
            found.append({"name": corner["name"], "process": corner["process"], "res": corner["res"],
                          "cap": corner["cap"], "temp": temp})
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
    sizing, netlist, point, folder = job
    figures = op.run(sizing, netlist, folder, quantities=SMALL_SIGNAL, signed=True,
                     process=point["process"], res=point["res"], cap=point["cap"], temp=point["temp"])
    return figures


def point_folder(out, point):
    return Path(out) / "op" / f"{point['name']}_temp{point['temp']}"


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
                 point=model["label"]) for model in models]


def summary(results, cc_f):
    least_pm, least_ugbw = worst(results)
    return {"cc_pf": round(cc_f * 1e12, 4), "worst_pm_deg": least_pm["pm_deg"],
            "worst_pm_point": least_pm["point"], "worst_ugbw_mhz": least_ugbw["ugbw_mhz"],
            "worst_ugbw_point": least_ugbw["point"]}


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


def choose(least_by_form, margin_at, target_pm):
    """The least Cc at which either form keeps target_pm at its worst point, and the
    form with the larger worst margin there."""
    found = {form: index for form, index in least_by_form.items() if index is not None}
    if not found:
        raise CompensationError(f"no Cc in the swept range keeps {target_pm:g} deg at every point")
    index = min(found.values())
    margins_here = {form: margin_at(form, index) for form in least_by_form}
    return index, max(margins_here, key=margins_here.get)


# ----------------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------------

def variant_name(cell, form):
    return f"{cell}_{form}"


def compensated(sizing, compensation, taps, cc_pf):
    """A copy of the sizing whose capacitors take the chosen Cc on the given taps."""
    changed = json.loads(json.dumps(sizing))
    for name, tap in zip(compensation.capacitors, taps):
        entry = changed["capacitors"][name]
        capacitor = SimpleNamespace(name=name, role=entry["role"],
                                    nets={"p": compensation.output, "n": tap})
        changed["capacitors"][name] = size.size_capacitor(capacitor, cc_pf)
    return changed


def write_netlists(sizing, compensation, chosen_form, cc_pf, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = compensation.cell
    written = []
    for form, taps in compensation.forms.items():
        changed = compensated(sizing, compensation, taps, cc_pf)
        names = [cell, variant_name(cell, form)] if form == chosen_form else [variant_name(cell, form)]
        for name in names:
            changed["cells"][name] = changed["cells"][cell]
            path = folder / f"{name}.spice"
            path.write_text(size.netlist(changed, name, source, command="clinch compensate"))
            written.append(path)
    return written


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def label(point):
    return f"{point['name']} {point['temp']:g} C"


def build_models(sizing, netlist, compensation, folder):
    """Small-signal figures of every point of the row, from the .op after a power-up."""
    chosen = points(compensation.limits, compensation.row)
    side = sizing["capacitors"][compensation.capacitors[0]]["w_um"]
    factors = {cap: mim_factor(cap, side, Path(folder) / "mim") for cap in sorted({p["cap"] for p in chosen})}
    jobs = [(sizing, str(netlist), point, str(point_folder(folder, point))) for point in chosen]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        figures = list(pool.map(point_op, jobs))
    terminals = mos_terminals(netlist, compensation.cell)
    return [{"label": label(point), "point": point, "figures": found, "terminals": terminals,
             "mim": factors[point["cap"]]} for point, found in zip(chosen, figures)]


def typical(models, sizing):
    for model in models:
        point = model["point"]
        if (point["process"] == sizing["corner"] and point["res"] == "typ" and point["cap"] == "typ"
                and float(point["temp"]) == float(sizing["temp"])):
            return model
    raise CompensationError("the row has no typical point at the sizing's corner and temperature")


def run(design, sizing, netlist, folder):
    compensation = design.compensation
    if compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    models = build_models(sizing, netlist, compensation, folder)
    least, greatest, step = compensation.cc_pf
    grid = np.arange(least, greatest + step / 2, step) * 1e-12

    cache = {}

    def worst_pm(form, index):
        if (form, index) not in cache:
            cache[form, index] = summary(at_every_point(models, compensation, form, grid[index]), grid[index])
        return cache[form, index]["worst_pm_deg"]

    least_by_form = {form: least_cc(lambda step, form=form: worst_pm(form, step), len(grid),
                                    compensation.target_pm) for form in compensation.forms}
    index, form = choose(least_by_form, worst_pm, compensation.target_pm)
    cc_f = grid[index]
    drawn_pf = size.size_capacitor(SimpleNamespace(name="Cc", role="", nets={}), cc_f * 1e12)["drawn_pf"]
    cc_f = drawn_pf * 1e-12

    base = typical(models, sizing)
    record = {"generator": "clinch compensate", "design": str(design.path), "target_pm_deg": compensation.target_pm,
              "form": form, "cc_pf": drawn_pf, "capacitors": compensation.capacitors,
              "mim_factor": {model["point"]["cap"]: model["mim"] for model in models},
              "typical": label(base["point"]), "forms": {}, "named": named(base["figures"], base["terminals"],
                                                                          compensation, cc_f)}
    for each in compensation.forms:
        results = at_every_point(models, compensation, each, cc_f)
        half = at_every_point(models, compensation, each, cc_f * HALF)
        record["forms"][each] = {
            "taps": compensation.forms[each], "netlist_cell": variant_name(compensation.cell, each),
            "at_cc": summary(results, cc_f), "at_half_cc": summary(half, cc_f * HALF),
            "typical": predict(base["figures"], base["terminals"], compensation, each, cc_f * base["mim"]),
            "typical_half_cc": predict(base["figures"], base["terminals"], compensation, each,
                                       cc_f * HALF * base["mim"]),
            "points": results, "points_half_cc": half}
    return record


def report(record):
    lines = [f"chosen: {record['form']}, Cc {record['cc_pf']:.3f} pF on each of "
             f"{', '.join(record['capacitors'])} (target {record['target_pm_deg']:g} deg at the worst point)",
             f"{'form':<13}{'Cc':>6}{'worst PM deg':>14}  {'at':<14}{'worst UGBW MHz':>16}  {'at':<14}"]
    for form, entry in record["forms"].items():
        for key, scale in (("at_cc", "Cc"), ("at_half_cc", "Cc/2")):
            row = entry[key]
            lines.append(f"{form:<13}{scale:>6}{row['worst_pm_deg']:>14.1f}  {row['worst_pm_point']:<14}"
                         f"{row['worst_ugbw_mhz']:>16.2f}  {row['worst_ugbw_point']:<14}")
    lines.append(f"named at {record['typical']}: " + ", ".join(
        f"{key.removesuffix('_mhz').replace('_', ' ')} {value:.1f} MHz" for key, value in record["named"].items()))
    return "\n".join(lines)


def main(args):
    from . import design as design_file
    design = design_file.load(args.design)
    sizing = check.load_sizing(args.sizing)
    folder = Path(args.out) / design.name
    record = run(design, sizing, args.netlist, folder / "compensate")
    record.update(sizing=str(args.sizing), netlist=str(args.netlist))
    (folder / "compensation.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {folder / 'compensation.json'}")
    for path in write_netlists(sizing, design.compensation, record["form"], record["cc_pf"], args.netlists,
                               args.design):
        print(f"wrote {path}")
    print(report(record))


# ----------------------------------------------------------------------------
# Compensation check
# ----------------------------------------------------------------------------
# The loop model against a loop-gain probe (Tian) of the schematic at the
# typical point, for both forms.

UGBW_LIMIT_PCT = 20
PM_LIMIT_DEG   = 10
ROUNDING       = 1e-9
STEPS_A_DECADE = 40


def loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp, code=4):
    vdd, vcm, temp = op.settings(sizing, None, code, temp)
    lines = op.header(netlist_path, vcm, code, process, res, cap, temp, cell, "loop gain")
    lines += op.sources(vdd, vcm, code)
    lines += [f"xdut VDD VSS INP INN OUT T0 T1 T2 {cell}", f"cload OUT 0 {op.number(load_pf, 'load')}p",
              "vprobe INN OUT dc 0 ac 1", "iprobe 0 INN dc 0 ac 0"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({op.probe(net.upper()).lower()})={op.number(value, net)}"
                                             for net, value in sorted(nodeset.items())))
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


def probe_loop(sizing, netlist_path, cell, load_pf, folder, process, res, cap, temp):
    folder = Path(folder)
    nodeset = op.power_up(sizing, netlist_path, folder, cell=cell, process=process, res=res, cap=cap,
                          temp=temp)
    result = spice.run(loop_deck(sizing, netlist_path, cell, nodeset, load_pf, process, res, cap, temp),
                       folder, name="loop")
    frequencies, loop = read_loop(folder / "loop.txt", result.log)
    ugbw, pm = margins(frequencies, loop)
    return {"ugbw_mhz": float(ugbw / 1e6), "pm_deg": float(pm)}


def judge(form, predicted, measured):
    ugbw_error = 100 * (predicted["ugbw_mhz"] / measured["ugbw_mhz"] - 1)
    pm_error = predicted["pm_deg"] - measured["pm_deg"]
    return {"form": form, "predicted": predicted, "measured": measured,
            "ugbw_error_pct": ugbw_error, "pm_error_deg": pm_error,
            "pass": abs(ugbw_error) <= UGBW_LIMIT_PCT + ROUNDING and abs(pm_error) <= PM_LIMIT_DEG + ROUNDING}


def check_report(rows, record):
    lines = [f"{'form':<13}{'pred UGBW':>11}{'probe UGBW':>12}{'error %':>9}"
             f"{'pred PM':>9}{'probe PM':>10}{'error deg':>11}  verdict"]
    for row in rows:
        lines.append(f"{row['form']:<13}{row['predicted']['ugbw_mhz']:>11.3f}{row['measured']['ugbw_mhz']:>12.3f}"
                     f"{row['ugbw_error_pct']:>+9.2f}{row['predicted']['pm_deg']:>9.1f}"
                     f"{row['measured']['pm_deg']:>10.1f}{row['pm_error_deg']:>+11.1f}  "
                     f"{'PASS' if row['pass'] else 'MISS'}")
    lines.append(f"UGBW in MHz and PM in deg at {record['typical']}, Cc {record['cc_pf']:.3f} pF; limits "
                 f"{UGBW_LIMIT_PCT} % and {PM_LIMIT_DEG} deg")
    for form, entry in record["forms"].items():
        half = entry["at_half_cc"]
        lines.append(f"{form}: predicted PM at Cc/2 {entry['typical_half_cc']['pm_deg']:.1f} deg at "
                     f"{record['typical']}, {half['worst_pm_deg']:.1f} deg at the worst point "
                     f"({half['worst_pm_point']})")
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
        record["cc_pf"] = float(record["cc_pf"])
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
    rows = []
    for form in compensation.forms:
        if form not in record["forms"]:
            raise CompensationError(f"{args.compensation} lacks the form {form}")
        cell = variant_name(compensation.cell, form)
        netlist = Path(args.netlists) / f"{cell}.spice"
        measured = probe_loop(sizing, netlist, cell, compensation.load_pf, out / "check_compensation" / form,
                              sizing["corner"], "typ", "typ", sizing["temp"])
        rows.append(judge(form, record["forms"][form]["typical"], measured))
    passed = all(row["pass"] for row in rows)
    print(check_report(rows, record))
    print(f"check-compensation: {'PASS' if passed else 'MISS'}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_compensation.json").write_text(json.dumps(
        {"generator": "clinch check-compensation", "ugbw_limit_pct": UGBW_LIMIT_PCT, "pm_limit_deg": PM_LIMIT_DEG,
         "rows": rows, "verdict": "PASS" if passed else "MISS"}, indent=2) + "\n")
    return 0 if passed else 1
