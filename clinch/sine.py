# ============================================================================
# sine.py   sine bench of the biquad, phase against H(z)
# ============================================================================

import cmath
import math
import numbers
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import biquad, kit, spice
from .filterbench import MAX_STEP_S, BenchError, Timing, deck, load_prediction, ramp
from .fit import least_squares

AMPLITUDE_V = 0.2
CYCLES = 8

# The filter's own transient decays with about 22 us, so the samples of the
# first SKIP_CYCLES cycles after the sine starts are left out of the fit.
SKIP_CYCLES = 3
LEAST_CYCLES = 4
LEAST_SAMPLES = 24

LIMIT_DEG = 3.0

# A residual over this fraction of the fitted amplitude means that VOUT is no
# sine at the input frequency, and its phase is not read.
RESIDUAL_FRACTION = 0.05


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def input_time(timing, period):
    """The middle of PH2's falling edge in a period, when CIN lets go of VIN."""
    return period * timing.period_s + timing.period_s / 2 + timing.edge_s + timing.plateau_s + timing.edge_s / 2


def check_frequency(frequency_hz, timing):
    if isinstance(frequency_hz, bool) or not isinstance(frequency_hz, numbers.Real) \
            or not 0 < frequency_hz < 0.5 / timing.period_s:
        raise BenchError(f"the sine frequency ({frequency_hz!r} Hz) does not lie between 0 and half the clock, "
                         f"{0.5e-3 / timing.period_s:g} kHz")


def sine_deck(design, code, frequency_hz, includes, title, options=None, max_step_s=MAX_STEP_S):
    """The filter from ideal clocks, powered up as in the step bench, with VIN a
    sine about VCM that starts at the step time and runs for CYCLES cycles."""
    timing = Timing.of(design)
    check_frequency(frequency_hz, timing)
    start = timing.step_s
    stop = start + CYCLES / frequency_hz + timing.period_s

    # The sine sits on a level of its own, because VIN rises with the supply.
    sources = [f"vinlevel VINLEVEL 0 {ramp(design['vcm'])}",
               f"vin VIN VINLEVEL sin(0 {AMPLITUDE_V:g} {frequency_hz:.10g} {start:.10g})"]
    return deck(design, code, includes, title, sources, f"{stop:.10g}", "v(VOUT)", options, max_step_s)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def window(timing, frequency_hz):
    """The periods whose input instants lie in the whole cycles of the sine after
    the first SKIP_CYCLES."""
    first_s = timing.step_s + SKIP_CYCLES / frequency_hz
    end_s = timing.step_s + CYCLES / frequency_hz
    offset = input_time(timing, 0)
    return np.arange(math.ceil((first_s - offset) / timing.period_s), math.ceil((end_s - offset) / timing.period_s))


def samples(table, design, frequency_hz):
    """The input instant and VOUT, read at the end of PH2, of every period of the
    window."""
    timing = Timing.of(design)
    check_frequency(frequency_hz, timing)
    times = table[:, 0]
    periods = window(timing, frequency_hz)
    wanted = np.array([timing.sample_time(period) for period in periods])
    if wanted[-1] > times[-1]:
        raise BenchError(f"the run stops at {times[-1] * 1e6:.2f} us, before the last sample at "
                         f"{wanted[-1] * 1e6:.2f} us")
    inputs = np.array([input_time(timing, period) for period in periods])
    return inputs, np.interp(wanted, times, table[:, 1])


# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SineFit:
    gain: float
    phase_deg: float
    offset_v: float
    residual_v: float
    count: int
    cycles: float


def checked(values, what):
    try:
        found = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"garbled {what}: {values!r:.80} is no sequence of numbers") from None
    if found.ndim != 1:
        raise BenchError(f"garbled {what}: an array of shape {found.shape}, not one row of numbers")
    bad = np.flatnonzero(~np.isfinite(found))
    if len(bad):
        raise BenchError(f"{what} {bad[0]} is {found[bad[0]]}, not a finite number")
    return found


def fit_sine(times, values, frequency_hz, start_s, amplitude_v=AMPLITUDE_V):
    """p, q and c of y = p sin(w (t - start_s)) + q cos(w (t - start_s)) + c by
    least squares, with t the input instant of each sample, and the gain and phase
    of the samples against the input sine of that amplitude."""
    times, values = checked(times, "input time"), checked(values, "sample")
    if len(times) != len(values):
        raise BenchError(f"garbled samples: {len(values)} samples, but {len(times)} input times")
    if not isinstance(frequency_hz, numbers.Real) or not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise BenchError(f"the sine frequency ({frequency_hz!r} Hz) is not a positive number")
    count = len(values)
    if count < LEAST_SAMPLES:
        raise BenchError(f"the window holds {count} samples, and at least {LEAST_SAMPLES} are needed")
    if np.any(np.diff(times) <= 0):
        raise BenchError("garbled samples: the input times do not rise")

    # A window of LEAST_CYCLES whole cycles can hold one sample fewer than their
    # length in periods, so the count is held against that length rounded down.
    spacing = (times[-1] - times[0]) / (count - 1)
    cycles = float(count * spacing * frequency_hz)
    needed = math.floor(LEAST_CYCLES / (frequency_hz * spacing) + 1e-6)
    if count < needed:
        raise BenchError(f"{count} samples span {cycles:.3f} cycles of the sine, fewer than the {needed} samples "
                         f"of {LEAST_CYCLES} cycles")

    angle = 2 * math.pi * frequency_hz * (times - start_s)
    rows = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    solved = least_squares(rows, values)
    if solved is None:
        raise BenchError("the regression is singular, because the samples see the sine at too few phases")
    solution, residual = solved
    p, q, offset = (float(value) for value in solution)
    amplitude = math.hypot(p, q)
    if residual > RESIDUAL_FRACTION * amplitude:
        raise BenchError(f"VOUT is no sine at {frequency_hz:g} Hz: the residual of {residual * 1e6:.4g} uV rms is "
                         f"over {100 * RESIDUAL_FRACTION:g} % of the fitted amplitude of {amplitude * 1e6:.4g} uV")
    return SineFit(amplitude / amplitude_v, math.degrees(math.atan2(q, p)), offset, residual, count, cycles)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def polynomials(prediction, code):
    """Numerator and denominator of H(z) at a code, highest power of z first."""
    entry = next((entry for key, entry in prediction["codes"].items() if int(key) == code), None)
    if entry is None:
        raise BenchError(f"the prediction has no code {code}")
    found = []
    for name in ("numerator", "denominator"):
        value = entry.get(name) if isinstance(entry, dict) else None
        if not isinstance(value, list) or not value or not any(value) or not all(
                isinstance(term, numbers.Real) and not isinstance(term, bool) and math.isfinite(term)
                for term in value):
            raise BenchError(f"garbled prediction: the {name} of code {code} is {value!r}, "
                             "not a list of finite numbers")
        found.append(np.array(value, dtype=float))
    return tuple(found)


def predicted_response(prediction, code, frequency_hz):
    """H(exp(j 2 pi f / fs)) of a code."""
    numerator, denominator = polynomials(prediction, code)
    z = cmath.exp(2j * math.pi * frequency_hz / float(prediction["fs_hz"]))
    below = np.polyval(denominator, z)
    if below == 0:
        raise BenchError(f"the prediction of code {code} has a pole on the unit circle at {frequency_hz:g} Hz")
    return complex(np.polyval(numerator, z) / below)


def phase_difference(found_deg, predicted_deg):
    """found less predicted, wrapped into (-180, 180]."""
    return -((predicted_deg - found_deg + 180) % 360 - 180)


def report(found, predicted):
    """The figures of a sine fit against the predicted H, and whether the phase
    lies within LIMIT_DEG."""
    predicted_deg = math.degrees(cmath.phase(predicted))
    difference = phase_difference(found.phase_deg, predicted_deg)
    lines = [f"phase_deg = {found.phase_deg:.4f}",
             f"predicted_phase_deg = {predicted_deg:.4f}",
             f"phase_diff_deg = {difference:.4f}",
             f"gain = {found.gain:.6g}",
             f"predicted_gain = {abs(predicted):.6g}",
             f"residual_uv = {found.residual_v * 1e6:.4g}"]
    return lines, abs(difference) <= LIMIT_DEG


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SineRun:
    fit: SineFit
    elapsed_s: float


def sine(design, code, frequency_hz, includes, folder, title, options=None, max_step_s=MAX_STEP_S):
    """Run the sine bench and fit the samples."""
    started = time.monotonic()
    run = spice.run(sine_deck(design, code, frequency_hz, includes, title, options, max_step_s), folder,
                    name="sine", recovered=True)
    elapsed = time.monotonic() - started
    table = spice.read_wrdata(Path(folder) / "vout.txt", 1, run.log)
    inputs, values = samples(table, design, frequency_hz)
    np.savetxt(Path(folder) / "samples.txt", np.column_stack([inputs, values]), fmt="%.12g",
               header=f"input instant in s and VOUT at the end of PH2, code {code}, {frequency_hz:.10g} Hz")
    return SineRun(fit_sine(inputs, values, frequency_hz, Timing.of(design).step_s), elapsed)


# ----------------------------------------------------------------------------
# clinch filter-sine
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("design")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--corner", default="tt", help="MOS corner")
    parser.add_argument("--passives", default="typ", choices=kit.PASSIVE_CORNERS, help="rppd and MIM corner")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--opamp", default="build/extracted/r2r_opamp_lumped.spice",
                        help="the op amp's netlist, by default the extraction that its own sign-off judges")
    parser.add_argument("--netlist", default="build/netlist/sc_biquad.spice")
    parser.add_argument("--prediction", default="build/sc_biquad/prediction.json")
    parser.add_argument("--out", required=True)


def main(args):
    design = biquad.load(args.design)
    prediction, codes = load_prediction(args.prediction)
    if args.code not in codes:
        raise BenchError(f"the prediction has no code {args.code}")
    clock_hz = 1 / Timing.of(design).period_s
    if not math.isclose(float(prediction["fs_hz"]), clock_hz, rel_tol=1e-9):
        raise BenchError(f"the prediction's clock of {float(prediction['fs_hz']):g} Hz is not the design's "
                         f"{clock_hz:g} Hz")
    frequency_hz = codes[args.code][0]
    predicted = predicted_response(prediction, args.code, frequency_hz)
    for path in (args.opamp, args.netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing netlist {path}")

    includes = [*kit.model_lines(args.corner, args.passives, args.passives),
                f'.include "{Path(args.opamp).resolve()}"', f'.include "{Path(args.netlist).resolve()}"',
                f".temp {args.temp:g}"]
    title = (f"sc_biquad sine of {frequency_hz:g} Hz at code {args.code}, "
             f"{args.corner} {args.passives} {args.temp:g} C")
    ran = sine(design, args.code, frequency_hz, includes, args.out, title)
    lines, passed = report(ran.fit, predicted)
    for line in lines:
        print(line)
    print(f"run_s = {ran.elapsed_s:.1f}")
    print(f"filter-sine: {'PASS' if passed else 'MISS'}")
    return 0 if passed else 1
