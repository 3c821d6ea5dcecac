# ============================================================================
# test_layout_block.py   floor plan of the whole op amp (layout/r2r_opamp.py)
# ============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "sizing_opamp.json"
LAYOUT = ROOT / "layout"

sys.path.insert(0, str(LAYOUT))
import r2r_opamp as block  # noqa: E402
from groups import LayoutError  # noqa: E402
from test_layout_generator import CELLS, TEXT, generate, pcells  # noqa: E402


@pytest.fixture(scope="module")
def case_cells(tmp_path_factory):
    """The nine group cells of the case sizing, with their groups files."""
    folder = tmp_path_factory.mktemp("block")
    drawn = pcells(CASE, folder / "pcells")
    for cell in CELLS:
        run, _, _ = generate(cell, CASE, drawn, folder)
        assert run.returncode == 0, run.stderr
    return folder


def assemble(sizing, folder, out):
    gds, groups = out / "r2r_opamp.gds", out / "r2r_opamp.groups.json"
    run = subprocess.run([sys.executable, str(LAYOUT / "r2r_opamp.py"), str(sizing), str(folder), str(folder),
                          str(gds), str(groups)], capture_output=True, text=True)
    return run, gds, groups


def copied(case_cells, tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(case_cells, folder)
    return folder


# ----------------------------------------------------------------------------
# The assembled case
# ----------------------------------------------------------------------------

def test_block_builds_from_the_case(case_cells, tmp_path):
    run, gds, groups = assemble(CASE, case_cells, tmp_path)
    assert run.returncode == 0, run.stderr
    described = json.loads(groups.read_text())

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "r2r_opamp"

    # each part placed once, the left column mirrored, no two outlines overlapping
    placed = {}
    for instance in top.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance)
    assert sorted(placed) == sorted(CELLS) and all(len(found) == 1 for found in placed.values())
    for entry in described["cells"]:
        assert placed[entry["name"]][0].trans.is_mirror() == (entry["side"] == "left")
    outlines = [db.DBox(*entry["outline"]) for entry in described["cells"]]
    for index, first in enumerate(outlines):
        for second in outlines[index + 1:]:
            assert not first.overlaps(second)

    # every port of the block is a label in the top cell, on the layer the plan gives
    labels = {}
    for number in (30, 67, 126):
        for shape in top.shapes(layout.layer(number, TEXT)).each():
            labels[shape.text_string] = number
    assert labels == {"INP": 30, "INN": 30, "OUT": 30, "T0": 30, "T1": 30, "T2": 30, "VSS": 67, "VDD": 126}

    # a net that joins two cells has one trunk and a stub on each of its columns
    stubs = {}
    for stub in described["stubs"]:
        stubs.setdefault(stub["net"], []).append(stub["cell"])
    assert sorted(stubs["A"]) == ["r2r_class_ab", "r2r_output", "r2r_summing"]
    assert sorted(stubs["OUT"]) == ["r2r_comp_caps", "r2r_output"]
    assert "X2" not in stubs and "VDD" not in stubs
    assert described["area_um2"] == pytest.approx(
        (described["bbox"][2] - described["bbox"][0]) * (described["bbox"][3] - described["bbox"][1]), abs=0.01)


def test_every_ring_has_its_strap(case_cells, tmp_path):
    run, _, groups = assemble(CASE, case_cells, tmp_path)
    assert run.returncode == 0, run.stderr
    described = json.loads(groups.read_text())
    rings = sum(len(json.loads((case_cells / f"{cell}.groups.json").read_text())["rings"]) for cell in CELLS)
    assert len(described["straps"]) == rings
    for strap in described["straps"]:
        left, bottom, right, top = strap["box"]
        assert top - bottom == pytest.approx(2.0)
        # each strap reaches the spine in the channel
        assert left <= described["channel_um"] / 2 <= right


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_groups_file_fails(case_cells, tmp_path):
    folder = copied(case_cells, tmp_path)
    (folder / "r2r_trim.groups.json").unlink()
    run, gds, _ = assemble(CASE, folder, tmp_path)
    assert run.returncode == 1 and "r2r_trim.groups.json does not exist" in run.stderr
    assert not gds.exists()


def test_garbled_groups_file_fails(case_cells, tmp_path):
    folder = copied(case_cells, tmp_path)
    (folder / "r2r_output.groups.json").write_text('{"bbox": [0, 0,')
    run, _, _ = assemble(CASE, folder, tmp_path)
    assert run.returncode == 1 and "no valid JSON" in run.stderr


def drop_ports(described):
    del described["ports"]


def drop_column(described):
    del described["ports"]["VBN"]


@pytest.mark.parametrize("cell, change, words", [
    ("r2r_tails", drop_ports, "has no ports"),
    ("r2r_class_ab", drop_column, "r2r_class_ab has no port column for VBN"),
])
def test_groups_file_without_a_port_fails(case_cells, tmp_path, cell, change, words):
    folder = copied(case_cells, tmp_path)
    path = folder / f"{cell}.groups.json"
    described = json.loads(path.read_text())
    change(described)
    path.write_text(json.dumps(described))
    run, _, _ = assemble(CASE, folder, tmp_path)
    assert run.returncode == 1 and words in run.stderr


def test_a_part_outside_the_floor_plan_fails(case_cells, tmp_path):
    sizing = json.loads(CASE.read_text())
    sizing["cells"]["r2r_opamp"]["parts"].append("r2r_extra")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    run, _, _ = assemble(path, case_cells, tmp_path)
    assert run.returncode == 1 and "misses r2r_extra" in run.stderr


def test_missing_sizing_fails(case_cells, tmp_path):
    run, _, _ = assemble(tmp_path / "none.json", case_cells, tmp_path)
    assert run.returncode == 1 and "does not exist" in run.stderr


# ----------------------------------------------------------------------------
# Stubs, trunks and straps
# ----------------------------------------------------------------------------

class Cell:
    name = "c"

    @staticmethod
    def x(value):
        return value


def stub(net, low, high):
    return block.Stub(net, Cell(), 0, low, high)


@pytest.mark.parametrize("order", [1, -1])
def test_the_shorter_column_chooses_first(order):
    # both aim at 5000; the short column gets it and the long one moves a pitch away
    short, long = stub("A", 4500, 5500), stub("B", 0, 10000)
    block.choose_heights([short, long][::order])
    assert short.y == 5000 and abs(long.y - short.y) == block.PLAN["stub_pitch"]


def test_stubs_keep_their_pitch_just_at_the_limit():
    first, second = stub("A", 0, 0), stub("B", 0, block.PLAN["stub_pitch"])
    block.choose_heights([first, second])
    assert (first.y, second.y) == (0, block.PLAN["stub_pitch"])


def test_a_column_with_no_room_fails():
    first, second = stub("A", 0, 0), stub("B", 0, block.PLAN["stub_pitch"] - block.PLAN["stub_step"])
    with pytest.raises(LayoutError, match="no room for a stub of B"):
        block.choose_heights([first, second])


def test_a_gap_of_exactly_one_pitch_off_the_step_grid_is_used():
    pitch, step = block.PLAN["stub_pitch"], block.PLAN["stub_step"]
    first, third = stub("A", 0, 0), stub("C", 2 * pitch, 2 * pitch)
    second = stub("B", pitch - step // 2, pitch + step // 2)
    block.choose_heights([first, second, third])
    assert second.y == pitch


def test_a_choice_that_starves_a_later_column_is_undone():
    # A chooses first and aims at 500, which would leave B no height within its column
    a, b = stub("A", 400, 600), stub("B", 0, 1000)
    block.choose_heights([b, a])
    assert (a.y, b.y) == (400, 1000)


def test_the_search_gives_up_after_its_count_of_choices(monkeypatch):
    monkeypatch.setattr(block, "STUB_TRIES", 1)
    pitch = block.PLAN["stub_pitch"]
    with pytest.raises(LayoutError, match="within 1 choices"):
        block.choose_heights([stub("A", 0, pitch), stub("B", 0, 2 * pitch)])


def placed_stub(net, y):
    found = stub(net, y, y)
    found.y = y
    return found


def test_trunks_share_a_slot_at_the_pitch_and_split_just_under_it():
    pitch, least = block.PLAN["trunk_pitch"], block.PLAN["trunk_least"]
    # A spans 0 to 4000; B starts one pitch after A ends, C one step sooner
    stubs = [placed_stub("A", 0), placed_stub("A", 4000), placed_stub("B", 4000 + pitch),
             placed_stub("B", 4000 + pitch + least)]
    trunks, slots = block.assign_trunks(stubs, [])
    assert slots == 1 and trunks["A"][0] == trunks["B"][0] == 0
    stubs[2:] = [placed_stub("C", 4000 + pitch - 5), placed_stub("C", 4000 + pitch + least)]
    trunks, slots = block.assign_trunks(stubs, [])
    assert slots == 2 and trunks["C"][0] == 1


def test_a_lone_port_gets_a_trunk_of_least_length():
    trunks, _ = block.assign_trunks([placed_stub("T0", 1000)], ["T0"])
    _, low, high = trunks["T0"]
    assert high - low == block.PLAN["trunk_least"] and low < 1000 < high


def test_a_port_on_no_cell_fails():
    with pytest.raises(LayoutError, match="ports INP have no column"):
        block.assign_trunks([placed_stub("A", 0)], ["INP"])


def strap(net, bottom):
    return (net, "c", block.Box(0, bottom, 10000, bottom + 2000))


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_straps_keep_their_layer_space(net):
    space = block.PLAN["topmetal_space"] if net == "VDD" else block.PLAN["metal5_space"]
    block.check_straps([strap(net, 0), strap(net, 2000 + space)])
    block.check_straps([strap(net, 0), strap(net, 1000)])           # touching straps merge
    block.check_straps([strap("VDD", 0), strap("VSS", 2005)])       # other layers
    with pytest.raises(LayoutError, match="under the"):
        block.check_straps([strap(net, 0), strap(net, 2000 + space - 5)])
    with pytest.raises(LayoutError, match="under the"):
        block.check_straps([strap(net, 2000 + space - 5), strap(net, 0)])


# ----------------------------------------------------------------------------
# Substrate ties (LU.b)
# ----------------------------------------------------------------------------

def farthest_nplus(gds):
    """The distance in um within which every N+ Activ outside NWell lies of a ptap,
    found by growing the ptap in 50 nm steps, as the kit's rule LU.b measures it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

    activ, psd, nwell, poly = region(1), region(14), region(31), region(5)
    nplus, ptap = (activ - psd) - nwell, (activ & psd) - nwell - poly
    for step in range(1, 800):
        if (nplus - ptap.sized(round(step * 0.05 / layout.dbu))).is_empty():
            return step * 0.05
    return None


def test_every_nplus_lies_within_reach_of_a_tie(case_cells, tmp_path):
    run, gds, _ = assemble(CASE, case_cells, tmp_path)
    assert run.returncode == 0, run.stderr
    found = farthest_nplus(gds)
    assert found is not None and found <= 20.0
    # the tallest NMOS section needed a tie across it
    rings = json.loads((case_cells / "r2r_summing.groups.json").read_text())["rings"]
    assert any(ring["ties"] for ring in rings if ring["type"] == "ptap")
