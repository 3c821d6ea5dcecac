# ============================================================================
# test_regions.py   saturation margins, their worst points and listed misses
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from clinch import cli, kit, regions, spice
from clinch.regions import RegionsError
from test_op import MIRROR, SIZING

CASES  = Path(__file__).parent / "cases"
LIMITS = CASES / "regions_limits.toml"
BROKEN = CASES / "op_broken.spice"

TT_27 = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}


def at(vcm=1.65, code=4, name="tt", temp=27):
    return dict(TT_27, name=name, temp=temp, vcm=vcm, code=code)


def marking(**modes):
    return {name: {"device": name, "type": "nmos", "modes": chosen} for name, chosen in modes.items()}


def figures(**margins_mv):
    """Figures whose VDS lies the given margin above a VDSAT of 0.3 V."""
    return {name: {"vds": 0.3 + value / 1e3, "vdss": 0.3} for name, value in margins_mv.items()}


def marked_sizing(**saturated):
    data = json.loads(json.dumps(SIZING))
    for name, device in data["devices"].items():
        device["saturated"] = saturated.get(name)
    return data


# ----------------------------------------------------------------------------
# Bar
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("margin_mv, passed", [(49.9, False), (50.1, True), (-20.0, False)])
def test_bar(margin_mv, passed):
    rows = regions.margins(marking(M1=(1.65,)), at(), figures(M1=margin_mv))
    assert rows[0]["margin_mv"] == pytest.approx(margin_mv)
    assert regions.passes(rows[0]) is passed
    judged_pass, lines, reasons = regions.judge(regions.worst(rows), [], set(), marking(M1=(1.65,)))
    assert judged_pass is passed and (not reasons) is passed


def test_margin_takes_magnitudes():
    row = regions.margin({"M5": {"vds": -1.5, "vdss": -0.4}}, "M5", "tt")
    assert row["margin_mv"] == pytest.approx(1100.0)
    assert row["vds"] == pytest.approx(1.5) and row["vdsat"] == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Worst point and order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(80.0, 60.0), (60.0, 80.0)])
def test_worst_point_in_both_orders(first, second):
    mark = marking(M1=(0.3, 3.0))
    rows = (regions.margins(mark, at(vcm=0.3), figures(M1=first))
            + regions.margins(mark, at(vcm=3.0), figures(M1=second)))
    least = regions.worst(rows)
    assert len(least) == 1
    assert least[0]["margin_mv"] == pytest.approx(60.0)
    assert least[0]["at"]["vcm"] == (3.0 if second < first else 0.3)


@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_two_devices_sorted_by_margin_in_both_orders(order):
    values = {"MA": 120.0, "MB": 70.0}
    mark = marking(**{name: (1.65,) for name in order})
    rows = regions.margins(mark, at(), figures(**{name: values[name] for name in order}))
    least = regions.worst(rows)
    assert [row["device"] for row in least] == ["MB", "MA"]
    assert regions.report(least).splitlines()[1].startswith("MB")


def test_device_judged_only_at_its_common_modes():
    mark = marking(M1=(1.65, 3.0), M2=(0.3, 1.65, 3.0))
    rows = []
    for vcm in regions.COMMON_MODES:
        rows += regions.margins(mark, at(vcm=vcm), figures(M1=10.0 if vcm == 0.3 else 200.0, M2=100.0))
    assert sorted(row["at"]["vcm"] for row in rows if row["device"] == "M1") == [1.65, 3.0]
    least = {row["device"]: row for row in regions.worst(rows)}
    assert least["M1"]["margin_mv"] == pytest.approx(200.0)


def test_runs_cross_points_common_modes_and_codes():
    chosen = regions.runs(regions.row_points(LIMITS, regions.ROW))
    codes = [4, 2, 0, 1, 3, 5, 6, 7]
    assert [(run["vcm"], run["code"]) for run in chosen] == [(vcm, code) for vcm in (0.3, 1.65, 3.0)
                                                             for code in codes]
    assert all(run["name"] == "tt" and run["temp"] == 27 for run in chosen)


def test_margins_only_at_their_codes_and_shares_at_every_code():
    mark, sharing = marking(M1=(1.65,)), {"M1": {"of": "M2", "least": 0.3}}
    chosen = [at(code=code) for code in (4, 2, 0, 7)]
    found = [({"M1": {"vds": 0.39, "vdss": 0.3, "ids": 1e-6}, "M2": {"ids": 2e-6}}, None) for _ in chosen]
    rows, share_rows, failures = regions.collect(mark, sharing, chosen, found)
    assert [row["at"]["code"] for row in rows] == [4, 2]
    assert [row["at"]["code"] for row in share_rows] == [4, 2, 0, 7] and not failures


def trim_record(tmp_path, points):
    path = tmp_path / "trim.json"
    path.write_text(json.dumps({"generator": "clinch trim", "points": points}))
    return path


@pytest.mark.parametrize("code, expected", [(5, {4, 2, 5, 6}), (7, {4, 2, 6, 7}), (0, {4, 2, 0, 1}),
                                            (3, {4, 2, 3})])
def test_margins_at_the_chosen_code_and_the_codes_beside_it(tmp_path, code, expected):
    trimmed = regions.chosen_codes(trim_record(tmp_path, [{"point": "tt 27 C", "code": code}]))
    assert regions.margin_codes(at(), trimmed) == expected
    assert regions.margin_codes(at()) == {4, 2}


def test_collect_judges_margins_at_each_points_own_codes(tmp_path):
    trimmed = regions.chosen_codes(trim_record(tmp_path, [{"point": "tt 27 C", "code": 7},
                                                          {"point": "tt -40 C", "code": 5}]))
    mark = marking(M1=(1.65,))
    chosen = [at(code=code, temp=temp) for temp in (27, -40) for code in range(8)]
    found = [({"M1": {"vds": 0.39, "vdss": 0.3, "ids": 1e-6}}, None) for _ in chosen]
    rows, _, _ = regions.collect(mark, {}, chosen, found, trimmed)
    judged = sorted((row["at"]["temp"], row["at"]["code"]) for row in rows)
    assert judged == sorted([(27, code) for code in (2, 4, 6, 7)] + [(-40, code) for code in (2, 4, 5, 6)])


@pytest.mark.parametrize("points, message", [
    ([{"point": "tt 27 C", "code": 8}], "not one of 0 to 7"),
    ([{"point": "tt 27 C", "code": "5"}], "not one of 0 to 7"),
    ([{"point": "tt 27 C"}], "garbled point"),
    ([{"point": "tt 27 C", "code": 5}, {"point": "tt 27 C", "code": 6}], "gives tt 27 C twice"),
    ([], "holds no points"),
])
def test_a_garbled_trim_record_fails(tmp_path, points, message):
    with pytest.raises(RegionsError, match=message):
        regions.chosen_codes(trim_record(tmp_path, points))


def test_a_missing_trim_record_or_point_fails(tmp_path):
    with pytest.raises(RegionsError, match="missing trim record"):
        regions.chosen_codes(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(RegionsError, match="no valid JSON"):
        regions.chosen_codes(tmp_path / "bad.json")
    trimmed = regions.chosen_codes(trim_record(tmp_path, [{"point": "tt -40 C", "code": 5}]))
    with pytest.raises(RegionsError, match="gives no code at tt 27 C"):
        regions.margin_codes(at(), trimmed)


def test_cli_fails_on_a_trim_record_without_the_point(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(marked_sizing(M2=["all"])))
    record = trim_record(tmp_path, [{"point": "ss_wcs 125 C", "code": 6}])
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(MIRROR), "--limits", str(LIMITS),
                     "--out", str(tmp_path), "--trim", str(record)]) == 1
    assert "the trim record gives no code at tt 27 C" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Current shares of the floating sources
# ----------------------------------------------------------------------------

SHARING = {"M21": {"of": "M14", "least": 0.3}}


def share_figures(own_ua, branch_ua):
    """Drain currents as a PMOS reads them, negative."""
    return {"M21": {"ids": -own_ua * 1e-6}, "M14": {"ids": -branch_ua * 1e-6}}


@pytest.mark.parametrize("own_ua, passed", [(2.99, False), (3.0, True), (3.01, True), (0.0, False)])
def test_share_bar(own_ua, passed):
    rows = regions.shares(SHARING, at(), share_figures(own_ua, 10.0))
    assert rows[0]["share"] == pytest.approx(own_ua / 10.0)
    assert rows[0]["id_ua"] == pytest.approx(own_ua) and rows[0]["branch_ua"] == pytest.approx(10.0)
    lines, reasons = regions.judge_shares(regions.least_shares(rows), [], set(), SHARING)
    assert (not reasons) is passed
    assert bool(lines) is not passed


@pytest.mark.parametrize("first, second", [(4.0, 6.0), (6.0, 4.0)])
def test_least_share_in_both_orders(first, second):
    rows = (regions.shares(SHARING, at(code=0), share_figures(first, 10.0))
            + regions.shares(SHARING, at(code=7), share_figures(second, 10.0)))
    least = regions.least_shares(rows)
    assert len(least) == 1 and least[0]["share"] == pytest.approx(0.4)
    assert least[0]["at"]["code"] == (0 if first < second else 7)


@pytest.mark.parametrize("order", [("M21", "M22"), ("M22", "M21")])
def test_two_sources_sorted_by_share_in_both_orders(order):
    sharing = {name: {"of": "M14", "least": 0.3} for name in order}
    found = {"M21": {"ids": 8e-6}, "M22": {"ids": 4e-6}, "M14": {"ids": 1.2e-5}}
    least = regions.least_shares(regions.shares(sharing, at(), found))
    assert [row["device"] for row in least] == ["M22", "M21"]
    assert regions.share_report(least).splitlines()[1].startswith("M22")


@pytest.mark.parametrize("found, message", [
    ({"M14": {"ids": 1e-5}}, "ids of M21 is missing"),
    ({"M21": {"ids": 1e-6}}, "ids of M14 is missing"),
    ({"M21": {"ids": math.nan}, "M14": {"ids": 1e-5}}, "ids of M21 at .* is nan"),
    ({"M21": {"ids": "1u"}, "M14": {"ids": 1e-5}}, "ids of M21 at .* is '1u'"),
    ({"M21": {"ids": True}, "M14": {"ids": 1e-5}}, "ids of M21 at .* is True"),
    ({"M21": {"ids": 1e-6}, "M14": {"ids": 0.0}}, "M14 carries no current"),
])
def test_missing_or_garbled_current_fails(found, message):
    with pytest.raises(RegionsError, match=message):
        regions.shares(SHARING, at(), found)


def shared_sizing(**shares):
    data = marked_sizing(M2=["all"])
    for name, share in shares.items():
        data["devices"][name]["share"] = share
    return data


def test_shares_of_the_sizing():
    assert regions.shared(shared_sizing(M6={"of": "M5", "least": 0.25})) == {"M6": {"of": "M5", "least": 0.25}}
    assert regions.shared(marked_sizing(M2=["all"])) == {}


@pytest.mark.parametrize("share, message", [
    ({"of": "M5"}, "must give of and least"),
    (0.3, "must give of and least"),
    ({"of": "M9", "least": 0.3}, "names 'M9', which is no other device"),
    ({"of": "M6", "least": 0.3}, "names 'M6', which is no other device"),
    ({"of": "M5", "least": 0.0}, "above 0 and at most 1"),
    ({"of": "M5", "least": 1.2}, "above 0 and at most 1"),
    ({"of": "M5", "least": True}, "above 0 and at most 1"),
])
def test_garbled_share_field_fails(share, message):
    with pytest.raises(RegionsError, match=message):
        regions.shared(shared_sizing(M6=share))


def test_listed_share_miss_and_stale_rows(tmp_path):
    least = regions.least_shares(regions.shares(SHARING, at(), share_figures(1.0, 10.0)))
    listed = pending(tmp_path, "miss:share:M21  starved at code 7\nmiss:regions:M2  other check\n")
    assert listed == {"M2"} and regions.listed_misses(tmp_path / "pending", regions.SHARE_PREFIX) == {"M21"}
    lines, reasons = regions.judge_shares(least, [], {"M21"}, SHARING)
    assert not reasons and lines[0].startswith("listed miss share M21 0.100 of M14")

    passing = regions.least_shares(regions.shares(SHARING, at(), share_figures(5.0, 10.0)))
    lines, reasons = regions.judge_shares(passing, [], {"M21", "M9"}, SHARING)
    assert reasons == ["stale miss:share:M21", "stale miss:share:M9"]


def test_floating_source_without_a_share_fails():
    lines, reasons = regions.judge_shares([], [], set(), SHARING)
    assert lines == ["M21 is a floating source but has no share"] and reasons == ["M21 share not judged"]


# ----------------------------------------------------------------------------
# Missing or garbled figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure, message", [
    ({}, "M1 is missing"),
    ({"M1": {"vds": 1.0}}, "vdss of M1 is missing"),
    ({"M1": {"vds": math.nan, "vdss": 0.2}}, "vds of M1 at .* is nan"),
    ({"M1": {"vds": 1.0, "vdss": "0.2 V"}}, "vdss of M1 at .* is not a number"),
    ({"M1": {"vds": None, "vdss": 0.2}}, "vds of M1 at .* is not a number"),
])
def test_missing_or_garbled_figure_fails(figure, message):
    with pytest.raises(RegionsError, match=message):
        regions.margins(marking(M1=(1.65,)), at(), figure)


# ----------------------------------------------------------------------------
# Saturated field of the sizing
# ----------------------------------------------------------------------------

def test_marking_of_the_sizing():
    found = regions.marked(marked_sizing(M2=["all"], M5=[3.0, 1.65]))
    assert set(found) == {"M2", "M5"}
    assert found["M2"]["modes"] == regions.COMMON_MODES
    assert found["M5"]["modes"] == (1.65, 3.0) and found["M5"]["type"] == "pmos"


def test_only_the_drain_half_of_a_split_device_is_marked():
    data = marked_sizing(M2=["all"])
    data["devices"]["M2"]["split"] = {"net": "SN", "halves": ["M2A", "M2B"], "l_um": 1.0}
    assert set(regions.marked(data)) == {"M2B"}


@pytest.mark.parametrize("value, message", [
    ("all", "must be null"),
    ([], "must be null"),
    (["all", 1.65], "holds 'all'"),
    ([1.65, True], "holds True"),
    ([float("nan")], "holds nan"),
    ([1.0], "names 1 V, which no run"),
])
def test_garbled_saturated_field_fails(value, message):
    with pytest.raises(RegionsError, match=message):
        regions.marked(marked_sizing(M2=value))


def test_sizing_without_saturated_field_or_marking_fails():
    data = marked_sizing()
    del data["devices"]["M3"]["saturated"]
    with pytest.raises(RegionsError, match="M3 of the sizing has no saturated field"):
        regions.marked(data)
    with pytest.raises(RegionsError, match="marks no device"):
        regions.marked(marked_sizing())


def test_cli_fails_on_missing_files(tmp_path, capsys):
    assert cli.main(["check-regions", "--sizing", str(tmp_path / "none.json"), "--netlist", str(MIRROR),
                     "--limits", str(LIMITS), "--out", str(tmp_path)]) == 1
    assert "clinch check-regions: missing sizing file" in capsys.readouterr().err

    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(marked_sizing(M2=["all"])))
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(tmp_path / "none.spice"),
                     "--limits", str(LIMITS), "--out", str(tmp_path)]) == 1
    assert "missing netlist" in capsys.readouterr().err
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(MIRROR),
                     "--limits", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "cannot read the limits file" in capsys.readouterr().err
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(MIRROR), "--limits", str(LIMITS),
                     "--out", str(tmp_path), "--pending", str(tmp_path / "none")]) == 1
    assert "missing pending list" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return regions.listed_misses(path)


def judged(margins_mv, listed):
    mark = marking(**{name: (1.65,) for name in margins_mv})
    least = regions.worst(regions.margins(mark, at(), figures(**margins_mv)))
    return regions.judge(least, [], listed, mark)


def test_listed_miss_does_not_fail(tmp_path):
    listed = pending(tmp_path, "# rows\nmiss:regions:M2   under the bar\nmiss:sizing:M1  other check\n")
    assert listed == {"M2"}
    passed, lines, reasons = judged({"M1": 80.0, "M2": 30.0}, listed)
    assert passed and not reasons and lines == ["listed miss M2 30.0 mV at tt 27 C, 1.65 V, code 4"]


def test_unlisted_miss_fails(tmp_path):
    passed, lines, reasons = judged({"M1": 40.0, "M2": 30.0}, pending(tmp_path, "miss:regions:M2 x\n"))
    assert not passed and lines[0] == "listed miss M2 30.0 mV at tt 27 C, 1.65 V, code 4"
    assert lines[1].startswith("unlisted miss M1 40.0 mV")
    assert regions.verdict_line(passed, [], reasons).startswith("check-regions: MISS (M1 40.0 mV at tt 27 C")


def test_listed_device_that_passes_is_stale(tmp_path):
    passed, lines, reasons = judged({"M1": 80.0, "M2": 60.0}, pending(tmp_path, "miss:regions:M2 x\n"))
    assert not passed and lines == ["miss:regions:M2 is listed but passes; remove the row"]
    assert reasons == ["stale miss:regions:M2"]


def test_listed_device_that_is_not_marked_is_stale(tmp_path):
    passed, lines, reasons = judged({"M1": 80.0}, pending(tmp_path, "miss:regions:M9 x\n"))
    assert not passed and "no marked instance" in lines[0]


def test_failed_run_fails_with_its_point():
    mark = marking(M1=(1.65,))
    chosen = [at(vcm=1.65, code=4), at(vcm=1.65, code=2)]
    rows, _, failures = regions.collect(mark, {}, chosen, [(figures(M1=90.0), None), (None, "ngspice reported 'x'")])
    passed, lines, reasons = regions.judge(regions.worst(rows), failures, set(), mark)
    assert not passed and reasons == ["1 failed run"]
    assert lines == ["failed run at tt 27 C, 1.65 V, code 2: ngspice reported 'x'"]


def test_marked_device_without_margin_fails():
    passed, lines, reasons = regions.judge([], [], set(), marking(M1=(1.65,)))
    assert not passed and lines == ["M1 is marked but has no margin"]


# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------

HAND_HEADER = """* op_mirror by hand, follower at 1.65 V, trim code 4, tt 27 C
{models}
.include "{netlist}"
.temp 27
vdd  VDD 0 3.3
vss  VSS 0 0
vinp INP 0 1.65
vt2  T2  0 3.3
vt1  T1  0 0
vt0  T0  0 0
xdut VDD VSS INP OUT OUT T0 T1 T2 r2r_opamp
.control
op
"""

HAND_DECK = HAND_HEADER + """let m1_vds   = v(xdut.a)
let m2_vds   = v(out)
let m3_vds   = v(vdd) - v(xdut.a)
let m5_vds   = v(vdd) - v(out)
let m6_vds   = v(out)
let m1_vdsat = @n.xdut.xm1.nsg13_hv_nmos[vdss]
let m2_vdsat = @n.xdut.xm2.nsg13_hv_nmos[vdss]
let m3_vdsat = @n.xdut.xm3.nsg13_hv_pmos[vdss]
let m5_vdsat = @n.xdut.xm5.nsg13_hv_pmos[vdss]
let m6_vdsat = @n.xdut.xm6.nsg13_hv_nmos[vdss]
print m1_vds m2_vds m3_vds m5_vds m6_vds
print m1_vdsat m2_vdsat m3_vdsat m5_vdsat m6_vdsat
.endc
.end
"""


def test_margin_against_a_hand_deck(tmp_path):
    data = marked_sizing(M1=["all"], M2=["all"], M3=["all"], M5=["all"], M6=["all"])
    run = at()
    [(found, error)] = regions.run_codes((data, str(MIRROR), run, [4], str(tmp_path / "tool"), None))
    assert error is None
    tool = {row["device"]: row["margin_mv"] for row in regions.margins(regions.marked(data), run, found)}

    deck = HAND_DECK.format(models="\n".join(kit.model_lines("tt", "typ", "typ")), netlist=MIRROR.resolve())
    names = [f"{name}_{quantity}" for name in ("m1", "m2", "m3", "m5", "m6") for quantity in ("vds", "vdsat")]
    hand = spice.run(deck, tmp_path / "hand").figures(names)
    for name in ("M1", "M2", "M3", "M5", "M6"):
        expected = 1e3 * (hand[f"{name.lower()}_vds"] - abs(hand[f"{name.lower()}_vdsat"]))
        assert tool[name] == pytest.approx(expected, abs=1.0), name

    # M6, gate at the supply, sits in triode
    assert tool["M6"] < 0 < tool["M2"]


def test_spice_error_is_returned_with_no_figures(tmp_path):
    found = regions.run_codes((marked_sizing(M2=["all"]), str(BROKEN), at(), [4, 2], str(tmp_path), None))
    assert len(found) == 2 and all(figure is None and "ngspice" in error for figure, error in found)


def test_cli_fails_on_every_failed_run(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(marked_sizing(M1=["all"])))
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(BROKEN), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "check")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "failed run at tt 27 C, 3 V, code 2: the power-up failed at every step tried" in "\n".join(out)
    assert out[-1] == "check-regions: MISS (24 failed runs; bar 50 mV)"
    record = json.loads((tmp_path / "check" / "check_regions.json").read_text())
    assert record["verdict"] == "MISS" and len(record["failures"]) == 24


@pytest.mark.parametrize("listing, status", [("", 1), ("miss:regions:M6  triode at code 4\n", 0)])
def test_cli_on_the_mirror(tmp_path, capsys, listing, status):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(marked_sizing(M2=[1.65], M5=[1.65], M6=[1.65])))
    listed = tmp_path / "pending"
    listed.write_text(listing)
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(MIRROR), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "check"), "--pending", str(listed)]) == status
    out = capsys.readouterr().out.splitlines()
    assert out[-1].startswith("check-regions: PASS" if status == 0 else "check-regions: MISS (M6 ")

    record = json.loads((tmp_path / "check" / "check_regions.json").read_text())
    assert record["runs"] == 24
    assert [row["device"] for row in record["rows"]][0] == "M6"
    assert record["rows"][0]["at"]["code"] == 4 and record["rows"][0]["at"]["vcm"] == 1.65


HAND_SHARE_DECK = HAND_HEADER + """let m5_id = @n.xdut.xm5.nsg13_hv_pmos[ids]
let m6_id = @n.xdut.xm6.nsg13_hv_nmos[ids]
print m5_id m6_id
.endc
.end
"""


def test_share_against_a_hand_deck(tmp_path):
    data = shared_sizing(M6={"of": "M5", "least": 0.1})
    run = at()
    [(found, error)] = regions.run_codes((data, str(MIRROR), run, [4], str(tmp_path / "tool"), None))
    assert error is None
    [row] = regions.shares(regions.shared(data), run, found)

    deck = HAND_SHARE_DECK.format(models="\n".join(kit.model_lines("tt", "typ", "typ")), netlist=MIRROR.resolve())
    hand = spice.run(deck, tmp_path / "hand").figures(["m5_id", "m6_id"])
    assert row["share"] == pytest.approx(abs(hand["m6_id"]) / abs(hand["m5_id"]), rel=1e-3)
    assert 0.05 < row["share"] < 0.95


@pytest.mark.parametrize("listing, status", [("", 1), ("miss:share:M6  off while T2 is low\n", 0)])
def test_cli_share_on_the_mirror(tmp_path, capsys, listing, status):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(shared_sizing(M6={"of": "M5", "least": 0.1})))
    listed = tmp_path / "pending"
    listed.write_text(listing)
    assert cli.main(["check-regions", "--sizing", str(path), "--netlist", str(MIRROR), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "check"), "--pending", str(listed)]) == status
    out = capsys.readouterr().out
    assert "least share of each floating source at codes 0 to 7:" in out
    record = json.loads((tmp_path / "check" / "check_regions.json").read_text())
    [row] = record["shares"]
    assert row["device"] == "M6" and row["at"]["code"] < 4 and row["share"] < 0.01
