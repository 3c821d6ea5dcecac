# ============================================================================
# test_gmcm.py   input-stage Gm sweep, its ammeters and its reading
# ============================================================================

import json
from pathlib import Path

import pytest

from clinch import gmcm, spice

ROOT = Path(__file__).parent.parent

FLAT = """\
.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM2 DN2 INN TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM3 DP1 INP TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
XM4 DP2 INN TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
XM7 TAILN VBN0 VSS VSS sg13_hv_nmos w=10u l=2u ng=2
Cw0 DN1 TAILN 11.9f
.ends
"""

PAIRS = """\
.subckt r2r_input_pairs INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS
XM1 DN1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM2 DN2 INN TAILN VSS sg13_hv_nmos w=24u l=3u ng=12
XM3 DP1 INP TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
XM4 DP2 INN TAILP VDD sg13_hv_pmos w=56u l=2u ng=28
.ends
"""

HIERARCHICAL = PAIRS + """
.subckt r2r_tails TAILN VBN0 VSS
XM7 TAILN VBN0 VSS VSS sg13_hv_nmos w=10u l=2u ng=2
.ends

.subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2
Xr2r_input_pairs INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS r2r_input_pairs
Xr2r_tails TAILN VBN0 VSS r2r_tails
.ends
"""


def row(vcm, gm_us, switch_n=-0.6, switch_p=-0.6, out_mv=0.0):
    return {"vcm": vcm, "gm_us": gm_us, "out_mv": out_mv, "switch_n_v": switch_n, "switch_p_v": switch_p,
            "powered_up": False}


def printed(vcms, gm=74e-6, skip=(), extra=()):
    """ngspice's lines of a sweep in the normal state, without the points of skip."""
    lines = ["Circuit: * gmcm"]
    for index, vcm in enumerate(vcms):
        if index in skip:
            continue
        lines.append(f"gmcm_op {index} {vcm:g} 0.0055 -0.66 -0.61 0")
        lines.append(f"gmcm_ac {index} {gm:g} {gm:g}")
    return "\n".join([*lines, *extra]) + "\n"


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_spread_takes_the_least_value_whichever_comes_first():
    rising = [row(0.0, 70.0), row(1.65, 80.0), row(3.3, 77.0)]
    falling = [row(0.0, 80.0), row(1.65, 70.0), row(3.3, 77.0)]
    for rows, least, most in ((rising, 0.0, 1.65), (falling, 1.65, 0.0)):
        found = gmcm.summary(rows)
        assert found["spread_pct"] == pytest.approx(100 * 10 / 70)
        assert (found["gm_min_vcm_v"], found["gm_max_vcm_v"]) == (least, most)
        assert (found["gm_min_us"], found["gm_max_us"]) == (70.0, 80.0)


def test_spread_near_the_limit_is_judged_on_the_right_side():
    limit = gmcm.spread_limit(ROOT / "signoff" / "r2r_opamp.limits.toml")
    assert limit == 15
    assert gmcm.within(gmcm.spread_pct([100.0, 114.99]), limit)
    assert gmcm.within(gmcm.spread_pct([100.0, 115.0]), limit)
    assert not gmcm.within(gmcm.spread_pct([100.0, 115.01]), limit)
    assert not gmcm.within(gmcm.spread_pct([115.01, 100.0]), limit)


def test_spread_of_a_gm_that_is_not_positive_fails():
    with pytest.raises(gmcm.GmcmError, match="least Gm"):
        gmcm.spread_pct([0.0, 70.0])


# ----------------------------------------------------------------------------
# Ammeters
# ----------------------------------------------------------------------------

def test_ammeters_on_the_flat_netlist():
    text, probes = gmcm.with_ammeters(FLAT)
    lines = text.splitlines()
    assert "vgmcm_m1 DN1 gmcm_m1 0" in lines and "vgmcm_m3 gmcm_m3 DP1 0" in lines
    assert "XM1 gmcm_m1 INP TAILN VSS sg13_hv_nmos w=24u l=3u ng=12" in lines
    assert "XM4 gmcm_m4 INN TAILP VDD sg13_hv_pmos w=56u l=2u ng=28" in lines
    assert "XM7 TAILN VBN0 VSS VSS sg13_hv_nmos w=10u l=2u ng=2" in lines
    assert probes == {"M1": ("i(v.xdut.vgmcm_m1)", 1), "M2": ("i(v.xdut.vgmcm_m2)", -1),
                      "M3": ("i(v.xdut.vgmcm_m3)", -1), "M4": ("i(v.xdut.vgmcm_m4)", 1)}


def test_ammeters_inside_the_part_of_the_hierarchical_netlist():
    text, probes = gmcm.with_ammeters(HIERARCHICAL)
    pairs = spice.subcircuits_of(text)["r2r_input_pairs"]["lines"]
    assert ["vgmcm_m2", "DN2", "gmcm_m2", "0"] in pairs and ["vgmcm_m4", "gmcm_m4", "DP2", "0"] in pairs
    assert probes["M3"] == ("i(v.xdut.xr2r_input_pairs.vgmcm_m3)", -1)
    assert len(spice.subcircuits_of(text)["r2r_opamp"]["lines"]) == 2


def test_ammeters_on_the_committed_schematic():
    _, probes = gmcm.with_ammeters((ROOT / "netlist" / "r2r_opamp.spice").read_text())
    assert sorted(probes) == ["M1", "M2", "M3", "M4"]


def test_missing_input_device_fails():
    with pytest.raises(gmcm.GmcmError, match="M3 0 times"):
        gmcm.with_ammeters(FLAT.replace("XM3 DP1 INP TAILP VDD sg13_hv_pmos w=56u l=2u ng=28\n", ""))


def test_doubled_input_device_fails():
    doubled = FLAT.replace("XM7", "XM2 DN2 INN TAILN VSS sg13_hv_nmos w=24u l=3u ng=12\nXM7")
    with pytest.raises(gmcm.GmcmError, match="M2 2 times"):
        gmcm.with_ammeters(doubled)

    # a part placed twice holds each device twice
    twice = HIERARCHICAL.replace("Xr2r_tails", "Xsecond INP INN TAILN TAILP DN1 DN2 DP1 DP2 VDD VSS "
                                               "r2r_input_pairs\nXr2r_tails")
    with pytest.raises(gmcm.GmcmError, match="M1 2 times"):
        gmcm.with_ammeters(twice)


def test_netlist_without_the_op_amp_fails():
    with pytest.raises(gmcm.GmcmError, match="no subcircuit r2r_opamp"):
        gmcm.with_ammeters(PAIRS)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_common_modes_cover_the_supply_in_steps_of_at_most_50_mv():
    vcms = gmcm.common_modes(3.3)
    assert len(vcms) == 67 and vcms[0] == 0.0 and vcms[-1] == 3.3
    assert max(second - first for first, second in zip(vcms, vcms[1:])) <= 0.05 + 1e-9
    assert gmcm.common_modes(3.0)[-1] == 3.0


def test_deck_places_the_op_amp_at_trim_code_4():
    _, probes = gmcm.with_ammeters(FLAT)
    ports = "VDD VSS INP INN OUT T0 T1 T2".split()
    text = gmcm.deck("title", [], ports, probes, ["dn1", "swn"], 3.3, ROOT / gmcm.NODES)
    assert "xdut   VDD VSS INP INN OUT VSS VSS VDD r2r_opamp" in text
    assert "while point < 67" in text and "ac dec 1 100000 1e+06" in text
    assert "real(i(v.xdut.vgmcm_m1) - i(v.xdut.vgmcm_m2) - i(v.xdut.vgmcm_m3) + i(v.xdut.vgmcm_m4))" in text
    with pytest.raises(gmcm.GmcmError, match="ports"):
        gmcm.instance_line(["VDD", "VSS", "INP", "INN", "OUT", "T0", "T1"])


def test_nodeset_nets_are_read_from_the_include():
    nets = gmcm.node_names(ROOT / gmcm.NODES)
    assert nets[:2] == ["vbn0", "vbp0"] and "swn" in nets and "sp2" in nets


# ----------------------------------------------------------------------------
# Switch transitions
# ----------------------------------------------------------------------------

def test_transitions_are_found_where_each_switch_starts_to_conduct_for_good():
    rows = [row(0.0, 75, switch_p=-0.02), row(0.5, 75, switch_p=-0.06), row(1.0, 75, switch_p=-0.14),
            row(1.5, 75), row(2.0, 75, switch_n=-0.3), row(2.5, 75, switch_n=-0.05), row(3.0, 75, switch_n=0.01)]
    assert gmcm.transition(rows, "switch_n_v", rising=True) == pytest.approx(2.0 + 0.5 * 0.2 / 0.25)
    assert gmcm.transition(rows, "switch_p_v", rising=False) == pytest.approx(0.5 + 0.5 * 0.04 / 0.08)

    # a switch that leaves off again near its end counts from its last turn-on
    rows[5]["switch_n_v"], rows[4]["switch_n_v"] = -0.2, -0.05
    assert gmcm.transition(rows, "switch_n_v", rising=True) == pytest.approx(2.5 + 0.5 * 0.1 / 0.21)


def test_a_switch_that_never_conducts_has_no_transition():
    rows = [row(vcm, 75) for vcm in (0.0, 1.0, 2.0, 3.0)]
    assert gmcm.transition(rows, "switch_n_v", rising=True) is None
    assert gmcm.summary(rows)["switch_p_vcm_v"] is None
    assert any("does not conduct" in line for line in gmcm.report(gmcm.summary(rows)))


# ----------------------------------------------------------------------------
# Reading a sweep
# ----------------------------------------------------------------------------

VCMS = gmcm.common_modes(0.2)


def test_a_clean_sweep_is_read_in_order():
    rows = gmcm.read_sweep(printed(VCMS), VCMS)
    assert [found["vcm"] for found in rows] == VCMS
    assert rows[0]["gm_us"] == pytest.approx(74.0) and rows[0]["switch_n_v"] == -0.66


def test_a_missing_output_fails():
    with pytest.raises(gmcm.GmcmError, match="no figure at 0 V"):
        gmcm.read_sweep("", VCMS)


def test_a_point_without_a_figure_fails():
    with pytest.raises(gmcm.GmcmError, match="no figure at 0.1 V"):
        gmcm.read_sweep(printed(VCMS, skip=(2,)), VCMS)


def test_a_garbled_line_fails():
    text = printed(VCMS).replace("gmcm_ac 1 7.4e-05 7.4e-05", "gmcm_ac 1 $&gm_read 7.4e-05")
    with pytest.raises(gmcm.GmcmError, match="unparsed line"):
        gmcm.read_sweep(text, VCMS)
    with pytest.raises(gmcm.GmcmError, match="not finite"):
        gmcm.read_sweep(printed(VCMS).replace("gmcm_ac 3 7.4e-05", "gmcm_ac 3 nan"), VCMS)
    with pytest.raises(gmcm.GmcmError, match="printed twice"):
        gmcm.read_sweep(printed(VCMS, extra=["gmcm_ac 2 7e-05 7e-05"]), VCMS)


def test_a_point_out_of_the_normal_state_fails():
    both = printed(VCMS).replace("gmcm_op 2 0.1 0.0055 -0.66 -0.61 0", "gmcm_op 2 0.1 0.0055 0.01 -0.05 1")
    with pytest.raises(gmcm.GmcmError, match="normal state at 0.1 V .both current switches"):
        gmcm.read_sweep(both, VCMS)
    stalled = printed(VCMS).replace("gmcm_op 4 0.2 0.0055", "gmcm_op 4 0.2 -812.5")
    with pytest.raises(gmcm.GmcmError, match="normal state at 0.2 V .OUT -812.5 mV"):
        gmcm.read_sweep(stalled, VCMS)


def test_a_reading_off_the_plateau_fails():
    text = printed(VCMS).replace("gmcm_ac 1 7.4e-05 7.4e-05", "gmcm_ac 1 7.4e-05 7.1e-05")
    with pytest.raises(gmcm.GmcmError, match="off its plateau"):
        gmcm.read_sweep(text, VCMS)


def test_a_point_that_does_not_converge_fails_the_run(tmp_path, monkeypatch):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(FLAT)
    vcms = gmcm.common_modes(3.3)

    def failed(deck, folder, name="deck", recovered=False):
        log = Path(folder) / f"{name}.log"
        log.write_text(printed(vcms, skip=(30,)) + "Warning: source stepping failed\n")
        raise spice.SpiceError(f"ngspice reported 'Warning: source stepping failed'; see {log}")

    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(gmcm.GmcmError, match=r"source stepping failed.*no figure at 1\.5 V"):
        gmcm.sweep(netlist, [], tmp_path / "run", 3.3, "title", ROOT)


def test_spice_voids_a_log_whose_point_did_not_converge():
    assert spice.fault(printed(VCMS) + "Warning: source stepping failed\n") is not None


# ----------------------------------------------------------------------------
# Records and the check
# ----------------------------------------------------------------------------

def test_sweep_record_round_trip_and_garbled_records(tmp_path):
    rows = [row(0.0, 75.0), row(0.05, 76.0)]
    path = tmp_path / "gmcm.json"
    gmcm.write_record(path, gmcm.record(rows, gmcm.summary(rows), 6.0, corner="tt", temp=27.0))
    assert gmcm.read_record(path)["points"][1]["gm_us"] == 76.0

    with pytest.raises(gmcm.GmcmError, match="missing sweep"):
        gmcm.read_record(tmp_path / "missing.json")
    path.write_text("{")
    with pytest.raises(gmcm.GmcmError, match="no valid JSON"):
        gmcm.read_record(path)
    path.write_text(json.dumps({"points": [{"vcm": 0.0, "gm_us": "x"}]}))
    with pytest.raises(gmcm.GmcmError, match="garbled point"):
        gmcm.read_record(path)


def test_check_compares_each_common_mode_within_5_percent():
    rows = [row(0.3, 75.0), row(1.65, 74.0), row(3.0, 80.0)]
    compared = gmcm.compare(rows, {0.3: 75.5, 1.65: 74.0, 3.0: 75.0})
    assert [entry["passed"] for entry in compared] == [True, True, False]
    assert compared[2]["error_pct"] == pytest.approx(6.667, abs=1e-3)
    with pytest.raises(gmcm.GmcmError, match="no point at 0.3 V"):
        gmcm.compare(rows[1:], {0.3: 75.0})


def test_the_bench_refuses_to_run_outside_signoff_without_a_corner():
    with pytest.raises(gmcm.GmcmError, match="SIGNOFF_HEADER"):
        gmcm.signoff_point({"SIGNOFF_NETLIST": "cells.spice"})


def test_a_corner_the_limits_file_lacks_fails():
    with pytest.raises(gmcm.GmcmError, match="0 corners named nokit"):
        gmcm.corner_of(ROOT / "signoff" / "r2r_opamp.limits.toml", "nokit")
