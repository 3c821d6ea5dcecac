# ============================================================================
# filterbench.py   step bench of the biquad, sampled and fitted
# ============================================================================

import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import biquad, fit, kit, network, spice
from .points import signoff_variables

STEP_V = 0.4
RELTOL = 1e-4

# The op amps leave the rails about 21 us after power-up, so the step comes in
# the PH1 of period 30 (60.5 us), and the output is sampled for 130 periods.
STEP_PERIOD = 30
PERIODS = 130

# Both op amp outputs over the last periods before the step must lie within
# NEAR_V of VCM, or an op amp has not left its rail. The power-up transient
# that is still decaying there obeys the same recursion as the step response.
BEFORE = 4
NEAR_V = 1.2

# Samples are read this long before PH2 falls.
EARLY_NS = 10.0

# settling band, as a part of the transfer, and the end window of the phase
BAND = 0.01
LAST_NS = 100.0

# The supply, VCM, VIN and the code bits rise from 0 over POWER_UP_S, and the
# transient starts from that state (uic), because the operating point of the
# filter, whose virtual grounds have no DC path, did not converge at tt and
# code 15. Gear integration and a 1 TOhm shunt on every node keep the power-up
# from stalling on a fold node, as in the op amp's start-up bench.
POWER_UP_S = 10e-6
POWER_UP_OPTIONS = "method=gear rshunt=1e12"

# Greatest time step of the transient. The clock sources set a breakpoint at
# every edge. Without a bound, ngspice takes the 5 ns print step as its greatest
# step, and at 50 ns the fit's residual rose to 58.5 uV at ss_wcs -40 C.
MAX_STEP_S = 20e-9


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    period_s: float
    plateau_s: float
    edge_s: float

    @classmethod
    def of(cls, design):
        clock = design["clock"]
        plateau = clock["half_period_ns"] - clock["non_overlap_ns"] - clock["edge_ns"]
        if plateau <= 0:
            raise BenchError("the non-overlap and edges leave no time in the half period")
        return cls(2 * clock["half_period_ns"] * 1e-9, plateau * 1e-9, clock["edge_ns"] * 1e-9)

    def sample_time(self, period):
        """The end of PH2 of a period, less EARLY_NS; PH1 rises at the start of each period."""
        return period * self.period_s + self.period_s / 2 + self.edge_s + self.plateau_s - EARLY_NS * 1e-9

    @property
    def step_s(self):
        return STEP_PERIOD * self.period_s + self.period_s / 4


def clock_lines(design, timing):
    vdd = design["vdd"]
    half = timing.period_s / 2
    lines = []
    for name, delay in (("PH1", 0.0), ("PH2", half)):
        for suffix, low, high in (("", 0, vdd), ("B", vdd, 0)):
            lines.append(f"v{name.lower()}{suffix.lower()} {name}{suffix} 0 pulse({low:g} {high:g} {delay:g} "
                         f"{timing.edge_s:g} {timing.edge_s:g} {timing.plateau_s:g} {timing.period_s:g})")
    return lines


def ramp(value):
    """A source that rises from 0 with the supply."""
    return f"pwl(0 0 {POWER_UP_S:g} {value:g})" if value else "0"


def supply_lines(design):
    return [f"vdd VDD 0 {ramp(design['vdd'])}", "vss VSS 0 0", f"vcm VCM 0 {ramp(design['vcm'])}"]


def code_lines(design, code):
    bits = design["trim"]["bits"]
    if not 0 <= code < 2 ** bits:
        raise BenchError(f"trim code {code} is no {bits}-bit code")
    return [f"vd{bit} D{bit} 0 {ramp(design['vdd'] if code >> bit & 1 else 0)}" for bit in range(bits)]


def deck(design, code, includes, title, sources, stop, written, options=None, max_step_s=None):
    """A deck of the filter from ideal clocks and supplies, with VIN from sources,
    a transient to stop (as written in the deck) and the vectors written to
    vout.txt."""
    timing = Timing.of(design)
    lines = [f"* {title}", *includes, "",
             *supply_lines(design), *sources,
             *clock_lines(design, timing), *code_lines(design, code),
             f"xdut VDD VSS VCM VIN VOUT PH1 PH1B PH2 PH2B "
             f"{' '.join(f'D{bit}' for bit in range(design['trim']['bits']))} {network.CELL}",
             "", f".options reltol={RELTOL:g} {POWER_UP_OPTIONS} {options or ''}".rstrip(),
             ".control",
             "set wr_vecnames",
             "set wr_singlescale",
             f"tran {timing.edge_s:g} {stop}" + (f" 0 {max_step_s:g}" if max_step_s else "") + " uic",
             f"wrdata vout.txt {written}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(design, code, includes, title, options=None, max_step_s=None):
    """The step bench: VIN stepped by STEP_V from VCM in PH1 after STEP_PERIOD
    periods, VOUT and V1 written for sampling."""
    timing = Timing.of(design)
    vcm = design["vcm"]
    stop = (STEP_PERIOD + PERIODS + 1) * timing.period_s
    source = (f"vin VIN 0 pwl(0 0 {POWER_UP_S:g} {vcm:g} {timing.step_s:g} {vcm:g} "
              f"{timing.step_s + timing.edge_s:g} {vcm + STEP_V:g})")
    return deck(design, code, includes, title, [source], f"{stop:g}", "v(VOUT) v(xdut.V1)", options, max_step_s)


def samples(table, design):
    """VOUT and V1 at the end of each PH2: before the step, as an array of both,
    and VOUT from the first sample after it."""
    timing = Timing.of(design)
    times = table[:, 0]
    periods = np.arange(STEP_PERIOD - BEFORE, STEP_PERIOD + PERIODS)
    wanted = np.array([timing.sample_time(period) for period in periods])
    if wanted[-1] > times[-1]:
        raise BenchError(f"the run stops at {times[-1] * 1e6:.2f} us, before the last sample at "
                         f"{wanted[-1] * 1e6:.2f} us")
    read = np.array([np.interp(wanted, times, table[:, column]) for column in (1, 2)])
    return read[:, :BEFORE], read[0, BEFORE:]


def check_before(before, design):
    for name, values in zip(("VOUT", "V1"), before):
        away = float(np.abs(values - design["vcm"]).max())
        if away > NEAR_V:
            raise BenchError(f"{name} lies {away:.3f} V from VCM in the {BEFORE} periods before the step; "
                             f"an op amp has not left its rail")


def end_of_ph1(timing, period):
    """The end of PH1 of a period, less EARLY_NS, when VOUT's transfer ends."""
    return period * timing.period_s + timing.edge_s + timing.plateau_s - EARLY_NS * 1e-9


def settling(table, design):
    """VOUT's settling in its transfer phase (PH1), in the period after the step
    whose transfer is greatest: the transfer, the time from PH1's rise after
    which VOUT stays within BAND of the transfer of its end value, and how far
    VOUT moves in the last LAST_NS of the phase."""
    timing = Timing.of(design)
    times, vout = table[:, 0], table[:, 1]
    periods = np.arange(STEP_PERIOD, STEP_PERIOD + PERIODS)
    transfer_end = np.interp([end_of_ph1(timing, period) for period in periods], times, vout)
    hold_end = np.interp([timing.sample_time(period) for period in periods], times, vout)
    transfers = transfer_end[1:] - hold_end[:-1]
    index = int(np.argmax(np.abs(transfers)))
    transfer = float(transfers[index])
    if transfer == 0:
        raise BenchError("VOUT takes no charge in any period after the step, so its settling cannot be read")

    period = periods[index + 1]
    start, end = period * timing.period_s, end_of_ph1(timing, period)
    inside = (times > start) & (times < end)
    moment = np.concatenate([[start], times[inside], [end]])
    value = np.interp(moment, times, vout)
    away = np.abs(value - value[-1]) - BAND * abs(transfer)
    outside = np.flatnonzero(away > 0)
    if len(outside) == 0:
        settle_s = 0.0
    else:
        last = outside[-1]
        share = away[last] / (away[last] - away[last + 1])
        settle_s = float(moment[last] + share * (moment[last + 1] - moment[last]) - start)
    last_move = float(value[-1] - np.interp(end - LAST_NS * 1e-9, times, vout))
    return {"transfer_v": transfer, "settle_s": settle_s, "last_move_v": last_move, "period": int(period)}


@dataclass(frozen=True)
class StepRun:
    fit: object
    elapsed_s: float
    samples: np.ndarray
    settling: dict


def step(design, code, includes, folder, title, options=None, max_step_s=MAX_STEP_S):
    """Run the step bench and fit the samples."""
    started = time.monotonic()
    run = spice.run(step_deck(design, code, includes, title, options, max_step_s), folder, name="step",
                    recovered=True)
    elapsed = time.monotonic() - started
    table = spice.read_wrdata(Path(folder) / "vout.txt", 2, run.log)
    before, after = samples(table, design)
    check_before(before, design)
    np.savetxt(Path(folder) / "samples.txt", after, fmt="%.9f",
               header=f"VOUT at the end of PH2 from the first period after the step, code {code}")
    found = fit.fit(after, design["target"]["fs_hz"])
    return StepRun(found, elapsed, after, settling(table, design))


def load_prediction(path):
    from .check import read_object

    prediction = read_object(path, "filter prediction", ("fs_hz", "codes"), BenchError, "; run 'make filter' first")
    try:
        codes = {int(code): (float(entry["f0_hz"]), float(entry["q"])) for code, entry in prediction["codes"].items()}
        float(prediction["fs_hz"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"garbled prediction {path}: {error!r}") from None
    return prediction, codes


# ----------------------------------------------------------------------------
# clinch filter-step
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("design")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--corner", default="tt", help="MOS corner")
    parser.add_argument("--passives", default="typ", choices=kit.PASSIVE_CORNERS, help="rppd and MIM corner")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--opamp", default="build/extracted/r2r_opamp_lumped.spice")
    parser.add_argument("--netlist", default="build/netlist/sc_biquad.spice")
    parser.add_argument("--prediction", default="build/sc_biquad/prediction.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--max-step-ns", type=float)


def main(args):
    design = biquad.load(args.design)
    _, codes = load_prediction(args.prediction)
    if args.code not in codes:
        raise BenchError(f"the prediction has no code {args.code}")
    for path in (args.opamp, args.netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing netlist {path}")
    includes = [*kit.model_lines(args.corner, args.passives, args.passives),
                f'.include "{Path(args.opamp).resolve()}"', f'.include "{Path(args.netlist).resolve()}"',
                f".temp {args.temp:g}"]
    title = f"sc_biquad step at code {args.code}, {args.corner} {args.passives} {args.temp:g} C"
    ran = step(design, args.code, includes, args.out, title,
               max_step_s=args.max_step_ns * 1e-9 if args.max_step_ns else MAX_STEP_S)
    for line in report(ran, codes[args.code]):
        print(line)
    print(f"run_s = {ran.elapsed_s:.1f}")
    return 0


def report(ran, predicted, suffix=""):
    """The figures of one step run against the prediction (f0, Q) of its code."""
    f0_hz, q = predicted
    found = ran.fit
    return [f"f0{suffix}_hz = {found.f0_hz:.6g}",
            f"q{suffix} = {found.q:.6g}",
            f"residual{suffix}_uv = {found.residual_v * 1e6:.4g}",
            f"f0_err{suffix}_pct = {100 * (found.f0_hz / f0_hz - 1):.4f}",
            f"q_err{suffix}_pct = {100 * (found.q / q - 1):.4f}",
            f"transfer{suffix}_mv = {ran.settling['transfer_v'] * 1e3:.4g}",
            f"settle{suffix}_ns = {ran.settling['settle_s'] * 1e9:.4g}",
            f"last_move{suffix}_uv = {ran.settling['last_move_v'] * 1e6:.4g}"]


# ----------------------------------------------------------------------------
# Sign-off benches step and trim
# ----------------------------------------------------------------------------
# signoff runs each as a command at every corner of its rows, with the corner in
# SIGNOFF_* variables. $SIGNOFF_NETLIST holds the network and, while the filter
# has no layout, the op amp's schematic; the benches put in its place the
# extracted netlist that the op amp's own sign-off judges, which its
# configuration names, and refuse a netlist that is the schematic.

OPAMP_CONFIG = "signoff/r2r_opamp.toml"
BENCH_KEYS = ("HEADER", "NETLIST", "DIR", "CORNER")


def bench_point(environment):
    return signoff_variables(environment, BENCH_KEYS, error=BenchError)


def signed_opamp(config, cell):
    """The extracted netlist that the op amp's sign-off configuration names for
    the cell, with its [vars] put in."""
    import tomllib

    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the op amp's sign-off configuration {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"garbled sign-off configuration {config}: {error}") from None
    entries = [entry for entry in data.get("cell", []) if isinstance(entry, dict) and entry.get("name") == cell]
    if len(entries) != 1:
        raise BenchError(f"{config} has {len(entries)} [[cell]] entries named {cell}, not one")
    path = entries[0].get("extracted")
    if not isinstance(path, str) or not path:
        raise BenchError(f"{config} names no extracted netlist for {cell}, so its sign-off judges no extraction")
    for name, value in (data.get("vars") or {}).items():
        path = path.replace(f"${name}", str(value))
    if "$" in path:
        raise BenchError(f"{config}: the extracted netlist of {cell}, {path}, names a variable that [vars] lacks")
    return Path(config).resolve().parent.parent / path


def check_extracted(path, cell):
    """Refuse a netlist of the op amp that is not a flat extraction: a missing file,
    one without the cell, or one whose cell instantiates subcircuits of its own
    groups or holds no capacitance of its wiring, as the schematic does."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing extracted netlist {path} of {cell}; run 'make extracted' first")
    found = spice.subcircuits(path)
    if cell not in found:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    lines = found[cell]["lines"]
    groups = sorted({words[-1] for words in lines if words[0][:1].upper() == "X" and words[-1] in found})
    if groups:
        raise BenchError(f"{path} is a schematic of {cell}, not its extraction: it instantiates {', '.join(groups)}")
    capacitors = sum(1 for words in lines if words[0][:1].upper() == "C")
    if capacitors == 0:
        raise BenchError(f"{path} holds no wiring capacitance in {cell}, so it is no extraction")
    return capacitors


def without_subcircuit(text, cell):
    """The netlist text without the subcircuit of that name."""
    kept, inside, removed = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, removed = True, removed + 1
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                inside = False
            continue
        kept.append(line)
    if inside:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    if removed != 1:
        raise BenchError(f"the netlist holds {removed} subcircuits {cell}, not one")
    return "\n".join(kept) + "\n"


def filter_includes(point, opamp, cell, folder):
    """The include lines of a bench: the corner's header, the network of
    $SIGNOFF_NETLIST without the op amp, and the op amp as extracted."""
    netlist = Path(point["netlist"])
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    if network.CELL not in spice.subcircuits(netlist):
        raise BenchError(f"{netlist} holds no subcircuit {network.CELL}")
    cells = Path(folder) / "filter_cells.spice"
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(f"* {netlist} without the schematic of {cell}, which {opamp} replaces\n"
                     + without_subcircuit(text, cell))
    return [f'.include "{point["header"]}"', f'.include "{cells.resolve()}"', f'.include "{Path(opamp).resolve()}"']


def bench_add_arguments(parser):
    parser.add_argument("bench", choices=("step", "trim"))
    parser.add_argument("--design", default="designs/sc_biquad.toml")
    parser.add_argument("--prediction", default="build/sc_biquad/prediction.json")
    parser.add_argument("--opamp-config", default=OPAMP_CONFIG)


def bench_main(args):
    from concurrent.futures import ThreadPoolExecutor

    try:
        point = bench_point(os.environ)
        design = biquad.load(args.design)
        _, codes = load_prediction(args.prediction)
        cell = design["opamp"]["cell"]
        opamp = signed_opamp(args.opamp_config, cell)
        capacitors = check_extracted(opamp, cell)
        folder = Path(point["dir"])
        includes = filter_includes(point, opamp, cell, folder)
        print(f"op amp simulated: {opamp}, the extraction that {args.opamp_config} signs off "
              f"({capacitors} wiring capacitors in {cell})")
        untrimmed, top = design["trim"]["untrimmed_code"], 2 ** design["trim"]["bits"] - 1
        wanted = (untrimmed,) if args.bench == "step" else (0, untrimmed, top)
        for code in wanted:
            if code not in codes:
                raise BenchError(f"the prediction has no code {code}")

        def one(code):
            title = f"sc_biquad {args.bench} bench at code {code}, {point['corner']}"
            try:
                return step(design, code, includes, folder / f"code{code}", title)
            except (BenchError, fit.FitError, spice.SpiceError, OSError) as error:
                return error

        # the codes of the trim bench run side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=len(wanted)) as pool:
            runs = dict(zip(wanted, pool.map(one, wanted)))
        failed = {code: ran for code, ran in runs.items() if isinstance(ran, Exception)}
        for code, ran in runs.items():
            if code in failed:
                print(f"code {code}: no figure: {ran}")
                continue
            print(f"code {code}: the run took {ran.elapsed_s:.0f} s")
            for line in report(ran, codes[code], "" if args.bench == "step" else f"_code{code}"):
                print(line)
        if failed:
            return 1
        if args.bench == "trim":
            f0 = {code: runs[code].fit.f0_hz for code in wanted}
            print(f"f0_up_pct = {100 * (f0[top] / f0[untrimmed] - 1):.4f}")
            print(f"f0_down_pct = {100 * (1 - f0[0] / f0[untrimmed]):.4f}")
        return 0
    except (BenchError, biquad.FilterError, spice.SpiceError, OSError) as error:
        print(f"filter bench: {error}")
        return 1
