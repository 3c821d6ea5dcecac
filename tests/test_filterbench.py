# ============================================================================
# test_filterbench.py   step bench of the biquad: deck, samples and checks
# ============================================================================

import json
import re
from pathlib import Path

import numpy as np
import pytest

from clinch import biquad, filterbench

DESIGN = Path(__file__).parent.parent / "designs" / "sc_biquad.toml"


@pytest.fixture(scope="module")
def design():
    return biquad.load(DESIGN)


def pulses(deck):
    found = {}
    for line in deck.splitlines():
        match = re.match(r"v(\w+) (\w+) 0 pulse\((.*)\)", line)
        if match:
            found[match.group(2)] = [float(value) for value in match.group(3).split()]
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_clocks_do_not_overlap(design):
    """PH1 falls through half the supply at 952.5 ns and PH2 rises through it at
    1002.5 ns: 50 ns apart, as the design file's non-overlap asks."""
    clocks = pulses(filterbench.step_deck(design, 8, [], "clocks"))
    low, high, delay, rise, fall, width, period = clocks["PH1"]
    assert (low, high, period) == (0, 3.3, 2e-6)
    ph1_falls = delay + rise + width + fall / 2
    ph2_rises = clocks["PH2"][2] + clocks["PH2"][3] / 2
    assert ph2_rises - ph1_falls == pytest.approx(50e-9)
    assert clocks["PH1B"][:2] == [3.3, 0] and clocks["PH1B"][2:] == clocks["PH1"][2:]


def test_step_falls_in_ph1_and_samples_at_the_end_of_ph2(design):
    timing = filterbench.Timing.of(design)
    step = timing.step_s % timing.period_s
    assert 0 < step < timing.period_s / 2 - 50e-9
    sample = timing.sample_time(0)
    ph2_falls = timing.period_s / 2 + timing.edge_s + timing.plateau_s
    assert 0 < ph2_falls - sample <= 10e-9


def test_code_bits_on_the_supply(design):
    deck = filterbench.step_deck(design, 8, [], "code 8")
    assert "vd3 D3 0 3.3" in deck and "vd0 D0 0 0" in deck
    with pytest.raises(filterbench.BenchError, match="trim code 16 is no 4-bit code"):
        filterbench.step_deck(design, 16, [], "code 16")


def test_no_time_left_in_the_half_period(design):
    squeezed = {**design, "clock": {**design["clock"], "non_overlap_ns": 996.0}}
    with pytest.raises(filterbench.BenchError, match="leave no time"):
        filterbench.Timing.of(squeezed)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def table(design, vout, v1=None, stop_periods=None):
    timing = filterbench.Timing.of(design)
    periods = stop_periods or filterbench.STEP_PERIOD + filterbench.PERIODS + 1
    times = np.linspace(0, periods * timing.period_s, 20 * periods + 1)
    return np.column_stack([times, vout(times), (v1 or vout)(times)])


def test_samples_are_read_at_each_period(design):
    timing = filterbench.Timing.of(design)
    before, after = filterbench.samples(table(design, lambda t: t / timing.period_s), design)
    assert before.shape == (2, filterbench.BEFORE)
    assert len(after) == filterbench.PERIODS
    assert after[0] == pytest.approx(filterbench.STEP_PERIOD + 0.97, abs=1e-6)
    assert np.diff(after) == pytest.approx(np.ones(len(after) - 1))


def test_run_that_stops_early_fails(design):
    with pytest.raises(filterbench.BenchError, match="the run stops at"):
        filterbench.samples(table(design, np.sin, stop_periods=100), design)


def test_op_amp_near_a_rail_before_the_step(design):
    vcm, limit = design["vcm"], filterbench.NEAR_V
    inside = np.full((2, filterbench.BEFORE), vcm)
    inside[1, 2] = vcm - limit + 0.01
    filterbench.check_before(inside, design)
    for row, name in ((0, "VOUT"), (1, "V1")):
        outside = np.full((2, filterbench.BEFORE), vcm)
        outside[row, 1] = vcm + limit + 0.01
        with pytest.raises(filterbench.BenchError, match=f"{name} lies 1.210 V from VCM"):
            filterbench.check_before(outside, design)


# ----------------------------------------------------------------------------
# Prediction file
# ----------------------------------------------------------------------------

def test_prediction_is_read(tmp_path):
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"fs_hz": 5e5, "codes": {"8": {"f0_hz": 1e4, "q": 0.7}}}))
    _, codes = filterbench.load_prediction(path)
    assert codes == {8: (1e4, 0.7)}


@pytest.mark.parametrize("text, message", [
    ('{"fs_hz": 5e5}', "has no codes"),
    ('{"fs_hz": 5e5, "codes": {"8": {"q": 0.7}}}', "garbled prediction"),
    ('{"fs_hz": 5e5, "codes": [8]}', "garbled prediction"),
    ("{garbled", "no valid JSON"),
])
def test_garbled_prediction_fails(tmp_path, text, message):
    path = tmp_path / "prediction.json"
    path.write_text(text)
    with pytest.raises(filterbench.BenchError, match=message):
        filterbench.load_prediction(path)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(filterbench.BenchError, match="missing filter prediction .* run 'make filter' first"):
        filterbench.load_prediction(tmp_path / "prediction.json")
