# ============================================================================
# test_opamp.py   op amp operating points over the common-mode range
# ============================================================================

from pathlib import Path

import pytest

from clinch import design, kit, op, spice

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "r2r_opamp.spice"
DESIGN  = ROOT / "designs" / "r2r_opamp.toml"
BRANCHES = ("M13", "M14", "M15", "M16")

# The input rises from 0 to the supply over SWEEP, after the supply ramp and a
# settling time, in fixed steps; 16.5 mV/us leaves the follower quasi-static.
RAMP, SETTLE, SWEEP, STEP = 10e-6, 30e-6, 200e-6, 40e-9

SWEEP_DECK = """* summing branches of r2r_opamp over the common mode
{models}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-4
vdd  VDD 0 pwl(0 0 {ramp} {vdd})
vss  VSS 0 0
vinp INP 0 pwl(0 0 {start} 0 {end} {vdd})
vt2  T2  0 pwl(0 0 {ramp} {vdd})
vt1  T1  0 0
vt0  T0  0 0
xdut VDD VSS INP OUT OUT T0 T1 T2 r2r_opamp
.control
save {saves}
tran {step} {end} uic
{measures}
.endc
.end
"""


def sweep_deck(sizing_models, temp, vdd):
    loaded = design.load(DESIGN)
    parts = {name: part for part in loaded.cells["r2r_opamp"].parts for name in loaded.cells[part].devices}
    vectors = {name: op.vector(name, kit.mos(loaded.devices[name].kind).model, "ids", parts[name])
               for name in BRANCHES}
    saves = " ".join(vectors.values())
    measures = "\n".join(
        f"let i_{name.lower()} = abs({vectors[name]})\n"
        f"meas tran low_{name.lower()} min i_{name.lower()} from={RAMP + SETTLE:g} to={RAMP + SETTLE + SWEEP:g}\n"
        f"let least_{name.lower()} = low_{name.lower()}\n"
        f"print least_{name.lower()}"
        for name in BRANCHES)
    return SWEEP_DECK.format(models="\n".join(sizing_models), netlist=NETLIST, temp=temp, vdd=vdd,
                             ramp=f"{RAMP:g}", start=f"{RAMP + SETTLE:g}", end=f"{RAMP + SETTLE + SWEEP:g}",
                             step=f"{STEP:g}", saves=saves, measures=measures)


@pytest.mark.parametrize("process, temp, passive", [("tt", 27, "typ"), ("ss", 125, "wcs"), ("ff", -40, "bcs")])
def test_summing_branches_keep_half_their_current(tmp_path, process, temp, passive):
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}; run 'make sizing' before these tests")
    loaded = design.load(DESIGN)
    deck = sweep_deck(kit.model_lines(process, passive, passive), temp, loaded.vdd)
    names = [f"least_{name.lower()}" for name in BRANCHES]
    least = spice.run(deck, tmp_path).figures(names)
    floor = 0.5 * loaded.parameters["branch"] * 1e-6
    for name in BRANCHES:
        assert least[f"least_{name.lower()}"] >= floor, (
            f"{name} falls to {least[f'least_{name.lower()}'] * 1e6:.2f} uA at {process} {temp} C")


# ----------------------------------------------------------------------------
# Switch interlock
# ----------------------------------------------------------------------------
# Each current switch feeds the other pair's tail through a mirror gain above
# one. Without the interlock M56, a state with both tails starved of their
# pairs held itself at 3.0 V common mode, with OUT at the rail and 151 uA.

LATCHED = {"tailn": 0.155, "tailp": 3.15, "swn": 1.09, "swp": 2.18, "dn1": 0.16, "dn2": 0.16,
           "a": 3.2, "b": 0.07}

OP_DECK = """* r2r_opamp follower, operating point at {vcm} V
{models}
.include "{netlist}"
vdd  VDD 0 {vdd}
vss  VSS 0 0
vinp INP 0 {vcm}
vt2  T2  0 {vdd}
vt1  T1  0 0
vt0  T0  0 0
xdut VDD VSS INP OUT OUT T0 T1 T2 r2r_opamp
{nodeset}
.control
op
let out_v = v(OUT)
let idd_ua = -i(vdd) * 1e6
print out_v idd_ua
.endc
.end
"""


@pytest.mark.parametrize("vcm", (3.0, 0.3))
@pytest.mark.parametrize("seed", ("none", "latched"))
def test_op_finds_the_follower_state(tmp_path, vcm, seed):
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}; run 'make sizing' before these tests")
    nodeset = "" if seed == "none" else ".nodeset " + " ".join(
        f"v(xdut.{net})={value}" for net, value in LATCHED.items()) + f" v(OUT)={3.3 if vcm > 1 else 0}"
    deck = OP_DECK.format(models="\n".join(kit.model_lines("tt", "typ", "typ")), netlist=NETLIST,
                          vdd=3.3, vcm=vcm, nodeset=nodeset)
    found = spice.run(deck, tmp_path).figures(["out_v", "idd_ua"])
    assert found["out_v"] == pytest.approx(vcm, abs=0.01)
    assert found["idd_ua"] < 100
