# ============================================================================
# sizing.py   matched groups and unit transistors from the sizing file
# ============================================================================

import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clinch import kit  # noqa: E402

# ----------------------------------------------------------------------------
# Device kinds and model limits
# ----------------------------------------------------------------------------

KINDS = {kind: {"model": device.model, "pcell": device.pcell, "ring": device.ring}
         for kind, device in kit.MOS.items()}

DEVICE_KEYS = ("type", "model", "d", "g", "s", "b", "w_um", "l_um", "ng", "units")
GROUP_KEYS  = ("name", "devices", "rows", "ring", "ring_net")


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Unit transistor and matched group
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Unit:
    pcell: str
    width: float
    length: float
    fingers: int

    @property
    def name(self):
        return f"{self.pcell}_w{number_word(self.width)}_l{number_word(self.length)}_ng{self.fingers}"

    @property
    def parameters(self):
        return {"w": plain_number(self.width) + "u", "l": plain_number(self.length) + "u", "ng": str(self.fingers)}


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    unit: Unit
    units: int


@dataclasses.dataclass
class Group:
    name: str
    kind: str
    devices: list
    rows: list
    ring: str
    ring_net: str

    @property
    def unit(self):
        return self.devices[0].unit

    @property
    def source(self):
        return self.devices[0].source

    def device(self, letter):
        return self.devices["AB".index(letter)]


def plain_number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def number_word(value):
    """A size for a cell name: 7.5 becomes 7p5."""
    return plain_number(value).replace(".", "p")


def on_grid(value):
    return round(value / kit.GRID_UM) * kit.GRID_UM


# ----------------------------------------------------------------------------
# Reading and checking
# ----------------------------------------------------------------------------

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing file {path} is no valid JSON: {error}") from None


def need(entry, keys, where):
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise SizingError(f"{where} has no {', '.join(missing)}")


def read_device(name, entry):
    need(entry, DEVICE_KEYS, f"device {name}")
    kind = entry["type"]
    if kind not in KINDS:
        raise SizingError(f"device {name}: type {kind!r} is not one of {', '.join(KINDS)}")
    model = KINDS[kind]["model"]
    if entry["model"] != model:
        raise SizingError(f"device {name}: model {entry['model']!r} has no generator here, only {model}")

    try:
        width, length = float(entry["w_um"]), float(entry["l_um"])
        fingers, units = int(entry["ng"]), int(entry["units"])
    except (TypeError, ValueError):
        raise SizingError(f"device {name}: w_um, l_um, ng and units must be numbers") from None
    if units < 1 or fingers < 1 or fingers % units:
        raise SizingError(f"device {name}: ng = {fingers} is no whole multiple of units = {units}")

    finger_width = width / fingers
    low, high = kit.MOS[kind].finger_w_min_um, kit.MOS[kind].finger_w_max_um
    if not low <= finger_width <= high:
        raise SizingError(f"device {name}: width per finger {finger_width:.4g} um (w_um = {width:g}, ng = {fingers}) "
                          f"is outside {low:g} to {high:g} um")
    low, high = kit.MOS[kind].l_min_um, kit.MOS[kind].l_max_um
    if not low <= length <= high:
        raise SizingError(f"device {name}: l_um = {length:g} um is outside the {model} range of {low:g} to {high:g} um")

    # The PCell snaps every finger to the grid, so the unit is drawn from the snapped finger.
    unit_fingers = fingers // units
    unit = Unit(KINDS[kind]["pcell"], round(on_grid(finger_width) * unit_fingers, 6), round(on_grid(length), 6), unit_fingers)
    return Device(name, kind, model, entry["d"], entry["g"], entry["s"], entry["b"], unit, units)


def read_group(entry, devices, cell):
    need(entry, GROUP_KEYS, f"a group of cell {cell}")
    name = entry["name"]
    if len(entry["devices"]) != 2:
        raise SizingError(f"group {name}: a matched group holds exactly two devices, not {len(entry['devices'])}")
    missing = [device for device in entry["devices"] if device not in devices]
    if missing:
        raise SizingError(f"group {name}: device {', '.join(missing)} is not in the devices list")
    first, second = (read_device(device, devices[device]) for device in entry["devices"])

    if first.kind != second.kind or first.unit != second.unit:
        raise SizingError(f"group {name}: {first.name} ({first.unit.name}) and {second.name} ({second.unit.name}) "
                          "must have the same unit to be matched")
    if first.source != second.source:
        raise SizingError(f"group {name}: {first.name} and {second.name} must share their source net")
    if entry["ring"] != KINDS[first.kind]["ring"]:
        raise SizingError(f"group {name}: a {first.kind} group needs a {KINDS[first.kind]['ring']} ring, not {entry['ring']}")
    for device in (first, second):
        if device.body != entry["ring_net"]:
            raise SizingError(f"group {name}: body {device.body} of {device.name} is not the ring net {entry['ring_net']}")

    rows = entry["rows"]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]) or set("".join(rows)) - set("AB"):
        raise SizingError(f"group {name}: rows {rows} must be two rows of A and B of equal length")
    for letter, device in zip("AB", (first, second)):
        count = "".join(rows).count(letter)
        if count != device.units:
            raise SizingError(f"group {name}: rows hold {count} units of {device.name}, its units is {device.units}")
    return Group(name, first.kind, [first, second], list(rows), entry["ring"], entry["ring_net"])


def read_sizing(path, cell):
    """The matched groups of one cell, in the order of the file. Devices of other cells are not read."""
    sizing = read_json(path)
    need(sizing, ("devices", "cells"), f"sizing file {path}")
    devices = sizing["devices"]
    clamped = [name for name, entry in devices.items() if isinstance(entry, dict) and "clamped" in entry]
    if clamped:
        raise SizingError(f"sizing file {path} is a draft of clinch size --clamp ({', '.join(clamped)} "
                          "clamped), which is not drawn")
    if cell not in sizing["cells"]:
        raise SizingError(f"sizing file {path} has no cell {cell}")
    need(sizing["cells"][cell], ("ports", "groups"), f"cell {cell}")
    groups = [read_group(entry, devices, cell) for entry in sizing["cells"][cell]["groups"]]
    if not groups:
        raise SizingError(f"cell {cell} has no groups")
    return groups, list(sizing["cells"][cell]["ports"])


def distinct_units(groups):
    return list(dict.fromkeys(group.unit for group in groups))
