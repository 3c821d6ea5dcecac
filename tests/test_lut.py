# ============================================================================
# test_lut.py   device tables and gm/ID lookups on the small tables
# ============================================================================

import numpy as np
import pytest

from clinch import kit
from clinch.lut import LutError, Table, lagrange
from conftest import operating_point

# ----------------------------------------------------------------------------
# Points against ngspice
# ----------------------------------------------------------------------------

# The small tables hold VSB 0, 0.5, 1.0 and 1.5 V, so 0.75 V lies midway.
@pytest.mark.parametrize("kind, l_um, finger_w, vsb, gm_id, tolerance", [
    ("nmos", 1.0, 5.0, 0.0,  18, 0.01),
    ("pmos", 1.0, 5.0, 1.0,  18, 0.01),
    ("nmos", 3.0, 1.0, 0.75, 18, 0.03),
    ("pmos", 1.0, 5.0, 0.75, 10, 0.03),
    ("nmos", 1.0, 1.0, 0.75, 10, 0.03),
])
def test_point_against_operating_point(small_lut, tmp_path, kind, l_um, finger_w, vsb, gm_id, tolerance):
    point = Table.load(kind, "tt", small_lut).size(gm_id, 27, l_um, 1.65, vsb, finger_w)
    drain, gm = operating_point(tmp_path, kind, point.vgs, 1.65, vsb, l_um, 2 * finger_w, 2)
    assert drain / (2 * finger_w) == pytest.approx(point.id_w, rel=tolerance)
    assert gm / drain == pytest.approx(gm_id, rel=tolerance)


def test_density_lookup_returns_the_same_point(small_lut):
    table = Table.load("pmos", "tt", small_lut)
    for vsb in (1.0, 0.75):
        point = table.size(18.0, 27, 1.0, 1.65, vsb, 5.0)
        again = table.bias(point.id_w, 27, 1.0, 1.65, vsb, 5.0)
        assert again.vgs == pytest.approx(point.vgs, abs=5e-4)
        assert again.gm_id == pytest.approx(18.0, rel=0.005)


def test_narrow_finger_carries_more_per_width(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    narrow = table.size(10.0, 27, 1.0, 1.65, 0.0, 1.0)
    wide = table.size(10.0, 27, 1.0, 1.65, 0.0, 5.0)
    assert narrow.id_w > 1.2 * wide.id_w


# ----------------------------------------------------------------------------
# Interpolation weights
# ----------------------------------------------------------------------------

def test_weights_reproduce_a_cubic():
    axis = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5])
    for value in (0.2, 1.25, 2.4):
        indices, weights = lagrange(axis, value)
        assert len(indices) == 4 and min(indices) <= np.searchsorted(axis, value) - 1
        cubic = lambda x: 2 * x ** 3 - x ** 2 + 0.5 * x - 1
        assert sum(w * cubic(axis[i]) for i, w in zip(indices, weights)) == pytest.approx(cubic(value))


def test_weights_on_a_point_and_on_a_short_axis():
    assert lagrange(np.array([0.0, 0.5, 1.0]), 0.5) == ([1], [1.0])
    indices, weights = lagrange(np.array([0.0, 1.0]), 0.25)
    assert indices == [0, 1] and weights == pytest.approx([0.75, 0.25])


# ----------------------------------------------------------------------------
# Peak and range
# ----------------------------------------------------------------------------

def test_request_just_above_peak_fails(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    peak = table.peak(27, 1.0, 5.0, 1.65, 0.0)
    table.size(peak - 0.01, 27, 1.0, 1.65, 0.0, 5.0)
    with pytest.raises(LutError, match=r"sg13_hv_nmos at tt, 27 C.*above the peak 28\.9"):
        table.size(peak + 0.01, 27, 1.0, 1.65, 0.0, 5.0)


def test_peak_of_every_slice_used_holds(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    peaks = [float(Table.strong_side(curves)[0].max())
             for curves, _, _ in table.slices(27, 1.0, 5.0, 1.65, 0.75)]
    assert max(peaks) - min(peaks) > 0.02
    between = (max(peaks) + min(peaks)) / 2
    with pytest.raises(LutError, match=f"above the peak {min(peaks):.2f}"):
        table.size(between, 27, 1.0, 1.65, 0.75, 5.0)
    assert table.peak(27, 1.0, 5.0, 1.65, 0.75) == pytest.approx(min(peaks))


def test_double_valued_band_takes_strong_side(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    curves, _, _ = next(table.slices(125, 1.0, 5.0, 1.65, 0.0))
    ratio, peak, _ = Table.strong_side(curves)
    assert ratio[0] < 20.0 < ratio[peak]
    point = table.size(20.0, 125, 1.0, 1.65, 0.0, 5.0)
    assert point.vgs > curves["vgs"][peak]
    assert np.interp(point.vgs, curves["vgs"], ratio) == pytest.approx(20.0, rel=0.01)


def test_request_out_of_range_at_hot_corner(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    table.size(22.0, 27, 1.0, 1.65, 0.0, 5.0)
    with pytest.raises(LutError, match=r"125 C.*22 lies above the peak 20\.7"):
        table.size(22.0, 125, 1.0, 1.65, 0.0, 5.0)


def test_request_below_strong_end_fails(small_lut):
    with pytest.raises(LutError, match="below the table's least"):
        Table.load("nmos", "tt", small_lut).size(0.1, 27, 1.0, 1.65, 0.0, 5.0)


def test_density_outside_table_fails(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    with pytest.raises(LutError, match="ID/W 1 A/um lies outside"):
        table.bias(1.0, 27, 1.0, 1.65, 0.0, 5.0)
    with pytest.raises(LutError, match="lies outside"):
        table.bias(1e-16, 27, 1.0, 1.65, 0.0, 5.0)


def test_length_outside_model_range(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    with pytest.raises(kit.KitError, match="outside the model's range 0.45 to 10"):
        table.size(10.0, 27, 0.4, 1.65, 0.0, 5.0)
    with pytest.raises(LutError, match="length 2 is not in the table"):
        table.size(10.0, 27, 2.0, 1.65, 0.0, 5.0)


def test_finger_width_not_swept(small_lut):
    with pytest.raises(LutError, match="finger width 2 is not in the table"):
        Table.load("nmos", "tt", small_lut).size(10.0, 27, 1.0, 1.65, 0.0, 2.0)


def test_bias_outside_table(small_lut):
    with pytest.raises(LutError, match="VSB 2.4 V lies outside"):
        Table.load("nmos", "tt", small_lut).size(10.0, 27, 1.0, 1.65, 2.4, 5.0)


def test_longer_device_needs_more_width(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    short = table.size(18.0, 27, 1.0, 1.65, 0.0, 5.0)
    long = table.size(18.0, 27, 3.0, 1.65, 0.0, 5.0)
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


def rewritten(small_lut, tmp_path, change):
    with np.load(small_lut / "nmos_tt.npz") as data:
        arrays = dict(data)
    change(arrays)
    np.savez(tmp_path / "nmos_tt.npz", **arrays)
    return tmp_path


def test_table_with_wrong_shape(small_lut, tmp_path):
    folder = rewritten(small_lut, tmp_path, lambda arrays: arrays.update(gm=arrays["gm"][..., :2]))
    with pytest.raises(LutError, match="gm has shape"):
        Table.load("nmos", "tt", folder)


def test_table_missing_quantity(small_lut, tmp_path):
    folder = rewritten(small_lut, tmp_path, lambda arrays: arrays.pop("cgg"))
    with pytest.raises(LutError, match="garbled"):
        Table.load("nmos", "tt", folder)


def test_table_missing_width_axis(small_lut, tmp_path):
    folder = rewritten(small_lut, tmp_path, lambda arrays: arrays.pop("w"))
    with pytest.raises(LutError, match="garbled"):
        Table.load("nmos", "tt", folder)


def test_table_axis_out_of_order(small_lut, tmp_path):
    folder = rewritten(small_lut, tmp_path, lambda arrays: arrays.update(vsb=arrays["vsb"][::-1].copy()))
    with pytest.raises(LutError, match="the vsb axis does not rise"):
        Table.load("nmos", "tt", folder)


# ----------------------------------------------------------------------------
# Nearest legal lookup (clinch size --clamp)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("by, name", [("gm_id", "gm/ID"), ("vgs", "VGS"), ("id_w", "ID/W")])
def test_nearest_just_past_either_edge(small_lut, by, name):
    table = Table.load("nmos", "tt", small_lut)
    at = (27, 1.0, 1.65, 0.25, 5.0)
    low, high = table.span(by, 27, 1.0, 5.0, 1.65, 0.25)
    for edge, past in ((low, 0.999 * low), (high, 1.001 * high)):
        with pytest.raises(LutError):
            table.look(by, past, *at)
        point, moved = table.nearest(by, past, *at)
        assert moved == [(name, past, pytest.approx(edge, rel=1e-9))]
        assert point == table.look(by, edge, *at)
    middle = (low * high) ** 0.5
    assert table.nearest(by, middle, *at) == (table.look(by, middle, *at), [])


def test_nearest_holds_vsb_and_vds_to_the_axes(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    point, moved = table.nearest("gm_id", 10.0, 27, 1.0, 1.8, 2.4, 5.0)
    assert moved == [("|VDS|", 1.8, 1.65), ("VSB", 2.4, 1.5)]
    assert point == table.size(10.0, 27, 1.0, 1.65, 1.5, 5.0)


def test_nearest_takes_the_nearest_readable_vds_point(small_lut, monkeypatch):
    table = Table.load("nmos", "tt", small_lut)
    axis = [float(point) for point in table.axes["vds"]]
    asked = 0.5 * (axis[0] + axis[1]) + 1e-3
    look = Table.look

    # Curves that cannot be read between the VDS points stand in for a bad region.
    def readable_on_the_axis(self, by, value, temp, l_um, vds, vsb, finger_w):
        if vds not in axis:
            raise LutError(f"gds comes out negative between the VDS points at {vds}")
        return look(self, by, value, temp, l_um, vds, vsb, finger_w)

    monkeypatch.setattr(Table, "look", readable_on_the_axis)
    monkeypatch.setattr(Table, "span", lambda self, *args: (1.0, 30.0))
    point, moved = table.nearest("gm_id", 10.0, 27, 1.0, asked, 0.25, 5.0)
    assert moved == [("|VDS|", asked, axis[1])]
    assert point == look(table, "gm_id", 10.0, 27, 1.0, axis[1], 0.25, 5.0)


def test_nearest_that_reads_nowhere_fails(small_lut, monkeypatch):
    table = Table.load("nmos", "tt", small_lut)

    def unreadable(self, *args):
        raise LutError("gds comes out negative")

    monkeypatch.setattr(Table, "look", unreadable)
    monkeypatch.setattr(Table, "span", lambda self, *args: (1.0, 30.0))
    with pytest.raises(LutError, match="negative"):
        table.nearest("gm_id", 10.0, 27, 1.0, 0.6, 0.25, 5.0)
