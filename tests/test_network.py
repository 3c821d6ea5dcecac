# ============================================================================
# test_network.py   netlist, switches and ideal run of the biquad
# ============================================================================

import copy
import re
from pathlib import Path

import pytest

from clinch import biquad, filterbench, kit, network, spice, switches
from clinch.lut import LutError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "netlist" / "sc_biquad.spice"
DESIGN = ROOT / "designs" / "sc_biquad.toml"


@pytest.fixture(scope="module")
def design():
    return biquad.load(DESIGN)


@pytest.fixture(scope="module")
def prediction(design):
    model = biquad.Model.build()
    return biquad.predict(design, biquad.choose(design, model), model)


@pytest.fixture(scope="module")
def cells():
    return spice.subcircuits(NETLIST)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_follow_the_port_table(cells):
    assert cells[network.CELL]["ports"] == list(network.PORTS)


def test_opamp_ports_match_its_netlist(design):
    opamp = spice.subcircuits(ROOT / "netlist" / "r2r_opamp.spice")["r2r_opamp"]
    assert opamp["ports"] == design["opamp"]["ports"].split()


def test_opamps_sit_at_code_4(cells, design):
    ports = design["opamp"]["ports"].split()
    found = [words for words in cells[network.CELL]["lines"] if words[-1] == "r2r_opamp"]
    assert len(found) == 2
    for words in found:
        nodes = dict(zip(ports, words[1:-1]))
        assert (nodes["T2"], nodes["T1"], nodes["T0"]) == ("VDD", "VSS", "VSS")
        assert nodes["INP"] == "VCM"


def test_no_ideal_element_and_no_multiplier(cells):
    for cell in cells.values():
        for words in cell["lines"]:
            assert words[0][0].upper() == "X", words
            assert not any(word.lower().startswith("m=") for word in words), words


def test_capacitors_are_whole_units(cells, prediction):
    sides = set()
    counts = {}
    for words in cells[network.CELL]["lines"] + cells[network.TRIM_CELL]["lines"]:
        if words[-3] == "cap_cmim":
            sides.add((words[-2], words[-1]))
            prefix = re.match(r"X(C[A-Z]*\d?)_\d+$", words[0]).group(1)
            counts[prefix] = counts.get(prefix, 0) + 1
    assert len(sides) == 1
    units = prediction["capacitors"]
    assert counts["CIN"] == units["input"] and counts["CFB"] == units["feedback"]
    assert counts["CC"] == units["coupling"] and counts["CD"] == units["damping"]
    assert counts["CA"] == counts["CB"] == units["fixed"]
    assert [counts[f"CT{bit}"] for bit in range(4)] == [units["lsb"] * 2 ** bit for bit in range(4)]


def test_trim_units_are_in_while_their_bit_is_low(cells):
    lines = {words[0]: words for words in cells[network.TRIM_CELL]["lines"]}
    for bit in range(4):
        assert lines[f"XMN_IN{bit}"][1:4] == [f"G{bit}", f"D{bit}B", "OUT"]
        assert lines[f"XMN_OUT{bit}"][1:4] == [f"G{bit}", f"D{bit}", "VCM"]


def test_committed_netlist_is_written_from_the_design(design, prediction, cells):
    """The committed netlist holds the capacitors that the solve chooses now."""
    text = NETLIST.read_text()
    assert f"CA, first integrating capacitor, with its trim, {prediction['capacitors']['fixed']} units" in text


# ----------------------------------------------------------------------------
# Second simulation: ideal switches and op amps of gain 1e6
# ----------------------------------------------------------------------------

def test_ideal_network_gives_the_prediction(tmp_path, design, prediction):
    includes = [f'.include "{CASES / "biquad_ideal.spice"}"', f'.include "{NETLIST}"']
    found = filterbench.step(design, 8, includes, tmp_path, "sc_biquad with ideal switches and op amps").fit
    predicted = prediction["codes"]["8"]
    assert found.f0_hz == pytest.approx(predicted["f0_hz"], rel=1e-3)
    assert found.q == pytest.approx(predicted["q"], rel=1e-3)


# ----------------------------------------------------------------------------
# Switch sizing
# ----------------------------------------------------------------------------

class Points(switches.Conductances):
    """Conductances given directly, per um, at named points."""

    def __init__(self, points):
        self.points = points
        self.l_um = {"nmos": 0.45, "pmos": 0.4}


def test_worst_point_in_either_order():
    low = ("ss 125 C at 2.25 V", 50e-6, 20e-6)
    high = ("tt 27 C at 1.65 V", 200e-6, 100e-6)
    for order in ([low, high], [high, low]):
        worst, where = Points(order).worst(1.0, 2.0)
        assert where == low[0]
        assert worst == pytest.approx(1 / 90e-6)


def test_gate_is_the_fewest_fingers_that_meet_the_limit():
    points = Points([("a", 100e-6, 50e-6)])
    one_finger = 1 / 200e-6
    assert switches.size_gate(points, one_finger * 1.001, 1.0, 2.0).nmos_fingers == 1
    gate = switches.size_gate(points, one_finger * 0.999, 1.0, 2.0)
    assert (gate.nmos_fingers, gate.pmos_fingers) == (2, 4)


def test_gate_that_cannot_be_reached_fails():
    with pytest.raises(ValueError, match="no gate of up to 3 NMOS fingers"):
        switches.size_gate(Points([("a", 0.0, 0.0)]), 1e3, 1.0, 2.0, most_fingers=3)


class Table:
    def __init__(self, error):
        self.error = error

    def gate(self, *args):
        raise LutError(self.error)


def test_device_under_its_peak_counts_as_off():
    assert switches.conductance(Table("VGS 0.85 V lies under 1.25 V, where gm/ID peaks"), 0.85, 2.45, 27,
                                0.4, 1.0) == 0.0
    with pytest.raises(LutError, match="outside the table"):
        switches.conductance(Table("VSB 4 V lies outside the table"), 0.85, 2.45, 27, 0.4, 1.0)


def test_signal_range_outside_the_supply_fails(tmp_path):
    with pytest.raises(ValueError, match="leaves the supply"):
        switches.Conductances(tmp_path, 3.3, 1.65, 1.7, 1.0)


def test_switch_limit_follows_the_clock(design):
    faster = copy.deepcopy(design)
    faster["clock"]["half_period_ns"] /= 2
    assert network.time_limit_s(faster) == pytest.approx(network.time_limit_s(design) / 2)
    assert network.time_limit_s(design) == pytest.approx(0.01 * 1e-6 / 2)


# ----------------------------------------------------------------------------
# On-resistance against a direct .op of the gate
# ----------------------------------------------------------------------------

GATE_DECK = """* transmission gate at a fixed signal
{models}
.temp {temp}
vdd vdd 0 3.3
va a 0 {high}
vb b 0 {low}
xmn a vdd b 0 sg13_hv_nmos w=1u l=0.45u ng=1
xmp a 0 b vdd sg13_hv_pmos w=2u l=0.4u ng=2
.control
op
let r_ohm = {drop} / abs(i(va))
print r_ohm
.endc
.end
"""


def test_worst_on_resistance_against_a_direct_op(tmp_path):
    """The gate of 1 um NMOS and 2 um PMOS at its worst point of ss and 125 C,
    with 50 mV across it, as the tables read it."""
    tables = ROOT / "build" / "lut"
    for kind in ("nmos", "pmos"):
        if not (tables / f"{kind}_ss.npz").is_file():
            pytest.fail(f"missing {tables / f'{kind}_ss.npz'}; run 'make tables' before these tests")
    conductances = switches.Conductances(tables, 3.3, 1.65, 0.8, 1.0, corners=("ss",), temps=(125,))
    worst, where = conductances.worst(1.0, 2.0)
    signal = float(where.split(" at ")[1].split()[0])
    deck = GATE_DECK.format(models="\n".join(kit.model_lines("ss")), temp=125, high=signal + 0.025,
                            low=signal - 0.025, drop=0.05)
    simulated = spice.run(deck, tmp_path).figures(["r_ohm"])["r_ohm"]
    assert worst == pytest.approx(simulated, rel=0.1)
