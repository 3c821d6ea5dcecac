# ============================================================================
# test_check.py   sizing and gm-match checks against .op figures
# ============================================================================

import json
from pathlib import Path

import pytest

from clinch import check, cli, op
from clinch.check import CheckError
from test_op import MIRROR, SIZING

DESIGN = Path(__file__).parents[1] / "designs" / "r2r_opamp.toml"


def sizing(predicted):
    return {"corner": "tt", "temp": 27.0, "vdd": 3.3,
            "devices": {name: {"type": "nmos", "model": "sg13_hv_nmos",
                               "predicted": {"id_ua": id_ua, "gm_us": gm_us}}
                        for name, (id_ua, gm_us) in predicted.items()}}


def measured(currents):
    return {name: {"ids": ids, "gm": gm} for name, (ids, gm) in currents.items()}


def one_row(id_ua, gm_us):
    return check.sizing_rows(sizing({"M1": (id_ua, gm_us)}), measured({"M1": (100e-6, 100e-6)}))[0]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("id_ua, passed", [(110.0, True), (110.1, False), (90.0, True), (89.9, False)])
def test_id_limit(id_ua, passed):
    row = one_row(id_ua, 100.0)
    assert row["id_error_pct"] == pytest.approx(id_ua - 100)
    assert row["pass"] is passed


@pytest.mark.parametrize("gm_us, passed", [(115.0, True), (115.1, False), (85.0, True), (84.9, False)])
def test_gm_limit(gm_us, passed):
    row = one_row(100.0, gm_us)
    assert row["gm_error_pct"] == pytest.approx(gm_us - 100)
    assert row["pass"] is passed


@pytest.mark.parametrize("second_gm, passed", [(110e-6, True), (110.1e-6, False),
                                               (90e-6, True), (89.9e-6, False)])
def test_gm_match_limit(second_gm, passed):
    data = sizing({"M19": (1, 1), "M20": (1, 1)})
    match = check.gm_match(data, measured({"M19": (5e-6, 100e-6), "M20": (5e-6, second_gm)}))
    assert match["gm_mismatch_pct"] == pytest.approx(second_gm * 1e6 - 100)
    assert match["pass"] is passed


# ----------------------------------------------------------------------------
# Worst device
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_worst_follows_the_larger_error(order):
    # MA is off by +3 % in ID and -8 % in gm, MB by -5 % and +2 %
    predicted = {"MA": (103.0, 92.0), "MB": (95.0, 102.0)}
    rows = check.sizing_rows(sizing({name: predicted[name] for name in order}),
                             measured({"MA": (100e-6, 100e-6), "MB": (100e-6, 100e-6)}))
    assert check.worst(rows, "id")["device"] == "MB"
    assert check.worst(rows, "gm")["device"] == "MA"
    assert check.sizing_report(rows).splitlines()[-1] == \
        "check-sizing: PASS (worst ID MB -5.00 %, worst gm MA -8.00 %)"


def test_report_marks_a_miss():
    rows = check.sizing_rows(sizing({"MA": (100.0, 100.0), "MB": (120.0, 100.0)}),
                             measured({"MA": (100e-6, 100e-6), "MB": (100e-6, 100e-6)}))
    lines = check.sizing_report(rows).splitlines()
    assert lines[1].endswith("PASS") and lines[2].endswith("MISS")
    assert lines[-1].startswith("check-sizing: MISS (worst ID MB +20.00 %")


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_device_missing_from_op_fails():
    data = sizing({"M1": (2.0, 36.0), "M2": (2.0, 36.0)})
    with pytest.raises(CheckError, match="M2 of the sizing is missing"):
        check.sizing_rows(data, measured({"M1": (2e-6, 36e-6)}))
    with pytest.raises(CheckError, match="M20 of the sizing is missing"):
        check.gm_match(sizing({"M19": (1, 1), "M20": (1, 1)}), measured({"M19": (2e-6, 36e-6)}))
    with pytest.raises(CheckError, match="M19 is not a device"):
        check.gm_match(data, measured({"M1": (2e-6, 36e-6), "M2": (2e-6, 36e-6)}))


@pytest.mark.parametrize("op_point, message", [
    ({"ids": 2e-6}, "gm of M1 is missing"),
    ({"ids": "2e-6 A", "gm": 36e-6}, "not a number"),
    ({"ids": float("nan"), "gm": 36e-6}, "nan"),
    ({"ids": 0.0, "gm": 36e-6}, "not a positive"),
])
def test_garbled_op_figure_fails(op_point, message):
    with pytest.raises(CheckError, match=message):
        check.sizing_rows(sizing({"M1": (2.0, 36.0)}), {"M1": op_point})


def test_cli_fails_on_missing_files(tmp_path, capsys):
    assert cli.main(["check-sizing", "--sizing", str(tmp_path / "none.json"),
                     "--netlist", str(MIRROR), "--out", str(tmp_path)]) == 1
    assert "clinch check-sizing: missing sizing file" in capsys.readouterr().err

    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing({"M1": (2.0, 36.0)})))
    assert cli.main(["check-sizing", "--sizing", str(path),
                     "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "missing netlist" in capsys.readouterr().err
    assert cli.main(["check-gm-match", "--sizing", str(path),
                     "--netlist", str(MIRROR), "--out", str(tmp_path)]) == 1
    assert "M19 is not a device" in capsys.readouterr().err

    path.write_text("{ garbled")
    assert cli.main(["check-sizing", "--sizing", str(path),
                     "--netlist", str(MIRROR), "--out", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, status", [(1.05, 0), (1.12, 1)])
def test_cli_on_the_mirror(tmp_path, capsys, scale, status):
    reading = op.run(SIZING, MIRROR, tmp_path / "reference")
    data = json.loads(json.dumps(SIZING))
    for name, device in data["devices"].items():
        device["predicted"] = {"id_ua": scale * 1e6 * reading[name]["ids"],
                               "gm_us": 1e6 * reading[name]["gm"]}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))

    out = tmp_path / "check"
    assert cli.main(["check-sizing", "--sizing", str(path), "--netlist", str(MIRROR),
                     "--out", str(out)]) == status
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("check-sizing: PASS" if status == 0 else "check-sizing: MISS")

    record = json.loads((out / "check_sizing.json").read_text())
    assert [row["device"] for row in record["rows"]] == list(SIZING["devices"])
    for row in record["rows"]:
        assert row["id_error_pct"] == pytest.approx(100 * (scale - 1), abs=1e-3)
        assert row["gm_error_pct"] == pytest.approx(0, abs=1e-3)


# ----------------------------------------------------------------------------
# Drawn devices and listed misses
# ----------------------------------------------------------------------------

def test_drawn_device_is_printed_not_judged():
    sized = sizing({"M1": (100.0, 100.0)})
    sized["devices"]["M2"] = {"type": "nmos", "model": "sg13_hv_nmos", "sized_by": "drawn",
                              "predicted": None}
    rows = check.sizing_rows(sized, measured({"M1": (100e-6, 100e-6), "M2": (1e-6, 1e-6)}))
    assert [row["drawn"] for row in rows] == [False, True]
    assert "drawn, not predicted" in check.sizing_report(rows)
    assert check.worst(rows, "id")["device"] == "M1"


def test_only_drawn_devices_fail():
    sized = {"devices": {"M2": {"type": "nmos", "model": "sg13_hv_nmos", "sized_by": "drawn"}}}
    with pytest.raises(CheckError, match="no sized devices"):
        check.sizing_rows(sized, measured({"M2": (1e-6, 1e-6)}))


def rows_of(errors):
    return check.sizing_rows(sizing({name: (100.0 * (1 + error), 100.0) for name, error in errors.items()}),
                             measured({name: (100e-6, 100e-6) for name in errors}))


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return check.listed_misses(path)


def test_listed_miss_does_not_fail(tmp_path):
    listed = pending(tmp_path, "# rows\nmiss:sizing:M2     ID 15 % over\nfault:other  not yet\n")
    failed, lines = check.against_list(rows_of({"M1": 0.0, "M2": 0.15}), listed)
    assert not failed and lines == ["listed miss M2: +15.00 % ID, +0.00 % gm"]


def test_unlisted_miss_fails(tmp_path):
    failed, lines = check.against_list(rows_of({"M1": 0.101, "M2": 0.15}), pending(tmp_path, "miss:sizing:M2 x\n"))
    assert failed and lines[0] == "unlisted miss M1"


def test_listed_device_that_passes_fails(tmp_path):
    failed, lines = check.against_list(rows_of({"M1": 0.0, "M2": 0.099}), pending(tmp_path, "miss:sizing:M2 x\n"))
    assert failed and "listed but passes" in lines[0]


def test_listed_device_that_is_gone_fails(tmp_path):
    failed, lines = check.against_list(rows_of({"M1": 0.0}), pending(tmp_path, "miss:sizing:M9 x\n"))
    assert failed and "no sized device" in lines[0]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CheckError, match="missing pending list"):
        check.listed_misses(tmp_path / "none")


def test_devices_judged_at_their_own_point():
    sized = sizing({"M1": (1.0, 1.0), "M2": (1.0, 1.0), "M3": (1.0, 1.0)})
    sized["devices"]["M2"].update(vcm=3.0)
    sized["devices"]["M3"].update(vcm=0.3, code=7)
    assert check.points(sized) == [(0.3, 7), (1.65, 4), (3.0, 4)]
    sized["devices"]["M3"]["code"] = 8
    with pytest.raises(CheckError, match="trim code 8"):
        check.points(sized)


# ----------------------------------------------------------------------------
# Drafts (clinch size --clamp)
# ----------------------------------------------------------------------------

def draft(tmp_path, clamped="a unit needs W = 0.4 um, and the nearest swept finger width draws 1 um (+150%)"):
    sized = sizing({"M1": (100.0, 100.0), "M2": (100.0, 100.0)})
    sized["devices"]["M2"]["clamped"] = clamped
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sized))
    return path


@pytest.mark.parametrize("listed", ["", "miss:sizing:M2  known\n"])
def test_clamped_device_fails_listed_or_not(tmp_path, listed):
    sized = check.load_sizing(draft(tmp_path), drafts=True)
    rows = check.sizing_rows(sized, measured({"M1": (100e-6, 100e-6), "M2": (100e-6, 100e-6)}))
    assert [row["pass"] for row in rows] == [True, False]
    report = check.sizing_report(rows)
    assert "MISS, clamped: a unit needs W" in report
    assert report.splitlines()[-1].startswith("check-sizing: MISS (1 clamped: M2, worst ID M1 +0.00 %")
    failed, lines = check.against_list(rows, pending(tmp_path, listed))
    assert failed and lines == ["clamped M2: a clamped device fails, listed or not"]


def test_draft_misses_when_the_op_cannot_run(tmp_path, capsys):
    assert cli.main(["check-sizing", "--sizing", str(draft(tmp_path)), "--netlist", str(tmp_path / "none.spice"),
                     "--out", str(tmp_path / "check")]) == 1
    assert capsys.readouterr().out.startswith("check-sizing: MISS (1 clamped: M2; no .op figures: missing netlist")
    assert json.loads((tmp_path / "check" / "check_sizing.json").read_text())["verdict"] == "MISS"


def test_other_commands_refuse_a_draft(tmp_path, capsys):
    path = draft(tmp_path)
    with pytest.raises(CheckError, match=r"is a draft of clinch size --clamp, with 1 clamped device\(s\) \(M2\)"):
        check.load_sizing(path)
    assert cli.main(["check-gm-match", "--sizing", str(path), "--netlist", str(MIRROR),
                     "--out", str(tmp_path)]) == 1
    assert "is a draft" in capsys.readouterr().err
    assert cli.main(["compensate", str(DESIGN), "--sizing", str(path), "--netlist", str(MIRROR),
                     "--out", str(tmp_path), "--netlists", str(tmp_path)]) == 1
    assert "is a draft" in capsys.readouterr().err


@pytest.mark.parametrize("clamped", ["", "  ", 3, None, ["a reason"]])
def test_garbled_clamp_entry_fails(tmp_path, clamped):
    with pytest.raises(CheckError, match="garbled clamp entry of M2"):
        check.load_sizing(draft(tmp_path, clamped), drafts=True)


def test_drawn_device_is_never_clamped(tmp_path):
    path = draft(tmp_path)
    sized = json.loads(path.read_text())
    sized["devices"]["M2"]["sized_by"] = "drawn"
    path.write_text(json.dumps(sized))
    with pytest.raises(CheckError, match="garbled clamp entry of M2: a drawn device"):
        check.load_sizing(path, drafts=True)
