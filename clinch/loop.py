# ============================================================================
# loop.py   loop model of the follower from the .op at every point
# ============================================================================

import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import scipy.linalg

from . import kit, op, size, spice
from .points import PointsError, jobs_count, label, points

TERMINALS    = "dgsb"
CHARGES      = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
SMALL_SIGNAL = ("ids", "gm", "gmb", "gds") + CHARGES + ("cgsol", "cgdol", "cjs", "cjd")
FREQUENCIES  = np.logspace(3, 9.5, 391)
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
# Models at every point
# ----------------------------------------------------------------------------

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


def point_folder(out, point):
    common_mode = "" if point.get("vcm") is None else f"_vcm{point['vcm']}"
    return Path(out) / "op" / f"{point['name']}_temp{point['temp']}{common_mode}"


def point_op(job):
    sizing, netlist, point, codes, folder, cache = job
    return op.run_codes(sizing, netlist, folder, codes, quantities=SMALL_SIGNAL, signed=True, cache=cache,
                        vcm=point.get("vcm"), process=point["process"], res=point["res"], cap=point["cap"],
                        temp=point["temp"])


def trim_codes(path, chosen_points):
    """The codes at which each point is modelled: code 4, at which every binding row
    runs, and the code that clinch trim chose for the point's corner and temperature
    with the codes one above and one below it, at which the rows at the trim run."""
    from .trim import TrimError, read_record
    from .trim import label as trim_label

    if path is None:
        return {index: [4] for index in range(len(chosen_points))}
    try:
        chosen = {row["point"]: int(row["code"]) for row in read_record(path)["points"]}
    except (TrimError, KeyError, TypeError, ValueError) as error:
        raise CompensationError(f"cannot read the trim codes of {path}: {error}") from None
    found = {}
    for index, point in enumerate(chosen_points):
        key = trim_label(point)
        if key not in chosen:
            raise CompensationError(f"{path} chooses no code for {key}")
        code = chosen[key]
        found[index] = sorted({4} | {at for at in (code - 1, code, code + 1) if 0 <= at <= 7})
    return found


def build_models(sizing, netlist, compensation, folder, trim=None, cache=None):
    """Small-signal figures of every point of the row at each of its codes (see
    trim_codes), from the .op after a power-up."""
    try:
        chosen = points(compensation.limits, compensation.row)
    except PointsError as error:
        raise CompensationError(str(error)) from None
    codes = trim_codes(trim, chosen)
    side = sizing["capacitors"][compensation.capacitors[0]]["w_um"]
    factors = {cap: mim_factor(cap, side, Path(folder) / "mim") for cap in sorted({p["cap"] for p in chosen})}
    jobs = [(sizing, str(netlist), point, codes[index], str(point_folder(folder, point)), cache)
            for index, point in enumerate(chosen)]
    with ProcessPoolExecutor(max_workers=jobs_count(len(jobs))) as pool:
        figures = list(pool.map(point_op, jobs))
    terminals = mos_terminals(netlist, compensation.cell)
    return [{"label": label(point) + ("" if code == 4 else f" code {code}"), "point": point, "code": code,
             "figures": found[code], "terminals": terminals, "mim": factors[point["cap"]]}
            for index, (point, found) in enumerate(zip(chosen, figures)) for code in codes[index]]


def write_models(path, models, **facts):
    """The models as JSON, the terminals once for all of them."""
    terminals = models[0]["terminals"] if models else {}
    kept = [{key: value for key, value in model.items() if key != "terminals"} for model in models]
    Path(path).write_text(json.dumps(dict(facts, terminals=terminals, models=kept)) + "\n")


def read_models(path):
    """The models file, each model with the shared terminals in place."""
    from .check import read_object

    record = read_object(path, "models file", ("terminals", "models"), CompensationError,
                         "; run 'make compensate' first")
    try:
        terminals, models = record["terminals"], record["models"]
        if not isinstance(models, list) or not models or not terminals:
            raise ValueError("no model")
        for model in models:
            for key in ("label", "point", "code", "figures", "mim"):
                if key not in model:
                    raise KeyError(f"{key} of a model")
            if not math.isfinite(float(model["mim"])):
                raise ValueError(f"mim of {model['label']}")
            model["terminals"] = terminals
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CompensationError(f"garbled models file {path}: {error!r}") from None
    return record


def stage_inputs(args):
    """The design, the sizing and the design's build folder of a stage of clinch
    compensate."""
    from . import check
    from . import design as design_file

    design = design_file.load(args.design)
    if design.compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    return design, check.load_sizing(args.sizing), Path(args.out) / design.name


def models_main(args):
    design, sizing, folder = stage_inputs(args)

    # The models run on the sizing's own netlist, with Cc on the design file's taps,
    # never on a netlist that an earlier run of the writer rewrote.
    work = folder / "compensate"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{design.compensation.cell}.spice"
    netlist.write_text(size.netlist(sizing, design.compensation.cell, args.design))
    models = build_models(sizing, netlist, design.compensation, work, args.trim, args.cache)
    path = work / "models.json"
    write_models(path, models, generator=f"clinch compensate --stage models {args.design}", sizing=str(args.sizing),
                 netlist=str(netlist), trim=None if args.trim is None else str(args.trim))
    print(f"wrote {path}, {len(models)} models at {len({label(model['point']) for model in models})} points")
