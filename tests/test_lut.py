# ============================================================================
# test_lut.py   device tables and gm/ID lookups
# ============================================================================

import numpy as np
import pytest

from clinch import kit, spice
from clinch.lut import LutError, Table

# ----------------------------------------------------------------------------
# One point against ngspice
# ----------------------------------------------------------------------------

OP_DECK = """* one point of the table
{models}
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {vb}
xm1 d g 0 b {model} w={width}u l={l}u ng=1
.control
op
let idw = abs(@n.xm1.n{model}[ids]) / {width}
let gmid = abs(@n.xm1.n{model}[gm] / @n.xm1.n{model}[ids])
print idw gmid
.endc
.end
"""


@pytest.mark.parametrize("kind, l_um, vsb", [("nmos", 1.0, 0.0), ("pmos", 1.0, 1.0)])
def test_point_against_operating_point(small_lut, tmp_path, kind, l_um, vsb):
    table = Table.load(kind, "tt", small_lut)
    point = table.size(18.0, 27, l_um, 1.65, vsb)
    sign = kit.mos(kind).polarity
    deck = OP_DECK.format(models="\n".join(kit.model_lines("tt")), vgs=sign * point.vgs,
                          vds=sign * 1.65, vb=-sign * vsb, model=kit.mos(kind).model,
                          width=5.0, l=l_um)
    figures = spice.run(deck, tmp_path).figures(["idw", "gmid"])
    assert figures["idw"] == pytest.approx(point.id_w, rel=0.01)
    assert figures["gmid"] == pytest.approx(18.0, rel=0.01)


# ----------------------------------------------------------------------------
# Peak and range
# ----------------------------------------------------------------------------

def test_request_just_above_peak_fails(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    peak = table.peak(27, 1.0, 1.65, 0.0)
    table.size(peak - 0.01, 27, 1.0, 1.65, 0.0)
    with pytest.raises(LutError, match=r"sg13_hv_nmos at tt, 27 C.*above the peak 28\.9"):
        table.size(peak + 0.01, 27, 1.0, 1.65, 0.0)


def test_double_valued_band_takes_strong_side(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    curves, ratio, peak, _ = table.strong_side(125, 1.0, 1.65, 0.0)
    assert ratio[0] < 20.0 < ratio[peak]
    point = table.size(20.0, 125, 1.0, 1.65, 0.0)
    assert point.vgs > curves["vgs"][peak]
    assert np.interp(point.vgs, curves["vgs"], ratio) == pytest.approx(20.0, rel=0.01)


def test_request_out_of_range_at_hot_corner(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    table.size(22.0, 27, 1.0, 1.65, 0.0)
    with pytest.raises(LutError, match=r"125 C.*22 lies above the peak 20\.7"):
        table.size(22.0, 125, 1.0, 1.65, 0.0)


def test_request_below_strong_end_fails(small_lut):
    with pytest.raises(LutError, match="below the table's least"):
        Table.load("nmos", "tt", small_lut).size(0.1, 27, 1.0, 1.65, 0.0)


def test_length_outside_model_range(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    with pytest.raises(kit.KitError, match="outside the model's range 0.45 to 10"):
        table.size(10.0, 27, 0.4, 1.65, 0.0)
    with pytest.raises(LutError, match="length 2 is not in the table"):
        table.size(10.0, 27, 2.0, 1.65, 0.0)


def test_bias_outside_table(small_lut):
    with pytest.raises(LutError, match="VSB 2.4 V lies outside"):
        Table.load("nmos", "tt", small_lut).size(10.0, 27, 1.0, 1.65, 2.4)


def test_longer_device_needs_more_width(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    short = table.size(18.0, 27, 1.0, 1.65, 0.0)
    long = table.size(18.0, 27, 3.0, 1.65, 0.0)
    assert long.id_w < short.id_w
    assert long.gm_gds > short.gm_gds


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(LutError, match="missing device table.*clinch lut"):
        Table.load("nmos", "tt", tmp_path)


def test_garbled_table(tmp_path):
    (tmp_path / "nmos_tt.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(LutError, match="garbled device table"):
        Table.load("nmos", "tt", tmp_path)


def test_table_with_wrong_shape(small_lut, tmp_path):
    with np.load(small_lut / "nmos_tt.npz") as data:
        arrays = dict(data)
    arrays["gm"] = arrays["gm"][:, :, :, :2]
    np.savez(tmp_path / "nmos_tt.npz", **arrays)
    with pytest.raises(LutError, match="gm has shape"):
        Table.load("nmos", "tt", tmp_path)


def test_table_missing_quantity(small_lut, tmp_path):
    with np.load(small_lut / "nmos_tt.npz") as data:
        arrays = {key: value for key, value in data.items() if key != "cgg"}
    np.savez(tmp_path / "nmos_tt.npz", **arrays)
    with pytest.raises(LutError, match="garbled"):
        Table.load("nmos", "tt", tmp_path)
