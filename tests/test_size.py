# ============================================================================
# test_size.py   design files, widths and the schematic netlist
# ============================================================================

import json
import re
from pathlib import Path

import pytest

from clinch import cli, design, size, spice
from clinch.lut import LutError

DESIGN = Path(__file__).parents[1] / "designs" / "r2r_opamp.toml"
CASES = Path(__file__).parent / "cases"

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


# Just inside and just past the 10 % fit, then two options past it, and just
# inside and just past the 2 % fit of a gate-shared device, each in both orders.
@pytest.mark.parametrize("needed, fit, finger_w", [
    ({5.0: 4.55, 1.0: 4.3}, size.FIT, 5.0),
    ({5.0: 4.54, 1.0: 4.3}, size.FIT, 1.0),
    ({1.0: 4.3, 5.0: 4.54}, size.FIT, 1.0),
    ({1.0: 4.3, 5.0: 4.55}, size.FIT, 5.0),
    ({5.0: 4.2, 2.0: 1.65}, size.FIT, 5.0),
    ({2.0: 1.65, 5.0: 4.2}, size.FIT, 5.0),
    ({5.0: 3.8, 2.0: 1.65}, size.FIT, 2.0),
    ({2.0: 1.65, 5.0: 3.8}, size.FIT, 2.0),
    ({10.0: 95.2, 5.0: 95.2}, size.GATE_FIT, 5.0),
    ({5.0: 95.2, 10.0: 95.2}, size.GATE_FIT, 5.0),
    ({10.0: 98.1, 5.0: 96.0}, size.GATE_FIT, 10.0),
    ({5.0: 96.0, 10.0: 98.1}, size.GATE_FIT, 10.0),
    ({10.0: 97.9, 5.0: 96.0}, size.GATE_FIT, 5.0),
    ({5.0: 96.0, 10.0: 97.9}, size.GATE_FIT, 5.0),
    ({10.0: 95.2, 5.0: 95.2}, size.FIT, 10.0),
])
def test_finger_choice_in_both_orders(needed, fit, finger_w):
    assert size.fingers(needed, fit).finger_w == finger_w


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


def test_split_net_used_twice_fails(tmp_path):
    second = PAIR.format(gm_id=18, l=1.0).split("[[cell]]")[0].replace('"MA"', '"MB"').replace('"DA"', '"DB"')
    text = PAIR.format(gm_id=18, l=1.0).replace("[[cell]]", second.split("vdd    = 3.3")[1] + "[[cell]]")
    text = text.replace('units = 4', 'units = 4\nsplit = "SM"').replace('devices = ["MA"]', 'devices = ["MA", "MB"]')
    text = text.replace('ports   = ["INP", "DA", "T", "VSS"]', 'ports   = ["INP", "DA", "DB", "T", "VSS"]')
    with pytest.raises(design.DesignError, match="split net SM is used elsewhere"):
        design.load(write(tmp_path, text))


def test_saturation_marking_of_the_design(tmp_path):
    marked = PAIR.format(gm_id=18, l=1.0).replace('units = 4', 'units = 4\nsaturated = [1.65, 3]')
    assert design.load(write(tmp_path, marked)).devices["MA"].saturated == (1.65, 3.0)
    everywhere = PAIR.format(gm_id=18, l=1.0).replace('units = 4', 'units = 4\nsaturated = true')
    assert design.load(write(tmp_path, everywhere)).devices["MA"].saturated == ("all",)


def test_share_of_the_project_design_reaches_the_sizing():
    loaded = design.load(DESIGN)
    assert loaded.devices["M21"].share == {"of": "M14", "least": 0.3}
    assert all(device.share is None for name, device in loaded.devices.items() if name != "M21")


def test_split_device_is_netlisted_as_two_halves(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0).replace('units = 4', 'units = 4\nsplit = "SM"'))
    sized = size.size(design.load(path), small_lut, tmp_path / "work")
    device = sized["devices"]["MA"]
    assert device["split"]["halves"] == ["MAA", "MAB"] and device["split"]["l_um"] == 0.5
    assert 0.5 < device["split"]["stack_factor"] < 2
    assert device["predicted"]["id_ua"] == pytest.approx(2.0, rel=0.02)
    lines = [line for line in size.netlist(sized, "pair", path).splitlines() if line.startswith("X")]
    assert [line.split()[:5] for line in lines] == [["XMAA", "SM", "INP", "T", "VSS"],
                                                    ["XMAB", "DA", "INP", "SM", "VSS"]]
    assert all(" l=0.5u " in line for line in lines)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('gm_id = 18', 'gm_id = "high"'), "'gm_id' must be a float"),
    (lambda text: text.replace('id_ua = 2.0\n', ''), "missing key 'id_ua'"),
    (lambda text: text.replace('type  = "nmos"', 'type  = "nokit"'), "unknown device type"),
    (lambda text: text.replace('b = "VSS"', 'x = "VSS"'), "nets must name d, g, s and b"),
    (lambda text: text.replace('"DA", "T"', '"DA", "NONE"'), "port NONE meets no device"),
    (lambda text: text.replace('units = 4', 'units = 4\nfingers = 2'), "unknown key fingers"),
    (lambda text: text.replace('[[device]]', '[[device]'), "garbled design file"),
    (lambda text: text.replace('units = 4', 'units = 4\nsplit = "DA"'), "split must name a new net"),
    (lambda text: text.replace('units = 4', 'units = 4\nsplit = ""'), "split must name a new net"),
    (lambda text: text.replace('units = 4', 'units = 4\nsplit = 3'), "'split' must be a str"),
    (lambda text: text.replace('l     = 1.0', 'l     = 0.6').replace('units = 4', 'units = 4\nsplit = "SM"'),
     "a half of a split device"),
    (lambda text: text.replace('units = 4', 'units = 4\nsaturated = "yes"'), "saturated must be true"),
    (lambda text: text.replace('units = 4', 'units = 4\nsaturated = []'), "saturated must be true"),
    (lambda text: text.replace('units = 4', 'units = 4\nsaturated = [true]'), "saturated must be true"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = 0.3'), "'share' must be a dict"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MA"}'), "missing key 'least'"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MA", least = 0.3, most = 1}'),
     "unknown key most"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MA", least = 0.3}'), "not MA itself"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MZ", least = 0.3}'), "MZ, which is no device"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MZ", least = 0}'), "above 0 and at most 1"),
    (lambda text: text.replace('units = 4', 'units = 4\nshare = {of = "MZ", least = 1.01}'), "above 0 and at most 1"),
])
def test_bad_design_file(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, change(PAIR.format(gm_id=18, l=1.0))))


def test_missing_design_file(tmp_path):
    with pytest.raises(design.DesignError, match="missing design file"):
        design.load(tmp_path / "none.toml")


def test_project_design_loads():
    loaded = design.load(DESIGN)
    groups = loaded.cells["r2r_input_pairs"].groups
    assert [(group.ring, group.ring_net) for group in groups] == [("ptap", "VSS"), ("ntap", "VDD")]


# ----------------------------------------------------------------------------
# Parts and matched groups
# ----------------------------------------------------------------------------

def changed_design(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


TAILS = 'devices = ["M5", "M6", "M7", "M8", "M9", "M10", "M23", "M24"]'
CASCODE_BIAS = 'devices = ["M48", "M49", "M50", "M51", "M52", "M53", "M54", "M55", "M56"]'
OUTPUT = 'name    = "r2r_output"\ndevices = ["M25", "M26"]'


@pytest.mark.parametrize("old, new, message", [
    (TAILS, TAILS.replace('"M24"]', '"M24", "M25"]'), "M25 lies in both parts r2r_tails and r2r_output"),
    (CASCODE_BIAS, CASCODE_BIAS.replace(', "M56"', ""), "cell r2r_opamp: M56 lies in none of its parts"),
    ('"M55", "M56", "M57"', '"M55", "M57"', "part r2r_cascode_bias holds M56, which the cell does not list"),
    ('"r2r_output", "r2r_comp_caps"]', '"r2r_output", "r2r_comp_caps", "nokit_part"]', "unknown part nokit_part"),
    ('"r2r_output", "r2r_comp_caps"]', '"r2r_output", "r2r_output", "r2r_comp_caps"]',
     "part r2r_output is listed twice"),
])
def test_parts_must_split_the_cell_exactly(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed_design(tmp_path, old, new))


def test_ports_of_a_part_in_order_of_first_appearance():
    cells = design.load(DESIGN).cells
    assert cells["r2r_output"].ports == ["OUT", "A", "B", "VDD", "VSS"]
    assert cells["r2r_comp_caps"].ports == ["OUT", "DN1", "DP1"]
    assert cells["r2r_reference"].ports == ["VBN0", "VBP0", "VR", "SU", "SU1", "SU2", "VDD", "VSS"]

    # A split device adds its middle net after its own terminals.
    assert cells["r2r_summing"].ports[:5] == ["DN1", "VBP0", "SN1", "DN2", "SN2"]
    assert cells["r2r_input_pairs"].ports == ["INP", "INN", "TAILN", "TAILP", "DN1", "DN2", "DP1", "DP2",
                                              "VDD", "VSS"]


@pytest.mark.parametrize("ports, message", [
    ('["OUT", "A", "B", "VDD", "VSS", "NOKIT"]', "cell r2r_output: port NOKIT meets no device"),
    ('["OUT", "A", "VDD", "VSS"]', "cell r2r_output: net B is not a port"),
    ('["OUT", "A", "A", "B", "VDD", "VSS"]', "cell r2r_output: port A is given twice"),
])
def test_given_ports_of_a_part_must_be_its_nets(tmp_path, ports, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed_design(tmp_path, OUTPUT, OUTPUT.replace("devices", f"ports   = {ports}\ndevices")))


def test_given_ports_of_a_part_keep_their_order(tmp_path):
    ports = ["VSS", "VDD", "B", "A", "OUT"]
    path = changed_design(tmp_path, OUTPUT, OUTPUT.replace("devices", f"ports   = {json.dumps(ports)}\ndevices"))
    assert design.load(path).cells["r2r_output"].ports == ports


def test_groups_of_the_parts():
    cells = design.load(DESIGN).cells
    sources = {group.name: group for group in cells["r2r_summing"].groups}["sources_p"]
    assert (sources.devices, sources.rows, sources.fingers) == (["M11A", "M11B", "M12A", "M12B"], ["AC", "DB"], None)
    mirror = cells["r2r_tails"].groups[0]
    assert (mirror.name, mirror.rows, mirror.fingers, mirror.ring_net) == ("mirror_n", None, 2, "VSS")
    entry = size.cell_entry(cells["r2r_tails"])
    assert entry["groups"][0] == {"name": "mirror_n", "devices": ["M9", "M10"], "fingers": 2, "ring": "ptap",
                                  "ring_net": "VSS"}
    assert "rows" in size.cell_entry(cells["r2r_input_pairs"])["groups"][0]
    assert size.cell_entry(design.load(DESIGN).cells["r2r_opamp"])["parts"][0] == "r2r_input_pairs"


MIRROR_N = 'name    = "mirror_n"\ndevices = ["M9", "M10"]\nfingers = 2'
SOURCES_P = 'devices = ["M11A", "M11B", "M12A", "M12B"]\nrows    = ["AC", "DB"]'


@pytest.mark.parametrize("old, new, message", [
    (SOURCES_P, SOURCES_P.replace('"M11A", "M11B"', '"M11"'), "M11 is split; list its halves M11A and M11B"),
    (SOURCES_P, SOURCES_P.replace('"DB"', '"DE"'), "row 'DE' holds E, which names no listed instance"),
    (SOURCES_P, SOURCES_P.replace('["AC", "DB"]', '"ACDB"'), "'rows' must be a list"),
    (MIRROR_N, MIRROR_N.replace('"M10"', '"M1"'), "M1 is not a MOS instance of the cell"),
    (MIRROR_N, MIRROR_N.replace('"M10"', '"M23"'), "devices mix types"),
    (MIRROR_N, MIRROR_N.replace(', "M10"', ""), "two or more MOS instances"),
    (MIRROR_N, MIRROR_N.replace('"M10"', '"M9"'), "M9 is listed twice"),
    (MIRROR_N, MIRROR_N.replace("fingers = 2", "fingers = 0"), "fingers must be a positive whole number"),
    (MIRROR_N, MIRROR_N.replace("fingers = 2", "fingers = true"), "fingers must be a positive whole number"),
    (MIRROR_N, MIRROR_N.replace("fingers = 2", "pattern = 2"), "unknown key pattern"),
    (OUTPUT, OUTPUT + '\ngroup   = ["M25", "M26"]', "group must be a list of tables"),
    ('devices = ["M45", "M46", "M47"]', 'devices = ["M45", "M42"]', "M42 is already in group pair_p"),
])
def test_bad_group(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(changed_design(tmp_path, old, new))


# Two parts of the follower pair, written out for the netlist tests
PARTS = """
[[cell]]
name    = "left"
devices = ["MA"]

[[cell]]
name    = "right"
devices = ["MB"]

[[cell]]
name    = "top"
ports   = ["INP", "VSS"]
parts   = ["left", "right"]
devices = ["MA", "MB"]
"""


def test_netlist_instantiates_every_part_once(small_lut, tmp_path):
    path = follower(tmp_path, lambda text: text + PARTS)
    sized = size.size(design.load(path), small_lut)
    text = size.netlist(sized, "top", path)
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == ["left", "right", "top"]
    top = text[text.index(".subckt top"):].splitlines()
    assert top[:4] == [".subckt top INP VSS", "Xleft DA INP T VSS left", "Xright DB INP T VSS right", ".ends"]
    assert text.count("XMA ") == 1 and " m=" not in text
    assert size.netlist(sized, "left", path).count(".subckt") == 1


def test_built_netlist_instantiates_every_part_once():
    root = Path(__file__).resolve().parents[1]
    netlist = root / "build" / "netlist" / "r2r_opamp.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist}; run 'make sizing' before these tests")
    parts = design.load(DESIGN).cells["r2r_opamp"].parts
    lines = netlist.read_text().split(".subckt r2r_opamp ")[1].splitlines()
    instances = [line.split()[-1] for line in lines if line.startswith("X")]
    assert sorted(instances) == sorted(parts)
    assert [line.split()[0] for line in lines if line.startswith("X")] == [f"X{part}" for part in parts]


# ----------------------------------------------------------------------------
# Mirror ratio of the current switches
# ----------------------------------------------------------------------------

def test_ratio_square_law_is_three():
    # gm = sqrt(2 beta I): twice the gm needs four times the current
    beta = 40e-6
    k = size.ratio_for_gm(lambda current: (2 * beta * current) ** 0.5, 2e-6)
    assert k == pytest.approx(3.0, rel=1e-6)


def test_ratio_weak_inversion_is_one():
    # gm = I / (n UT): twice the gm needs twice the current
    k = size.ratio_for_gm(lambda current: current / (1.3 * 0.02585), 2e-6)
    assert k == pytest.approx(1.0, rel=1e-6)


def test_ratio_from_the_table_lies_between(small_lut, tmp_path):
    text = PAIR.format(gm_id=18, l=1.0) + RATIO
    sized = size.size(design.load(write(tmp_path, text)), small_lut)
    assert 1.0 < sized["ratios"]["k"] < 3.0


def test_ratio_that_never_doubles_fails():
    with pytest.raises(ValueError, match="does not double"):
        size.ratio_for_gm(lambda current: 1e-5 + current * 0, 2e-6)


RATIO = """
[[ratio]]
name   = "k"
device = "MA"
vds    = 1.0
vsb    = 0.5
"""


# ----------------------------------------------------------------------------
# Expressions and devices that follow other devices
# ----------------------------------------------------------------------------

FOLLOWER = """
[parameters]
tail = 4.0

[[device]]
name  = "MB"
role  = "mirror"
type  = "nmos"
gate  = "MA"
l     = 1.0
id_ua = "tail / 2 * id_MA / 2"
vds   = 1.65
vsb   = 0.0
nets  = {d = "DB", g = "INP", s = "T", b = "VSS"}
"""


def follower(tmp_path, change=lambda text: text):
    text = PAIR.format(gm_id=18, l=1.0).replace("units = 4\n", "").replace(
        '"DA", "T", "VSS"]', '"DA", "DB", "T", "VSS"]').replace('devices = ["MA"]', 'devices = ["MA", "MB"]')
    head, cell = text.split("[[cell]]")
    return write(tmp_path, change(head + FOLLOWER + "\n[[cell]]" + cell))


def test_gate_sized_copy_matches_its_reference(small_lut, tmp_path):
    sized = size.size(design.load(follower(tmp_path)), small_lut)
    first, second = sized["devices"]["MA"], sized["devices"]["MB"]
    assert second["sized_by"] == "gate of MA"
    assert second["predicted"]["vgs"] == pytest.approx(first["predicted"]["vgs"], abs=1e-4)
    assert second["id_ua"] == pytest.approx(2.0, rel=1e-4)
    assert second["w_um"] == pytest.approx(first["w_um"], rel=0.1)


def test_gate_size_moves_with_source_voltage(small_lut, tmp_path):
    # 0.5 V more VSB leaves 0.5 V less VGS on the shared gate, so the device must widen
    sized = size.size(design.load(follower(tmp_path, lambda text: text.replace(
        'gate  = "MA"\nl     = 1.0\nid_ua = "tail / 2 * id_MA / 2"\nvds   = 1.65\nvsb   = 0.0',
        'gate  = "MA"\nl     = 1.0\nid_ua = "tail / 2 * id_MA / 2"\nvds   = 1.65\nvsb   = 0.1'))),
        small_lut)
    first, second = sized["devices"]["MA"], sized["devices"]["MB"]
    assert second["predicted"]["vgs"] == pytest.approx(first["predicted"]["vgs"] - 0.1, abs=1e-4)
    assert second["w_um"] > first["w_um"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('id_MA / 2"', 'id_MC / 2"'), "unknown name id_MC"),
    (lambda text: text.replace('"tail / 2 * id_MA / 2"', '"tail / (2 - 2)"'), "divides by zero"),
    (lambda text: text.replace('"tail / 2 * id_MA / 2"', '"tail / "'), "is not an expression"),
    (lambda text: text.replace('"tail / 2 * id_MA / 2"', '"max(tail, 2)"'), "may use"),
    (lambda text: text.replace('"tail / 2 * id_MA / 2"', '"tail * \'2\'"'), "numbers only"),
    (lambda text: text.replace('gate  = "MA"', 'gate  = "MC"'), "gate names unknown device MC"),
    (lambda text: text.replace('g = "INP", s = "T", b = "VSS"}\n"""'[:0] + 'd = "DB", g = "INP"',
                               'd = "DB", g = "INN"'), "shares no gate and bulk"),
    (lambda text: text.replace('gate  = "MA"', 'gate  = "MA"\ngm_id = 12'), "exactly one of gm_id"),
    (lambda text: text.replace('gate  = "MA"', 'gate  = "MA"\nng    = 2'), "ng goes with w only"),
    (lambda text: text.replace('tail = 4.0', 'tail = "four"'), "parameter tail must be a number"),
])
def test_bad_expression_or_gate(small_lut, tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        size.size(design.load(follower(tmp_path, change)), small_lut)


def test_finger_must_be_swept(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0).replace("units = 4", "units = 4\nfinger = 2.0"))
    with pytest.raises(ValueError, match="finger 2 um is not a swept finger width"):
        size.size(design.load(path), small_lut)


def test_finger_is_kept(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0).replace("units = 4", "units = 4\nfinger = 1.0"))
    assert size.size(design.load(path), small_lut)["devices"]["MA"]["finger_w_um"] == 1.0


def test_drawn_device_is_not_predicted(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0).replace("gm_id = 18", "w     = 3.0\nng    = 3"))
    device = size.size(design.load(path), small_lut)["devices"]["MA"]
    assert (device["sized_by"], device["predicted"], device["w_um"], device["ng"]) == ("drawn", None, 3.0, 12)


def test_drawn_finger_outside_the_model_fails(tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0).replace("gm_id = 18", "w     = 0.4\nng    = 2"))
    with pytest.raises(design.DesignError, match="finger of 0.2 um lies outside"):
        design.load(path)


# ----------------------------------------------------------------------------
# Control pair and passives in the design file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('second = "M20"', 'second = "M99"'), "control: unknown device M99"),
    (lambda text: text.replace('second = "M20"', 'second = "M21"'), "opposite types"),
    (lambda text: text.replace('cell   = "r2r_opamp"', 'cell   = "r2r_input_pairs"'),
     "cell r2r_input_pairs lacks M19, M20"),
    (lambda text: text.replace('w      = 0.5', 'w      = 0.4'), "W = 0.4 um lies under"),
    (lambda text: text.replace('c_pf = "(gm_M1', 'c_pf = "(gm_M99'), "unknown name gm_M99"),
    (lambda text: text.replace('r_kohm = "1000', 'r_kohm = "1000 * nokit'), "unknown name nokit"),
])
def test_bad_project_design(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, change(DESIGN.read_text())))


def test_resistor_against_sheet_resistance(tmp_path):
    # rppd of the kit's typical corner: 260 ohm a square on W + 6 nm, and 35 ohm um a head
    resistor = design.Resistor("R1", "reference", 0.5, 41.0, {"p": "A", "n": "B", "b": "VSS"})
    sized = size.size_resistor(resistor, 41.0, 27, tmp_path)
    hand = 260 * sized["l_um"] / (0.5 + 0.006) + 2 * 35 / 0.5
    assert sized["predicted_kohm"] == pytest.approx(41.0, rel=0.002)
    assert sized["predicted_kohm"] * 1e3 == pytest.approx(hand, rel=0.03)


CAP_DECK = """* cap_cmim by an AC current
.lib cornerCAP.lib cap_typ
vin a 0 dc 0 ac 1
xc1 a 0 cap_cmim w={w}u l={l}u
.control
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(vin))) / (2 * pi * 1e6) * 1e12
print c_pf
.endc
.end
"""


def test_capacitor_against_ngspice(tmp_path):
    capacitor = design.Capacitor("C1", "compensation", 0.7, {"p": "OUT", "n": "X"})
    sized = size.size_capacitor(capacitor, 0.7)
    measured = spice.run(CAP_DECK.format(w=sized["w_um"], l=sized["l_um"]), tmp_path).figures(["c_pf"])
    assert sized["drawn_pf"] == pytest.approx(0.7, rel=0.01)
    assert measured["c_pf"] == pytest.approx(sized["drawn_pf"], rel=0.02)


# ----------------------------------------------------------------------------
# Drafts (clinch size --clamp)
# ----------------------------------------------------------------------------

def size_command(tmp_path, text, *options):
    out = tmp_path / "out"
    status = cli.main(["size", str(write(tmp_path, text)), "--lut", str(CASES / "lut_small"), "--out", str(out),
                       "--netlists", str(tmp_path / "netlists"), *options])
    return status, out / "pair" / "sizing.json"


UNDRAWABLE = PAIR.format(gm_id=10, l=3.0).replace("id_ua = 2.0", "id_ua = 0.4")


def test_undrawable_device_fails_with_its_name(tmp_path, capsys):
    status, sizing = size_command(tmp_path, UNDRAWABLE)
    assert status == 1 and not sizing.exists()
    assert re.match(r"clinch size: device MA: a unit needs W = .*; change L", capsys.readouterr().err)


def test_clamp_draws_the_nearest_fingers_and_says_so(tmp_path, capsys):
    status, sizing = size_command(tmp_path, UNDRAWABLE, "--clamp")
    out = capsys.readouterr().out
    device = json.loads(sizing.read_text())["devices"]["MA"]
    assert status == 0 and (device["finger_w_um"], device["ng"]) == (1.0, 4)
    assert re.fullmatch(r"a unit needs W = 0\.\d+ um, and the nearest swept finger width draws 1 um "
                        r"\(\+\d+%\)", device["clamped"])
    assert f"CLAMPED MA: {device['clamped']}" in out.splitlines()
    assert "DRAFT (clinch size --clamp): 1 clamped device(s)" in out
    assert re.search(r"^MA .*gm_id, CLAMPED$", out, re.MULTILINE)


def test_clamp_takes_the_peak_past_it(small_lut, tmp_path):
    device = size.size(design.load(write(tmp_path, PAIR.format(gm_id=35, l=1.0))), small_lut,
                       clamp=True)["devices"]["MA"]
    assert re.search(r"gm/ID 35 lies above the peak 2\d\.\d+ .*; gm/ID 35 taken at 2\d\.\d+ \(-\d+%\)",
                     device["clamped"])
    assert 20 < device["predicted"]["gm_id"] < 35


def test_clamp_leaves_a_drawable_device_alone(small_lut, tmp_path):
    path = write(tmp_path, PAIR.format(gm_id=18, l=1.0))
    clamped = size.size(design.load(path), small_lut, clamp=True)
    assert clamped["devices"] == size.size(design.load(path), small_lut)["devices"]


# ----------------------------------------------------------------------------
# Split devices
# ----------------------------------------------------------------------------

HALVES_DECK = """* two halves against the whole, written out for the test
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 {vg}
vd d 0 {vd}
vs s 0 {vs}
xwhole d g s s {model} w=5u l=3u ng=1
xsource m g s s {model} w=5u l=1.5u ng=1
xdrain e g m s {model} w=5u l=1.5u ng=1
ve e 0 {vd}
.control
op
let whole_ua = abs(i(vd)) * 1e6
let halves_ua = abs(i(ve)) * 1e6
print whole_ua halves_ua
.endc
.end
"""


@pytest.mark.parametrize("kind, model, vg, vd, vs", [
    ("pmos", "sg13_hv_pmos", 2.5, 3.05, 3.3),
    ("nmos", "sg13_hv_nmos", 0.8, 0.25, 0.0),
])
def test_stack_factor_against_a_second_deck(tmp_path, kind, model, vg, vd, vs):
    """The factor at VGS 0.8 V and VDS 0.25 V against a deck that places the
    devices at their own terminal voltages, so that a swapped sign shows."""
    factor = size.stack_factor(kind, 0.8, 0.25, 0.0, 3.0, 5.0, "tt", 27, tmp_path / "tool")
    figures = spice.run(HALVES_DECK.format(vg=vg, vd=vd, vs=vs, model=model), tmp_path / "hand").figures(
        ["whole_ua", "halves_ua"])
    assert figures["whole_ua"] > 0.1
    assert factor == pytest.approx(figures["halves_ua"] / figures["whole_ua"], rel=1e-3)


def test_stack_factor_out_of_reason_fails(tmp_path, monkeypatch):
    class Result:
        def figures(self, names):
            return {"stack_factor": 2.4}
    monkeypatch.setattr(size.spice, "run", lambda deck, folder: Result())
    with pytest.raises(ValueError, match="out of reason"):
        size.stack_factor("nmos", 0.8, 0.25, 0.0, 3.0, 5.0, "tt", 27, tmp_path)


def test_split_devices_of_the_mirror_are_drawn_alike():
    sizing_path = Path(__file__).resolve().parents[1] / "build" / "r2r_opamp" / "sizing.json"
    if not sizing_path.is_file():
        pytest.fail(f"missing {sizing_path}; run 'make sizing' before these tests")
    devices = json.loads(sizing_path.read_text())["devices"]
    for first, second in (("M17", "M18"), ("M11", "M12")):
        keys = ("w_um", "finger_w_um", "ng", "l_um")
        assert [devices[first][key] for key in keys] == [devices[second][key] for key in keys]
        assert devices[first]["split"]["stack_factor"] == devices[second]["split"]["stack_factor"]
