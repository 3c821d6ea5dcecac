# ============================================================================
# kit.py   facts of the IHP SG13G2 kit used by the tool
# ============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    kind: str
    model: str
    polarity: int
    pcell: str
    ring: str
    l_min_um: float
    l_max_um: float
    finger_w_min_um: float = 0.3
    finger_w_max_um: float = 10.0


MOS = {
    "nmos": Mos("nmos", "sg13_hv_nmos", +1, "nmosHV", "ptap", 0.45, 10.0),
    "pmos": Mos("pmos", "sg13_hv_pmos", -1, "pmosHV", "ntap", 0.40, 10.0),
}

CAPACITOR = "cap_cmim"
RESISTOR = "rppd"
GRID_UM = 0.01

# rppd body width, and the MIM's area and edge capacitance of the kit's model card
RESISTOR_W_MIN_UM = 0.5
MIM_F_PER_UM2 = 1.5e-15
MIM_F_PER_UM = 40e-18
MIM_SIDE_MIN_UM = 1.14


def mos(kind):
    try:
        return MOS[kind]
    except KeyError:
        raise KitError(f"unknown device type {kind!r}; the kit's 3.3 V types are "
                       f"{', '.join(MOS)}") from None


def check_length(kind, l_um):
    device = mos(kind)
    if not device.l_min_um <= l_um <= device.l_max_um:
        raise KitError(f"{device.model}: L = {l_um} um lies outside the model's range "
                       f"{device.l_min_um} to {device.l_max_um} um")


def check_finger_width(kind, w_um):
    device = mos(kind)
    if not device.finger_w_min_um <= w_um <= device.finger_w_max_um:
        raise KitError(f"{device.model}: a finger of {w_um} um lies outside the model's range "
                       f"{device.finger_w_min_um} to {device.finger_w_max_um} um")


def check_resistor_width(w_um):
    if w_um < RESISTOR_W_MIN_UM:
        raise KitError(f"{RESISTOR}: W = {w_um} um lies under the kit's least {RESISTOR_W_MIN_UM} um")


# ----------------------------------------------------------------------------
# Model sections
# ----------------------------------------------------------------------------

MOS_LIB = "cornerMOShv.lib"
RES_LIB = "cornerRES.lib"
CAP_LIB = "cornerCAP.lib"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40, 27, 125)


def mos_section(process, mismatch=False):
    if process not in MOS_CORNERS:
        raise KitError(f"unknown hv MOS corner {process!r}; the kit has {', '.join(MOS_CORNERS)}")
    return f"mos_{process}" + ("_mismatch" if mismatch else "")


def res_section(corner, mismatch=False):
    if corner not in PASSIVE_CORNERS:
        raise KitError(f"unknown rppd corner {corner!r}; the kit has {', '.join(PASSIVE_CORNERS)}")
    return f"res_{corner}" + ("_mismatch" if mismatch else "")


def cap_section(corner, mismatch=False):
    if corner not in PASSIVE_CORNERS:
        raise KitError(f"unknown MIM corner {corner!r}; the kit has {', '.join(PASSIVE_CORNERS)}")
    return f"cap_{corner}" + ("_mismatch" if mismatch else "")


def model_lines(process="tt", res=None, cap=None, mismatch=False):
    lines = [f".lib {MOS_LIB} {mos_section(process, mismatch)}"]
    if res is not None:
        lines.append(f".lib {RES_LIB} {res_section(res, mismatch)}")
    if cap is not None:
        lines.append(f".lib {CAP_LIB} {cap_section(cap, mismatch)}")
    return lines


# ----------------------------------------------------------------------------
# Install paths
# ----------------------------------------------------------------------------

def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(value) / PDK
    if not path.is_dir():
        raise KitError(f"the kit {PDK} is not installed under PDK_ROOT ({value})")
    return path


def spiceinit():
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit's ngspice start-up file is missing: {path}")
    return path


def klayout_path():
    return root() / "libs.tech" / "klayout"


# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype), and the datatype of a label
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "MIM":         (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

TEXT_TYPE = 25
