# ============================================================================
# noise.py   input-referred noise from the sizing and the tables
# ============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice
from .check import CheckError, load_sizing, positive
from .lut import LutError, Table
from .points import PointsError, row_spec


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Contributing devices
# ----------------------------------------------------------------------------
# Each group drives a fold node (DN1, DN2, DP1, DP2) with its drain noise
# current, which reaches the output current with unit weight. M18 reaches it
# through its copy in M17. A stack counts as one device of its whole length.
#
# The cascodes M13 to M16 and the floating source M21 are left out, because
# the fold node at their source has a high impedance, so their noise current
# flows back through their own channel. The tails and current switches are
# left out, because they split their noise alike between the two devices of a
# pair, and the summing mirror cancels that common-mode current. VBP0 moves
# M11 and M12 alike and cancels in the same way, as does the noise of the
# replica M57 to M60, which M61 and M62 copy alike. The class-AB control and the
# output stage follow the gain of the first stage. Each of these contributes
# under 0.1 % in the bench at tt and 27 C.

GROUPS = {
    "NMOS input pair": ("M1", "M2"),
    "PMOS input pair": ("M3", "M4"),
    "summing sources": ("M11", "M12"),
    "summing mirror":  ("M17", "M18"),
    "replica returns": ("M61", "M62"),
}

# M61 and M62 are sized at 3.0 V, where their diode M60 carries the copies of
# the tail (M57) and of the switch mirror (M58). At the bench's 1.65 V the
# switch is off, so they are looked up at the share of M57 in M60.
BENCH_SHARE = {"M61": ("M57", "M60"), "M62": ("M57", "M60")}

# One device of each pair
INPUTS = ("M1", "M3")

# Flicker exponents (EF) of the kit's hv model cards. The PSP operating point
# gives the flicker density at 1 Hz only, so its slope is taken from there.
FLICKER_EXPONENT = {"nmos": 1.0, "pmos": 1.152}

ROW             = "input_noise"
ROW_HZ          = 100e3
CHECK_HZ        = (1e3, 1e4, 1e5)
CHECK_LIMIT_PCT = 20
BENCH           = "benches/noise.sp"
DENSITY         = "density.txt"

# A figure that lands on its limit must pass, even after float rounding.
ROUNDING_PCT = 1e-9
ROUNDING_NV  = 1e-9


@dataclass(frozen=True)
class Source:
    device: str
    group: str
    thermal: float      # A2/Hz
    flicker: float      # A2/Hz at 1 Hz
    exponent: float

    def density(self, hz):
        return self.thermal + self.flicker / hz ** self.exponent


def device_source(name, group, entry, table, temp, share=1.0):
    """Drain noise current of one device, at the gm/ID of its predicted operating
    point, looked up on the strong side as the sizing does, or at share times its
    predicted current where that is not 1."""
    # figures of the sizing
    predicted = entry.get("predicted")
    if not isinstance(predicted, dict):
        raise NoiseError(f"device {name} of the sizing has no prediction")
    gm_id = (positive(predicted, "gm_us", f"gm_us of {name}")
             / positive(predicted, "id_ua", f"id_ua of {name}"))
    drawn = {key: positive(entry, key, f"{key} of {name}") for key in ("l_um", "w_um", "finger_w_um")}
    bias = {}
    for key in ("vds", "vsb"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{key} of {name} is {value!r}, not a voltage")
        bias[key] = float(value)
    kind = entry.get("type")
    if kind not in FLICKER_EXPONENT:
        raise NoiseError(f"device {name} has the type {kind!r}, not one of {', '.join(FLICKER_EXPONENT)}")

    # lookup
    if share == 1.0:
        point = table.size(gm_id, temp, drawn["l_um"], bias["vds"], bias["vsb"], drawn["finger_w_um"])
    else:
        if not math.isfinite(share) or not 0 < share <= 1:
            raise NoiseError(f"{name} is taken at {share!r} of its current, not a share in (0, 1]")
        id_w = share * predicted["id_ua"] * 1e-6 / drawn["w_um"]
        point = table.bias(id_w, temp, drawn["l_um"], bias["vds"], bias["vsb"], drawn["finger_w_um"])
    return Source(name, group, drawn["w_um"] * point.sid_w, drawn["w_um"] * point.sfl_w,
                  FLICKER_EXPONENT[kind])


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

@dataclass
class Prediction:
    sources: list
    gm: float           # S, gm_n + gm_p
    corner: str
    temp: float

    def density(self, hz):
        """Input-referred density in V2/Hz."""
        return sum(source.density(hz) for source in self.sources) / self.gm ** 2

    def en_nv(self, hz):
        return 1e9 * math.sqrt(self.density(hz))

    def shares(self, hz):
        total = sum(source.density(hz) for source in self.sources)
        return {group: sum(source.density(hz) for source in self.sources if source.group == group) / total
                for group in dict.fromkeys(source.group for source in self.sources)}


def load_tables(folder, corner):
    return {kind: Table.load(kind, corner, folder) for kind in kit.MOS}


def predict(sizing, tables):
    devices = sizing["devices"]
    temp = float(sizing["temp"])

    def sized(name):
        if name not in devices:
            raise NoiseError(f"{name} is not a device of the sizing")
        return devices[name]

    def current(name):
        return positive(sized(name).get("predicted"), "id_ua", f"id_ua of {name}")

    sources = []
    for group, names in GROUPS.items():
        for name in names:
            entry = sized(name)
            if entry.get("type") not in tables:
                raise NoiseError(f"no table of the type {entry.get('type')!r} of {name}")
            share = 1.0
            if name in BENCH_SHARE:
                part, whole = BENCH_SHARE[name]
                share = current(part) / current(whole)
            sources.append(device_source(name, group, entry, tables[entry["type"]], temp, share))
    gm = sum(1e-6 * positive(sized(name).get("predicted"), "gm_us", f"gm_us of {name}") for name in INPUTS)
    return Prediction(sources, gm, sizing["corner"], temp)


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

def row_limit(limits_path):
    """The largest density in nV/rtHz that the row allows."""
    try:
        spec = row_spec(limits_path, ROW)
    except PointsError as error:
        raise NoiseError(str(error)) from None
    limit = spec.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise NoiseError(f"{limits_path}: the row {ROW} gives the max {limit!r}")
    return float(limit)


def meets(en_nv, limit_nv):
    return en_nv <= limit_nv + ROUNDING_NV


def compare(hz, predicted_nv, simulated_nv, limit_pct=CHECK_LIMIT_PCT):
    """The prediction at one frequency against the bench, both in nV/rtHz."""
    for value, what in ((predicted_nv, "predicted"), (simulated_nv, "simulated")):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the {what} density at {hz:g} Hz is {value!r}")
    error = 100 * (predicted_nv / simulated_nv - 1)
    return {"hz": hz, "predicted_nv": round(predicted_nv, 4), "simulated_nv": round(simulated_nv, 4),
            "error_pct": round(error, 3), "passed": abs(error) <= limit_pct + ROUNDING_PCT}


# ----------------------------------------------------------------------------
# Bench at the corner of the sizing
# ----------------------------------------------------------------------------

def bench_deck(path, netlist, root, process, temp, vdd, res="typ", cap="typ"):
    """The sign-off deck with the models, temperature, supply and netlist after its title."""
    path, netlist = Path(path), Path(netlist).resolve()
    if not path.is_file():
        raise NoiseError(f"missing bench deck {path}")
    if not netlist.is_file():
        raise NoiseError(f"missing netlist {netlist}")
    title, _, body = path.read_text().partition("\n")
    header = [*kit.model_lines(process, res, cap), f".temp {float(temp):g}", f".param vdd={float(vdd):g}",
              f'.include "{netlist}"']
    return "\n".join([title, *header, body.replace("$ROOT", str(Path(root).resolve()))])


def density_at(hz, frequencies, values, where):
    matches = np.flatnonzero(np.isclose(frequencies, hz, rtol=1e-9, atol=0))
    if len(matches) == 0:
        raise NoiseError(f"{where} has no point at {hz:g} Hz")
    return float(values[matches[0]])


def read_bench(run):
    """The printed en_nv and the spectrum in nV/rtHz, which must agree at ROW_HZ."""
    printed = run.figures(["en_nv"])["en_nv"]
    data = run.table(DENSITY, 1)
    frequencies, values = data[:, 0], 1e9 * data[:, 1]
    if np.any(values <= 0):
        raise NoiseError(f"{run.folder / DENSITY} holds a density that is not positive")
    at_row = density_at(ROW_HZ, frequencies, values, run.folder / DENSITY)
    if not math.isclose(printed, at_row, rel_tol=1e-6):
        raise NoiseError(f"en_nv = {printed:g} in {run.log} differs from {at_row:g} at {ROW_HZ:g} Hz "
                         f"in {run.folder / DENSITY}")
    return printed, frequencies, values


def check(prediction, sizing, netlist, deck, root, folder):
    text = bench_deck(deck, netlist, root, sizing["corner"], sizing["temp"], sizing["vdd"])

    # The deck judges its own operating point and prints nothing outside the
    # normal state, so a stepping that the transient operating point recovered
    # does not void the run.
    run = spice.run(text, folder, name="noise", recovered=True)
    printed, frequencies, simulated = read_bench(run)
    rows = [compare(hz, prediction.en_nv(hz), density_at(hz, frequencies, simulated, run.folder / DENSITY))
            for hz in CHECK_HZ]
    return {"generator": "clinch check-noise", "netlist": str(netlist), "corner": sizing["corner"],
            "temp": sizing["temp"], "vdd": sizing["vdd"], "limit_pct": CHECK_LIMIT_PCT, "en_nv": printed,
            "points": rows,
            "spectrum": {"hz": [float(hz) for hz in frequencies],
                         "simulated_nv": [round(float(value), 4) for value in simulated],
                         "predicted_nv": [round(prediction.en_nv(hz), 4) for hz in frequencies]},
            "passed": all(row["passed"] for row in rows)}


# ----------------------------------------------------------------------------
# clinch noise and clinch check-noise
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--hz", nargs="+", type=float, default=list(CHECK_HZ), help="frequencies in Hz")
    parser.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")


def check_add_arguments(parser):
    parser.add_argument("--sizing", default="build/r2r_opamp/sizing.json")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--deck", default=BENCH)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/r2r_opamp/check")


def hertz(hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hz >= scale:
            return f"{hz / scale:g} {unit}"
    return f"{hz:g} Hz"


def main(args):
    if any(not math.isfinite(hz) or hz <= 0 for hz in args.hz):
        raise NoiseError("every frequency must be a positive number of Hz")
    sizing = load_sizing(args.sizing)
    prediction = predict(sizing, load_tables(args.lut, sizing["corner"]))
    limit = row_limit(args.limits)

    devices = sizing["devices"]
    print(f"input-referred noise at {prediction.corner}, {prediction.temp:g} C, from {args.sizing} and the tables")
    print("gm of the inputs: " + " + ".join(f"{name} {devices[name]['predicted']['gm_us']:.2f} uS" for name in INPUTS)
          + f" = {prediction.gm * 1e6:.2f} uS")
    groups = list(GROUPS)
    print(f"{'frequency':>10}{'nV/rtHz':>10}" + "".join(f"{group:>18}" for group in groups))
    for hz in args.hz:
        shares = prediction.shares(hz)
        print(f"{hertz(hz):>10}{prediction.en_nv(hz):>10.2f}"
              + "".join(f"{100 * shares[group]:>16.1f} %" for group in groups))
    en_nv = prediction.en_nv(ROW_HZ)
    print(f"{ROW} at {hertz(ROW_HZ)}: {en_nv:.2f} nV/rtHz predicted, at most {limit:g}: "
          f"{'PASS' if meets(en_nv, limit) else 'MISS'}")
    return 0


def check_line(row):
    return (f"{hertz(row['hz']):>8}  predicted {row['predicted_nv']:7.2f}, bench {row['simulated_nv']:7.2f} nV/rtHz, "
            f"{row['error_pct']:+6.2f} %  {'PASS' if row['passed'] else 'MISS'}")


def check_main(args):
    try:
        sizing = load_sizing(args.sizing)
        prediction = predict(sizing, load_tables(args.lut, sizing["corner"]))
        found = check(prediction, sizing, args.netlist, args.deck, args.root, Path(args.out) / "check_noise")
    except (NoiseError, CheckError, LutError, spice.SpiceError, kit.KitError, OSError, ValueError) as error:
        print(f"check-noise: {error}")
        print("check-noise: MISS")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "check_noise.json").write_text(json.dumps(found, indent=2) + "\n")
    print(f"noise bench at {found['corner']}, {found['temp']:g} C on {args.netlist} against the prediction, "
          f"within {CHECK_LIMIT_PCT:g} %:")
    for row in found["points"]:
        print(check_line(row))
    print(f"check-noise: {'PASS' if found['passed'] else 'MISS'}")
    return 0 if found["passed"] else 1
