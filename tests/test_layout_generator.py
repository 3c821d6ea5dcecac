# ============================================================================
# test_layout_generator.py   layout generator of the input pairs
# ============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "sizing_input_pairs.json"
LAYOUT = ROOT / "layout"

sys.path.insert(0, str(LAYOUT))
from sizing import SizingError, read_sizing  # noqa: E402

sys.path.insert(0, str(ROOT))
from clinch import kit  # noqa: E402

KIT = kit.klayout_path()


def changed(tmp_path, change):
    sizing = json.loads(CASE.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


# ----------------------------------------------------------------------------
# Sizing checks
# ----------------------------------------------------------------------------

def test_case_reads():
    groups, ports = read_sizing(CASE, "r2r_input_pairs")
    assert [group.name for group in groups] == ["pair_n", "pair_p"]
    assert groups[0].unit.name == "nmosHV_w6_l4_ng1"
    assert groups[1].unit.parameters == {"w": "8u", "l": "2u", "ng": "2"}
    assert "VDD" in ports


@pytest.mark.parametrize("change, words", [
    (lambda sizing: sizing["devices"]["M2"].pop("l_um"),              ["M2", "l_um"]),
    (lambda sizing: sizing["devices"]["M1"].update(w_um=1.0),         ["M1", "0.25"]),
    (lambda sizing: sizing["devices"]["M3"].update(w_um=100.0),       ["M3", "12.5"]),
    (lambda sizing: sizing["devices"]["M3"].update(l_um=0.35),        ["M3", "0.35"]),
    (lambda sizing: sizing["devices"]["M1"].update(l_um=0.4),         ["M1", "0.4"]),
    (lambda sizing: sizing["devices"]["M4"].update(l_um=12.0),        ["M4", "12"]),
    (lambda sizing: sizing["devices"]["M2"].update(w_um=20.0),        ["M1", "M2"]),
    (lambda sizing: sizing["cells"]["r2r_input_pairs"].pop("groups"), ["groups"]),
    (lambda sizing: sizing["devices"]["M1"].update(clamped="a reason"), ["draft", "M1"]),
])
def test_bad_sizing_names_device_and_value(tmp_path, change, words):
    with pytest.raises(SizingError) as error:
        read_sizing(changed(tmp_path, change), "r2r_input_pairs")
    for word in words:
        assert word in str(error.value)


def test_devices_of_other_cells_are_not_read(tmp_path):
    sizing = changed(tmp_path, lambda sizing: sizing["devices"].update(R1={"type": "rppd", "w_um": 0.5}))
    groups, _ = read_sizing(sizing, "r2r_input_pairs")
    assert len(groups) == 2


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        read_sizing(tmp_path / "none.json", "r2r_input_pairs")


# ----------------------------------------------------------------------------
# Generated layout
# ----------------------------------------------------------------------------

def generate(tmp_path, sizing):
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
    pcells, gds, groups = tmp_path / "pcells.gds", tmp_path / "r2r_input_pairs.gds", tmp_path / "groups.json"
    subprocess.run(["klayout", "-zz", "-r", str(LAYOUT / "pcells.py"), "-rd", f"sizing={sizing}", "-rd", f"out={pcells}"],
                   env=environment, check=True, capture_output=True)
    subprocess.run([sys.executable, str(LAYOUT / "r2r_input_pairs.py"), str(sizing), str(pcells), str(gds), str(groups)],
                   check=True, capture_output=True)
    return gds, json.loads(groups.read_text())


def test_bad_sizing_stops_pcells(tmp_path):
    sizing = changed(tmp_path, lambda sizing: sizing["devices"]["M3"].update(l_um=0.35))
    run = subprocess.run(["klayout", "-zz", "-r", str(LAYOUT / "pcells.py"), "-rd", f"sizing={sizing}", "-rd", f"out={tmp_path / 'x.gds'}"],
                         env=dict(os.environ, KLAYOUT_PATH=str(KIT)), capture_output=True, text=True)
    assert run.returncode != 0
    assert "M3" in run.stderr and "0.35" in run.stderr


def test_groups_match_gds(tmp_path):
    gds, described = generate(tmp_path, CASE)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "r2r_input_pairs"

    def region(number, datatype=0):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    def box(values):
        return db.Region(db.DBox(*values).to_itype(layout.dbu))

    activ, psd, nwell = region(1), region(14), region(31)
    for group in described["groups"]:
        ring = group["ring"]
        band = box(ring["outer"]) - box(ring["inner"])
        assert (band - activ).is_empty(), f"{group['name']}: ring Activ is not closed"
        if ring["type"] == "ptap":
            assert (band - psd).is_empty() and (band & nwell).is_empty()
        else:
            assert (band - nwell).is_empty() and (band & psd).is_empty()

        count = len(group["rows"][0]) + 2
        assert sorted((dummy["row"], dummy["column"]) for dummy in group["dummies"]) == [(0, 0), (0, count - 1), (1, 0), (1, count - 1)]
        for unit in group["units"] + group["dummies"]:
            assert (box(unit["bbox"]) - activ).is_empty()
            assert (box(unit["bbox"]) - box(ring["inner"])).is_empty()
        for letter, device in group["devices"].items():
            letters = "".join(group["rows"])
            assert sum(unit["device"] == device for unit in group["units"]) == letters.count(letter)

    texts = {shape.text_string for shape in top.shapes(layout.layer(30, 25)).each() if shape.is_text()}
    texts |= {shape.text_string for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text()}
    assert texts == {"INP", "INN", "TAILN", "TAILP", "DN1", "DN2", "DP1", "DP2", "VDD", "VSS"}


def test_sizes_follow_the_file(tmp_path):
    def wider(sizing):
        for name in ("M1", "M2"):
            sizing["devices"][name].update(w_um=30.0, l_um=5.0)
        for name in ("M3", "M4"):
            sizing["devices"][name].update(w_um=48.0, l_um=3.0)

    _, first = generate(tmp_path, CASE)
    _, second = generate(tmp_path, changed(tmp_path, wider))
    assert [group["unit_cell"] for group in second["groups"]] == ["nmosHV_w7p5_l5_ng1", "pmosHV_w12_l3_ng2"]
    assert second["area_um2"] > first["area_um2"]
