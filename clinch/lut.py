# ============================================================================
# lut.py   device tables swept in ngspice and gm/ID lookups
# ============================================================================

import os
import sys
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, spice


class LutError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

LENGTHS_UM = {
    "nmos": (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
    "pmos": (0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
}

# Op-point quantities of the PSP instance; the model gives magnitudes for both types.
QUANTITIES = ("ids", "gm", "gds", "vdss", "vth", "cgg", "sid", "sfl")

# Every quantity is stored per um of width, except the voltages.
VOLTAGES = ("vdss", "vth")

# Below 1 pA/um the model's gm/ID is numerical noise on a vanishing current, with
# values far past q/kT, so the peak is searched above this floor only.
IDW_FLOOR = 1e-12


@dataclass(frozen=True)
class Grid:
    lengths_um: dict = field(default_factory=lambda: dict(LENGTHS_UM))
    temps: tuple = kit.TEMPERATURES
    vsb: tuple = (0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)
    vgs_step: float = 0.025
    vgs_max: float = 3.3
    vds_start: float = 0.05
    vds_step: float = 0.1
    vds_count: int = 33
    width_um: float = 5.0

    def vgs_axis(self):
        count = int(round(self.vgs_max / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 6)

    def vds_axis(self):
        return np.round(self.vds_start + np.arange(self.vds_count) * self.vds_step, 6)


def instance(kind):
    return f"@n.xm1.n{kit.mos(kind).model}"


def sweep_deck(kind, process, l_um, grid):
    device = kit.mos(kind)
    sign = device.polarity
    vgs = grid.vgs_axis()
    vds = grid.vds_axis()
    vectors = " ".join(f"{instance(kind)}[{name}]" for name in QUANTITIES)

    lines = [
        f"* lut sweep {device.model} {kit.mos_section(process)} l={l_um}u",
        *kit.model_lines(process),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {device.model} w={grid.width_um}u l={l_um}u ng=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for t_index, temp in enumerate(grid.temps):
        lines.append(f"option temp={temp}")
        for b_index, vsb in enumerate(grid.vsb):
            lines += [
                f"alter vb = {-sign * vsb:g}",
                f"dc vg 0 {sign * vgs[-1]:g} {sign * grid.vgs_step:g} "
                f"vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * grid.vds_step:g}",
                f"wrdata sweep_{t_index}_{b_index}.txt {vectors}",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(kind, process, l_um, grid, folder):
    run = spice.run(sweep_deck(kind, process, l_um, grid), folder, "sweep")
    vgs = grid.vgs_axis()
    vds = grid.vds_axis()
    shape = (len(grid.temps), len(grid.vsb), len(vds), len(vgs))
    result = {name: np.empty(shape) for name in QUANTITIES}
    for t_index in range(len(grid.temps)):
        for b_index in range(len(grid.vsb)):
            data = run.table(f"sweep_{t_index}_{b_index}.txt", len(QUANTITIES))
            if data.shape[0] != len(vds) * len(vgs):
                raise LutError(f"{data.shape[0]} points in a sweep of {folder}, "
                               f"expected {len(vds) * len(vgs)}")
            if not np.allclose(np.abs(data[: len(vgs), 0]), vgs, atol=1e-6):
                raise LutError(f"the VGS axis of {folder} is not the grid's")
            for index, name in enumerate(QUANTITIES):
                block = np.abs(data[:, 1 + index]).reshape(len(vds), len(vgs))
                if name not in VOLTAGES:
                    block = block / grid.width_um
                result[name][t_index, b_index] = block

    # The raw sweeps run to megabytes; the deck and log stay beside the table.
    for path in Path(folder).glob("sweep_*.txt"):
        path.unlink()
    return result


# ----------------------------------------------------------------------------
# Building the tables
# ----------------------------------------------------------------------------

def table_path(folder, kind, process):
    return Path(folder) / f"{kind}_{process}.npz"


def build(folder="build/lut", kinds=("nmos", "pmos"), corners=kit.MOS_CORNERS, grid=Grid(),
          jobs=None, progress=sys.stderr, generator="clinch lut"):
    folder = Path(folder)
    runs = folder / "runs"
    tasks = [(kind, process, l_um) for kind in kinds for process in corners
             for l_um in grid.lengths_um[kind]]
    for kind in kinds:
        for l_um in grid.lengths_um[kind]:
            kit.check_length(kind, l_um)

    results = {}
    jobs = jobs or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sweep, kind, process, l_um, grid,
                               runs / f"{kind}_{process}_l{l_um:g}"): (kind, process, l_um)
                   for kind, process, l_um in tasks}
        for done, future in enumerate(as_completed(futures), start=1):
            kind, process, l_um = futures[future]
            results[futures[future]] = future.result()
            if progress is not None:
                print(f"lut {done}/{len(tasks)}  {kind} {process} L = {l_um:g} um",
                      file=progress, flush=True)

    written = []
    for kind in kinds:
        for process in corners:
            lengths = grid.lengths_um[kind]
            arrays = {name: np.stack([results[(kind, process, l_um)][name] for l_um in lengths],
                                     axis=1).astype(np.float32) for name in QUANTITIES}
            path = table_path(folder, kind, process)
            np.savez_compressed(
                path, kind=kind, model=kit.mos(kind).model, corner=process,
                temp=np.array(grid.temps, dtype=float), l=np.array(lengths),
                vsb=np.array(grid.vsb), vds=grid.vds_axis(), vgs=grid.vgs_axis(),
                width_um=grid.width_um, generator=generator, **arrays)
            written.append(path)
    return written


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

@dataclass
class Point:
    vgs: float
    id_w: float
    gm_id: float
    gm_gds: float
    vdsat: float
    vth: float
    cgg_w: float
    sid_w: float
    sfl_w: float


AXES = ("temp", "l", "vsb", "vds", "vgs")


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LutError(f"missing device table {self.path}; run 'clinch lut' first")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.kind = str(data["kind"])
                self.corner = str(data["corner"])
                self.axes = {name: np.asarray(data[name], dtype=float) for name in AXES}
                self.data = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"garbled device table {self.path}: {error}") from None
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, values in self.data.items():
            if values.shape != shape:
                raise LutError(f"garbled device table {self.path}: {name} has shape "
                               f"{values.shape}, the axes give {shape}")
        self.model = kit.mos(self.kind).model

    @classmethod
    def load(cls, kind, process, folder="build/lut"):
        return cls(table_path(folder, kind, process))

    def where(self, temp, l_um):
        return f"{self.model} at {self.corner}, {temp:g} C, L = {l_um:g} um"

    def _index(self, axis, value, what):
        matches = np.flatnonzero(np.isclose(self.axes[axis], value, atol=1e-9))
        if len(matches) == 0:
            listed = ", ".join(f"{v:g}" for v in self.axes[axis])
            raise LutError(f"{self.model}: {what} {value:g} is not in the table ({listed})")
        return int(matches[0])

    def _weights(self, axis, value, what):
        values = self.axes[axis]
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            raise LutError(f"{self.model}: {what} {value:g} V lies outside the table's "
                           f"{values[0]:g} to {values[-1]:g} V")
        upper = int(np.clip(np.searchsorted(values, value), 1, len(values) - 1))
        fraction = (value - values[upper - 1]) / (values[upper] - values[upper - 1])
        return upper - 1, upper, float(np.clip(fraction, 0.0, 1.0))

    def curve(self, temp, l_um, vds, vsb):
        kit.check_length(self.kind, l_um)
        t_index = self._index("temp", temp, "temperature")
        l_index = self._index("l", l_um, "length")
        b_low, b_high, b_frac = self._weights("vsb", vsb, "VSB")
        d_low, d_high, d_frac = self._weights("vds", abs(vds), "|VDS|")
        curves = {}
        for name, values in self.data.items():
            block = values[t_index, l_index]
            low = block[b_low, d_low] * (1 - d_frac) + block[b_low, d_high] * d_frac
            high = block[b_high, d_low] * (1 - d_frac) + block[b_high, d_high] * d_frac
            curves[name] = low * (1 - b_frac) + high * b_frac
        curves["vgs"] = self.axes["vgs"]
        return curves

    def strong_side(self, temp, l_um, vds, vsb):
        curves = self.curve(temp, l_um, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = curves["gm"] / curves["ids"]
        gm_id = np.where(np.isfinite(gm_id) & (curves["ids"] >= IDW_FLOOR), gm_id, 0.0)
        peak = int(np.argmax(gm_id))

        # Keep the run that falls from the peak; a rise past it ends the usable side.
        stop = peak + 1
        while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
            stop += 1
        return curves, gm_id, peak, stop

    def peak(self, temp, l_um, vds, vsb):
        _, gm_id, peak, _ = self.strong_side(temp, l_um, vds, vsb)
        return float(gm_id[peak])

    def size(self, gm_id, temp, l_um, vds, vsb):
        curves, ratio, peak, stop = self.strong_side(temp, l_um, vds, vsb)
        where = self.where(temp, l_um)
        if gm_id > ratio[peak]:
            raise LutError(f"{where}: gm/ID {gm_id:g} lies above the peak {ratio[peak]:.2f}")
        if gm_id < ratio[stop - 1]:
            raise LutError(f"{where}: gm/ID {gm_id:g} lies below the table's least "
                           f"{ratio[stop - 1]:.2f} at VGS {curves['vgs'][stop - 1]:g} V")

        # Interpolate on the falling side only, with ID/W and the noise on a log scale.
        axis = ratio[peak:stop][::-1]

        def pick(values, log=False):
            values = values[peak:stop][::-1]
            if log:
                return float(np.exp(np.interp(gm_id, axis, np.log(np.maximum(values, 1e-300)))))
            return float(np.interp(gm_id, axis, values))

        gm_w = pick(curves["gm"], log=True)
        gds_w = pick(curves["gds"], log=True)
        id_w = pick(curves["ids"], log=True)
        return Point(vgs=pick(curves["vgs"]), id_w=id_w, gm_id=gm_id, gm_gds=gm_w / gds_w,
                     vdsat=pick(curves["vdss"]), vth=pick(curves["vth"]),
                     cgg_w=pick(curves["cgg"]), sid_w=pick(curves["sid"], log=True),
                     sfl_w=pick(curves["sfl"], log=True))


def main(args):
    grid = Grid()
    written = build(args.out, kinds=args.kinds, corners=args.corners, grid=grid, jobs=args.jobs)
    for path in written:
        print(f"wrote {path}")
