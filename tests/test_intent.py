# ============================================================================
# test_intent.py   guard rings and dummies against the groups file
# ============================================================================

import json
from types import SimpleNamespace

import pytest

from clinch import intent
from conftest import case_generator

make_intent_cases = case_generator("make_intent_cases")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The cases, written by their generator once a test session."""
    folder = tmp_path_factory.mktemp("intent_cases")
    make_intent_cases.main(["make_intent_cases.py", str(folder)])
    return folder


def faults(cases, case):
    found = intent.check_layout(cases / f"{case}.gds", cases / f"{case}.groups.json")
    return {result["group"]: result["faults"] for result in found}


def run(tmp_path, cells, gds, groups=None, pending=None):
    args = SimpleNamespace(cells=cells, gds=str(gds), groups=str(gds if groups is None else groups),
                           out=str(tmp_path / "out"), pending=None if pending is None else str(pending))
    return intent.main(args)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_good_layout_passes(cases):
    assert faults(cases, "good") == {"pair_n": [], "pair_p": []}


def test_open_ring_fails_on_either_type(cases):
    assert faults(cases, "open_ring")["pair_n"] == ["no closed p+ ring around the group"]
    assert faults(cases, "open_ring")["pair_p"] == []
    assert faults(cases, "open_ring_pmos")["pair_p"][0] == "no closed n+ ring around the group"


def test_missing_dummy(cases):
    assert faults(cases, "missing_dummy")["pair_n"] == ["row 0 left end: no dummy within 1.0 um of M1"]


def test_ring_on_the_wrong_net(cases):
    found = faults(cases, "wrong_net")["pair_n"]
    assert found[0] == "ring is on VDD, not VSS"
    assert "dummy not tied to VSS" in found[1]


def test_ring_of_the_wrong_type(cases):
    assert faults(cases, "wrong_type")["pair_n"] == ["the closed ring around the group is n+, not p+"]


def test_dummy_of_another_finger_or_length(cases):
    assert faults(cases, "dummy_finger")["pair_n"] == ["row 0 left end: dummy finger 1.5 um, unit 2.0 um"]
    assert faults(cases, "dummy_length")["pair_n"] == ["row 0 left end: dummy gate length [0.6] um, unit [0.5] um"]


def test_loose_dummy(cases):
    found = faults(cases, "dummy_loose")["pair_p"]
    assert found == ["row 0 left end: dummy not tied to VDD (diffusion on an unnamed net, gate on an unnamed net)"]


def test_dummy_just_inside_and_just_past_its_reach(cases):
    # the left dummy drawn 0.995 um and 1.005 um from the row, against a reach of 1.0 um
    assert faults(cases, "dummy_inside")["pair_n"] == []
    assert faults(cases, "dummy_past")["pair_n"] == ["row 0 left end: no dummy within 1.0 um of M1"]


def test_the_nearest_transistor_is_taken_in_both_orders(cases):
    # a transistor of a shorter finger nearer than the dummy, and beyond it
    assert faults(cases, "decoy_near")["pair_n"][0] == "row 0 left end: dummy finger 1.5 um, unit 2.0 um"
    assert faults(cases, "decoy_far")["pair_n"] == []


def test_pmos_unit_outside_the_well(cases):
    assert faults(cases, "outside_well")["pair_p"] == ["M2 (row 0, column 2) lies outside the NWell"]


def test_ring_moved_from_the_groups_file(cases):
    assert faults(cases, "ring_moved")["pair_n"] == ["ring drawn at [0.0, 0.0, 20.6, 7.0], groups file gives [-0.1, 0.0, 20.6, 7.0]"]


def test_unit_missing_from_the_layout(cases):
    assert faults(cases, "unit_missing")["pair_n"][0].startswith("no transistor of M1 at")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_passes_and_fails(cases, tmp_path, capsys):
    assert run(tmp_path, ["good"], cases) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: PASS"
    assert run(tmp_path, ["good", "open_ring"], cases) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: MISS"
    report = json.loads((tmp_path / "out" / "check_layout.json").read_text())
    assert report["passed"] is False and len(report["groups"]) == 4


@pytest.mark.parametrize("broken", ["missing_gds", "garbled_gds", "missing_groups", "garbled_groups",
                                    "no_units", "bad_type", "wrong_cell"])
def test_broken_input_fails(cases, tmp_path, capsys, broken):
    folder = tmp_path / "cases"
    folder.mkdir()
    for suffix in (".gds", ".groups.json"):
        (folder / f"good{suffix}").write_bytes((cases / f"good{suffix}").read_bytes())
    described = json.loads((folder / "good.groups.json").read_text())
    if broken == "missing_gds":
        (folder / "good.gds").unlink()
    elif broken == "garbled_gds":
        (folder / "good.gds").write_bytes(b"\x00\x06\x00\x02junk" * 10)
    elif broken == "missing_groups":
        (folder / "good.groups.json").unlink()
    elif broken == "garbled_groups":
        (folder / "good.groups.json").write_text('{"cell": "good", "groups": [')
    elif broken == "no_units":
        described["groups"][0]["units"] = []
    elif broken == "bad_type":
        described["groups"][0]["device_type"] = "npn"
    elif broken == "wrong_cell":
        described["cell"] = "nokit_cell"
    if broken in ("no_units", "bad_type", "wrong_cell"):
        (folder / "good.groups.json").write_text(json.dumps(described))
    assert run(tmp_path, ["good"], folder) == 1
    out = capsys.readouterr().out.splitlines()
    assert "cannot be checked" in out[0]
    assert out[-1] == "check-layout: MISS"


def test_listed_miss(cases, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("miss:layout:open_ring:pair_n   ring left open\n")
    assert run(tmp_path, ["open_ring"], cases, pending=pending) == 0
    assert "(listed)" in capsys.readouterr().out

    # a listed group that passes, or that is not there, must go from the list
    pending.write_text("miss:layout:good:pair_n   passes now\n")
    assert run(tmp_path, ["good"], cases, pending=pending) == 1
    pending.write_text("miss:layout:good:pair_x   no such group\n")
    assert run(tmp_path, ["good"], cases, pending=pending) == 1
    assert run(tmp_path, ["good"], cases, pending=tmp_path / "absent") == 1
