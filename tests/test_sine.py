# ============================================================================
# test_sine.py   sine bench of the biquad: samples, fit and prediction
# ============================================================================

import argparse
import cmath
import json
import math
from pathlib import Path

import numpy as np
import pytest

from clinch import biquad, filterbench, sine

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "sc_biquad.toml"
SEED = 3
GAIN = 0.7
PHASE_DEG = -95.3
F0 = 9996.6523


@pytest.fixture(scope="module")
def design():
    return biquad.load(DESIGN)


@pytest.fixture(scope="module")
def timing(design):
    return filterbench.Timing.of(design)


@pytest.fixture(scope="module")
def model():
    return biquad.Model.build()


@pytest.fixture(scope="module")
def prediction_path(design, model, tmp_path_factory):
    """The prediction as clinch filter writes it."""
    path = tmp_path_factory.mktemp("filter") / "prediction.json"
    path.write_text(json.dumps(biquad.predict(design, biquad.choose(design, model), model)))
    return path


@pytest.fixture(scope="module")
def prediction(prediction_path):
    return filterbench.load_prediction(prediction_path)[0]


def arguments(*extra):
    parser = argparse.ArgumentParser()
    sine.add_arguments(parser)
    return parser.parse_args([str(DESIGN), "--out", "unused", *extra])


def synthetic(timing, frequency_hz, cycles=sine.CYCLES - sine.SKIP_CYCLES, gain=GAIN, phase_deg=PHASE_DEG,
              offset_v=1.652, noise_v=30e-6):
    """Input instants over whole cycles after the skipped ones, and VOUT of a
    filter of that gain and phase, with an offset and Gaussian noise."""
    start, offset = timing.step_s, sine.input_time(timing, 0)
    periods = np.arange(math.ceil((start + sine.SKIP_CYCLES / frequency_hz - offset) / timing.period_s),
                        math.ceil((start + (sine.SKIP_CYCLES + cycles) / frequency_hz - offset) / timing.period_s))
    times = np.array([sine.input_time(timing, period) for period in periods])
    angle = 2 * math.pi * frequency_hz * (times - start) + math.radians(phase_deg)
    noise = np.random.default_rng(SEED).normal(0, noise_v, len(times))
    return times, offset_v + gain * sine.AMPLITUDE_V * np.sin(angle) + noise


# ----------------------------------------------------------------------------
# Deck and samples
# ----------------------------------------------------------------------------

def test_sine_starts_at_the_step_time_and_runs_eight_cycles(design, timing):
    deck = sine.sine_deck(design, 8, 1e4, [], "sine")
    assert "vin VIN VINLEVEL sin(0 0.2 10000 6.05e-05)" in deck
    assert f"vinlevel VINLEVEL 0 {filterbench.ramp(1.65)}" in deck
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(timing.step_s + 8e-4 + timing.period_s)
    assert "wrdata vout.txt v(VOUT)" in deck


def test_deck_is_powered_and_clocked_as_the_step_deck(design):
    step = filterbench.step_deck(design, 8, [], "step", max_step_s=filterbench.MAX_STEP_S).splitlines()
    deck = sine.sine_deck(design, 8, 1e4, [], "sine").splitlines()
    shared = [line for line in step if line.startswith(("vdd ", "vss ", "vcm ", "vph", "vd", "xdut ", ".options"))]
    assert len(shared) == 13
    assert all(line in deck for line in shared)
    assert next(line for line in deck if line.startswith("tran")).split()[3:] == \
        next(line for line in step if line.startswith("tran")).split()[3:]


def test_input_instant_is_the_middle_of_ph2_falling(timing):
    """PH2 rises at 1 us, holds for 945 ns after its 5 ns edge and falls over the next 5 ns."""
    assert sine.input_time(timing, 3) == pytest.approx(6e-6 + 1.9525e-6)
    assert 0 < sine.input_time(timing, 3) - timing.sample_time(3) < 20e-9


def test_frequency_at_half_the_clock_is_refused(design):
    with pytest.raises(filterbench.BenchError, match="does not lie between 0 and half the clock, 250 kHz"):
        sine.sine_deck(design, 8, 250e3, [], "sine")


def test_window_skips_three_cycles_and_holds_five(timing):
    periods = sine.window(timing, 1e4)
    first = sine.input_time(timing, periods[0])
    assert first - timing.step_s >= 3e-4 > first - timing.period_s - timing.step_s
    assert len(periods) == 250


def test_samples_read_vout_at_the_end_of_ph2(design, timing):
    stop = timing.step_s + 8e-4 + timing.period_s
    times = np.linspace(0, stop, 40001)
    inputs, values = sine.samples(np.column_stack([times, times / timing.period_s]), design, 1e4)
    periods = sine.window(timing, 1e4)
    assert inputs[0] == pytest.approx(sine.input_time(timing, periods[0]))
    assert values == pytest.approx(periods + 0.97, abs=1e-6)


def test_run_that_stops_early_fails(design, timing):
    times = np.linspace(0, timing.step_s + 7.9e-4, 40001)
    with pytest.raises(filterbench.BenchError, match="the run stops at 850.50 us, before the last sample at 859.94 us"):
        sine.samples(np.column_stack([times, np.zeros_like(times)]), design, 1e4)


# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

def test_known_gain_and_phase_are_read_back(timing):
    found = sine.fit_sine(*synthetic(timing, 1e4), 1e4, timing.step_s)
    assert found.gain == pytest.approx(GAIN, rel=1e-4)
    assert found.phase_deg == pytest.approx(PHASE_DEG, abs=0.01)
    assert found.offset_v == pytest.approx(1.652, abs=1e-5)
    assert found.residual_v == pytest.approx(30e-6, rel=0.15)
    assert found.count == 250


def test_four_cycles_are_enough_and_fewer_fail(timing):
    """At 9996.65 Hz four cycles take 200.07 periods, so their window holds 200
    samples, which cover 3.999 cycles."""
    times, values = synthetic(timing, F0, cycles=4)
    assert len(times) == 200
    assert sine.fit_sine(times, values, F0, timing.step_s).cycles == pytest.approx(3.9987, abs=1e-4)
    with pytest.raises(filterbench.BenchError, match="199 samples span 3.979 cycles of the sine, fewer than the "
                                                     "200 samples of 4 cycles"):
        sine.fit_sine(times[:-1], values[:-1], F0, timing.step_s)


def test_too_few_samples_fail(timing):
    """Five samples a cycle at 100 kHz, so 23 samples still span 4.6 cycles."""
    times, values = synthetic(timing, 1e5)
    assert sine.fit_sine(times[:24], values[:24], 1e5, timing.step_s).phase_deg == pytest.approx(PHASE_DEG, abs=0.1)
    with pytest.raises(filterbench.BenchError, match="the window holds 23 samples, and at least 24"):
        sine.fit_sine(times[:23], values[:23], 1e5, timing.step_s)


def test_nan_sample_fails(timing):
    times, values = synthetic(timing, 1e4)
    values[17] = np.nan
    with pytest.raises(filterbench.BenchError, match="sample 17 is nan, not a finite number"):
        sine.fit_sine(times, values, 1e4, timing.step_s)


@pytest.mark.parametrize("values, message", [
    ("1.65 1.66", "garbled sample"),
    ([[1.65, 1.66]], "garbled sample: an array of shape"),
    ([1.65] * 10, "10 samples, but 250 input times"),
])
def test_garbled_samples_fail(timing, values, message):
    times, _ = synthetic(timing, 1e4)
    with pytest.raises(filterbench.BenchError, match=message):
        sine.fit_sine(times, values, 1e4, timing.step_s)


def test_residual_just_over_its_limit_fails(timing):
    """An error that alternates in sign from sample to sample leaves its own size
    as the residual. The limit is 5 % of the 140 mV amplitude, 7 mV."""
    times, values = synthetic(timing, 1e4, noise_v=0)
    alternating = np.where(np.arange(len(times)) % 2, 1, -1)
    assert sine.fit_sine(times, values + 6.9e-3 * alternating, 1e4, timing.step_s).residual_v < 7e-3
    with pytest.raises(filterbench.BenchError, match="VOUT is no sine at 10000 Hz"):
        sine.fit_sine(times, values + 7.1e-3 * alternating, 1e4, timing.step_s)


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("difference, passed", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_phase_just_inside_and_just_past_the_limit(timing, difference, passed):
    found = sine.fit_sine(*synthetic(timing, 1e4, noise_v=0), 1e4, timing.step_s)
    predicted = 0.7 * cmath.exp(1j * math.radians(PHASE_DEG - difference))
    lines, verdict = sine.report(found, predicted)
    assert verdict is passed
    assert f"phase_diff_deg = {difference:.4f}" in lines


def test_difference_wraps_into_a_half_turn_each_way():
    assert sine.phase_difference(-179.0, 179.0) == pytest.approx(2.0)
    assert sine.phase_difference(179.0, -179.0) == pytest.approx(-2.0)
    assert sine.phase_difference(90.0, -90.0) == 180.0
    assert sine.phase_difference(-90.0, 90.0) == 180.0


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_predicted_phase_matches_the_model(prediction, model, design):
    """H(z) of the written prediction at code 8 against the sympy model at the same capacitors."""
    entry = prediction["codes"]["8"]
    values = biquad.values_at(prediction["capacitors"], 8, design["trim"]["bits"])
    direct = model.response(values, [entry["f0_hz"]], prediction["fs_hz"])[0]
    found = sine.predicted_response(prediction, 8, entry["f0_hz"])
    assert cmath.phase(found) == pytest.approx(cmath.phase(direct), abs=1e-9)
    assert abs(found) == pytest.approx(abs(direct), rel=1e-9)


def test_predicted_phase_at_f0_by_hand(prediction):
    """The poles are exp(s T) of an s-plane pair at f0, so each factor z - p of the
    denominator is exp(j w T / 2) times 2 sinh((j w - s) T / 2). The two
    half-period factors add w0 T (7.2 deg) of lag, which the z of the numerator
    takes off again, and the product of the two j w0 - s lies at +90 deg. The
    cubic terms of sinh are left, -(w0 T)^2 / (12 Q) rad, so arg H(f0) is
    -90.106 deg at Q 0.712."""
    entry = prediction["codes"]["8"]
    f0_hz, q, fs_hz = entry["f0_hz"], entry["q"], prediction["fs_hz"]
    turn = 2 * math.pi * f0_hz / fs_hz
    assert math.degrees(turn) == pytest.approx(7.2, abs=0.01)
    expected = -90 - math.degrees(turn ** 2 / (12 * q))
    assert expected == pytest.approx(-90.106, abs=1e-3)
    assert math.degrees(cmath.phase(sine.predicted_response(prediction, 8, f0_hz))) == pytest.approx(expected,
                                                                                                    abs=2e-3)


def test_code_not_in_the_prediction_fails(prediction, prediction_path):
    with pytest.raises(filterbench.BenchError, match="the prediction has no code 16"):
        sine.predicted_response(prediction, 16, 1e4)
    with pytest.raises(filterbench.BenchError, match="the prediction has no code 16"):
        sine.main(arguments("--code", "16", "--prediction", str(prediction_path)))


@pytest.mark.parametrize("numerator, message", [
    (None, "the numerator of code 8 is None"),
    (["56", 0], "the numerator of code 8 is \\['56', 0\\]"),
    ([56, float("nan")], "the numerator of code 8 is \\[56, nan\\]"),
    ([0, 0], "the numerator of code 8 is \\[0, 0\\]"),
])
def test_garbled_polynomial_fails(prediction, numerator, message):
    garbled = json.loads(json.dumps(prediction))
    garbled["codes"]["8"]["numerator"] = numerator
    with pytest.raises(filterbench.BenchError, match=f"garbled prediction: {message}"):
        sine.predicted_response(garbled, 8, 1e4)


def test_garbled_or_missing_prediction_file_fails(tmp_path):
    path = tmp_path / "prediction.json"
    path.write_text('{"fs_hz": 5e5, "codes": {"8": {"f0_hz": "ten"}}}')
    with pytest.raises(filterbench.BenchError, match="garbled prediction"):
        sine.main(arguments("--prediction", str(path)))
    with pytest.raises(filterbench.BenchError, match="missing filter prediction"):
        sine.main(arguments("--prediction", str(tmp_path / "none.json")))


def test_prediction_of_another_clock_fails(tmp_path, prediction):
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({**prediction, "fs_hz": 400e3}))
    with pytest.raises(filterbench.BenchError, match="clock of 400000 Hz is not the design's 500000 Hz"):
        sine.main(arguments("--prediction", str(path)))


# ----------------------------------------------------------------------------
# Ideal network
# ----------------------------------------------------------------------------

def test_ideal_network_gives_the_predicted_phase(tmp_path, design, prediction):
    """The network with ideal switches and op amps, which settle at once, follows
    H(z) to within a hundredth of a degree."""
    includes = [f'.include "{CASES / "biquad_ideal.spice"}"', f'.include "{ROOT / "netlist" / "sc_biquad.spice"}"']
    f0_hz = prediction["codes"]["8"]["f0_hz"]
    ran = sine.sine(design, 8, f0_hz, includes, tmp_path, "sc_biquad sine with ideal switches and op amps")
    predicted = sine.predicted_response(prediction, 8, f0_hz)
    assert ran.fit.phase_deg == pytest.approx(math.degrees(cmath.phase(predicted)), abs=0.01)
    assert ran.fit.gain == pytest.approx(abs(predicted), rel=1e-4)
