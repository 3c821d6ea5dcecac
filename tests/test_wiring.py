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


# ----------------------------------------------------------------------------
# Lumped netlist
# ----------------------------------------------------------------------------

SCHEMATIC = CASE.parent / "lumped_schematic.spice"
EXTRACTED = CASE.parent / "lumped_extracted.spice"


def test_couplings_sum_each_pair_once_in_either_order():
    pairs, devices = wiring.couplings(EXTRACTED, "blk")
    assert pairs[("in", "vss")] == pytest.approx(1.5e-15)        # written in both orders
    assert pairs[("mid", "out")] == pytest.approx(2e-15)
    assert ("mid", "mid") not in pairs                            # pieces of one net
    assert "net_n1_2" not in devices and {"mid", "out", "in"} <= devices


def test_flattened_maps_each_part_to_the_top_nets():
    ports, lines = wiring.flattened(SCHEMATIC, "blk")
    assert ports == ["VDD", "VSS", "IN", "OUT"]
    assert lines == ["XM1 MID IN VSS VSS sg13_hv_nmos w=2u l=1u ng=2",
                     "XM2 OUT MID VDD VDD sg13_hv_pmos w=4u l=1u ng=2",
                     "XC1 OUT MID cap_cmim w=10u l=10u"]


def test_lumped_netlist_keeps_the_hand_figures(tmp_path):
    text, floating, total = wiring.lumped_netlist(EXTRACTED, SCHEMATIC, "blk", "test", "blk_lumped.spice")
    assert total == pytest.approx(5e-15) and floating == pytest.approx(0.25e-15)
    assert "Cw0 IN VSS 1.5000f" in text and "Cw1 MID OUT 2.0000f" in text
    assert ".subckt blk VDD VSS IN OUT" in text and "net_n1_2" not in text


def test_lumped_netlist_simulates(tmp_path):
    from clinch import spice
    text, _, _ = wiring.lumped_netlist(EXTRACTED, SCHEMATIC, "blk", "test")
    deck = "\n".join([".lib cornerMOShv.lib mos_tt", ".lib cornerCAP.lib cap_typ", text,
                      "vdd vdd 0 3.3", "vin in 0 1.2", "x1 vdd 0 in out blk", ".control", "op",
                      "let vout = v(out)", "print vout", ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path).text(), ["vout"], "lumped deck")
    assert -0.01 <= found["vout"] <= 3.31


def test_a_wired_net_missing_from_the_schematic_fails(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED.read_text().replace("X4 OUT mid__a2 cap_cmim", "X4 OUT spare cap_cmim")
                    + "")
    text = path.read_text().replace("Cw6 VSS net_n1_2 0.25f", "Cw6 VSS spare 0.25f")
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match="spare meet devices"):
        wiring.lumped_netlist(path, SCHEMATIC, "blk", "test")


def test_a_part_with_the_wrong_port_count_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(SCHEMATIC.read_text().replace("Xpart_b MID OUT VDD VSS part_b", "Xpart_b MID OUT VDD part_b"))
    with pytest.raises(wiring.WiringError, match="gives 3 nets to part_b, which has 4 ports"):
        wiring.flattened(path, "blk")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="does not exist"):
        wiring.couplings(tmp_path / "none.spice", "blk")
    with pytest.raises(wiring.WiringError, match="no subcircuit nokit"):
        wiring.lumped_netlist(EXTRACTED, SCHEMATIC, "nokit", "test")
