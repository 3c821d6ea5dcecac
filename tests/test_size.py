# ============================================================================
# test_size.py   design files, widths and the schematic netlist
# ============================================================================

import re
from pathlib import Path

import pytest

from clinch import design, size
from clinch.lut import LutError

DESIGN = Path(__file__).parents[1] / "designs" / "r2r_opamp.toml"

PAIR = """
name   = "pair"
corner = "tt"
temp   = 27
vdd    = 3.3

[[device]]
name  = "MA"
role  = "input"
type  = "nmos"
gm_id = {gm_id}
l     = {l}
id_ua = 2.0
vds   = 1.65
vsb   = 0.0
units = 4
nets  = {{d = "DA", g = "INP", s = "T", b = "VSS"}}

[[cell]]
name    = "pair"
ports   = ["INP", "DA", "T", "VSS"]
devices = ["MA"]
"""


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_pair_sized_from_table(small_lut, tmp_path):
    sized = size.size(design.load(write(tmp_path, PAIR.format(gm_id=18, l=1.0))), small_lut)
    device = sized["devices"]["MA"]
    predicted = device["predicted"]
    assert device["finger_w_um"] in (1.0, 5.0)
    assert device["ng"] % 4 == 0
    assert device["w_um"] == pytest.approx(device["finger_w_um"] * device["ng"])
    assert abs(device["width_fit_pct"]) <= 100 * size.LIMIT
    assert predicted["id_ua"] == pytest.approx(2.0, rel=0.01)
    assert predicted["gm_us"] == pytest.approx(2.0 * predicted["gm_id"], rel=0.01)
    assert predicted["gm_id"] == pytest.approx(18.0, rel=0.05)


def test_netlist_one_line_per_device(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0))
    text = size.netlist(size.size(design.load(path), small_lut), "pair", path)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == [re.sub(r"\s+", " ", devices[0])]
    assert re.fullmatch(r"XMA DA INP T VSS sg13_hv_nmos w=[\d.]+u l=1u ng=\d+", devices[0])
    assert " m=" not in text


def test_widest_finger_within_fit():
    chosen = size.fingers({10.0: 8.29, 5.0: 8.29, 2.0: 8.29, 1.0: 8.29})
    assert (chosen.finger_w, chosen.count) == (2.0, 4)


# Just inside and just past the 10 % fit, then two options past it, each in both orders.
@pytest.mark.parametrize("needed, finger_w", [
    ({5.0: 4.55, 1.0: 4.3}, 5.0),
    ({5.0: 4.54, 1.0: 4.3}, 1.0),
    ({1.0: 4.3, 5.0: 4.54}, 1.0),
    ({1.0: 4.3, 5.0: 4.55}, 5.0),
    ({5.0: 4.2, 2.0: 1.65}, 5.0),
    ({2.0: 1.65, 5.0: 4.2}, 5.0),
    ({5.0: 3.8, 2.0: 1.65}, 2.0),
    ({2.0: 1.65, 5.0: 3.8}, 2.0),
])
def test_finger_choice_in_both_orders(needed, finger_w):
    assert size.fingers(needed).finger_w == finger_w


def test_drawing_limit():
    assert size.drawn({1.0: 0.81}, "device MA").count == 1
    with pytest.raises(ValueError, match=r"device MA: a unit needs W = 0.79 um.*\(\+27%\)"):
        size.drawn({1.0: 0.79}, "device MA")


def test_unit_past_the_drawing_limit(small_lut, tmp_path):
    text = PAIR.format(gm_id=10, l=3.0).replace("id_ua = 2.0", "id_ua = 0.4")
    with pytest.raises(ValueError, match=r"device MA: a unit needs W = .* \(\+\d+%\); change L"):
        size.size(design.load(write(tmp_path, text)), small_lut)


def test_gm_id_outside_table(small_lut, tmp_path):
    with pytest.raises(LutError, match="above the peak"):
        size.size(design.load(write(tmp_path, PAIR.format(gm_id=35, l=1.0))), small_lut)


def test_length_outside_model(tmp_path):
    with pytest.raises(design.DesignError, match="device MA.*outside the model's range"):
        design.load(write(tmp_path, PAIR.format(gm_id=18, l=0.3)))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('gm_id = 18', 'gm_id = "high"'), "'gm_id' must be a float"),
    (lambda text: text.replace('id_ua = 2.0\n', ''), "missing key 'id_ua'"),
    (lambda text: text.replace('type  = "nmos"', 'type  = "nokit"'), "unknown device type"),
    (lambda text: text.replace('b = "VSS"', 'x = "VSS"'), "nets must name d, g, s and b"),
    (lambda text: text.replace('"DA", "T"', '"DA", "NONE"'), "port NONE meets no device"),
    (lambda text: text.replace('units = 4', 'units = 4\nfingers = 2'), "unknown key fingers"),
    (lambda text: text.replace('[[device]]', '[[device]'), "garbled design file"),
])
def test_bad_design_file(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, change(PAIR.format(gm_id=18, l=1.0))))


def test_missing_design_file(tmp_path):
    with pytest.raises(design.DesignError, match="missing design file"):
        design.load(tmp_path / "none.toml")


def test_group_units_must_fill_pattern(tmp_path):
    text = DESIGN.read_text().replace("units = 4", "units = 2")
    with pytest.raises(design.DesignError, match="has 2 units, the rows place 4"):
        design.load(write(tmp_path, text))


def test_project_design_loads():
    loaded = design.load(DESIGN)
    groups = loaded.cells["r2r_input_pairs"].groups
    assert [(group.ring, group.ring_net) for group in groups] == [("ptap", "VSS"), ("ntap", "VDD")]
