# ============================================================================
# test_op.py   follower deck and .op readings on a small mirror
# ============================================================================

import json
from pathlib import Path

import pytest

from clinch import op, spice

MIRROR = Path(__file__).parent / "cases" / "op_mirror.spice"

SIZING = {
    "corner": "tt",
    "temp": 27.0,
    "vdd": 3.3,
    "devices": {
        "M1": {"type": "nmos", "model": "sg13_hv_nmos"},
        "M2": {"type": "nmos", "model": "sg13_hv_nmos"},
        "M3": {"type": "pmos", "model": "sg13_hv_pmos"},
        "M5": {"type": "pmos", "model": "sg13_hv_pmos"},
        "M6": {"type": "nmos", "model": "sg13_hv_nmos"},
    },
}


@pytest.fixture(scope="module")
def mid_code(tmp_path_factory):
    return op.run(SIZING, MIRROR, tmp_path_factory.mktemp("op_code4"))


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_deck_follower_and_trim_bits():
    text = op.deck(SIZING, MIRROR)
    assert text.startswith("* ")
    assert f'.include "{MIRROR.resolve()}"' in text
    assert ".temp 27.0" in text
    assert "xdut VDD VSS INP OUT OUT T0 T1 T2 r2r_opamp" in text
    assert "vinp INP 0 1.65" in text
    assert "vt2  T2  0 3.3" in text and "vt1  T1  0 0.0" in text and "vt0  T0  0 0.0" in text
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    assert "@n.xdut.xm1.nsg13_hv_nmos[ids]" in saved.split() and "@n.xdut.xm3.nsg13_hv_pmos[vth]" in saved.split()
    assert text.splitlines().count("print all") == 1 and "echo figures at code 4" in text.splitlines()

    low_bit = op.deck(SIZING, MIRROR, code=1, vcm=0.5, temp=125)
    assert "vt2  T2  0 0.0" in low_bit and "vt0  T0  0 3.3" in low_bit
    assert "vinp INP 0 0.5" in low_bit and ".temp 125.0" in low_bit


def test_vector_inside_a_part():
    assert op.vector("M11A", "sg13_hv_pmos", "gm", "r2r_summing") == "@n.xdut.xr2r_summing.xm11a.nsg13_hv_pmos[gm]"
    assert op.vector("M1", "sg13_hv_nmos", "ids") == "@n.xdut.xm1.nsg13_hv_nmos[ids]"


def test_deck_reads_each_device_inside_its_part():
    sizing = dict(SIZING, cells={
        "r2r_opamp": {"ports": [], "devices": list(SIZING["devices"]), "parts": ["pairs", "rest"]},
        "pairs": {"ports": [], "devices": ["M1", "M2"]},
        "rest": {"ports": [], "devices": ["M3", "M5", "M6"]}})
    text = op.deck(sizing, MIRROR)
    assert "@n.xdut.xpairs.xm2.nsg13_hv_nmos[gds]" in text.split()
    assert "@n.xdut.xrest.xm5.nsg13_hv_pmos[ids]" in text.split()
    sizing["cells"]["rest"]["devices"].remove("M6")
    with pytest.raises(ValueError, match="device M6 lies in no part of r2r_opamp"):
        op.deck(sizing, MIRROR)


def test_deck_refuses_bad_input(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing netlist"):
        op.deck(SIZING, tmp_path / "none.spice")
    for code in (8, -1, 4.0):
        with pytest.raises(ValueError, match="trim code"):
            op.deck(SIZING, MIRROR, code=code)
    with pytest.raises(ValueError, match="outside the supply"):
        op.deck(SIZING, MIRROR, vcm=3.4)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def printed(values, code=4):
    one = {"M1": {"model": "sg13_hv_nmos"}}
    lines = [f"{op.MARK} {code}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{op.vector('M1', 'sg13_hv_nmos', quantity)} = {values.get(quantity, '1.000000e-06')}"
              for quantity in op.QUANTITIES if values.get(quantity) != "absent"]
    return {"devices": one}, "\n".join(lines) + "\n"


def test_read_all_quantities():
    sizing, text = printed({"gm": "2.433375e-05"})
    measured = op.read(text, sizing)
    assert measured["M1"]["gm"] == 2.433375e-05
    assert measured["M1"]["ids"] == 1e-06
    assert set(measured["M1"]) == set(op.QUANTITIES)


@pytest.mark.parametrize("values, message", [
    ({"gds": "absent"}, "missing m1.gds"),
    ({"ids": "2.0e-06 A"}, "unparsed line"),
    ({"gm": "many"}, "not a number"),
    ({"vth": "nan"}, "nan"),
    ({"vgs": "inf"}, "inf"),
])
def test_read_garbled_or_missing_fails(values, message):
    sizing, text = printed(values)
    with pytest.raises(spice.SpiceError, match=message):
        op.read(text, sizing)


# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------

def test_mirror_against_hand_figures(mid_code):
    m1, m2, m3, m5, m6 = (mid_code[name] for name in ("M1", "M2", "M3", "M5", "M6"))

    # Bias nets
    assert m3["vgs"] == pytest.approx(3.3 - 1.65, abs=1e-6)
    assert m1["vgs"] == pytest.approx(m1["vds"], abs=1e-6)
    assert m2["vgs"] == pytest.approx(m1["vgs"], abs=1e-6)
    assert m5["vds"] + m2["vds"] == pytest.approx(3.3, abs=1e-6)
    assert m6["vgs"] == pytest.approx(3.3, abs=1e-6)

    # Branch currents
    assert 1e-6 < m1["ids"] < 1e-4
    assert m3["ids"] == pytest.approx(m1["ids"], rel=1e-3)
    assert m5["ids"] == pytest.approx(m2["ids"] + m6["ids"], rel=1e-3)
    assert m2["ids"] / m1["ids"] == pytest.approx(2.0, rel=0.1)
    assert 0.3 < m1["vth"] < 1.0 and 0.3 < m3["vth"] < 1.0


def test_feed_current_against_sense_source(mid_code, tmp_path):
    # The deck saves the device figures alone; after a reset every branch is saved.
    text = op.deck(SIZING, MIRROR).replace(
        ".endc", "reset\nop\nlet isense = i(v.xdut.vsense)\nprint isense\n.endc")
    sense = spice.run(text, tmp_path).figures(["isense"])["isense"]
    assert sense > 0
    assert mid_code["M3"]["ids"] == pytest.approx(sense, rel=1e-4)


def test_feed_gm_against_input_step(mid_code, tmp_path):
    step = 0.005
    below = op.run(SIZING, MIRROR, tmp_path / "below", vcm=1.65 - step)
    above = op.run(SIZING, MIRROR, tmp_path / "above", vcm=1.65 + step)
    slope = (below["M3"]["ids"] - above["M3"]["ids"]) / (2 * step)
    assert mid_code["M3"]["gm"] == pytest.approx(slope, rel=0.02)


def test_trim_code_drives_t2(mid_code, tmp_path):
    low = op.run(SIZING, MIRROR, tmp_path, code=3)
    assert mid_code["M6"]["ids"] > 1e-6
    assert low["M6"]["ids"] < 1e-9
    assert low["M5"]["ids"] == pytest.approx(low["M2"]["ids"], rel=1e-3)


# ----------------------------------------------------------------------------
# Power-up seed of the .op
# ----------------------------------------------------------------------------

def test_cell_nets_leave_out_ports():
    nets = op.cell_nets(MIRROR, "r2r_opamp")
    assert nets and not set(nets) & {"VDD", "VSS", "INP", "INN", "OUT", "T0", "T1", "T2"}


def test_cell_nets_of_a_missing_cell_fail():
    with pytest.raises(spice.SpiceError, match="holds no subcircuit nokit_cell"):
        op.cell_nets(MIRROR, "nokit_cell")


def test_power_up_deck_ramps_every_source():
    text = op.power_up_deck(SIZING, MIRROR, vcm=3.0)
    assert "vdd  VDD 0 pwl(0 0 1e-05 3.3)" in text and "vinp INP 0 pwl(0 0 1e-05 3.0)" in text
    assert "vt2  T2  0 pwl(0 0 1e-05 3.3)" in text and "vt0  T0  0 0.0" in text
    assert "meas tran net.out find v(OUT) at=5e-05" in text


def stalling_run(stalls):
    """A stand-in for spice.run that stalls on decks of the given time steps and
    otherwise runs ngspice."""
    real = spice.run
    tried = []

    def run(text, folder, name="deck"):
        step = next(line.split()[1] for line in text.splitlines() if line.startswith("tran "))
        tried.append((name, step))
        if step in stalls:
            raise spice.SpiceError(f"ngspice reported 'Timestep too small' at a step of {step}")
        return real(text, folder, name=name)
    return run, tried


def test_stalled_power_up_runs_again_finer(tmp_path, monkeypatch):
    run, tried = stalling_run({f"{op.END / op.STEPS:g}"})
    monkeypatch.setattr(op.spice, "run", run)
    nodes = op.power_up(SIZING, MIRROR, tmp_path)
    assert [name for name, _ in tried] == ["power_up", "power_up_finer"]
    assert tried[1][1] == f"{op.END / (2 * op.STEPS):g}" and "out" in nodes


def test_power_up_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    steps = [f"{op.END / count:g}" for count in (op.STEPS, *op.RETRY_STEPS)]
    run, tried = stalling_run(set(steps))
    monkeypatch.setattr(op.spice, "run", run)
    with pytest.raises(spice.SpiceError, match="failed at every step tried"):
        op.power_up(SIZING, MIRROR, tmp_path)
    assert [step for _, step in tried] == steps


def test_seeded_op_equals_plain_op(tmp_path):
    seeded = op.run(SIZING, MIRROR, tmp_path / "seeded")
    plain = op.run(SIZING, MIRROR, tmp_path / "plain", seed=False)
    for name in SIZING["devices"]:
        assert seeded[name]["ids"] == pytest.approx(plain[name]["ids"], rel=1e-6)


# ----------------------------------------------------------------------------
# Power-up cache
# ----------------------------------------------------------------------------

def logging_run(stalls=()):
    """A stand-in for spice.run that logs a voltage for every net of a deck, or
    stalls on decks of the given time steps, and records its calls."""
    calls = []

    def run(text, folder, name="deck"):
        calls.append(name)
        step = next(line.split()[1] for line in text.splitlines() if line.startswith("tran "))
        if step in stalls:
            raise spice.SpiceError(f"ngspice reported 'Timestep too small' at a step of {step}")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"{net} = {0.1 * index:.6e}" for index, net in enumerate(op.measured_nets(text), start=1)]
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
        return spice.Run(folder, folder / f"{name}.sp", folder / f"{name}.log")
    return run, calls


def netlist_copy(folder, old="w=1u ", new="w=1u "):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "r2r_opamp.spice"
    path.write_text(MIRROR.read_text().replace(old, new))
    return path


def test_cache_hit_at_another_netlist_path(tmp_path, monkeypatch):
    run, calls = logging_run()
    monkeypatch.setattr(op.spice, "run", run)
    cache = tmp_path / "cache"
    first = op.power_up(SIZING, netlist_copy(tmp_path / "a"), tmp_path / "run_a", cache=cache)
    second = op.power_up(SIZING, netlist_copy(tmp_path / "b"), tmp_path / "run_b", cache=cache)
    assert calls == ["power_up"] and second == first
    stored = list(cache.iterdir())
    assert len(stored) == 1 and stored[0].suffix == ".json"
    assert json.loads(stored[0].read_text()) == {"format": op.CACHE_FORMAT, "try": "power_up", "nodeset": first}


@pytest.mark.parametrize("change", [{"netlist": ("w=1u ", "w=1.5u ")}, {"temp": 125}, {"code": 3}],
                         ids=["netlist_value", "temperature", "trim_code"])
def test_cache_miss_on_another_netlist_or_point(tmp_path, monkeypatch, change):
    run, calls = logging_run()
    monkeypatch.setattr(op.spice, "run", run)
    changed = dict(change)
    netlist = netlist_copy(tmp_path / "b", *changed.pop("netlist", ()))
    op.power_up(SIZING, netlist_copy(tmp_path / "a"), tmp_path / "run_a", cache=tmp_path / "cache")
    op.power_up(SIZING, netlist, tmp_path / "run_b", cache=tmp_path / "cache", **changed)
    assert calls == ["power_up", "power_up"]
    assert len(list((tmp_path / "cache").glob("*.json"))) == 2


def test_cache_keys_headers_by_content_and_kit_files_by_path(tmp_path, monkeypatch):
    run, calls = logging_run()
    monkeypatch.setattr(op.spice, "run", run)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    models = tmp_path / "pdk" / "models.lib"
    models.parent.mkdir()
    header = tmp_path / "header.inc"
    header.write_text(f'.lib "{models}" mos_tt\n.temp 27\n')

    def power_up():
        op.power_up(SIZING, MIRROR, tmp_path / "run", cache=tmp_path / "cache", preamble=[f'.include "{header}"'])

    models.write_text("* first\n")
    power_up()
    models.write_text("* second\n")
    power_up()
    assert len(calls) == 1
    header.write_text(header.read_text() + "* changed\n")
    power_up()
    assert len(calls) == 2


def garbled(good, how):
    entry = json.loads(good)
    if how == "cut_short":
        return good[:len(good) // 2]
    if how == "older_format":
        entry["format"] = "clinch power-up 0"
    elif how == "other_nets":
        entry["nodeset"]["other"] = entry["nodeset"].pop("out")
    elif how == "text_value":
        entry["nodeset"]["out"] = str(entry["nodeset"]["out"])
    elif how == "no_object":
        entry = list(entry)
    return json.dumps(entry)


@pytest.mark.parametrize("how", ["cut_short", "older_format", "other_nets", "text_value", "no_object"])
def test_garbled_cache_file_is_a_miss_and_replaced(tmp_path, monkeypatch, how):
    run, calls = logging_run()
    monkeypatch.setattr(op.spice, "run", run)
    cache = tmp_path / "cache"
    first = op.power_up(SIZING, MIRROR, tmp_path / "run", cache=cache)
    stored = next(cache.glob("*.json"))
    good = stored.read_text()
    stored.write_text(garbled(good, how))
    assert op.power_up(SIZING, MIRROR, tmp_path / "run", cache=cache) == first
    assert len(calls) == 2 and stored.read_text() == good


def test_cache_holds_the_try_that_powered_up(tmp_path, monkeypatch):
    run, calls = logging_run(stalls={f"{op.END / op.STEPS:g}"})
    monkeypatch.setattr(op.spice, "run", run)
    cache = tmp_path / "cache"
    first = op.power_up(SIZING, MIRROR, tmp_path / "run", cache=cache)
    assert op.power_up(SIZING, MIRROR, tmp_path / "run", cache=cache) == first
    assert calls == ["power_up", "power_up_finer"]
    assert json.loads(next(cache.glob("*.json")).read_text())["try"] == "power_up_finer"


def test_failed_power_up_leaves_no_cache_file(tmp_path, monkeypatch):
    run, calls = logging_run(stalls={f"{op.END / count:g}" for count in (op.STEPS, *op.RETRY_STEPS)})
    monkeypatch.setattr(op.spice, "run", run)
    with pytest.raises(spice.SpiceError, match="failed at every step tried"):
        op.power_up(SIZING, MIRROR, tmp_path / "run", cache=tmp_path / "cache")
    assert calls == list(op.TRIES)
    assert not (tmp_path / "cache").exists()


def test_power_up_without_cache_runs_every_time(tmp_path, monkeypatch):
    run, calls = logging_run()
    monkeypatch.setattr(op.spice, "run", run)
    first = op.power_up(SIZING, MIRROR, tmp_path / "run")
    assert op.power_up(SIZING, MIRROR, tmp_path / "run") == first
    assert calls == ["power_up", "power_up"]
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["power_up.log", "power_up.sp"]


def test_run_passes_the_cache_to_power_up(tmp_path, monkeypatch):
    seen = []

    def power_up(sizing, netlist_path, folder, cache=None, **deck_args):
        seen.append((cache, deck_args))
        raise spice.SpiceError("no power-up")

    monkeypatch.setattr(op, "power_up", power_up)
    with pytest.raises(spice.SpiceError, match="no power-up"):
        op.run(SIZING, MIRROR, tmp_path, cache=tmp_path / "cache", code=3)
    assert seen == [(tmp_path / "cache", {"code": 3})]


def test_cached_seed_gives_the_same_op(tmp_path):
    fresh = op.run(SIZING, MIRROR, tmp_path / "fresh", cache=tmp_path / "cache")
    again = op.run(SIZING, MIRROR, tmp_path / "again", cache=tmp_path / "cache")
    assert not (tmp_path / "again" / "power_up.log").exists()
    assert again == fresh


# ----------------------------------------------------------------------------
# Split devices
# ----------------------------------------------------------------------------

STACK = """* two series halves, figures and small steps, written out for the test
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 0.8
vd d 0 0.5
xa m g 0 0 sg13_hv_nmos w=5u l=1.5u ng=1
xb d g m 0 sg13_hv_nmos w=5u l=1.5u ng=1
.control
op
let base = -i(vd)
print base
{prints}
alter vg dc=0.801
op
let gate_step = -i(vd)
print gate_step
alter vg dc=0.8
alter vd dc=0.51
op
let drain_step = -i(vd)
print drain_step
.endc
.end
"""


def test_series_of_two_halves_against_small_steps(tmp_path):
    """gm and gds of the stack from the halves' figures against the drain current
    of the stack stepped by 1 mV at the gate and 10 mV at the drain."""
    names = []
    lines = []
    for half in ("a", "b"):
        for quantity in ("ids", "gm", "gmb", "gds", "vds"):
            name = f"{half}.{quantity}"
            names.append(name)
            lines += [f"let {name} = abs(@n.x{half}.nsg13_hv_nmos[{quantity}])", f"print {name}"]
    result = spice.run(STACK.format(prints="\n".join(lines)), tmp_path)
    found = result.figures(names + ["base", "gate_step", "drain_step"])
    found["gm_step"] = (found["gate_step"] - found["base"]) / 1e-3
    found["gds_step"] = (found["drain_step"] - found["base"]) / 1e-2
    upper = {quantity: found[f"a.{quantity}"] for quantity in ("ids", "gm", "gmb", "gds", "vds")}
    lower = {quantity: found[f"b.{quantity}"] for quantity in ("ids", "gm", "gmb", "gds", "vds")}
    whole = op.series(upper, lower)
    assert whole["ids"] == pytest.approx(found["base"], rel=1e-3)
    assert whole["vds"] == pytest.approx(0.5, abs=1e-6)
    assert whole["gm"] == pytest.approx(found["gm_step"], rel=0.02)
    assert whole["gds"] == pytest.approx(found["gds_step"], rel=0.05)
    assert whole["gm"] < 0.9 * lower["gm"]


# ----------------------------------------------------------------------------
# Operating points at several trim codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, codes, chain", [
    (4, [4, 2, 0, 7], [(4, True), (5, False), (6, False), (7, True), (4, False), (3, False), (2, True),
                       (1, False), (0, True)]),
    (4, [4, 5], [(4, True), (5, True)]),
    (4, [1], [(4, False), (3, False), (2, False), (1, True)]),
    (4, None, [(4, True)]),
])
def test_codes_are_reached_one_step_at_a_time(code, codes, chain):
    assert op.codes_chain(code, codes) == chain


@pytest.mark.parametrize("codes", [[], [8], [-1], [True], [2.0]])
def test_codes_outside_the_trim_fail(codes):
    with pytest.raises(ValueError, match="are not trim codes"):
        op.codes_chain(4, codes)


def test_deck_at_several_codes_prints_each_after_its_mark():
    lines = op.deck(SIZING, MIRROR, codes=[5, 3]).splitlines()
    marks = [line for line in lines if line.startswith("echo ")]
    assert marks == [f"echo {op.MARK} 5", f"echo {op.MARK} 3"]
    assert lines.index(marks[0]) < lines.index("reset") < lines.index("alter vt2 = 0.0") < lines.index(marks[1])

    # A reset forgets the saved vectors, so they are saved again after it.
    saves = [line for line in lines if line.startswith("save ")]
    assert saves and lines[lines.index("reset") + 1:lines.index("reset") + 1 + len(saves) // 2] == saves[:len(saves) // 2]
    assert lines.count("print all") == 2


# The figures of each code are read from the block after its own mark,
# whichever order the blocks stand in.
@pytest.mark.parametrize("order", [1, -1])
def test_read_takes_the_block_of_its_code(order):
    sizing, low = printed({"gm": "-1.5e-05"}, code=3)
    _, high = printed({"gm": "2.5e-05"}, code=5)
    text = "".join([low, high][::order])
    assert op.read(text, sizing, code=3)["M1"]["gm"] == 1.5e-05
    assert op.read(text, sizing, code=3, signed=True)["M1"]["gm"] == -1.5e-05
    assert op.read(text, sizing, code=5)["M1"]["gm"] == 2.5e-05
    with pytest.raises(spice.SpiceError, match="no figures at code 4"):
        op.read(text, sizing, code=4)
    with pytest.raises(spice.SpiceError, match="at 2 codes, not one"):
        op.read(text, sizing)


def test_read_refuses_a_code_printed_twice_or_a_garbled_mark():
    sizing, text = printed({})
    with pytest.raises(spice.SpiceError, match="printed twice"):
        op.read(text + text, sizing, code=4)
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        op.read(text.replace(f"{op.MARK} 4", f"{op.MARK} four"), sizing)
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        op.read(text.replace("[gm]", "gm"), sizing)