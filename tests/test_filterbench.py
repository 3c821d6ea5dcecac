# ============================================================================
# test_filterbench.py   step bench of the biquad: deck, samples and checks
# ============================================================================

import argparse
import json
import re
from pathlib import Path

import numpy as np
import pytest

from clinch import biquad, filterbench, fit

DESIGN = Path(__file__).parent.parent / "designs" / "sc_biquad.toml"
CASES = Path(__file__).parent / "cases"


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
    assert "vd3 D3 0 pwl(0 0 1e-05 3.3)" in deck and "vd0 D0 0 0" in deck
    with pytest.raises(filterbench.BenchError, match="trim code 16 is no 4-bit code"):
        filterbench.step_deck(design, 16, [], "code 16")


def test_transient_bounds_its_step(design):
    deck = filterbench.step_deck(design, 8, [], "step", max_step_s=filterbench.MAX_STEP_S)
    assert "tran 5e-09 0.000322 0 2e-08 uic" in deck.splitlines()


def test_filter_powers_up_before_the_step(design):
    """The transient starts from 0 V with the supply, VCM and VIN rising together
    over 10 us, and VIN steps 50 us later."""
    lines = filterbench.step_deck(design, 8, [], "step").splitlines()
    assert "vdd VDD 0 pwl(0 0 1e-05 3.3)" in lines and "vcm VCM 0 pwl(0 0 1e-05 1.65)" in lines
    assert "vin VIN 0 pwl(0 0 1e-05 1.65 6.05e-05 1.65 6.0505e-05 2.05)" in lines
    assert lines[lines.index(".control") - 1] == ".options reltol=0.0001 method=gear rshunt=1e12"
    assert lines[lines.index(".control") + 3].endswith(" uic")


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


# ----------------------------------------------------------------------------
# Settling at the end of the transfer phase
# ----------------------------------------------------------------------------

def settling_table(design, transfers, tau_s=50e-9):
    """VOUT that settles with tau_s onto transfers[period] more in each PH1 after
    the step, and holds in PH2."""
    timing = filterbench.Timing.of(design)
    periods = filterbench.STEP_PERIOD + filterbench.PERIODS + 1
    times, values, level = [], [], 1.65
    for period in range(periods):
        start = period * timing.period_s
        step = transfers.get(period, 0.0)
        moments = start + np.linspace(0, timing.period_s / 2, 2001)
        times += list(moments)
        values += list(level + step * (1 - np.exp(-(moments - start) / tau_s)))
        level += step * (1 - np.exp(-timing.period_s / 2 / tau_s))
        times.append(start + timing.period_s * 0.75)
        values.append(level)
    vout = np.array(values)
    return np.column_stack([times, vout, vout])


def test_settling_takes_the_greatest_transfer_in_either_order(design):
    """With tau 50 ns, VOUT stays within 1 % from 50 ns ln(100) = 230 ns on."""
    first, second = filterbench.STEP_PERIOD + 3, filterbench.STEP_PERIOD + 7
    for transfers in ({first: 0.01, second: -0.02}, {first: -0.02, second: 0.01}):
        found = filterbench.settling(settling_table(design, transfers), design)
        assert found["transfer_v"] == pytest.approx(-0.02, rel=1e-6)
        assert found["period"] == (second if transfers[second] < 0 else first)
        assert found["settle_s"] == pytest.approx(50e-9 * np.log(100), abs=0.5e-9)


def test_settling_last_move(design):
    """At tau 200 ns, VOUT moves by 20 mV (exp(-840 / 200) - exp(-940 / 200)) in the
    last 100 ns before the end of PH1 at 940 ns, and the band is 1 % of the part
    of the transfer taken by then."""
    transfers = {filterbench.STEP_PERIOD + 2: 0.02}
    found = filterbench.settling(settling_table(design, transfers, tau_s=200e-9), design)
    end = filterbench.Timing.of(design).plateau_s + 5e-9 - 10e-9
    expected = 0.02 * (np.exp(-(end - 100e-9) / 200e-9) - np.exp(-end / 200e-9))
    assert found["last_move_v"] == pytest.approx(expected, rel=1e-3)
    left = np.exp(-end / 200e-9)
    taken = 0.02 * (1 - left)
    assert found["transfer_v"] == pytest.approx(taken, rel=1e-3)
    assert found["settle_s"] == pytest.approx(-200e-9 * np.log(left + 0.01 * taken / 0.02), abs=1e-9)


def test_settling_without_transfer_cannot_be_read(design):
    with pytest.raises(filterbench.BenchError, match="takes no charge in any period"):
        filterbench.settling(settling_table(design, {}), design)


# ----------------------------------------------------------------------------
# Sign-off benches: the op amp as extracted
# ----------------------------------------------------------------------------

def config(tmp_path, text):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    path = tmp_path / "signoff" / "r2r_opamp.toml"
    path.write_text(text)
    return path


def test_op_amp_netlist_is_the_one_its_sign_off_names(tmp_path):
    path = config(tmp_path, '[vars]\nlumped = "build/x.spice"\n[[cell]]\nname = "r2r_opamp"\nextracted = "$lumped"\n')
    assert filterbench.signed_opamp(path, "r2r_opamp") == tmp_path / "build" / "x.spice"


def test_the_project_names_the_lumped_extraction():
    root = Path(__file__).parent.parent
    found = filterbench.signed_opamp(root / filterbench.OPAMP_CONFIG, "r2r_opamp")
    assert found == root / "build" / "extracted" / "r2r_opamp_lumped.spice"


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "r2r_opamp"\n', "names no extracted netlist"),
    ('[[cell]]\nname = "other"\nextracted = "x"\n', "has 0 .* entries named r2r_opamp"),
    ('[[cell]]\nname = "r2r_opamp"\nextracted = "$lumped"\n', "names a variable that \\[vars\\] lacks"),
    ("[[cell]\n", "garbled sign-off configuration"),
])
def test_op_amp_configuration_that_names_no_extraction_fails(tmp_path, text, message):
    with pytest.raises(filterbench.BenchError, match=message):
        filterbench.signed_opamp(config(tmp_path, text), "r2r_opamp")


def test_missing_op_amp_configuration_fails(tmp_path):
    with pytest.raises(filterbench.BenchError, match="cannot read the op amp's sign-off configuration"):
        filterbench.signed_opamp(tmp_path / "r2r_opamp.toml", "r2r_opamp")


def test_extraction_is_taken(tmp_path):
    assert filterbench.check_extracted(CASES / "lumped_extracted.spice", "blk") == 7


def test_schematic_is_refused():
    """The benches do not fall back to the op amp's schematic."""
    with pytest.raises(filterbench.BenchError, match="is a schematic of blk, not its extraction: it instantiates "
                                                     "part_a, part_b"):
        filterbench.check_extracted(CASES / "lumped_schematic.spice", "blk")


def test_flat_netlist_without_wiring_is_refused(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt blk A B\nXM1 A B B B sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(filterbench.BenchError, match="holds no wiring capacitance"):
        filterbench.check_extracted(path, "blk")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(filterbench.BenchError, match="missing extracted netlist .* run 'make extracted' first"):
        filterbench.check_extracted(tmp_path / "none.spice", "blk")
    with pytest.raises(filterbench.BenchError, match="holds no subcircuit r2r_opamp"):
        filterbench.check_extracted(CASES / "lumped_extracted.spice", "r2r_opamp")


def test_network_keeps_all_but_the_op_amp():
    text = ".subckt r2r_opamp A B\nXM1 A B B B m\n.ENDS\n.subckt sc_biquad A\nXA1 A A r2r_opamp\n.ends\n"
    kept = filterbench.without_subcircuit(text, "r2r_opamp")
    assert kept == ".subckt sc_biquad A\nXA1 A A r2r_opamp\n.ends\n"
    with pytest.raises(filterbench.BenchError, match="holds 0 subcircuits r2r_opamp, not one"):
        filterbench.without_subcircuit(kept, "r2r_opamp")
    with pytest.raises(filterbench.BenchError, match="holds 2 subcircuits r2r_opamp, not one"):
        filterbench.without_subcircuit(text + text, "r2r_opamp")
    with pytest.raises(filterbench.BenchError, match="has no .ends"):
        filterbench.without_subcircuit(".subckt r2r_opamp A\nR1 A 0 1\n", "r2r_opamp")


def test_bench_includes_the_extraction_in_place_of_the_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt r2r_opamp A\nXsub A part\n.ends\n.subckt sc_biquad A\nXA1 A r2r_opamp\n.ends\n")
    point = {"netlist": str(cells), "header": str(tmp_path / "header.spice")}
    extracted = CASES / "lumped_extracted.spice"
    includes = filterbench.filter_includes(point, extracted, "r2r_opamp", tmp_path / "run")
    assert includes[0] == f'.include "{tmp_path / "header.spice"}"'
    assert includes[2] == f'.include "{extracted.resolve()}"'
    written = (tmp_path / "run" / "filter_cells.spice").read_text()
    assert ".subckt sc_biquad" in written and "Xsub" not in written


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in filterbench.BENCH_KEYS:
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    args = argparse.Namespace(bench="step", design=str(DESIGN), prediction="none.json",
                              opamp_config=filterbench.OPAMP_CONFIG)
    assert filterbench.bench_main(args) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER not set" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sign-off benches: figures and failures
# ----------------------------------------------------------------------------

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A sign-off point around a one-line extraction, and a prediction at codes 0,
    8 and 15, with the simulation replaced by given fits."""
    opamp = tmp_path / "build" / "opamp.spice"
    opamp.parent.mkdir()
    opamp.write_text(".subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2\nC1 INP OUT 1f\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt r2r_opamp A\nXsub A part\n.ends\n.subckt sc_biquad A\nXA1 A r2r_opamp\n.ends\n")
    config(tmp_path, '[[cell]]\nname = "r2r_opamp"\nextracted = "build/opamp.spice"\n')
    prediction = tmp_path / "prediction.json"
    prediction.write_text(json.dumps({"fs_hz": 5e5, "codes": {str(code): {"f0_hz": f0, "q": 0.7}
                                                              for code, f0 in ((0, 8e3), (8, 1e4), (15, 1.3e4))}}))
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", cells), ("DIR", tmp_path / "run"),
                       ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))

    def bench(name, fits):
        def step(design, code, includes, folder, title):
            if isinstance(fits[code], Exception):
                raise fits[code]
            found = fit.Fit(fits[code], 0.707, (), 0, 0, 0, 3e-6, 100, 2)
            return filterbench.StepRun(found, 1.0, np.zeros(3),
                                       {"transfer_v": 0.02, "settle_s": 1e-7, "last_move_v": 4e-6, "period": 31})
        monkeypatch.setattr(filterbench, "step", step)
        return argparse.Namespace(bench=name, design=str(DESIGN), prediction=str(prediction),
                                  opamp_config=str(tmp_path / "signoff" / "r2r_opamp.toml"))
    return bench


def test_trim_bench_prints_the_span(signoff_run, capsys):
    args = signoff_run("trim", {0: 6e3, 8: 1e4, 15: 1.25e4})
    assert filterbench.bench_main(args) == 0
    out = capsys.readouterr().out
    assert "f0_up_pct = 25.0000" in out and "f0_down_pct = 40.0000" in out
    assert "f0_err_code0_pct = -25.0000" in out
    assert "the extraction that" in out and "1 wiring capacitors in r2r_opamp" in out


def test_step_bench_prints_its_errors(signoff_run, capsys):
    assert filterbench.bench_main(signoff_run("step", {8: 1.01e4})) == 0
    out = capsys.readouterr().out
    assert "f0_err_pct = 1.0000" in out and "q_err_pct = 1.0000" in out and "settle_ns = 100" in out


def test_trim_bench_without_one_code_prints_no_span(signoff_run, capsys):
    args = signoff_run("trim", {0: 6e3, 8: 1e4, 15: fit.FitError("fit refused: the residual is 60 uV rms")})
    assert filterbench.bench_main(args) == 1
    out = capsys.readouterr().out
    assert "code 15: no figure: fit refused" in out
    assert "f0_up_pct" not in out and "f0_down_pct" not in out


def test_bench_refuses_the_schematic_of_the_op_amp(signoff_run, tmp_path, capsys):
    args = signoff_run("step", {8: 1e4})
    (tmp_path / "build" / "opamp.spice").write_text(
        ".subckt part A\nR1 A 0 1\n.ends\n.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2\nX1 INP part\n.ends\n")
    assert filterbench.bench_main(args) == 1
    out = capsys.readouterr().out
    assert "is a schematic of r2r_opamp, not its extraction" in out and "f0_err_pct" not in out
