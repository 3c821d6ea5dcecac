# ============================================================================
# test_trim.py   choice of the trim code and its check
# ============================================================================

import json
import math
from types import SimpleNamespace

import pytest

from clinch import loop, trim
from clinch.lut import Point

# ----------------------------------------------------------------------------
# A square-law device table, for figures that can be worked by hand
# ----------------------------------------------------------------------------

VTH, K = 0.5, 100e-6     # V, A/V2 per um of width


class SquareLaw:
    def bias(self, id_w, **where):
        return Point(VTH + math.sqrt(2 * id_w / K), id_w, 0, 0, 0, VTH, 0, 0, 0)

    def gate(self, vgs, **where):
        return Point(vgs, K / 2 * (vgs - VTH) ** 2, 0, 0, 0, VTH, 0, 0, 0)


TABLES = {"nmos": SquareLaw(), "pmos": SquareLaw()}


def device(kind, d, g, s, **extra):
    return dict(type=kind, d=d, g=g, s=s, b="VSS", l_um=1.0, w_um=1.0, finger_w_um=1.0, **extra)


def small_sizing():
    """A stack A and B fed by the switch S on T2, a control device C and an output O."""
    return {"devices": {
        "A": device("nmos", "N1", "N1", "VSS"),
        "B": device("nmos", "VB", "VB", "N1"),
        "S": device("nmos", "VB", "T2", "S2"),
        "C": device("nmos", "G", "VB", "OG"),
        "O": device("nmos", "OUT", "OG", "VSS", loop_vgs="vgs_A + vgs_B - vgs_C"),
    }}


def small_figures(stack=4e-6, switch=2e-6, output=20e-6):
    figures = {name: {"ids": stack, "vgs": 0.8, "vds": 0.8, "vsb": 0.0} for name in ("A", "B", "C")}
    figures["S"] = {"ids": switch, "vgs": 3.0, "vds": 0.05, "vsb": 1.0}
    figures["O"] = {"ids": output, "vgs": 0.9, "vds": 1.65, "vsb": 0.0}
    return figures


def hand_current(code, stack=4e-6, unit=0.5e-6, output=20e-6):
    """Square law: the output's overdrive moves by the stack's two overdrives."""
    now = stack + (code - 4) * unit
    shift = 2 * (math.sqrt(2 * now / K) - math.sqrt(2 * stack / K))
    return K / 2 * (math.sqrt(2 * output / K) + shift) ** 2


def test_prediction_matches_the_hand_calculation():
    predicted, stack = trim.predict(small_figures(), small_sizing(), TABLES, 27)
    assert stack["unit_ua"] == pytest.approx(0.5)
    for code in (0, 3, 4, 5, 7):
        assert predicted[code]["O"] == pytest.approx(hand_current(code), rel=1e-9)
    # a higher code gives more current, and code 7 about 1.7 times that of code 4 here
    assert predicted[7]["iq"] / predicted[4]["iq"] == pytest.approx(hand_current(7) / 20e-6)
    assert predicted[7]["iq"] > predicted[5]["iq"] > predicted[4]["iq"] > predicted[3]["iq"]


def test_body_effect_of_the_control_device_takes_back_part_of_the_shift():
    class BodyLaw(SquareLaw):
        def bias(self, id_w, vsb=0.0, **where):
            found = super().bias(id_w)
            return Point(found.vgs + 0.2 * vsb, id_w, 0, 0, 0, VTH, 0, 0, 0)

    tables = {"nmos": BodyLaw(), "pmos": BodyLaw()}
    plain, _ = trim.predict(small_figures(), small_sizing(), TABLES, 27)
    body, _ = trim.predict(small_figures(), small_sizing(), tables, 27)
    assert 20e-6 < body[7]["O"] < plain[7]["O"]


@pytest.mark.parametrize("broken", ["missing", "nan", "text", "no_switch_current"])
def test_missing_or_garbled_operating_point_fails(broken):
    figures = small_figures()
    if broken == "missing":
        del figures["B"]
    elif broken == "nan":
        figures["O"]["vds"] = float("nan")
    elif broken == "text":
        figures["A"]["ids"] = "4u"
    else:
        figures["S"]["ids"] = 0.0
    with pytest.raises(trim.TrimError):
        trim.predict(figures, small_sizing(), TABLES, 27)


@pytest.mark.parametrize("expression", ["vgs_A + id_B", "- vgs_C", "vgs_A +"])
def test_garbled_loop_expression_fails(expression):
    with pytest.raises(trim.TrimError):
        trim.loop_terms(expression, "O")


def test_loop_expression_reads_signs():
    assert trim.loop_terms("vgs_M29 + vgs_M30 - vgs_M19", "M25") == [(1, "M29"), (1, "M30"), (-1, "M19")]


def test_two_switches_on_the_top_bit_fail():
    sizing = small_sizing()
    sizing["devices"]["S2"] = dict(sizing["devices"]["S"])
    with pytest.raises(trim.TrimError, match="2 devices on the trim bit T2"):
        trim.Loops(sizing)


# ----------------------------------------------------------------------------
# Choice and target
# ----------------------------------------------------------------------------

def test_nearest_code_is_chosen():
    assert trim.choose({3: 30.0, 4: 36.0, 5: 43.0}, 41.0) == 5
    assert trim.choose({3: 30.0, 4: 36.0, 5: 43.0}, 38.0) == 4


def test_two_codes_equally_far_take_the_higher_in_either_order():
    assert trim.choose({4: 36.0, 5: 40.0}, 38.0) == 5
    assert trim.choose({5: 40.0, 4: 36.0}, 38.0) == 5


def test_target_lets_the_fastest_point_choose_a_code_above_4():
    predictions = [{4: {"iq": 30e-6}, 5: {"iq": 36e-6}}, {4: {"iq": 38.4e-6}, 5: {"iq": 46.0e-6}}]
    target = trim.choose_target(predictions)
    assert target == 42.5                         # middle 42.2 uA, rounded up to 0.5 uA
    assert trim.choose({4: 38.4, 5: 46.0}, target) == 5
    predictions.reverse()
    assert trim.choose_target(predictions) == 42.5


def test_step_toward_the_target_and_at_the_ends_of_the_range():
    assert trim.toward(5, 37.9, 41.5) == 6
    assert trim.toward(5, 45.0, 41.5) == 4
    assert trim.toward(7, 37.9, 41.5) is None
    assert trim.toward(0, 45.0, 41.5) is None
    assert trim.toward(5, 41.5, 41.5) is None


def test_settle_takes_the_nearer_of_the_predicted_code_and_its_neighbour():
    # the prediction names code 5 (38.27 against 45.18 uA predicted for 6), but the
    # simulated currents straddle 41.5 uA the other way: 6 lies 3.06 uA off, 5 3.60 uA
    currents = {5: 37.90e-6, 6: 44.56e-6}
    code, found = trim.settle(5, currents.__getitem__, 41.5)
    assert code == 6 and found == pytest.approx({5: 37.90, 6: 44.56})
    # the other way round: the neighbour is farther, so the predicted code stays
    currents = {5: 39.50e-6, 6: 46.00e-6}
    assert trim.settle(5, currents.__getitem__, 41.5)[0] == 5
    # from above the target: the neighbour is the code below
    currents = {6: 44.56e-6, 5: 38.90e-6}
    code, found = trim.settle(6, currents.__getitem__, 41.5)
    assert code == 5 and sorted(found) == [5, 6]


def test_settle_measures_once_at_the_end_of_the_range():
    calls = []

    def measure(code):
        calls.append(code)
        return 37.0e-6

    assert trim.settle(7, measure, 41.5) == (7, {7: pytest.approx(37.0)})
    assert calls == [7]


@pytest.mark.parametrize("value", [float("nan"), -1e-6, 0.0, None])
def test_settle_refuses_a_garbled_measurement(value):
    with pytest.raises(trim.TrimError):
        trim.settle(5, lambda code: value, 41.5)


# ----------------------------------------------------------------------------
# Check of the choice
# ----------------------------------------------------------------------------

def measured(values_ua):
    return {code: value * 1e-6 for code, value in enumerate(values_ua)}


LADDER = [10, 15, 20, 25, 30, 36, 42, 48]


def test_chosen_code_that_is_the_best_passes():
    row = trim.judge(6, measured(LADDER), 42.5, 15)
    assert row["best"] == 6 and row["passed"] and row["in_band"] and row["reachable"]


def test_chosen_code_within_and_just_past_two_percent_of_the_best():
    # best code 6 at 42.0 uA; code 5 lies 1.99 % and 2.01 % under it
    inside = LADDER[:5] + [42.0 * (1 - 0.0199), 42.0, 48]
    past = LADDER[:5] + [42.0 * (1 - 0.0201), 42.0, 48]
    assert trim.judge(5, measured(inside), 42.5, 15)["passed"]
    assert not trim.judge(5, measured(past), 42.5, 15)["passed"]


def test_current_just_inside_and_just_past_the_band_edge():
    inside = LADDER[:7] + [40.0 * 1.1499]
    past = LADDER[:7] + [40.0 * 1.1501]
    assert trim.judge(7, measured(inside), 40.0, 15)["in_band"]
    assert not trim.judge(7, measured(past), 40.0, 15)["in_band"]


def test_two_codes_equally_far_in_both_orders():
    ladder = LADDER[:5] + [38.0, 42.0, 48.0]      # codes 5 and 6 lie 2 uA either side of 40 uA
    assert trim.judge(6, measured(ladder), 40.0, 15)["best"] == 6
    reversed_ladder = dict(reversed(list(measured(ladder).items())))
    assert trim.judge(6, reversed_ladder, 40.0, 15)["best"] == 6
    assert not trim.judge(5, measured(ladder), 40.0, 15)["passed"]    # 9.5 % apart


def test_point_that_no_code_brings_into_the_band():
    row = trim.judge(7, measured(LADDER), 60.0, 15)
    assert row["best"] == 7 and row["passed"] and not row["reachable"] and not row["in_band"]


@pytest.mark.parametrize("currents", [{code: 1e-6 for code in range(7)}, {**measured(LADDER), 3: float("nan")},
                                      {**measured(LADDER), 2: -1e-6}])
def test_missing_or_garbled_measurement_fails(currents):
    with pytest.raises(trim.TrimError):
        trim.judge(5, currents, 42.5, 15)


@pytest.mark.parametrize("text", [None, "{garbled", '{"target_ua": 42.5}', '{"target_ua": -1, "band_pct": 15, "points": []}'])
def test_missing_or_garbled_trim_record_fails(tmp_path, capsys, text):
    path = tmp_path / "trim.json"
    if text is not None:
        path.write_text(text)
    args = SimpleNamespace(trim=str(path), sizing="unused", netlist="unused", limits="unused", out=str(tmp_path))
    assert trim.check_main(args) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-trim: MISS"


# ----------------------------------------------------------------------------
# Codes of the compensation
# ----------------------------------------------------------------------------

POINTS = [{"name": "ff_bcs", "temp": 125}, {"name": "ss_wcs", "temp": -40}, {"name": "tt", "temp": 27}]


def test_compensation_models_the_chosen_codes_and_code_4(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text(json.dumps({"target_ua": 42.5, "band_pct": 15, "passed": True,
                                "points": [{"point": "ff_bcs 125 C", "code": 5}, {"point": "ss_wcs -40 C", "code": 7},
                                           {"point": "tt 27 C", "code": 0}]}))
    assert loop.trim_codes(path, POINTS) == {0: [4, 5, 6], 1: [4, 6, 7], 2: [0, 1, 4]}
    assert loop.trim_codes(None, POINTS) == {0: [4], 1: [4], 2: [4]}


@pytest.mark.parametrize("text", ["{garbled", '{"points": [{"point": "ff_bcs 125 C", "code": 5}]}',
                                  '{"target_ua": 42.5, "band_pct": 15, "passed": true, '
                                  '"points": [{"point": "ff_bcs 125 C", "code": 5}]}'])
def test_compensation_refuses_a_garbled_or_short_trim_record(tmp_path, text):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(loop.CompensationError):
        loop.trim_codes(path, POINTS)


# ----------------------------------------------------------------------------
# Sign-off benches
# ----------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "T0", "T1", "T2"]
DECK = """r2r_opamp test deck
vdd vdd 0 {vdd}
xdut   vdd vss inp inn out vss vss vdd  r2r_opamp
.include "$ROOT/benches/follower_nodes.inc"
.end
"""


@pytest.mark.parametrize("code, bits", [(4, ["vss", "vss", "vdd"]), (5, ["vdd", "vss", "vdd"]),
                                        (3, ["vdd", "vdd", "vss"]), (0, ["vss", "vss", "vss"])])
def test_deck_at_a_code(code, bits):
    line = [line for line in trim.with_code(DECK, code, PORTS).splitlines() if line.startswith("xdut")][0]
    assert line.split()[6:9] == bits


def test_deck_without_or_with_two_op_amps_fails():
    with pytest.raises(trim.TrimError, match="0 instances"):
        trim.with_code(DECK.replace("r2r_opamp\n.include", "other\n.include"), 4, PORTS)
    doubled = DECK.replace(".end", "xtwo vdd vss inp inn out vss vss vdd r2r_opamp\n.end")
    with pytest.raises(trim.TrimError, match="2 instances"):
        trim.with_code(doubled, 4, PORTS)


def test_bench_deck_takes_the_header_and_netlist_after_its_title(tmp_path):
    path = tmp_path / "loopgain.sp"
    path.write_text(DECK)
    point = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    lines = trim.bench_deck(path, point, "/project", 6, PORTS).splitlines()
    assert lines[:3] == ["r2r_opamp test deck", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert '.include "/project/benches/follower_nodes.inc"' in lines


def test_bench_outside_signoff_fails():
    with pytest.raises(trim.TrimError, match="SIGNOFF_HEADER"):
        trim.signoff_point({"SIGNOFF_DIR": "/tmp"})
    every = {f"SIGNOFF_{key}": "1" for key in trim.SIGNOFF_KEYS}
    with pytest.raises(trim.TrimError, match="no number"):
        trim.signoff_point(every | {"SIGNOFF_VCM": "mid"})


def test_flat_netlist_takes_the_devices_out_of_their_parts(tmp_path):
    sizing = {"vdd": 3.3, "devices": {"M25": {}}, "cells": {"r2r_opamp": {"parts": ["r2r_output"]}}}
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt r2r_opamp VDD VSS\nXM25 OUT A VDD VDD sg13_hv_pmos w=30u l=0.5u\n.ends\n")
    parts = tmp_path / "parts.spice"
    parts.write_text(".subckt r2r_opamp VDD VSS\nxr2r_output OUT A VDD VSS r2r_output\n.ends\n")
    assert trim.netlist_sizing(sizing, flat, 3.0) == dict(sizing, vdd=3.0, cells={})
    assert trim.netlist_sizing(sizing, parts, 3.0)["cells"] == sizing["cells"]
