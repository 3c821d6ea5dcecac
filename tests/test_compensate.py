# ============================================================================
# test_compensate.py   loop model, choice of Cc and compensation check
# ============================================================================

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from clinch import choice, compensate, design, loop, points, screen, size, spice, variants

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Two-pole loop against a hand calculation
# ----------------------------------------------------------------------------

def two_pole_network(gm1, r1, c1, gm2, r2, c2):
    """IN drives a transconductor into N1, which drives a second one into N2."""
    network = loop.Network(["N1", "N2"], "IN")
    network.transconductance("N1", "0", "IN", "0", gm1)
    network.conductance("N1", "0", 1 / r1)
    network.capacitance("N1", "0", c1)
    network.transconductance("N2", "0", "N1", "0", gm2)
    network.conductance("N2", "0", 1 / r2)
    network.capacitance("N2", "0", c2)
    return network


def test_two_pole_loop_against_hand_calculation():
    gm1, r1, c1, gm2, r2, c2 = 100e-6, 10e6, 10e-12, 1e-3, 10e3, 1e-12
    network = two_pole_network(gm1, r1, c1, gm2, r2, c2)

    # Two inversions make the loop gain the response at N2 itself.
    ugbw, pm = loop.margins(loop.FREQUENCIES, network.response("N2"))

    # By hand: A0 = 1e4, poles at 1.59 kHz and 15.9 MHz; the unity-gain
    # frequency solves A0 = sqrt(1 + (f/p1)^2) sqrt(1 + (f/p2)^2).
    a0, p1, p2 = gm1 * r1 * gm2 * r2, 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2)
    f = unity(a0, p1, p2)
    hand_pm = 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))
    assert ugbw == pytest.approx(f, rel=0.005)
    assert pm == pytest.approx(hand_pm, abs=0.2)
    assert 45 < hand_pm < 60


def unity(a0, p1, p2):
    low, high = p1, a0 * p1
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = a0 / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return math.sqrt(low * high)


def test_network_poles_of_two_pole_case():
    network = two_pole_network(100e-6, 10e6, 10e-12, 1e-3, 10e3, 1e-12)
    poles = sorted(-network.poles().real)
    assert poles == pytest.approx([1 / (2 * math.pi * 1e-4), 1 / (2 * math.pi * 1e-8)], rel=1e-6)


def test_charge_matrix_of_a_capacitor_equals_the_capacitor():
    plain = loop.Network(["A"], "IN")
    plain.conductance("A", "0", 1e-6)
    plain.capacitance("IN", "A", 1e-12)
    charged = loop.Network(["A"], "IN")
    charged.conductance("A", "0", 1e-6)

    # cXY = -dQX/dVY off the diagonal, as the kit's figures give them.
    c_matrix = {("IN", "IN"): 1e-12, ("IN", "A"): 1e-12, ("A", "IN"): 1e-12, ("A", "A"): 1e-12}
    for (row, column), value in c_matrix.items():
        charged.charge(row, column, value if row == column else -value)
    assert np.allclose(charged.response("A"), plain.response("A"))


# ----------------------------------------------------------------------------
# Margins of a sampled loop gain
# ----------------------------------------------------------------------------

def test_loop_that_never_falls_to_one_fails():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(loop.CompensationError, match="never falls to 1"):
        loop.margins(frequencies, np.full(31, 10.0 + 0j))


def test_loop_below_one_at_the_start_fails():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(loop.CompensationError, match="does not exceed 1"):
        loop.margins(frequencies, np.full(31, 0.5 + 0j))


def test_margin_of_a_turned_phase_reads_negative():
    frequencies = np.logspace(3, 9, 601)
    right_half_plane = 1e4 / (1 - 1j * frequencies / 1e3)
    ugbw, pm = loop.margins(frequencies, right_half_plane)
    assert ugbw == pytest.approx(1e7, rel=0.01)
    assert pm == pytest.approx(-90, abs=0.5)


# ----------------------------------------------------------------------------
# Worst point and choice of Cc
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    results = [{"pm_deg": 61.0, "ugbw_mhz": 4.2, "point": "ss_wcs 125 C"},
               {"pm_deg": 58.0, "ugbw_mhz": 6.1, "point": "ff_bcs 125 C"}][::order]
    least_pm, least_ugbw = choice.worst(results)
    assert least_pm["point"] == "ff_bcs 125 C"
    assert least_ugbw["point"] == "ss_wcs 125 C"


def test_least_cc_by_bisection():
    margins_by_step = [40, 45, 52, 59.9, 60.0, 63, 70]
    assert choice.least_cc(lambda step: margins_by_step[step], len(margins_by_step), 60) == 4
    assert choice.least_cc(lambda step: margins_by_step[step], len(margins_by_step), 40) == 0


def test_least_cc_past_the_range_is_none():
    assert choice.least_cc(lambda step: [40, 50, 59.9][step], 3, 60) is None


@pytest.mark.parametrize("order", [1, -1])
def test_preference_puts_the_most_ugbw_first(order):
    worst_ugbw = dict(list({"single_zero": 6.01, "zero_pair": 4.12}.items())[::order])
    assert choice.preference(worst_ugbw) == ["single_zero", "zero_pair"]


@pytest.mark.parametrize("order", [1, -1])
def test_preference_passes_over_a_form_that_is_out(order):
    worst_ugbw = dict(list({"single_zero": None, "zero_pair": 4.12}.items())[::order])
    assert choice.preference(worst_ugbw) == ["zero_pair"]


def test_preference_without_any_form_fails():
    with pytest.raises(loop.CompensationError, match="no Cc"):
        choice.preference({"single_zero": None, "zero_pair": None})


# ----------------------------------------------------------------------------
# Zeros
# ----------------------------------------------------------------------------

def test_miller_zero_against_hand_calculation():
    """A Miller capacitor across the second stage gives the zero +gm2 / Cc."""
    gm1, gm2, cc = 100e-6, 1e-3, 1e-12
    network = two_pole_network(gm1, 10e6, 1e-12, gm2, 10e3, 5e-12)
    network.capacitance("N1", "N2", cc)
    zeros = network.zeros("N2")
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(gm2 / (2 * math.pi * cc), rel=1e-6)
    assert zeros[0].imag == pytest.approx(0, abs=1)


def test_current_buffer_zero_against_hand_calculation():
    """Cc into a tap whose current a common-gate stage carries on into N1 gives the
    left-half-plane zero -g_tap / (Cc + Cx)."""
    gm1, gm2, g_tap, cc, cx = 100e-6, 1e-3, 400e-6, 1e-12, 0.3e-12
    network = loop.Network(["N1", "N2", "T"], "IN")
    network.transconductance("N1", "0", "IN", "0", gm1)
    network.conductance("N1", "0", 1e-7)
    network.capacitance("N1", "0", 50e-15)
    network.transconductance("N2", "0", "N1", "0", gm2)
    network.conductance("N2", "0", 1e-4)
    network.capacitance("N2", "0", 5e-12)
    network.capacitance("N2", "T", cc)
    network.capacitance("T", "0", cx)
    network.conductance("T", "0", g_tap)
    network.transconductance("N1", "0", "0", "T", g_tap)
    zeros = network.zeros("N2")
    hand = -g_tap / (2 * math.pi * (cc + cx))
    assert min(abs(zero / hand - 1) for zero in zeros) < 1e-6


def test_zeros_of_a_network_without_zeros():
    network = two_pole_network(100e-6, 10e6, 10e-12, 1e-3, 10e3, 1e-12)
    assert len(network.zeros("N2")) == 0


FIGURES = {
    "MA": {"gm": 100e-6, "gmb": 30e-6, "gds": 250e-6},
    "MB": {"gm": 170e-6, "gmb": 80e-6, "gds": 1e-6},
    "MC": {"gm": 130e-6, "gmb": 50e-6, "gds": 2e-6},
}
TERMINALS = {
    "MA": {"d": "T", "g": "VB", "s": "VDD", "b": "VDD"},
    "MB": {"d": "D", "g": "VB", "s": "T", "b": "VDD"},
    "MC": {"d": "X", "g": "VC", "s": "D", "b": "VDD"},
}


def test_tap_conductance_sums_source_and_drain_sides():
    assert loop.tap_conductance(FIGURES, TERMINALS, "T") == pytest.approx(250e-6 + 170e-6 + 80e-6 + 1e-6)
    assert loop.tap_conductance(FIGURES, TERMINALS, "D") == pytest.approx(1e-6 + 130e-6 + 50e-6 + 2e-6)
    assert loop.followers(TERMINALS, "T") == ["MB"]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_zero_in_both_orders(order):
    model = [[-24.7, 0.0], [-54.0, 0.0], [77.5, 0.0]][::order]
    chosen, ratio = loop.nearest_zero(model, -50.0)
    assert chosen == [-54.0, 0.0] and ratio == pytest.approx(54 / 50)


def test_nearest_zero_of_no_zeros_fails():
    with pytest.raises(loop.CompensationError, match="no zero"):
        loop.nearest_zero([], -50.0)


@pytest.mark.parametrize("model, passed", [
    ([-54.4, 0.0], True),
    ([-54.0 * 1.0999, 0.0], True),
    ([-54.0 * 1.1001, 0.0], False),
    ([-54.0 * 0.9001, 0.0], True),
    ([-54.0 * 0.8999, 0.0], False),
    ([-108.0, 0.0], False),        # a factor of 2
    ([54.0, 0.0], False),          # the other half-plane
])
def test_judge_zeros(model, passed):
    entry = {"hand_zeros": [{"tap": "SN1", "zero_mhz": -54.0}], "zeros_mhz": [model]}
    assert compensate.judge_zeros(entry)[0]["pass"] is passed


# ----------------------------------------------------------------------------
# Kick screen
# ----------------------------------------------------------------------------

LIMITS = ROOT / "signoff" / "r2r_opamp.limits.toml"


def rings(*values):
    return [{"point": f"point {number}", "ring_mv": value} for number, value in enumerate(values)]


@pytest.mark.parametrize("values, settled", [
    ((0.0, 1.0), True),              # on the bar
    ((0.0, 1.0001), False),          # just past
    ((2039.5,), False),
    ((0.2, None), False),            # no ring printed
    ((0.2, float("nan")), False),
])
def test_screened_just_inside_and_past_the_bar(values, settled):
    assert screen.screened(rings(*values), 1.0)["settled"] is settled


@pytest.mark.parametrize("order", [1, -1])
def test_screened_names_the_largest_ring_in_both_orders(order):
    results = rings(0.12, 0.83)[::order]
    assert screen.screened(results, 1.0)["worst"]["ring_mv"] == 0.83


@pytest.mark.parametrize("order", [1, -1])
def test_screened_names_the_point_that_failed_in_both_orders(order):
    results = rings(0.12, 1500.0)[::order]
    assert screen.screened(results, 1.0)["worst"]["ring_mv"] == 1500.0


def test_screened_of_no_point_fails():
    with pytest.raises(loop.CompensationError, match="no point"):
        screen.screened([], 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_screen_forms_stops_at_the_first_that_settles(order):
    forms = ["single_zero", "zero_pair"][::order]
    verdicts = {"single_zero": False, "zero_pair": True}
    ran = []

    def screen_of(form):
        ran.append(form)
        return {"settled": verdicts[form]}

    chosen, done = screen.screen_forms(forms, screen_of)
    assert chosen == "zero_pair"
    assert ran == forms[:forms.index("zero_pair") + 1] and list(done) == ran


# With three cores the first point still runs alone, so a form that fails there
# starts no other run.
@pytest.mark.parametrize("cores", [1, 3])
@pytest.mark.parametrize("first, count", [("kick_silent.sp", 1), ("kick_small.sp", 3)])
def test_screen_form_starts_no_point_after_a_failure(tmp_path, monkeypatch, first, count, cores):
    monkeypatch.setattr(screen, "jobs_count", lambda jobs: cores)
    point = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
    netlist = str(ROOT / "tests" / "cases" / "op_mirror.spice")
    benches = [first, "kick_small.sp", "kick_small.sp"]
    jobs = [(ROOT / "tests" / "cases" / bench, netlist, point, 1.0, "ring_mv", tmp_path / f"run{number}")
            for number, bench in enumerate(benches)]
    result = screen.screen_form(jobs, 1.0)
    assert result["points"] == count and result["settled"] is (count == 3)


def test_screen_forms_without_a_settling_form_chooses_none():
    chosen, done = screen.screen_forms(["single_zero"], lambda form: {"settled": False})
    assert chosen is None and list(done) == ["single_zero"]


def test_screen_bar_and_figure_of_the_kick_row(tmp_path):
    assert screen.screen_bar(LIMITS, "kick_ring") == (1.0, "ring_mv")
    with pytest.raises(loop.CompensationError, match="no row dc_gain with a max"):
        screen.screen_bar(LIMITS, "dc_gain")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'kick_ring'\n")
    with pytest.raises(loop.CompensationError, match="cannot read"):
        screen.screen_bar(path, "kick_ring")


def test_screen_points_of_the_kick_row():
    found = screen.screen_points(LIMITS, "kick_ring", [("ff_wcs", -40.0), ("tt", 27.0)])
    assert [(point["name"], point["process"], point["res"], point["temp"]) for point in found] == \
        [("ff_wcs", "ff", "wcs", -40), ("tt", "tt", "typ", 27)]
    with pytest.raises(loop.CompensationError, match="nokit 27"):
        screen.screen_points(LIMITS, "kick_ring", [("nokit", 27.0)])
    with pytest.raises(loop.CompensationError, match="tt 85"):
        screen.screen_points(LIMITS, "kick_ring", [("tt", 85.0)])


def test_kick_deck_puts_the_sign_off_header_before_the_bench():
    point = {"name": "ff_wcs", "process": "ff", "res": "wcs", "cap": "wcs", "temp": -40}
    text = screen.kick_deck(ROOT / "benches" / "kick.sp", ROOT / "tests" / "cases" / "op_mirror.spice",
                                point, 3.3)
    lines = text.splitlines()
    assert lines[0] == "* kick.sp at ff_wcs -40 C"
    assert ".temp -40.0" in lines and ".param vdd=3.3" in lines
    assert any("mos_ff" in line for line in lines) and any("cap_wcs" in line for line in lines)
    assert "r2r_opamp burst on the output" not in text and "$ROOT" not in text
    assert f'.include "{ROOT}/benches/follower_nodes.inc"' in lines
    assert lines.index(".param vdd=3.3") < next(number for number, line in enumerate(lines) if line.startswith("xdut"))


def test_screen_key_follows_the_included_files(tmp_path):
    included = tmp_path / "nodes.inc"
    included.write_text(".param ns_a=0\n")
    deck = f'* deck\n.include "{included}"\n.end\n'
    first = screen.screen_key([deck], "netlist")
    assert screen.screen_key([deck], "netlist") == first
    assert screen.screen_key([deck], "other netlist") != first
    included.write_text(".param ns_a=1\n")
    assert screen.screen_key([deck], "netlist") != first
    included.unlink()
    assert screen.screen_key([deck], "netlist") != first


def test_kick_deck_of_a_missing_bench_fails(tmp_path):
    point = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
    with pytest.raises(loop.CompensationError, match="missing screen bench"):
        screen.kick_deck(tmp_path / "kick.sp", ROOT / "tests" / "cases" / "op_mirror.spice", point, 3.3)


def test_kick_job_reads_the_figure_and_a_silent_run_fails(tmp_path):
    point = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
    netlist = str(ROOT / "tests" / "cases" / "op_mirror.spice")
    read = screen.kick_job((ROOT / "tests" / "cases" / "kick_small.sp", netlist, point, 3.3, "ring_mv",
                                tmp_path / "small"))
    assert read == {"point": "tt 27 C", "ring_mv": pytest.approx(3.3)}
    silent = screen.kick_job((ROOT / "tests" / "cases" / "kick_silent.sp", netlist, point, 3.3, "ring_mv",
                                  tmp_path / "silent"))
    assert silent["ring_mv"] is None and "missing ring_mv" in silent["reason"]
    assert not screen.screened([read, silent], 1.0)["settled"]


# ----------------------------------------------------------------------------
# Netlists with parts
# ----------------------------------------------------------------------------

HIERARCHY = """* a part and a device at the top, written out for the test
.subckt half A G VSS
XM1 A G VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XM2 INNER G A VSS sg13_hv_nmos w=1u l=1u ng=1
XC1 INNER VSS cap_cmim w=5u l=5u
.ends

.subckt top OUT IN VSS
Xhalf OUT IN VSS half
XM3 OUT IN VSS VSS sg13_hv_pmos w=1u l=1u ng=1
.ends
"""


def test_terminals_through_parts(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(HIERARCHY)
    terminals = loop.mos_terminals(path, "top")
    assert terminals == {"M1": {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"},
                         "M2": {"d": "xhalf.INNER", "g": "IN", "s": "OUT", "b": "VSS"},
                         "M3": {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}}
    with pytest.raises(loop.CompensationError, match="no MOS device in a subcircuit nokit_cell"):
        loop.mos_terminals(path, "nokit_cell")


def sizing_with_parts():
    mos = {"type": "nmos", "model": "sg13_hv_nmos", "d": "SN1", "g": "G", "s": "VSS", "b": "VSS", "w_um": 1.0,
           "l_um": 1.0, "ng": 1}
    capacitor = {"model": "cap_cmim", "role": "compensation", "p": "OUT", "n": "DN1", "w_um": 20.0, "l_um": 20.0}
    return {"devices": {"M1": mos}, "resistors": {}, "capacitors": {"C1": capacitor},
            "cells": {"devices": {"ports": ["SN1", "G", "VSS"], "devices": ["M1"], "groups": []},
                      "caps": {"ports": ["OUT", "DN1"], "devices": ["C1"], "groups": []},
                      "top": {"ports": ["OUT", "VSS"], "devices": ["M1", "C1"], "groups": [],
                              "parts": ["devices", "caps"]}}}


def test_compensated_part_takes_the_nets_of_its_taps():
    chosen = SimpleNamespace(capacitors=["C1"], output="OUT")
    sizing = sizing_with_parts()
    changed = variants.compensated(sizing, chosen, ["SN1"], 1.0)
    assert changed["cells"]["caps"]["ports"] == ["OUT", "SN1"]
    assert changed["capacitors"]["C1"]["n"] == "SN1"
    assert changed["capacitors"]["C1"]["drawn_pf"] == pytest.approx(1.0, rel=0.01)
    assert sizing["cells"]["caps"]["ports"] == ["OUT", "DN1"]
    assert variants.compensated(sizing, chosen, ["DN1"], 1.0)["cells"]["caps"]["ports"] == ["OUT", "DN1"]
    text = size.netlist(changed, "top", "test")
    assert "Xcaps OUT SN1 caps" in text and "XC1 OUT SN1 cap_cmim" in text


# ----------------------------------------------------------------------------
# Compensation check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured_ugbw, measured_pm, passed", [
    (5.0, 60.0, True),
    (4.1667, 60.0, True),      # prediction 19.99 % over
    (4.1666, 60.0, False),     # 20.002 % over
    (6.249, 60.0, True),       # 19.98 % under
    (6.251, 60.0, False),      # 20.02 % under
    (5.0, 50.01, True),
    (5.0, 49.99, False),
    (5.0, 70.01, False),
])
def test_check_limits(measured_ugbw, measured_pm, passed):
    row = compensate.judge("single_zero", {"ugbw_mhz": 5.0, "pm_deg": 60.0},
                           {"ugbw_mhz": measured_ugbw, "pm_deg": measured_pm})
    assert row["pass"] is passed


@pytest.mark.parametrize("predicted_pm, measured_pm, passed", [
    (-77.2, -78.8, True),
    (-77.2, 5.0, False),
    (5.0, -78.8, False),
])
def test_test_form_must_read_unstable_in_both(predicted_pm, measured_pm, passed):
    row = compensate.judge("mirror_tap", {"ugbw_mhz": 6.5, "pm_deg": predicted_pm},
                           {"ugbw_mhz": 6.5, "pm_deg": measured_pm})
    assert row["pass"] is passed


def test_missing_loop_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing output"):
        compensate.read_loop(tmp_path / "loop.txt")


def test_garbled_loop_output_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency loop_re loop_im\n1e3 2.0 nan-ish\n")
    with pytest.raises(spice.SpiceError, match="unparsed line 2"):
        compensate.read_loop(path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(loop.CompensationError, match="missing"):
        compensate.load_record(tmp_path / "compensation.json")
    path = tmp_path / "compensation.json"
    path.write_text(json.dumps({"forms": {"single_zero": {"typical": {"ugbw_mhz": "x"}}}, "cc_pf": 1}))
    with pytest.raises(loop.CompensationError, match="garbled"):
        compensate.load_record(path)
    entry = {"typical": {"ugbw_mhz": 5.0, "pm_deg": 60.0}, "cc_pf": 0.9, "stable": True,
             "at_cc": {"worst_ugbw_point": "ss_wcs 125 C 3 V"},
             "points": [{"point": "ss_wcs 125 C 3 V", "ugbw_mhz": float("nan"), "pm_deg": 66.0}]}
    path.write_text(json.dumps({"forms": {"zero_pair": entry}, "cc_pf": 0.9, "netlist": "x.spice"}))
    with pytest.raises(loop.CompensationError, match="ugbw_mhz at ss_wcs 125 C 3 V"):
        compensate.load_record(path)
    entry["points"][0]["ugbw_mhz"] = 4.9
    del entry["at_cc"]
    path.write_text(json.dumps({"forms": {"zero_pair": entry}, "cc_pf": 0.9, "netlist": "x.spice"}))
    with pytest.raises(loop.CompensationError, match="at_cc"):
        compensate.load_record(path)
    entry["at_cc"] = {"worst_ugbw_point": "ss_wcs 125 C 3 V"}
    path.write_text(json.dumps({"forms": {"zero_pair": entry}, "cc_pf": 0.9, "netlist": "x.spice"}))
    assert compensate.load_record(path)["forms"]["zero_pair"]["stable"]


# ----------------------------------------------------------------------------
# Design file and corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (('single_zero = ["SN1", "SP1"]', 'single_zero = ["SN1", "VB2"]'), "not a signal net"),
    (('zero_pair   = ["DN1", "DP1"]', 'zero_pair   = ["DN1"]'), "one tap for each"),
    (('mirror_tap  = ["DN2", "DP2"]', 'mirror_tap  = ["DN2", "VB3"]'), "not a signal net"),
    (("cc_pf       = [0.2, 3.0, 0.01]", "cc_pf       = [3.0, 0.2, 0.01]"), "cc_pf must be"),
    (('mirror  = ["M18"]', 'mirror  = ["M99"]'), "unknown device M99"),
    (("target_pm   = 63.0", "target_pm   = 95.0"), "target_pm"),
    (('points = ["tt 27", ', 'points = ["tt", '), "not 'CORNER TEMP'"),
    (('points = ["tt 27", ', 'points = ["tt warm", '), "not 'CORNER TEMP'"),
    (('points = ["tt 27", ', 'points = ["tt 125", '), "listed twice"),
    (('row    = "kick_ring"', 'rows   = "kick_ring"'), "unknown key rows"),
])
def test_bad_compensation_section(tmp_path, change, message):
    text = (ROOT / "designs" / "r2r_opamp.toml").read_text()
    assert change[0] in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(*change))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


def test_points_of_the_row():
    found = points.points(ROOT / "signoff" / "r2r_opamp.limits.toml", "phase_margin")
    assert len(found) == 63
    assert {point["temp"] for point in found} == {-40, 27, 125}
    assert {point["vcm"] for point in found} == {0.3, 1.65, 3.0}


def test_points_of_a_missing_row_fail(tmp_path):
    with pytest.raises(points.PointsError, match="no row"):
        points.points(ROOT / "signoff" / "r2r_opamp.limits.toml", "no_such_row")
    with pytest.raises(points.PointsError, match="cannot read"):
        points.points(tmp_path / "missing.toml", "phase_margin")


# ----------------------------------------------------------------------------
# Models file
# ----------------------------------------------------------------------------

MODEL = {"label": "tt 27 C 1.65 V", "point": {"name": "tt", "temp": 27, "vcm": 1.65}, "code": 4,
         "figures": {"MA": {"gm": 1e-4}}, "mim": 1.0}


def test_models_file_keeps_the_terminals_once(tmp_path):
    path = tmp_path / "models.json"
    terminals = {"MA": {"d": "OUT", "g": "IN", "s": "0", "b": "0"}}
    models = [dict(MODEL, terminals=terminals), dict(MODEL, code=5, label="tt 27 C 1.65 V code 5", terminals=terminals)]
    loop.write_models(path, models, netlist="r2r_opamp.spice", trim=None)
    assert json.loads(path.read_text())["terminals"] == terminals
    record = loop.read_models(path)
    assert [model["code"] for model in record["models"]] == [4, 5]
    assert all(model["terminals"] == terminals for model in record["models"])
    assert record["netlist"] == "r2r_opamp.spice"


@pytest.mark.parametrize("text", ["{garbled", '{"terminals": {"MA": {}}, "models": []}',
                                  '{"terminals": {"MA": {}}, "models": [{"label": "tt"}]}',
                                  '{"terminals": {"MA": {}}, "models": [{"label": "tt", "point": {}, "code": 4, '
                                  '"figures": {}, "mim": "many"}]}'])
def test_a_garbled_models_file_fails(tmp_path, text):
    path = tmp_path / "models.json"
    path.write_text(text)
    with pytest.raises(loop.CompensationError, match="models file"):
        loop.read_models(path)
    with pytest.raises(loop.CompensationError, match="missing models file"):
        loop.read_models(tmp_path / "none.json")
