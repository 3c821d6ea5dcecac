# ============================================================================
# test_spice.py   ngspice runner and output parsing
# ============================================================================

import pytest

from clinch import spice


def test_figures_parsed():
    text = "gain = 81.5\nnoise\nugbw = 1.2e+07\n"
    assert spice.figures(text, ["gain", "ugbw"]) == {"gain": 81.5, "ugbw": 1.2e7}


def test_figure_missing():
    with pytest.raises(spice.SpiceError, match="missing ugbw"):
        spice.figures("gain = 81.5\n", ["gain", "ugbw"])


def test_figure_garbled():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures("gain = eighty\n", ["gain"])
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        spice.figures("gain = 80 dB\n", ["gain"])
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.figures("gain = nan\n", ["gain"])


def test_error_in_deck_raises_with_log(tmp_path):
    deck = "* bad deck\nxm1 d g 0 0 nokit_nmos w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "deck.log")):
        spice.run(deck, tmp_path)


def test_run_prints_figures(tmp_path):
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    run = spice.run(deck, tmp_path)
    assert run.figures(["vb"])["vb"] == pytest.approx(1.5)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing output"):
        spice.read_wrdata(tmp_path / "none.txt", 2)
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep a b\n 0 1 2\n 1 x 3\n")
    with pytest.raises(spice.SpiceError, match="unparsed line 3"):
        spice.read_wrdata(path, 2)
    path.write_text(" v-sweep a b\n 0 1 2\n 1 2\n")
    with pytest.raises(spice.SpiceError, match="ragged"):
        spice.read_wrdata(path, 2)


# ----------------------------------------------------------------------------
# Convergence aids
# ----------------------------------------------------------------------------

GMIN_FAILED = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"


@pytest.mark.parametrize("log, voided", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", None),
    (GMIN_FAILED + "Note: Starting source stepping\nNote: Source stepping completed\n", None),
    (GMIN_FAILED + "Warning: source stepping failed\n", "Warning: source stepping failed"),
    (GMIN_FAILED, "Warning: Dynamic gmin stepping failed"),
    ("Note: Source stepping completed\n" + GMIN_FAILED, "Warning: Dynamic gmin stepping failed"),
])
def test_failed_gmin_stepping_voids_only_without_a_later_aid(log, voided):
    assert spice.fault(log) == voided


RECOVERED = GMIN_FAILED + "Warning: source stepping failed\nNote: Transient op started\n"


@pytest.mark.parametrize("log, voided", [
    (RECOVERED + "Note: Transient op finished successfully\n", None),
    (RECOVERED, "Warning: source stepping failed"),
    (RECOVERED + "Note: Transient op finished successfully\nError: no such vector idd\n", "Error: no such vector idd"),
])
def test_bench_deck_stands_where_the_transient_operating_point_recovered(log, voided):
    assert spice.fault(log, recovered=True) == voided
    assert spice.fault(log) is not None


def test_run_halted_by_a_stop_breakpoint_stands(tmp_path):
    deck = ("* ramp halted at 1 V\nv1 a 0 pwl(0 0 1m 2)\nr1 a 0 1k\n.control\nstop when v(a) > 1\n"
            "tran 1u 1m\nlet ended = v(a)[length(time) - 1]\nprint ended\n.endc\n.end\n")
    run = spice.run(deck, tmp_path)
    assert "simulation interrupted" in run.text()
    assert run.figures(["ended"])["ended"] == pytest.approx(1.0, abs=0.01)


def test_run_stopped_by_an_error_fails(tmp_path):
    deck = "* floating node\nv1 a 0 1\nc1 a b 1n\n.control\ntran 1u 1m\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck, tmp_path)
