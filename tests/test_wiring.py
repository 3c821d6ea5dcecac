# ============================================================================
# test_wiring.py   wiring capacitance of the nets of an extracted netlist
# ============================================================================

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from clinch import wiring

CASE = Path(__file__).resolve().parent / "cases" / "wiring_small.spice"


def changed(tmp_path, old, new):
    path = tmp_path / "changed.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_sums_match_the_hand_figures():
    nets, total = wiring.read(CASE, "blk")
    assert total == pytest.approx(7.5e-15)          # 1 + 2 + 0.5 + 3 + 1, each capacitor once
    assert nets["a"]["c_f"] == pytest.approx(4.5e-15)
    assert nets["b"]["c_f"] == pytest.approx(3.5e-15)
    assert nets["vss"]["c_f"] == pytest.approx(2e-15)
    assert nets["a"]["pieces"] == 2 and nets["b"]["pieces"] == 2


def test_another_cell_is_not_read():
    assert wiring.read(CASE, "other")[0]["a"]["c_f"] == pytest.approx(100e-15)


@pytest.mark.parametrize("pair, difference", [(("A", "B"), 25.0), (("B", "A"), -25.0)])
def test_pair_difference_keeps_its_sense(pair, difference):
    (_, _, first, second, found), = wiring.pairs_table(wiring.read(CASE, "blk")[0], [pair])
    assert found == pytest.approx(difference)
    assert first > second if difference > 0 else first < second


def test_main_writes_the_record(tmp_path, capsys):
    args = SimpleNamespace(netlist=CASE, cell="blk", nets=["A", "B"], pairs=["A:B"], out=tmp_path)
    assert wiring.main(args) == 0
    record = json.loads((tmp_path / "wiring.json").read_text())
    assert record["nets"]["A"]["c_ff"] == pytest.approx(4.5)
    assert record["pairs"][0]["difference_pct"] == pytest.approx(25.0)
    assert record["total_ff"] == pytest.approx(7.5)
    assert "A/B: 4.50 and 3.50 fF, +25.0 %" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, words", [
    ("C3 B 0 3e-15", "C3 B 0 3x-15", "is no number"),
    ("C3 B 0 3e-15", "C3 B 0", "needs two nodes and a value"),
    ("C3 B 0 3e-15", "C3 B 0 -3f", "negative value"),
    ("Rw1 B B__1 20.5", "Rw1 B A__1 20.5", "not one net"),
    (".ends\n.subckt other", "\n.subckt other", "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read(changed(tmp_path, old, new), "blk")


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(wiring.WiringError, match="does not exist"):
        wiring.read(tmp_path / "none.spice", "blk")
    with pytest.raises(wiring.WiringError, match="no subcircuit nokit"):
        wiring.read(CASE, "nokit")


def test_unknown_net_and_bad_pair_fail(tmp_path):
    args = SimpleNamespace(netlist=CASE, cell="blk", nets=["A", "Q"], pairs=[], out=tmp_path)
    with pytest.raises(wiring.WiringError, match="nets q are not"):
        wiring.main(args)
    args = SimpleNamespace(netlist=CASE, cell="blk", nets=["A"], pairs=["A-B"], out=tmp_path)
    with pytest.raises(wiring.WiringError, match="FIRST:SECOND"):
        wiring.main(args)
