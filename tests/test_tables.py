# ============================================================================
# test_tables.py   full device tables in build/lut against direct .op runs
# ============================================================================

from pathlib import Path

import pytest

from clinch import design, lut, size
from clinch.lut import Table
from conftest import operating_point

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "lut"
DESIGN = ROOT / "designs" / "r2r_opamp.toml"

# Midway between the table points 1.85 and 1.95 V of VDS, 0 and 0.5 V and
# 1.0 and 1.5 V of VSB.
VDS = 1.9
VSB = (0.25, 1.25)

# Deep triode in weak inversion, midway between the VDS points 0.05 and 0.15 V.
TRIODE_VDS = 0.1
TRIODE_MISS = "miss:lut_triode_weak_inversion in signoff/pending"


@pytest.fixture(scope="module")
def tables():
    found = {}

    def load(kind, corner="tt"):
        if (kind, corner) not in found:
            path = lut.table_path(TABLES, kind, corner)
            if not path.is_file():
                pytest.fail(f"missing {path}; run 'make tables' before these tests")
            found[(kind, corner)] = Table(path)
        return found[(kind, corner)]

    return load


@pytest.mark.parametrize("finger_w", lut.FINGER_WIDTHS_UM)
@pytest.mark.parametrize("vsb", VSB)
@pytest.mark.parametrize("gm_id", (18, 10))
@pytest.mark.parametrize("kind, l_um", [("nmos", 3.0), ("pmos", 1.0)])
def test_prediction_holds_between_table_points(tables, tmp_path, kind, l_um, gm_id, vsb, finger_w):
    point = tables(kind).size(gm_id, 27, l_um, VDS, vsb, finger_w)
    drain, gm = operating_point(tmp_path, kind, point.vgs, VDS, vsb, l_um, 2 * finger_w, 2)
    assert drain == pytest.approx(point.id_w * 2 * finger_w, rel=0.03)
    assert gm == pytest.approx(point.id_w * 2 * finger_w * point.gm_id, rel=0.03)


@pytest.mark.parametrize("vsb", VSB)
@pytest.mark.parametrize("kind, l_um", [("nmos", 2.0), ("pmos", 2.0)])
def test_gate_lookup_holds_between_table_points(tables, tmp_path, kind, l_um, vsb):
    # 50 mV above the gate voltage of gm/ID 12 there, off any table point of VGS
    vgs = tables(kind).size(12, 27, l_um, VDS, vsb, 5.0).vgs + 0.05
    point = tables(kind).gate(vgs, 27, l_um, VDS, vsb, 5.0)
    assert point.vgs == pytest.approx(vgs, abs=1e-4)
    drain, gm = operating_point(tmp_path, kind, point.vgs, VDS, vsb, l_um, 10.0, 2)
    assert drain == pytest.approx(point.id_w * 10.0, rel=0.03)
    assert gm == pytest.approx(point.id_w * 10.0 * point.gm_id, rel=0.03)


@pytest.mark.parametrize("kind, l_um, corner, temp, gm_id", [
    ("nmos", 3.0,  "tt", 27,  12),
    ("pmos", 1.0,  "tt", 27,  12),
    pytest.param("pmos", 5.0,  "ff", -40, 20, marks=pytest.mark.xfail(strict=True, reason=TRIODE_MISS)),
    pytest.param("nmos", 10.0, "ff", -40, 20, marks=pytest.mark.xfail(strict=True, reason=TRIODE_MISS)),
])
def test_prediction_holds_in_triode(tables, tmp_path, kind, l_um, corner, temp, gm_id):
    point = tables(kind, corner).size(gm_id, temp, l_um, TRIODE_VDS, 0.25, 1.0)
    drain, gm = operating_point(tmp_path, kind, point.vgs, TRIODE_VDS, 0.25, l_um, 2.0, 2,
                                process=corner, temp=temp)
    assert drain == pytest.approx(point.id_w * 2.0, rel=0.03)
    assert gm == pytest.approx(point.id_w * 2.0 * point.gm_id, rel=0.03)


def test_sized_input_pairs_against_operating_point(tables, tmp_path):
    sized = size.size(design.load(DESIGN), TABLES, tmp_path / "size", solve=False)
    for name in ("M1", "M2", "M3", "M4"):
        device = sized["devices"][name]
        predicted = device["predicted"]
        drain, gm = operating_point(tmp_path / name, device["type"], predicted["vgs"], device["vds"],
                                    device["vsb"], device["l_um"], device["w_um"], device["ng"])
        assert drain * 1e6 == pytest.approx(predicted["id_ua"], rel=0.03), name
        assert gm * 1e6 == pytest.approx(predicted["gm_us"], rel=0.03), name
        assert predicted["id_ua"] == pytest.approx(device["id_ua"], rel=0.01), name
