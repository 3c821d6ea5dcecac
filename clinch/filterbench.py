# ============================================================================
# filterbench.py   step bench of the biquad, sampled and fitted
# ============================================================================

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import biquad, fit, kit, network, spice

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


def code_lines(design, code):
    bits = design["trim"]["bits"]
    if not 0 <= code < 2 ** bits:
        raise BenchError(f"trim code {code} is no {bits}-bit code")
    return [f"vd{bit} D{bit} 0 {design['vdd'] if code >> bit & 1 else 0:g}" for bit in range(bits)]


def step_deck(design, code, includes, title, options=None):
    """The step bench: the filter from ideal clocks, VIN stepped by STEP_V from VCM
    in PH1 after STEP_PERIOD periods, VOUT written for sampling."""
    timing = Timing.of(design)
    vcm, vdd = design["vcm"], design["vdd"]
    stop = (STEP_PERIOD + PERIODS + 1) * timing.period_s
    lines = [f"* {title}", *includes, "",
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", f"vcm VCM 0 {vcm:g}",
             f"vin VIN 0 pwl(0 {vcm:g} {timing.step_s:g} {vcm:g} {timing.step_s + timing.edge_s:g} "
             f"{vcm + STEP_V:g})",
             *clock_lines(design, timing), *code_lines(design, code),
             f"xdut VDD VSS VCM VIN VOUT PH1 PH1B PH2 PH2B "
             f"{' '.join(f'D{bit}' for bit in range(design['trim']['bits']))} {network.CELL}",
             "", f".options reltol={RELTOL:g} {options or ''}".rstrip(),
             ".control",
             "set wr_vecnames",
             "set wr_singlescale",
             f"tran {timing.edge_s:g} {stop:g}",
             "wrdata vout.txt v(VOUT) v(xdut.V1)",
             ".endc", ".end", ""]
    return "\n".join(lines)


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


def step(design, code, includes, folder, title, options=None):
    """Run the step bench and fit the samples; returns the fit and the run's time."""
    started = time.monotonic()
    run = spice.run(step_deck(design, code, includes, title, options), folder, name="step", recovered=True)
    elapsed = time.monotonic() - started
    table = spice.read_wrdata(Path(folder) / "vout.txt", 2, run.log)
    before, after = samples(table, design)
    check_before(before, design)
    found = fit.fit(after, design["target"]["fs_hz"])
    np.savetxt(Path(folder) / "samples.txt", after, fmt="%.9f",
               header=f"VOUT at the end of PH2 from the first period after the step, code {code}")
    return found, elapsed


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
    parser.add_argument("--opamp", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--netlist", default="build/netlist/sc_biquad.spice")
    parser.add_argument("--prediction", default="build/sc_biquad/prediction.json")
    parser.add_argument("--out", required=True)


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
    found, elapsed = step(design, args.code, includes, args.out, title)
    f0_hz, q = codes[args.code]
    print(f"f0_hz = {found.f0_hz:.6g}")
    print(f"q = {found.q:.6g}")
    print(f"residual_uv = {found.residual_v * 1e6:.4g}")
    print(f"f0_err_pct = {100 * (found.f0_hz / f0_hz - 1):.4f}")
    print(f"q_err_pct = {100 * (found.q / q - 1):.4f}")
    print(f"run_s = {elapsed:.1f}")
    return 0
