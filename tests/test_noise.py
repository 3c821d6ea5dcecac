# ============================================================================
# test_noise.py   noise prediction, its judges and its inputs
# ============================================================================

import argparse
import math
import re
from pathlib import Path

import numpy as np
import pytest

from clinch import kit, noise, spice
from clinch.check import CheckError
from clinch.lut import LutError, Point, Table

LIMITS = "signoff/r2r_opamp.limits.toml"
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# A table of fixed noise densities, for figures that can be worked by hand
# ----------------------------------------------------------------------------

SID_W = {"nmos": 2e-25, "pmos": 3e-25}      # A2/Hz per um
SFL_W = {"nmos": 4e-22, "pmos": 1e-22}      # A2/Hz per um at 1 Hz


class FixedTable:
    def __init__(self, kind):
        self.kind = kind
        self.asked = []

    def size(self, gm_id, temp, l_um, vds, vsb, finger_w):
        self.asked.append((gm_id, temp, l_um, vds, vsb, finger_w))
        return Point(0.8, 1e-6, gm_id, 100, 0.1, 0.5, 1e-15, SID_W[self.kind], SFL_W[self.kind])

    def bias(self, id_w, temp, l_um, vds, vsb, finger_w):
        """Densities in proportion to the current density, equal to the fixed ones at 0.1 uA/um."""
        self.asked.append(("id_w", id_w, temp, l_um, vds, vsb, finger_w))
        scale = id_w / 1e-7
        return Point(0.8, id_w, 20, 100, 0.1, 0.5, 1e-15, scale * SID_W[self.kind], scale * SFL_W[self.kind])


def device(kind, w_um, id_ua, gm_us, l_um=2.0):
    return {"type": kind, "model": kit.mos(kind).model, "l_um": l_um, "w_um": w_um, "finger_w_um": 1.0,
            "vds": 0.3, "vsb": 0.0, "predicted": {"id_ua": id_ua, "gm_us": gm_us}}


def small_sizing():
    devices = {}
    for name, kind, w_um, id_ua, gm_us in (("M1", "nmos", 20, 2, 36), ("M2", "nmos", 20, 2, 36),
                                           ("M3", "pmos", 50, 2, 37), ("M4", "pmos", 50, 2, 37),
                                           ("M11", "pmos", 80, 12, 120), ("M12", "pmos", 80, 12, 120),
                                           ("M17", "nmos", 40, 12, 108), ("M18", "nmos", 40, 12, 108),
                                           ("M57", "nmos", 2, 0.4, 8), ("M60", "pmos", 10, 1.0, 15),
                                           ("M61", "pmos", 25, 2.0, 30), ("M62", "pmos", 25, 2.0, 30)):
        devices[name] = device(kind, w_um, id_ua, gm_us)
    return {"corner": "tt", "temp": 27.0, "vdd": 3.3, "devices": devices}


def fixed_tables():
    return {kind: FixedTable(kind) for kind in ("nmos", "pmos")}


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_one_device_against_the_hand_calculation():
    table = FixedTable("pmos")
    source = noise.device_source("M11", "summing sources", device("pmos", 80, 12, 120, l_um=3.0), table, 27.0)
    assert table.asked == [(pytest.approx(10.0), 27.0, 3.0, 0.3, 0.0, 1.0)]
    for hz in (10, 1e3, 1e5):
        assert source.density(hz) == pytest.approx(80 * (3e-25 + 1e-22 / hz ** 1.152), rel=1e-12)


def test_prediction_against_the_hand_calculation():
    prediction = noise.predict(small_sizing(), fixed_tables())
    widths = {"nmos": 2 * 20 + 2 * 40, "pmos": 2 * 50 + 2 * 80}
    hz = 1e4
    total = sum(widths[kind] * (SID_W[kind] + SFL_W[kind] / hz ** noise.FLICKER_EXPONENT[kind])
                for kind in widths)
    # M61 and M62 at 0.4 / 1.0 of 2 uA on 25 um: 0.032 uA/um, 0.32 of the fixed densities
    total += 2 * 25 * 0.32 * (SID_W["pmos"] + SFL_W["pmos"] / hz ** noise.FLICKER_EXPONENT["pmos"])
    assert prediction.gm == pytest.approx(73e-6)
    assert prediction.en_nv(hz) == pytest.approx(1e9 * math.sqrt(total) / 73e-6, rel=1e-12)


def test_groups_summed_in_either_order_agree():
    prediction = noise.predict(small_sizing(), fixed_tables())
    backwards = noise.Prediction(prediction.sources[::-1], prediction.gm, prediction.corner, prediction.temp)
    for hz in (10, 1e3, 1e5, 1e7):
        assert backwards.density(hz) == pytest.approx(prediction.density(hz), rel=1e-12)
        assert backwards.shares(hz) == pytest.approx(prediction.shares(hz), rel=1e-12)
        assert sum(prediction.shares(hz).values()) == pytest.approx(1.0)
    assert list(prediction.shares(1e5)) == list(noise.GROUPS)


def test_thermal_density_of_the_small_table_is_a_drain_current_density(small_lut):
    table = Table.load("nmos", "tt", small_lut)
    entry = dict(device("nmos", 24, 2, 36, l_um=3.0), vds=1.65)
    source = noise.device_source("M1", "NMOS input pair", entry, table, 27.0)
    gamma = source.thermal / (4 * BOLTZMANN * 300.15 * 36e-6)
    assert 0.5 < gamma < 1.2
    assert source.flicker > 0


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

def test_row_limit_just_past_misses_and_just_under_passes():
    limit = noise.row_limit(LIMITS)
    assert limit == 40
    assert noise.meets(limit * (1 - 1e-6), limit)
    assert noise.meets(limit, limit)
    assert not noise.meets(limit * (1 + 1e-6), limit)


@pytest.mark.parametrize("ratio, passed", [(1.2 * (1 - 1e-6), True), (1.2 * (1 + 1e-6), False),
                                           (0.8 * (1 + 1e-6), True), (0.8 * (1 - 1e-6), False)])
def test_check_limit(ratio, passed):
    row = noise.compare(1e4, 50.0 * ratio, 50.0)
    assert row["error_pct"] == pytest.approx(100 * (ratio - 1), abs=1e-3)
    assert row["passed"] is passed


def test_a_density_that_is_no_positive_number_fails():
    for value in (0.0, -1.0, float("nan")):
        with pytest.raises(noise.NoiseError, match="density at 10000 Hz"):
            noise.compare(1e4, 50.0, value)


# ----------------------------------------------------------------------------
# Inputs that are missing or garbled
# ----------------------------------------------------------------------------

def arguments(add, *words):
    parser = argparse.ArgumentParser()
    add(parser)
    return parser.parse_args(list(words))


def test_missing_sizing_fails_clearly(tmp_path, capsys):
    missing = tmp_path / "sizing.json"
    with pytest.raises(CheckError, match="missing sizing file"):
        noise.main(arguments(noise.add_arguments, "--sizing", str(missing)))
    assert noise.check_main(arguments(noise.check_add_arguments, "--sizing", str(missing),
                                      "--out", str(tmp_path))) == 1
    printed = capsys.readouterr().out
    assert "missing sizing file" in printed and "check-noise: MISS" in printed
    assert not (tmp_path / "check_noise.json").exists()


def test_garbled_sizing_fails_clearly(tmp_path):
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"devices": ')
    with pytest.raises(CheckError, match="is not valid JSON"):
        noise.main(arguments(noise.add_arguments, "--sizing", str(garbled)))


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices.pop("M11"), "M11 is not a device of the sizing"),
    (lambda devices: devices.pop("M57"), "M57 is not a device of the sizing"),
    (lambda devices: devices["M60"]["predicted"].update(id_ua=0), "id_ua of M60 is 0.0, not a positive number"),
    (lambda devices: devices["M57"]["predicted"].update(id_ua=3.0), "not a share in"),
    (lambda devices: devices["M17"].update(predicted=None), "M17 of the sizing has no prediction"),
    (lambda devices: devices["M3"]["predicted"].update(gm_us="x"), "gm_us of M3 is not a number"),
    (lambda devices: devices["M1"].update(vsb=None), "vsb of M1 is None"),
])
def test_sizing_without_what_the_prediction_needs_fails(change, message):
    sizing = small_sizing()
    change(sizing["devices"])
    with pytest.raises((noise.NoiseError, CheckError), match=message):
        noise.predict(sizing, fixed_tables())


def test_missing_or_garbled_table_fails_clearly(tmp_path):
    with pytest.raises(LutError, match="missing device table"):
        noise.load_tables(tmp_path, "tt")
    (tmp_path / "nmos_tt.npz").write_bytes(b"not a table")
    with pytest.raises(LutError, match="garbled device table"):
        noise.load_tables(tmp_path, "tt")


def bench_output(folder, log, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.log").write_text(log)
    if rows is not None:
        (folder / noise.DENSITY).write_text("frequency inoise_spectrum\n" + "".join(f"{row}\n" for row in rows))
    return spice.Run(folder, folder / "noise.sp", folder / "noise.log")


GRID = [(10 ** (1 + index / 20), 40e-9 + 1e-6 / 10 ** (1 + index / 20)) for index in range(121)]
GOOD = [f"{hz:.10e} {value:.10e}" for hz, value in GRID]


def test_bench_output_is_read(tmp_path):
    printed = 1e9 * GRID[80][1]
    run = bench_output(tmp_path / "run", f"en_nv = {printed:.10e}\n", GOOD)
    en_nv, frequencies, values = noise.read_bench(run)
    assert en_nv == pytest.approx(printed)
    assert noise.density_at(1e3, frequencies, values, "grid") == pytest.approx(1e9 * GRID[40][1])


@pytest.mark.parametrize("log, rows, error, message", [
    ("en_nv = 50.01\n", None, spice.SpiceError, "missing output"),
    ("follower_mv = 0.004\n", GOOD, spice.SpiceError, "missing en_nv"),
    ("en_nv = nan\n", GOOD, spice.SpiceError, "en_nv is nan"),
    ("en_nv = 4.2e+01 nV\n", GOOD, spice.SpiceError, "unparsed line for en_nv"),
    ("en_nv = 50.01\n", GOOD[:40] + ["1.0e+03 garbled"] + GOOD[41:], spice.SpiceError, "unparsed line 42"),
    ("en_nv = 50.01\n", GOOD[:80] + GOOD[81:], noise.NoiseError, "no point at 100000 Hz"),
    ("en_nv = 45.0\n", GOOD, noise.NoiseError, "differs from"),
])
def test_garbled_bench_output_fails_clearly(tmp_path, log, rows, error, message):
    with pytest.raises(error, match=message):
        noise.read_bench(bench_output(tmp_path / "run", log, rows))


def test_bench_deck_takes_its_header_after_the_title(tmp_path):
    netlist = tmp_path / "r2r_opamp.spice"
    netlist.write_text(".subckt r2r_opamp VDD VSS INP INN OUT T0 T1 T2\n.ends\n")
    lines = noise.bench_deck(noise.BENCH, netlist, tmp_path, "tt", 27.0, 3.3).splitlines()
    assert lines[0] == "r2r_opamp input-referred noise"
    assert lines[1:6] == [*kit.model_lines("tt", "typ", "typ"), ".temp 27", ".param vdd=3.3"]
    assert lines[6] == f'.include "{netlist.resolve()}"'
    assert f'.include "{tmp_path.resolve()}/benches/follower_nodes.inc"' in lines
    with pytest.raises(noise.NoiseError, match="missing netlist"):
        noise.bench_deck(noise.BENCH, tmp_path / "none.spice", tmp_path, "tt", 27.0, 3.3)
    with pytest.raises(kit.KitError, match="unknown hv MOS corner 'nokit'"):
        noise.bench_deck(noise.BENCH, netlist, tmp_path, "nokit", 27.0, 3.3)


def test_check_frequencies_lie_on_the_bench_grid():
    deck = Path(noise.BENCH).read_text()
    sweep = re.search(r"^\s*noise v\(out\) vin dec (\d+) (\d+) (\d+)meg\s*$", deck, re.MULTILINE)
    index = re.search(r"^\s*let at_100k = (\d+)\s*$", deck, re.MULTILINE)
    assert sweep and index, "the noise lines of the bench are not the ones this test reads"
    per_decade, start, stop = int(sweep[1]), float(sweep[2]), float(sweep[3]) * 1e6
    count = round(per_decade * math.log10(stop / start)) + 1
    frequencies = start * 10 ** (np.arange(count) / per_decade)
    for hz in (*noise.CHECK_HZ, noise.ROW_HZ):
        noise.density_at(hz, frequencies, frequencies, "the grid of the bench")
    assert np.flatnonzero(np.isclose(frequencies, noise.ROW_HZ, rtol=1e-9))[0] == int(index[1])
