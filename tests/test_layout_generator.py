# ============================================================================
# test_layout_generator.py   group generators and their arrangement
# ============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "sizing_opamp.json"
DESIGN = ROOT / "build" / "r2r_opamp" / "compensated.json"
LAYOUT = ROOT / "layout"

sys.path.insert(0, str(LAYOUT))
from groups import (LayoutError, arrange, centroid_offset, is_common_centroid, row_count, shares,  # noqa: E402
                    single_rows, symmetric_row)
from sizing import SizingError, read_sizing  # noqa: E402

sys.path.insert(0, str(ROOT))
from clinch import kit  # noqa: E402

KIT = kit.klayout_path()
CELLS = ["r2r_input_pairs", "r2r_tails", "r2r_summing", "r2r_class_ab", "r2r_trim", "r2r_reference",
         "r2r_cascode_bias", "r2r_output", "r2r_comp_caps"]
TEXT = 25


def changed(tmp_path, change, source=CASE):
    sizing = json.loads(source.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

def test_symmetric_row_mirrors_and_keeps_counts():
    row = symmetric_row([4, 6])
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == (4, 6)


def test_odd_count_takes_the_middle():
    row = symmetric_row([5, 8])
    assert row[len(row) // 2] == "A" and row == row[::-1]
    assert is_common_centroid([row], "AB")


@pytest.mark.parametrize("counts", [[3, 5], [5, 3], [1, 2, 5, 5], [6, 6]])
def test_shares_keep_every_unit_and_even_rows(counts):
    for rows in (1, 2, 3, 4):
        table = shares(counts, rows)
        assert [sum(row[index] for row in table) for index in range(len(counts))] == counts
        totals = [sum(row) for row in table]
        assert max(totals) - min(totals) <= len(counts) - 1


def test_four_rows_of_two_sixes_are_common_centroid():
    rows = arrange([6, 6], 4)
    assert rows == ["ABA", "BAB", "BAB", "ABA"]
    assert is_common_centroid(rows, "AB")


@pytest.mark.parametrize("rows, letters, centred", [
    (["AB"], "AB", False),
    (["BA"], "AB", False),
    (["ABBA"], "AB", True),
    (["AC", "DB"], "ABCD", False),
    (["AABAABAABAA"], "AB", True),
])
def test_common_centroid(rows, letters, centred):
    assert is_common_centroid(rows, letters) is centred


def test_centroid_offset_sense():
    assert centroid_offset(["AAB"], "A") == (-0.5, 0.0)
    assert centroid_offset(["BAA"], "A") == (0.5, 0.0)
    assert centroid_offset(["A", "B"], "A") == (0.0, -0.5)


@pytest.mark.parametrize("counts", [[5, 8], [8, 5]])
def test_row_count_prefers_a_common_centroid(counts):
    # 13 units of 5.5 um ask for two rows of the planned 60 um, which cannot hold the odd device in
    # the middle of both; one longer row can
    rows = row_count(counts, 5500)
    assert rows == 1
    assert is_common_centroid(arrange(counts, rows), "AB")


@pytest.mark.parametrize("pitch, rows", [(7500, 1), (7501, 2)])
def test_row_count_splits_just_past_the_planned_width(pitch, rows):
    # eight units at 7.5 um fill the planned 60 um exactly
    assert row_count([4, 4], pitch) == rows


def fake_single(name, count, width):
    device = SimpleNamespace(name=name, count=count, unit=SimpleNamespace(name=name, dummy=SimpleNamespace(name=name)))
    shape = SimpleNamespace(width=width, finger=1000)
    return SimpleNamespace(name=name, devices=[device], matched=False), shape


@pytest.mark.parametrize("second, rows", [(29600, 1), (29601, 2)])
def test_single_rows_break_just_past_the_planned_width(second, rows):
    # each unit adds its width and one gap of 400 nm
    first_group, first_shape = fake_single("M1", 1, 29600)
    second_group, second_shape = fake_single("M2", 1, second)
    found = single_rows([first_group, second_group], {"M1": first_shape, "M2": second_shape})
    assert len(found) == rows


@pytest.mark.parametrize("counts, rows", [([0, 2], 1), ([2, 2], 0)])
def test_arrange_refuses_garbled_counts(counts, rows):
    with pytest.raises(LayoutError):
        arrange(counts, rows)


# ----------------------------------------------------------------------------
# Sizing checks
# ----------------------------------------------------------------------------

def test_case_reads():
    part = read_sizing(CASE, "r2r_summing")
    matched = {group.name: [device.name for device in group.devices] for group in part.groups if group.matched}
    assert matched["sources_p"] == ["M11A", "M11B", "M12A", "M12B"]
    assert {device.parent for device in part.groups[0].devices} <= {"M11", "M12", "M13", "M14", "M15", "M16",
                                                                     "M17", "M18"}
    reference = read_sizing(CASE, "r2r_reference")
    assert [passive.name for passive in reference.passives] == ["R1"]
    assert not any(group.matched for group in read_sizing(CASE, "r2r_output").groups)


def first_device(cell):
    return json.loads(CASE.read_text())["cells"][cell]["devices"][0]


def narrow_finger(sizing, name):
    if name in sizing["devices"]:
        device = sizing["devices"][name]
        device["w_um"] = round(0.25 * device["ng"], 3)
    elif name in sizing["capacitors"]:
        sizing["capacitors"][name].update(w_um=1.0)
    else:
        sizing["resistors"][name].update(w_um=0.4)


@pytest.mark.parametrize("change, words", [
    (lambda sizing: sizing["devices"]["M9"].pop("l_um"),                          ["M9", "l_um"]),
    (lambda sizing: sizing["devices"]["M9"].update(w_um=2.0),                     ["M9", "0.3"]),
    (lambda sizing: sizing["devices"]["M5"].update(w_um=33.0),                    ["M5", "11"]),
    (lambda sizing: sizing["devices"]["M7"].update(l_um=0.4),                     ["M7", "0.4"]),
    (lambda sizing: sizing["devices"]["M8"].update(l_um=12.0),                    ["M8", "12"]),
    (lambda sizing: sizing["devices"]["M10"].update(ng=15, w_um=15.0),            ["M10", "15"]),
    (lambda sizing: sizing["devices"]["M24"].update(w_um=40.0, ng=20),            ["M23", "M24"]),
    (lambda sizing: sizing["devices"]["M9"].update(ng="ten"),                     ["M9", "numbers"]),
    (lambda sizing: sizing["cells"]["r2r_tails"].pop("groups"),                   ["groups"]),
    (lambda sizing: sizing["cells"]["r2r_tails"]["groups"][0].update(fingers=0),  ["mirror_n", "fingers"]),
    (lambda sizing: sizing["cells"]["r2r_tails"]["groups"][0].update(rows=["AB"]), ["mirror_n", "M9"]),
    (lambda sizing: sizing["devices"].pop("M6"),                                  ["M6"]),
    (lambda sizing: sizing["devices"]["M6"].update(clamped="a reason"),           ["draft", "M6"]),
])
def test_bad_sizing_names_device_and_value(tmp_path, change, words):
    with pytest.raises(SizingError) as error:
        read_sizing(changed(tmp_path, change), "r2r_tails")
    for word in words:
        assert word in str(error.value)


def test_split_halves_need_their_net(tmp_path):
    with pytest.raises(SizingError, match="split"):
        read_sizing(changed(tmp_path, lambda sizing: sizing["devices"]["M11"]["split"].pop("net")), "r2r_summing")


def test_devices_of_other_cells_are_not_read(tmp_path):
    path = changed(tmp_path, lambda sizing: sizing["devices"]["M25"].update(w_um="garbled"))
    assert read_sizing(path, "r2r_tails").name == "r2r_tails"


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        read_sizing(tmp_path / "none.json", "r2r_tails")


def test_garbled_file(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{ not json")
    with pytest.raises(SizingError, match="no valid JSON"):
        read_sizing(path, "r2r_tails")


# ----------------------------------------------------------------------------
# Generated layouts
# ----------------------------------------------------------------------------

def pcells(sizing, folder):
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "pcells.gds"
    run = subprocess.run(["klayout", "-zz", "-r", str(LAYOUT / "pcells.py"), "-rd", f"sizing={sizing}", "-rd",
                          f"out={out}"], env=dict(os.environ, KLAYOUT_PATH=str(KIT)), capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def generate(cell, sizing, drawn, folder):
    gds, groups = folder / f"{cell}.gds", folder / f"{cell}.groups.json"
    run = subprocess.run([sys.executable, str(LAYOUT / f"{cell}.py"), str(sizing), str(drawn), str(gds), str(groups)],
                         capture_output=True, text=True)
    return run, gds, groups


@pytest.fixture(scope="module")
def case_pcells(tmp_path_factory):
    return pcells(CASE, tmp_path_factory.mktemp("case"))


@pytest.fixture(scope="module")
def design_pcells(tmp_path_factory):
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN} does not exist; run make compensate first")
    return pcells(DESIGN, tmp_path_factory.mktemp("design"))


def read_layout(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == cell
    return layout, top


def texts(layout, top):
    found = set()
    for number in (8, 10, 30, 67, 126):
        found |= {shape.text_string for shape in top.shapes(layout.layer(number, TEXT)).each() if shape.is_text()}
    return found


def check_groups(layout, top, described):
    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

    def box(values):
        return db.Region(db.DBox(*values).to_itype(layout.dbu))

    activ, psd, nwell = region(1), region(14), region(31)
    for group in described["groups"] + described["singles"]:
        ring = group["ring"]
        band = box(ring["outer"]) - box(ring["inner"])
        assert (band - activ).is_empty(), f"{group['name']}: ring Activ is not closed"
        if ring["type"] == "ptap":
            assert (band - psd).is_empty() and (band & nwell).is_empty()
        else:
            assert (band - nwell).is_empty() and (band & psd).is_empty()
        for unit in group["units"] + group["dummies"]:
            assert (box(unit["bbox"]) - activ).is_empty()
            assert (box(unit["bbox"]) - box(ring["inner"])).is_empty()

        # a dummy closes each end of every row of the group
        rows = {unit["row"] for unit in group["units"]}
        ends = {(dummy["row"], dummy["column"] == 0) for dummy in group["dummies"]}
        assert ends >= {(row, side) for row in rows for side in (True, False)}
    for group in described["groups"]:
        for letter, device in group["letters"].items():
            assert sum(unit["device"] == device for unit in group["units"]) == "".join(group["rows"]).count(letter)


@pytest.mark.parametrize("cell", CELLS)
def test_generator_builds_from_the_case(cell, case_pcells, tmp_path):
    run, gds, groups = generate(cell, CASE, case_pcells, tmp_path)
    assert run.returncode == 0, run.stderr
    layout, top = read_layout(gds, cell)
    described = json.loads(groups.read_text())
    check_groups(layout, top, described)
    ports = json.loads(CASE.read_text())["cells"][cell]["ports"]
    assert texts(layout, top) == set(ports)
    assert described["area_um2"] > 0


@pytest.mark.parametrize("cell", CELLS)
def test_generator_builds_from_the_design(cell, design_pcells, tmp_path):
    run, gds, groups = generate(cell, DESIGN, design_pcells, tmp_path)
    assert run.returncode == 0, run.stderr
    layout, top = read_layout(gds, cell)
    check_groups(layout, top, json.loads(groups.read_text()))
    assert texts(layout, top) == set(json.loads(DESIGN.read_text())["cells"][cell]["ports"])


@pytest.mark.parametrize("cell", CELLS)
def test_generator_names_the_device_it_lacks(cell, case_pcells, tmp_path):
    name = first_device(cell)

    def drop(sizing):
        for table in ("devices", "resistors", "capacitors"):
            sizing[table].pop(name, None)

    run, gds, _ = generate(cell, changed(tmp_path, drop), case_pcells, tmp_path)
    assert run.returncode == 1 and not gds.exists()
    assert run.stderr.startswith(f"{cell}: ") and name in run.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_generator_refuses_a_finger_under_the_minimum(cell, case_pcells, tmp_path):
    name = first_device(cell)
    run, gds, _ = generate(cell, changed(tmp_path, lambda sizing: narrow_finger(sizing, name)), case_pcells, tmp_path)
    assert run.returncode == 1 and not gds.exists()
    assert name in run.stderr and ("under" in run.stderr or "outside" in run.stderr)


@pytest.mark.parametrize("cell", CELLS)
def test_generator_refuses_a_missing_sizing(cell, case_pcells, tmp_path):
    run, gds, _ = generate(cell, tmp_path / "none.json", case_pcells, tmp_path)
    assert run.returncode == 1 and not gds.exists()
    assert "none.json does not exist" in run.stderr


def test_bad_sizing_stops_pcells(tmp_path):
    sizing = changed(tmp_path, lambda sizing: sizing["devices"]["M3"].update(l_um=0.35))
    run = subprocess.run(["klayout", "-zz", "-r", str(LAYOUT / "pcells.py"), "-rd", f"sizing={sizing}", "-rd",
                          f"out={tmp_path / 'x.gds'}"], env=dict(os.environ, KLAYOUT_PATH=str(KIT)),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "M3" in run.stderr and "0.35" in run.stderr


def test_sizes_follow_the_file(case_pcells, tmp_path):
    def wider(sizing):
        for name in ("M1", "M2"):
            sizing["devices"][name].update(w_um=30.0, l_um=5.0)

    first, _, first_groups = generate("r2r_input_pairs", CASE, case_pcells, tmp_path / "first")
    path = changed(tmp_path, wider)
    second, _, second_groups = generate("r2r_input_pairs", path, pcells(path, tmp_path / "wider"), tmp_path / "second")
    assert first.returncode == 0 and second.returncode == 0, second.stderr
    before, after = (json.loads(path.read_text()) for path in (first_groups, second_groups))
    assert after["groups"][0]["unit_cell"] == "nmosHV_w7p5_l5_ng3"
    assert after["area_um2"] > before["area_um2"]


def test_caps_need_one_top_net(case_pcells, tmp_path):
    path = changed(tmp_path, lambda sizing: sizing["capacitors"]["C2"].update(p="SN2"))
    run, _, _ = generate("r2r_comp_caps", path, case_pcells, tmp_path)
    assert run.returncode == 1 and "top plates" in run.stderr

