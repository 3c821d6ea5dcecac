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

# ID/W of the hv devices moves by up to 55 % between 1 and 10 um fingers, and not
# smoothly (the NMOS bends near W L = 1.3 um2), so sizing draws these widths only.
FINGER_WIDTHS_UM = (1.0, 2.0, 5.0, 10.0)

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
    finger_widths_um: tuple = FINGER_WIDTHS_UM
    temps: tuple = kit.TEMPERATURES
    vsb: tuple = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
    vgs_step: float = 0.025
    vgs_max: float = 3.3
    vds_start: float = 0.05
    vds_step: float = 0.1
    vds_count: int = 33

    def vgs_axis(self):
        count = int(round(self.vgs_max / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 6)

    def vds_axis(self):
        return np.round(self.vds_start + np.arange(self.vds_count) * self.vds_step, 6)


def instance(kind, index):
    return f"@n.xm{index}.n{kit.mos(kind).model}"


def sweep_deck(kind, process, l_um, grid):
    device = kit.mos(kind)
    sign = device.polarity
    vgs = grid.vgs_axis()
    vds = grid.vds_axis()
    vectors = " ".join(f"{instance(kind, index)}[{name}]"
                       for index in range(len(grid.finger_widths_um)) for name in QUANTITIES)

    # One single-finger device of each width on the same nodes, read one by one.
    lines = [
        f"* lut sweep {device.model} {kit.mos_section(process)} l={l_um}u",
        *kit.model_lines(process),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        *(f"xm{index} d g 0 b {device.model} w={width:g}u l={l_um}u ng=1"
          for index, width in enumerate(grid.finger_widths_um)),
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
    widths = grid.finger_widths_um
    shape = (len(widths), len(grid.temps), len(grid.vsb), len(vds), len(vgs))
    result = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}
    for t_index in range(len(grid.temps)):
        for b_index in range(len(grid.vsb)):
            data = run.table(f"sweep_{t_index}_{b_index}.txt", len(widths) * len(QUANTITIES))
            if data.shape[0] != len(vds) * len(vgs):
                raise LutError(f"{data.shape[0]} points in a sweep of {folder}, "
                               f"expected {len(vds) * len(vgs)}")
            if not np.allclose(np.abs(data[: len(vgs), 0]), vgs, atol=1e-6):
                raise LutError(f"the VGS axis of {folder} is not the grid's")
            for w_index, width in enumerate(widths):
                for q_index, name in enumerate(QUANTITIES):
                    column = 1 + w_index * len(QUANTITIES) + q_index
                    block = np.abs(data[:, column]).reshape(len(vds), len(vgs))
                    if name not in VOLTAGES:
                        block = block / width
                    result[name][w_index, t_index, b_index] = block

    # The raw sweeps run to megabytes; the deck and log stay beside the table.
    for path in Path(folder).glob("sweep_*.txt"):
        path.unlink()
    return result


# ----------------------------------------------------------------------------
# Building the tables
# ----------------------------------------------------------------------------

def table_path(folder, kind, process):
    return Path(folder) / f"{kind}_{process}.npz"


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(folder="build/lut", kinds=("nmos", "pmos"), corners=kit.MOS_CORNERS, grid=Grid(),
          jobs=None, progress=sys.stderr, generator="clinch lut"):
    folder = Path(folder)
    runs = folder / "runs"
    tasks = [(kind, process, l_um) for kind in kinds for process in corners
             for l_um in grid.lengths_um[kind]]
    for kind in kinds:
        for l_um in grid.lengths_um[kind]:
            kit.check_length(kind, l_um)
        for width in grid.finger_widths_um:
            kit.check_finger_width(kind, width)

    results = {}
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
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
                                     axis=2) for name in QUANTITIES}
            path = table_path(folder, kind, process)

            # Noise-like mantissas gain 13 % from compression at ten times the write time.
            np.savez(
                path, kind=kind, model=kit.mos(kind).model, corner=process,
                w=np.array(grid.finger_widths_um, dtype=float),
                temp=np.array(grid.temps, dtype=float), l=np.array(lengths),
                vsb=np.array(grid.vsb), vds=grid.vds_axis(), vgs=grid.vgs_axis(),
                generator=generator, **arrays)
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


AXES = ("w", "temp", "l", "vsb", "vds", "vgs")

# Quantities carried between slices on a log scale; the voltages go linearly.
LOG_SCALE = ("ids", "gm", "gds", "cgg", "sid", "sfl")


def lagrange(axis, value):
    """Indices and weights of the polynomial through up to four table points
    around value. A value on a table point takes that point alone."""
    on_point = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=1e-9))
    if len(on_point):
        return [int(on_point[0])], [1.0]
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    count = min(4, len(axis))
    first = int(np.clip(upper - 2, 0, len(axis) - count))
    indices = list(range(first, first + count))
    weights = []
    for j in indices:
        weight = 1.0
        for k in indices:
            if k != j:
                weight *= (value - axis[k]) / (axis[j] - axis[k])
        weights.append(weight)
    return indices, weights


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
                self.data = {name: np.asarray(data[name], dtype=np.float32) for name in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"garbled device table {self.path}: {error}") from None
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, values in self.data.items():
            if values.shape != shape:
                raise LutError(f"garbled device table {self.path}: {name} has shape "
                               f"{values.shape}, the axes give {shape}")
        for name in AXES:
            if np.any(np.diff(self.axes[name]) <= 0):
                raise LutError(f"garbled device table {self.path}: the {name} axis does not rise")
        self.model = kit.mos(self.kind).model

    @classmethod
    def load(cls, kind, process, folder="build/lut"):
        return cls(table_path(folder, kind, process))

    @property
    def finger_widths(self):
        return tuple(float(width) for width in self.axes["w"])

    def where(self, temp, l_um, finger_w):
        return f"{self.model} at {self.corner}, {temp:g} C, L = {l_um:g} um, finger W = {finger_w:g} um"

    def _index(self, axis, value, what):
        matches = np.flatnonzero(np.isclose(self.axes[axis], value, rtol=0, atol=1e-9))
        if len(matches) == 0:
            listed = ", ".join(f"{v:g}" for v in self.axes[axis])
            raise LutError(f"{self.model}: {what} {value:g} is not in the table ({listed})")
        return int(matches[0])

    def _neighbours(self, axis, value, what):
        values = self.axes[axis]
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            raise LutError(f"{self.model}: {what} {value:g} V lies outside the table's "
                           f"{values[0]:g} to {values[-1]:g} V")
        return lagrange(values, value)

    def slices(self, temp, l_um, finger_w, vds, vsb):
        """The VGS curves of the table slices around (VDS, VSB), with their weights."""
        kit.check_length(self.kind, l_um)
        head = (self._index("w", finger_w, "finger width"), self._index("temp", temp, "temperature"),
                self._index("l", l_um, "length"))
        b_indices, b_weights = self._neighbours("vsb", vsb, "VSB")
        d_indices, d_weights = self._neighbours("vds", abs(vds), "|VDS|")
        for b_index, b_weight in zip(b_indices, b_weights):
            for d_index, d_weight in zip(d_indices, d_weights):
                at = head + (b_index, d_index)
                curves = {name: self.data[name][at].astype(float) for name in QUANTITIES}
                curves["vgs"] = self.axes["vgs"]
                yield curves, (b_weight, d_weight), (self.axes["vds"][d_index], self.axes["vsb"][b_index])

    @staticmethod
    def strong_side(curves):
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = curves["gm"] / curves["ids"]
        gm_id = np.where(np.isfinite(gm_id) & (curves["ids"] >= IDW_FLOOR), gm_id, 0.0)
        peak = int(np.argmax(gm_id))

        # Keep the run that falls from the peak; a rise past it ends the usable side.
        stop = peak + 1
        while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
            stop += 1
        return gm_id, peak, stop

    def peak(self, temp, l_um, finger_w, vds, vsb):
        """The least gm/ID peak over the slices that a lookup there uses."""
        return min(float(self.strong_side(curves)[0].max())
                   for curves, _, _ in self.slices(temp, l_um, finger_w, vds, vsb))

    def _at_gm_id(self, curves, gm_id, where, place):
        ratio, peak, stop = self.strong_side(curves)
        vds, vsb = place
        if gm_id > ratio[peak]:
            raise LutError(f"{where}: gm/ID {gm_id:g} lies above the peak {ratio[peak]:.2f} "
                           f"at VDS {vds:g} V, VSB {vsb:g} V")
        if gm_id < ratio[stop - 1]:
            raise LutError(f"{where}: gm/ID {gm_id:g} lies below the table's least "
                           f"{ratio[stop - 1]:.2f} at VGS {curves['vgs'][stop - 1]:g} V")
        if stop - peak < 2:
            raise LutError(f"{where}: no strong side past the peak at VDS {vds:g} V, VSB {vsb:g} V")

        # The falling side reversed, so that gm/ID rises along it.
        axis = ratio[peak:stop][::-1]
        upper = int(np.clip(np.searchsorted(axis, gm_id), 1, len(axis) - 1))
        fraction = (gm_id - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return stop - upper, stop - 1 - upper, float(fraction)

    @staticmethod
    def rising_start(ids):
        """Where the rising run of ID/W that ends at the top of the VGS axis starts."""
        first = len(ids) - 1
        while first > 0 and IDW_FLOOR <= ids[first - 1] < ids[first]:
            first -= 1
        return first

    def _at_density(self, curves, id_w, where, place):
        ids = curves["ids"]
        vds, vsb = place

        first = self.rising_start(ids)
        if not ids[first] <= id_w <= ids[-1] or first == len(ids) - 1:
            raise LutError(f"{where}: ID/W {id_w:.4g} A/um lies outside the table's "
                           f"{ids[first]:.3g} to {ids[-1]:.3g} A/um at VDS {vds:g} V, VSB {vsb:g} V")
        axis = np.log(ids[first:])
        upper = int(np.clip(np.searchsorted(axis, np.log(id_w)), 1, len(axis) - 1))
        fraction = (np.log(id_w) - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return first + upper - 1, first + upper, float(fraction)

    def _point(self, temp, l_um, finger_w, vds, vsb, locate):
        where = self.where(temp, l_um, finger_w)

        # Across VDS every quantity goes linearly, because the triode current
        # rises in proportion to VDS. Across VSB the currents, gm, gds, cgg and
        # noise go on a log scale and the voltages linearly.
        by_vsb = {}
        for curves, (b_weight, d_weight), place in self.slices(temp, l_um, finger_w, vds, vsb):
            low, high, fraction = locate(curves, where, place)
            blend = by_vsb.setdefault(place[1], {"weight": b_weight, **dict.fromkeys(curves, 0.0)})
            for name, values in curves.items():
                if name in LOG_SCALE:
                    logs = np.log(np.maximum(values[[low, high]], 1e-300))
                    value = np.exp(logs[0] * (1 - fraction) + logs[1] * fraction)
                else:
                    value = values[low] * (1 - fraction) + values[high] * fraction
                blend[name] += d_weight * value

        blended = dict.fromkeys(QUANTITIES + ("vgs",), 0.0)
        for place_vsb, blend in by_vsb.items():
            for name in blended:
                if name in LOG_SCALE:
                    if blend[name] <= 0:
                        raise LutError(f"{where}: {name} comes out at {blend[name]:.3g} between the "
                                       f"VDS points at VSB {place_vsb:g} V")
                    blended[name] += blend["weight"] * np.log(blend[name])
                else:
                    blended[name] += blend["weight"] * blend[name]
        for name in LOG_SCALE:
            blended[name] = float(np.exp(blended[name]))
        return Point(vgs=float(blended["vgs"]), id_w=blended["ids"],
                     gm_id=blended["gm"] / blended["ids"], gm_gds=blended["gm"] / blended["gds"],
                     vdsat=float(blended["vdss"]), vth=float(blended["vth"]), cgg_w=blended["cgg"],
                     sid_w=blended["sid"], sfl_w=blended["sfl"])

    def size(self, gm_id, temp, l_um, vds, vsb, finger_w):
        """The operating point at a gm/ID, on the strong side of its peak."""
        return self._point(temp, l_um, finger_w, vds, vsb,
                           lambda curves, where, place: self._at_gm_id(curves, gm_id, where, place))

    def least(self, temp, l_um, finger_w, vds, vsb):
        """The least gm/ID that every slice of a lookup there reaches on its strong side."""
        return max(float(ratio[stop - 1]) for ratio, _, stop in
                   (self.strong_side(curves) for curves, _, _ in self.slices(temp, l_um, finger_w, vds, vsb)))

    def gate(self, vgs, temp, l_um, vds, vsb, finger_w):
        """The operating point at a gate-source voltage, for a device that shares its gate.
        The gm/ID whose point has that VGS is found, so that the lookup between VSB
        slices goes at fixed gm/ID, where the current barely moves with the threshold."""
        vgs = abs(vgs)
        where = self.where(temp, l_um, finger_w)
        high = self.peak(temp, l_um, finger_w, vds, vsb) * (1 - 1e-6)
        low = self.least(temp, l_um, finger_w, vds, vsb) * (1 + 1e-6)
        weak, strong = (self.size(value, temp, l_um, vds, vsb, finger_w) for value in (high, low))
        if vgs < weak.vgs:
            raise LutError(f"{where}: VGS {vgs:.4g} V lies under {weak.vgs:.4g} V, where gm/ID peaks, "
                           f"at VDS {vds:g} V, VSB {vsb:g} V")
        if vgs > strong.vgs:
            raise LutError(f"{where}: VGS {vgs:.4g} V lies above the table's {strong.vgs:.4g} V "
                           f"at VDS {vds:g} V, VSB {vsb:g} V")

        # VGS falls as gm/ID rises on the strong side.
        for _ in range(60):
            middle = 0.5 * (low + high)
            point = self.size(middle, temp, l_um, vds, vsb, finger_w)
            if point.vgs > vgs:
                low = middle
            else:
                high = middle
            if high - low < 1e-7 * high:
                break
        return self.size(0.5 * (low + high), temp, l_um, vds, vsb, finger_w)

    def bias(self, id_w, temp, l_um, vds, vsb, finger_w):
        """The operating point at a current density in A/um."""
        return self._point(temp, l_um, finger_w, vds, vsb,
                           lambda curves, where, place: self._at_density(curves, id_w, where, place))

    # ------------------------------------------------------------------------
    # Nearest legal lookup, for a draft sizing (clinch size --clamp)
    # ------------------------------------------------------------------------

    def look(self, by, value, temp, l_um, vds, vsb, finger_w):
        """The point by gm/ID (by "gm_id"), VGS ("vgs") or ID/W ("id_w")."""
        return {"gm_id": self.size, "vgs": self.gate, "id_w": self.bias}[by](value, temp, l_um, vds, vsb,
                                                                               finger_w)

    def span(self, by, temp, l_um, finger_w, vds, vsb):
        """The least and greatest value that a lookup there by gm/ID, VGS or ID/W (see look) takes."""
        if by == "id_w":
            runs = [curves["ids"][self.rising_start(curves["ids"]):]
                    for curves, _, _ in self.slices(temp, l_um, finger_w, vds, vsb)]
            return max(run[0] for run in runs) * (1 + 1e-6), min(run[-1] for run in runs) * (1 - 1e-6)
        high = self.peak(temp, l_um, finger_w, vds, vsb) * (1 - 1e-6)
        low = self.least(temp, l_um, finger_w, vds, vsb) * (1 + 1e-6)
        if by == "gm_id":
            return low, high
        weak, strong = (self.size(value, temp, l_um, vds, vsb, finger_w) for value in (high, low))
        return weak.vgs, strong.vgs

    def nearest(self, by, value, temp, l_um, vds, vsb, finger_w):
        """The lookup by gm/ID, VGS or ID/W (see look) at the nearest legal point: VDS
        and VSB are held to the table's axes and the value to its span there. Where the
        curves between two VDS points cannot be read there, the nearest VDS point of
        the axis that can is taken. Returns the point, and what was moved, as
        (name, asked, taken) triples."""
        vds_axis, vsb_axis = self.axes["vds"], self.axes["vsb"]
        clipped_vds = float(np.clip(abs(vds), vds_axis[0], vds_axis[-1]))
        taken_vsb = float(np.clip(vsb, vsb_axis[0], vsb_axis[-1]))
        asked = abs(value) if by == "vgs" else value
        tries = [clipped_vds] + sorted((float(point) for point in vds_axis),
                                       key=lambda point: abs(point - clipped_vds))
        error = None
        for taken_vds in tries:
            moved = []
            if taken_vds != abs(vds):
                moved.append(("|VDS|", abs(vds), taken_vds))
            if taken_vsb != vsb:
                moved.append(("VSB", vsb, taken_vsb))
            try:
                low, high = self.span(by, temp, l_um, finger_w, taken_vds, taken_vsb)
                taken = float(np.clip(asked, low, high))
                point = self.look(by, taken, temp, l_um, taken_vds, taken_vsb, finger_w)
            except LutError as failed:
                error = failed
                continue
            if not np.isclose(taken, asked, rtol=1e-5, atol=0):
                moved.append(({"gm_id": "gm/ID", "vgs": "VGS", "id_w": "ID/W"}[by], asked, taken))
            return point, moved
        raise error

def main(args):
    written = build(args.out, kinds=args.kinds, corners=args.corners, grid=Grid(), jobs=args.jobs)
    for path in written:
        print(f"wrote {path}")
