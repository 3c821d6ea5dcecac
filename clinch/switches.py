# ============================================================================
# switches.py   transmission gates sized from the device tables
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import kit
from .lut import LutError, Table

# The tables' least VDS; the on-resistance is read as VDS / ID there, which lies
# a little above the resistance at zero VDS.
VDS = 0.05

# signal points across the range
STEPS = 16


@dataclass(frozen=True)
class Gate:
    nmos_fingers: int
    pmos_fingers: int
    finger_w_um: float
    nmos_l_um: float
    pmos_l_um: float
    worst_ohm: float
    worst_where: str

    @property
    def nmos_w_um(self):
        return round(self.nmos_fingers * self.finger_w_um, 2)

    @property
    def pmos_w_um(self):
        return round(self.pmos_fingers * self.finger_w_um, 2)


def conductance(table, vgs, vsb, temp, l_um, finger_w):
    """On-conductance per um of width. A device under its gm/ID peak is counted as
    off, because the tables are read on the strong side only, so the gate is
    sized as if the other device carried the signal alone there."""
    try:
        return table.gate(vgs, temp, l_um, VDS, vsb, finger_w).id_w / VDS
    except LutError as error:
        if "where gm/ID peaks" in str(error):
            return 0.0
        raise


class Conductances:
    """Per-um conductance of both devices of a gate at each signal point, corner
    and temperature of the tables."""

    def __init__(self, lut, vdd, vcm, swing_v, finger_w, corners=kit.MOS_CORNERS, temps=kit.TEMPERATURES):
        self.points = []
        signals = np.linspace(vcm - swing_v, vcm + swing_v, STEPS + 1)
        if signals[0] <= 0 or signals[-1] >= vdd:
            raise ValueError(f"the signal range {signals[0]:g} to {signals[-1]:g} V leaves the supply")
        self.l_um = {kind: kit.mos(kind).l_min_um for kind in ("nmos", "pmos")}
        for corner in corners:
            tables = {kind: Table.load(kind, corner, lut) for kind in ("nmos", "pmos")}
            for temp in temps:
                for signal in signals:
                    nmos = conductance(tables["nmos"], vdd - signal, signal, temp, self.l_um["nmos"], finger_w)
                    pmos = conductance(tables["pmos"], signal, vdd - signal, temp, self.l_um["pmos"], finger_w)
                    self.points.append((f"{corner} {temp:g} C at {signal:.2f} V", nmos, pmos))

    def worst(self, nmos_w, pmos_w):
        """The greatest on-resistance of a gate and where it falls."""
        resistances = []
        for where, nmos, pmos in self.points:
            total = nmos * nmos_w + pmos * pmos_w
            resistances.append((math.inf if total <= 0 else 1 / total, where))
        return max(resistances)


def size_gate(conductances, limit_ohm, finger_w, pmos_ratio, most_fingers=200):
    """The fewest NMOS fingers, with pmos_ratio times their width in PMOS fingers,
    whose worst on-resistance is at most limit_ohm."""
    for fingers in range(1, most_fingers + 1):
        pmos_fingers = max(1, math.ceil(pmos_ratio * fingers - 1e-9))
        worst, where = conductances.worst(fingers * finger_w, pmos_fingers * finger_w)
        if worst <= limit_ohm:
            return Gate(fingers, pmos_fingers, finger_w, conductances.l_um["nmos"], conductances.l_um["pmos"],
                        worst, where)
    raise ValueError(f"no gate of up to {most_fingers} NMOS fingers reaches {limit_ohm:.4g} Ohm "
                     f"(worst {worst:.4g} Ohm, {where})")
