# ============================================================================
# test_biquad.py   z-domain solve, whole units and trim span of the biquad
# ============================================================================

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from clinch import biquad

DESIGN = Path(__file__).parent.parent / "designs" / "sc_biquad.toml"


@pytest.fixture(scope="module")
def design():
    return biquad.load(DESIGN)


@pytest.fixture(scope="module")
def model():
    return biquad.Model.build()


@pytest.fixture(scope="module")
def choice(design, model):
    return biquad.choose(design, model)


def pinned(design, **trim):
    changed = copy.deepcopy(design)
    for key, value in trim.items():
        changed["trim"][key] = (value, value)
    return changed


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def test_design_file_reads(design):
    assert design["target"]["f0_hz"] == 10e3
    assert design["trim"]["fixed"] == (8, 100)
    assert design["opamp"]["code"] == 4


@pytest.mark.parametrize("old, new, message", [
    ("fs_hz   = 500e3\n", "", "missing entry 'fs_hz'"),
    ("[clock]\n", "[clocks]\n", "missing table \\[clock\\]"),
    ("unit_ff       = 50.0", "unit_ff = \"fifty\"", "entry 'unit_ff' must be a positive number"),
    ("lsb            = [1, 4]", "lsb = [4, 1]", "entry 'lsb' must be a whole number or a range"),
    ("code  = 4", "code  = 4\nspare = 1", "unknown entry 'spare'"),
    ("untrimmed_code = 8", "untrimmed_code = 16", "untrimmed_code 16 is no 4-bit code"),
    ("[target]", "[target", "garbled design file"),
])
def test_bad_design_file_fails_with_its_entry(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "sc_biquad.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(biquad.FilterError, match=message):
        biquad.load(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(biquad.FilterError, match="cannot read the design file"):
        biquad.load(tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# H(z) against a direct time-stepping of the charge equations
# ----------------------------------------------------------------------------

def voltage(node, outputs, vin):
    if node in ("VCM", "X1", "X2"):
        return 0.0
    return vin if node == "VIN" else outputs[node]


def phase_step(outputs, vin, index):
    """The op amp outputs at the end of a phase: charge at each virtual ground
    equal to its charge at the end of the phase before, solved for the outputs,
    which enter the charges linearly."""
    before = dict(outputs)

    def residuals(now):
        found = []
        for ground, _ in biquad.AMPLIFIERS:
            total = 0.0
            for capacitor in biquad.NETWORK:
                for plate, other in ((capacitor.top, capacitor.bottom), (capacitor.bottom, capacitor.top)):
                    if plate[index] == ground:
                        total += VALUES[capacitor.name] * (
                            voltage(plate[index], now, vin) - voltage(other[index], now, vin)
                            - voltage(plate[index - 1], before, vin) + voltage(other[index - 1], before, vin))
            found.append(total)
        return np.array(found)

    names = [output for _, output in biquad.AMPLIFIERS]
    origin = residuals(dict.fromkeys(names, 0.0))
    matrix = np.column_stack([residuals({name: float(name == column) for name in names}) - origin
                              for column in names])
    solved = np.linalg.solve(matrix, -origin)
    return dict(zip(names, solved))


VALUES = {"CIN": 4.0, "CFB": 4.0, "CC": 14.0, "CD": 11.0, "CA": 57.0, "CB": 57.0}


def stepped_poles():
    """Eigenvalues of the period's map of (V1, V2), found by stepping each unit state."""
    columns = []
    for start in ({"V1": 1.0, "V2": 0.0}, {"V1": 0.0, "V2": 1.0}):
        outputs = dict(start)
        for index in range(len(biquad.PHASES)):
            outputs = phase_step(outputs, 0.0, index)
        columns.append([outputs["V1"], outputs["V2"]])
    return np.linalg.eigvals(np.array(columns).T)


def test_sympy_poles_match_time_stepping(model):
    sympy_poles = sorted(model.poles(VALUES), key=lambda pole: pole.imag)
    stepped = sorted(stepped_poles(), key=lambda pole: pole.imag)
    assert np.allclose(sympy_poles, stepped, atol=1e-6, rtol=0)
    assert abs(sympy_poles[0].imag) > 0.05


def test_time_stepping_settles_at_unity_gain():
    outputs = {"V1": 0.0, "V2": 0.0}
    for _ in range(400):
        for index in range(len(biquad.PHASES)):
            outputs = phase_step(outputs, 0.25, index)
    assert outputs["V2"] == pytest.approx(0.25, abs=1e-9)


# ----------------------------------------------------------------------------
# Ratios and whole units
# ----------------------------------------------------------------------------

def test_exact_ratios_place_the_target_poles(model):
    ratios = biquad.solved_ratios(10e3, 0.707, 1.0, 500e3)
    units = 100.0
    values = {"CA": units, "CB": units, "CD": ratios["damping"] * units, "CFB": 10.0,
              "CC": ratios["product"] * units * units / 10.0, "CIN": 10.0 * ratios["input"]}
    found = biquad.figures(model, values, 500e3)
    assert found["f0_hz"] == pytest.approx(10e3, rel=1e-9)
    assert found["q"] == pytest.approx(0.707, rel=1e-9)
    assert found["dc_gain"] == pytest.approx(1.0, rel=1e-12)


def test_rounding_at_39_units_misses_the_target(model):
    """The design review's case: 39 units with 5-unit coupling and 7-unit damping."""
    found = biquad.figures(model, {"CA": 39, "CB": 39, "CIN": 5, "CFB": 5, "CC": 5, "CD": 7}, 500e3)
    assert found["f0_hz"] == pytest.approx(9790, rel=1e-3)
    assert found["q"] == pytest.approx(0.745, rel=1e-3)


def test_chosen_design_meets_the_target(design, model, choice):
    judged = biquad.judge(model, choice, design)
    assert judged["meets"], judged["misses"]
    assert abs(judged["f0_error_pct"]) <= 1.0 and abs(judged["q_error_pct"]) <= 1.0
    for capacitor in ("input", "feedback", "coupling", "damping", "lsb", "fixed"):
        assert isinstance(choice[capacitor], int)
    assert choice["input"] == choice["feedback"]


def test_dc_gain_is_one_at_every_code(design, model, choice):
    prediction = biquad.predict(design, choice, model)
    assert len(prediction["codes"]) == 16
    for entry in prediction["codes"].values():
        assert entry["dc_gain"] == pytest.approx(1.0, abs=1e-9)


def test_target_tolerance_just_past(design, model, choice):
    judged = biquad.judge(model, choice, design)
    tight = copy.deepcopy(design)
    tight["target"]["q_tolerance_pct"] = abs(judged["q_error_pct"]) - 0.01
    assert any(miss.startswith("Q ") for miss in biquad.judge(model, choice, tight)["misses"])
    tight["target"]["q_tolerance_pct"] = abs(judged["q_error_pct"]) + 0.01
    tight["target"]["f0_tolerance_pct"] = abs(judged["f0_error_pct"]) - 0.001
    assert [miss[:3] for miss in biquad.judge(model, choice, tight)["misses"]] == ["f0 "]


def test_internal_peak_by_hand_at_dc(model, choice, design):
    """At DC the second integrator holds CC V1 = -CD VOUT, so V1 / VOUT = -CD / CC."""
    values = biquad.values_at(choice, 8, 4)
    ratio = (model.response(values, [0.0], 500e3, internal=True) / model.response(values, [0.0], 500e3))[0]
    assert ratio.real == pytest.approx(-choice["damping"] / choice["coupling"], rel=1e-9)
    peak = biquad.internal_peak(model, values, 500e3)
    assert choice["damping"] / choice["coupling"] <= peak <= design["capacitor"]["internal_peak"]

    loose = copy.deepcopy(design)
    loose["capacitor"]["internal_peak"] = peak - 0.001
    assert any("V1 peaks" in miss for miss in biquad.judge(model, choice, loose)["misses"])


def test_least_total_is_chosen_in_either_order():
    small = (150, 0.5, {"name": "small"})
    large = (160, 0.1, {"name": "large"})
    tied = (150, 0.2, {"name": "tied"})
    assert biquad.least([small, large])["name"] == "small"
    assert biquad.least([large, small])["name"] == "small"
    assert biquad.least([small, tied])["name"] == "tied"
    assert biquad.least([tied, small])["name"] == "tied"


def test_unreachable_target_names_the_nearest_miss(design, model):
    strict = copy.deepcopy(design)
    strict["capacitor"]["internal_peak"] = 0.3
    strict["capacitor"]["integrating"] = (50, 60)
    with pytest.raises(biquad.FilterError, match="no set of whole units meets the target; the nearest"):
        biquad.choose(strict, model)


# ----------------------------------------------------------------------------
# Trim span
# ----------------------------------------------------------------------------

def test_chosen_trim_spans_sixteen_percent_each_way(design, model, choice):
    up, down = biquad.span(model, choice, design)
    assert up >= 16.0 and down >= 16.0


def test_38_fixed_units_with_a_1_unit_lsb_fail_the_span(design, model):
    choice = {"integrating": 45, "input": 5, "feedback": 5, "coupling": 6, "damping": 9, "fixed": 38, "lsb": 1}
    up, down = biquad.span(model, choice, design)
    assert 14.0 < down < 15.0
    judged = biquad.judge(model, choice, design)
    assert any("spans only" in miss and "down" in miss for miss in judged["misses"])

    # pinned there, the integrating capacitor is 45 units, where no set reaches f0 and Q
    with pytest.raises(biquad.FilterError, match="the nearest, 45 units at the untrimmed code \\(38 fixed, LSB 1\\)"):
        biquad.choose(pinned(design, fixed=38, lsb=1), model)


def test_span_just_past_the_bound(design, model, choice):
    up, down = biquad.span(model, choice, design)
    tight = copy.deepcopy(design)
    tight["target"]["span_pct"] = min(up, down) + 0.01
    assert not biquad.judge(model, choice, tight)["meets"]
    tight["target"]["span_pct"] = min(up, down) - 0.01
    assert biquad.judge(model, choice, tight)["meets"]


def test_inverse_capacitance_estimate_by_hand(design, model):
    """32 fixed units and a 1-unit LSB: C is 39 units at code 8, 32 at code 15 and
    47 at code 0, so f0 moves by 39 / 32 - 1 = +21.9 % and 39 / 47 - 1 = -17.0 %."""
    choice = {"integrating": 39, "input": 5, "feedback": 5, "coupling": 5, "damping": 7, "fixed": 32, "lsb": 1}
    estimate_up, estimate_down = biquad.estimated_span(choice, design)
    assert estimate_up == pytest.approx(100 * (39 / 32 - 1))
    assert estimate_down == pytest.approx(100 * (1 - 39 / 47))
    up, down = biquad.span(model, choice, design)
    assert abs(up - estimate_up) <= 2.0 and abs(down - estimate_down) <= 2.0
    assert up < estimate_up and down < estimate_down


def test_target_poles_of_a_real_pair():
    first, second = biquad.target_poles(10e3, 0.4, 500e3)
    assert first.imag == second.imag == 0
    w0 = 2 * math.pi * 10e3
    assert sorted([first.real, second.real]) == pytest.approx(sorted([math.exp(-0.5 * w0 / 500e3),
                                                                      math.exp(-2 * w0 / 500e3)]))
