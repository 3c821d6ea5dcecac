# ============================================================================
# test_layout_slices.py   per-part slices of the sizing
# ============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "sizing_opamp.json"
LAYOUT = ROOT / "layout"
SCRIPT = LAYOUT / "slices.py"

sys.path.insert(0, str(LAYOUT))
from sizing import read_sizing  # noqa: E402

PARTS = json.loads(CASE.read_text())["cells"]["r2r_opamp"]["parts"]

# Far enough back that a rewrite shows whatever the file system's timestamp grain
OLD_NS = 1_000_000_000 * 10**9


def run(sizing, folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(sizing), str(folder)], capture_output=True, text=True)


def written(tmp_path, change=None):
    sizing = json.loads(CASE.read_text())
    if change:
        change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2))
    return path


def aged(folder):
    """Every slice set back to one old mtime, by part."""
    for path in folder.glob("*.json"):
        os.utime(path, ns=(OLD_NS, OLD_NS))
    return {path.stem: path.stat().st_mtime_ns for path in folder.glob("*.json")}


@pytest.fixture
def sliced(tmp_path):
    folder = tmp_path / "slices"
    result = run(CASE, folder)
    assert result.returncode == 0, result.stderr
    return folder


# ----------------------------------------------------------------------------
# Content
# ----------------------------------------------------------------------------

def test_every_part_has_a_slice(sliced):
    assert sorted(path.stem for path in sliced.glob("*.json")) == sorted(PARTS)


def test_slice_holds_own_devices_only(sliced):
    sizing = json.loads(CASE.read_text())
    summing = json.loads((sliced / "r2r_summing.json").read_text())
    assert set(summing) == {"devices", "resistors", "capacitors", "cells"}
    assert list(summing["cells"]) == ["r2r_summing"]
    assert set(summing["devices"]) == set(sizing["cells"]["r2r_summing"]["devices"])
    assert not set(summing["devices"]) & set(sizing["cells"]["r2r_tails"]["devices"])
    assert not summing["resistors"] and not summing["capacitors"]

    # split devices stay whole, as clinch/instance.py expands them
    assert summing["devices"]["M11"] == sizing["devices"]["M11"]
    assert summing["devices"]["M11"]["split"]["halves"] == ["M11A", "M11B"]

    caps = json.loads((sliced / "r2r_comp_caps.json").read_text())
    assert set(caps["capacitors"]) == {"C1", "C2"} and not caps["devices"]
    reference = json.loads((sliced / "r2r_reference.json").read_text())
    assert set(reference["resistors"]) == {"R1"}


@pytest.mark.parametrize("part", PARTS)
def test_slice_reads_as_the_whole_sizing(sliced, part):
    assert read_sizing(sliced / f"{part}.json", part) == read_sizing(CASE, part)


# ----------------------------------------------------------------------------
# Rewriting
# ----------------------------------------------------------------------------

def test_same_sizing_keeps_every_mtime(sliced):
    before = aged(sliced)
    result = run(CASE, sliced)
    assert result.returncode == 0, result.stderr
    assert {path.stem: path.stat().st_mtime_ns for path in sliced.glob("*.json")} == before
    assert "0 of 9 rewritten" in result.stdout


def test_capacitor_change_rewrites_its_part_only(tmp_path, sliced):
    def larger_c1(sizing):
        sizing["capacitors"]["C1"]["w_um"] = sizing["capacitors"]["C1"]["l_um"] = 30.0

    before = aged(sliced)
    result = run(written(tmp_path, larger_c1), sliced)
    assert result.returncode == 0, result.stderr
    changed = [path.stem for path in sliced.glob("*.json") if path.stat().st_mtime_ns != before[path.stem]]
    assert changed == ["r2r_comp_caps"]
    assert json.loads((sliced / "r2r_comp_caps.json").read_text())["capacitors"]["C1"]["w_um"] == 30.0
    assert not list(sliced.glob(".*"))


def test_part_no_longer_named_loses_its_slice(tmp_path, sliced):
    def without_output(sizing):
        sizing["cells"]["r2r_opamp"]["parts"].remove("r2r_output")

    result = run(written(tmp_path, without_output), sliced)
    assert result.returncode == 0, result.stderr
    assert not (sliced / "r2r_output.json").exists()
    assert (sliced / "r2r_tails.json").is_file()


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def missing(tmp_path):
    return tmp_path / "absent.json"


def garbled(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"devices": {')
    return path


def clamped(sizing):
    sizing["devices"]["M5"]["clamped"] = "w_um under the kit's least finger"


def unnamed_part(sizing):
    sizing["cells"]["r2r_opamp"]["parts"].append("r2r_spare")


@pytest.mark.parametrize("make, message", [
    (missing, "does not exist"),
    (garbled, "no valid JSON"),
    (lambda tmp_path: written(tmp_path, clamped), "clamped"),
    (lambda tmp_path: written(tmp_path, unnamed_part), "no cell r2r_spare"),
], ids=["missing", "garbled", "clamped", "no entry"])
def test_bad_input_fails_and_writes_nothing(tmp_path, make, message):
    folder = tmp_path / "slices"
    result = run(make(tmp_path), folder)
    assert result.returncode == 1
    assert message in result.stderr and len(result.stderr.splitlines()) == 1
    assert not folder.exists()


def test_bad_input_keeps_the_slices_there(tmp_path, sliced):
    before = aged(sliced)
    result = run(written(tmp_path, clamped), sliced)
    assert result.returncode == 1
    assert {path.stem: path.stat().st_mtime_ns for path in sliced.glob("*.json")} == before
