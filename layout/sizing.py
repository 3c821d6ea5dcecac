# ============================================================================
# sizing.py   drawn units and groups of a cell from the sizing file
# ============================================================================

import dataclasses
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clinch import instance, kit  # noqa: E402

# ----------------------------------------------------------------------------
# Device kinds and model limits
# ----------------------------------------------------------------------------

KINDS = {kind: {"model": device.model, "pcell": device.pcell, "ring": device.ring}
         for kind, device in kit.MOS.items()}
RING_NETS = {"ptap": "VSS", "ntap": "VDD"}

DEVICE_KEYS    = ("type", "model", "d", "g", "s", "b", "w_um", "l_um", "ng", "units")
RESISTOR_KEYS  = ("model", "p", "n", "b", "w_um", "l_um")
CAPACITOR_KEYS = ("model", "p", "n", "w_um", "l_um")
GROUP_KEYS     = ("name", "devices", "ring", "ring_net")
LETTERS        = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"

PASSIVE_PCELLS = {kit.RESISTOR: "rppd", kit.CAPACITOR: "cmim"}


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Units, instances and groups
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

    @property
    def dummy(self):
        """The row-end dummy: one finger of the unit's finger width and length."""
        return Unit(self.pcell, round(self.width / self.fingers, 6), self.length, 1)


@dataclasses.dataclass(frozen=True)
class Passive:
    name: str
    pcell: str
    model: str
    nets: tuple            # (terminal, net) in the netlist's order
    width: float
    length: float

    @property
    def cell_name(self):
        return f"{self.pcell}_w{number_word(self.width)}_l{number_word(self.length)}"

    @property
    def parameters(self):
        return {"w": plain_number(self.width) + "u", "l": plain_number(self.length) + "u"}

    def net(self, terminal):
        return dict(self.nets)[terminal]


@dataclasses.dataclass
class Device:
    """One MOS instance of the netlist, drawn as count units; parent is the sizing's
    device, which a split device's halves share."""
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    unit: Unit
    count: int
    parent: str


@dataclasses.dataclass
class Group:
    """A matched set, or one unmatched device (matched False), with its rows if given."""
    name: str
    kind: str
    devices: list
    rows: list
    ring: str
    ring_net: str
    matched: bool = True

    @property
    def unit(self):
        return self.devices[0].unit

    @property
    def source(self):
        return self.devices[0].source

    def device(self, letter):
        return self.devices[LETTERS.index(letter)]

    @property
    def counts(self):
        return [device.count for device in self.devices]


@dataclasses.dataclass
class Part:
    name: str
    ports: list
    groups: list
    passives: list

    def section(self, kind):
        return [group for group in self.groups if group.kind == kind]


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


def numbers(entry, keys, where):
    try:
        return [float(entry[key]) for key in keys]
    except (TypeError, ValueError):
        raise SizingError(f"{where}: {', '.join(keys)} must be numbers") from None


def read_device(name, entry, fingers=None):
    """A MOS instance; fingers per unit default to ng / units of the sizing."""
    need(entry, DEVICE_KEYS, f"device {name}")
    kind = entry["type"]
    if kind not in KINDS:
        raise SizingError(f"device {name}: type {kind!r} is not one of {', '.join(KINDS)}")
    model = KINDS[kind]["model"]
    if entry["model"] != model:
        raise SizingError(f"device {name}: model {entry['model']!r} has no generator here, only {model}")

    width, length, ng, units = numbers(entry, ("w_um", "l_um", "ng", "units"), f"device {name}")
    if ng != int(ng) or units != int(units):
        raise SizingError(f"device {name}: ng = {ng:g} and units = {units:g} must be whole numbers")
    ng, units = int(ng), int(units)
    if units < 1 or ng < 1 or ng % units:
        raise SizingError(f"device {name}: ng = {ng} is no whole multiple of units = {units}")
    per_unit = ng // units if fingers is None else fingers
    if per_unit < 1 or ng % per_unit:
        raise SizingError(f"device {name}: ng = {ng} cannot be drawn in units of {per_unit} fingers")

    finger_width = width / ng
    low, high = kit.MOS[kind].finger_w_min_um, kit.MOS[kind].finger_w_max_um
    if not low <= finger_width <= high:
        raise SizingError(f"device {name}: width per finger {finger_width:.4g} um (w_um = {width:g}, ng = {ng}) "
                          f"is outside {low:g} to {high:g} um")
    low, high = kit.MOS[kind].l_min_um, kit.MOS[kind].l_max_um
    if not low <= length <= high:
        raise SizingError(f"device {name}: l_um = {length:g} um is outside the {model} range of {low:g} to {high:g} um")

    # The PCell snaps every finger to the grid, so the unit is drawn from the snapped finger.
    unit = Unit(KINDS[kind]["pcell"], round(on_grid(finger_width) * per_unit, 6), round(on_grid(length), 6), per_unit)
    return Device(name, kind, model, entry["d"], entry["g"], entry["s"], entry["b"], unit, ng // per_unit,
                  entry.get("device", name))


def read_passive(name, entry, keys, where):
    need(entry, keys, where)
    pcell = PASSIVE_PCELLS.get(entry["model"])
    if pcell is None:
        raise SizingError(f"{where}: model {entry['model']!r} has no generator here, only {', '.join(PASSIVE_PCELLS)}")
    width, length = numbers(entry, ("w_um", "l_um"), where)
    if pcell == "rppd" and width < kit.RESISTOR_W_MIN_UM:
        raise SizingError(f"{where}: w_um = {width:g} um is under the kit's least {kit.RESISTOR_W_MIN_UM:g} um")
    if pcell == "cmim" and min(width, length) < kit.MIM_SIDE_MIN_UM:
        raise SizingError(f"{where}: a side of {min(width, length):g} um is under the kit's least "
                          f"{kit.MIM_SIDE_MIN_UM:g} um")
    terminals = [key for key in ("p", "n", "b") if key in keys]
    return Passive(name, pcell, entry["model"], tuple((key, entry[key]) for key in terminals),
                   round(on_grid(width), 6), round(on_grid(length), 6))


def read_group(entry, devices, cell):
    """A matched set, whose devices must share one unit."""
    need(entry, GROUP_KEYS, f"a group of cell {cell}")
    name = entry["name"]
    members = entry["devices"]
    if not isinstance(members, list) or len(members) < 2:
        raise SizingError(f"group {name}: a matched group holds two or more devices, not {members!r}")
    missing = [member for member in members if member not in devices]
    if missing:
        raise SizingError(f"group {name}: device {', '.join(missing)} is not a device of cell {cell}")
    fingers = entry.get("fingers")
    if fingers is not None and (not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1):
        raise SizingError(f"group {name}: fingers = {fingers!r} is no positive whole number")
    drawn = [read_device(member, devices[member], fingers) for member in members]

    # Devices of unequal units take the largest unit that divides them all.
    if fingers is None and len({device.unit.fingers for device in drawn}) > 1:
        common = math.gcd(*(device.unit.fingers * device.count for device in drawn))
        drawn = [read_device(member, devices[member], common) for member in members]

    first = drawn[0]
    for device in drawn[1:]:
        if device.kind != first.kind or device.unit != first.unit:
            raise SizingError(f"group {name}: {first.name} ({first.unit.name}) and {device.name} ({device.unit.name}) "
                              "must have the same unit to be matched")
    if entry["ring"] != KINDS[first.kind]["ring"]:
        raise SizingError(f"group {name}: a {first.kind} group needs a {KINDS[first.kind]['ring']} ring, not {entry['ring']}")
    for device in drawn:
        if device.body != entry["ring_net"]:
            raise SizingError(f"group {name}: body {device.body} of {device.name} is not the ring net {entry['ring_net']}")

    rows = entry.get("rows")
    if rows is not None:
        letters = LETTERS[:len(drawn)]
        if not rows or any(not isinstance(row, str) or not row for row in rows) or set("".join(rows)) - set(letters):
            raise SizingError(f"group {name}: rows {rows} must be rows of the letters {letters}")
        for letter, device in zip(letters, drawn):
            count = "".join(rows).count(letter)
            if count != device.count:
                raise SizingError(f"group {name}: rows hold {count} units of {device.name}, "
                                  f"which is drawn as {device.count}")
        rows = list(rows)
    return Group(name, first.kind, drawn, rows, entry["ring"], entry["ring_net"])


def single(device):
    ring = KINDS[device.kind]["ring"]
    if device.body != RING_NETS[ring]:
        raise SizingError(f"device {device.name}: body {device.body} is not the ring net {RING_NETS[ring]}")
    return Group(device.name, device.kind, [device], None, ring, RING_NETS[ring], matched=False)


def read_sizing(path, cell):
    """The part's groups (matched sets in file order, then every other MOS instance alone),
    its passives and its ports. Devices of other cells are not read."""
    sizing = read_json(path)
    need(sizing, ("devices", "cells"), f"sizing file {path}")
    devices = sizing["devices"]
    clamped = [name for name, entry in devices.items() if isinstance(entry, dict) and "clamped" in entry]
    if clamped:
        raise SizingError(f"sizing file {path} is a draft of clinch size --clamp ({', '.join(clamped)} "
                          "clamped), which is not drawn")
    if cell not in sizing["cells"]:
        raise SizingError(f"sizing file {path} has no cell {cell}")
    entry = sizing["cells"][cell]
    need(entry, ("ports", "devices", "groups"), f"cell {cell}")

    resistors, capacitors = sizing.get("resistors", {}), sizing.get("capacitors", {})
    missing = [name for name in entry["devices"] if name not in devices and name not in resistors
               and name not in capacitors]
    if missing:
        raise SizingError(f"cell {cell}: device {', '.join(missing)} is not in the sizing file")
    try:
        mos = instance.instances(sizing, [name for name in entry["devices"] if name in devices])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"cell {cell}: a split device is garbled ({error})") from None

    groups, taken = [], set()
    for group in entry["groups"]:
        read = read_group(group, mos, cell)
        again = [device.name for device in read.devices if device.name in taken]
        if again:
            raise SizingError(f"group {read.name}: {', '.join(again)} is in an earlier group too")
        taken.update(device.name for device in read.devices)
        groups.append(read)
    groups += [single(read_device(name, mos[name])) for name in mos if name not in taken]

    passives = [read_passive(name, resistors[name], RESISTOR_KEYS, f"resistor {name}")
                for name in entry["devices"] if name in resistors]
    passives += [read_passive(name, capacitors[name], CAPACITOR_KEYS, f"capacitor {name}")
                 for name in entry["devices"] if name in capacitors]
    if not groups and not passives:
        raise SizingError(f"cell {cell} has no devices")
    return Part(cell, list(entry["ports"]), groups, passives)


def parts(path):
    """Names of the cells that are drawn: the parts of a cell that has parts, else every cell with groups."""
    sizing = read_json(path)
    need(sizing, ("cells",), f"sizing file {path}")
    names = [part for entry in sizing["cells"].values() for part in entry.get("parts", [])]
    return names or [name for name, entry in sizing["cells"].items() if entry.get("groups")]


def distinct_units(part_list):
    """Every unit and row-end dummy of the parts."""
    units = [device.unit for part in part_list for group in part.groups for device in group.devices]
    return list(dict.fromkeys(units + [unit.dummy for unit in units]))


def distinct_passives(part_list):
    return list(dict.fromkeys((passive.pcell, passive.cell_name, tuple(passive.parameters.items()))
                              for part in part_list for passive in part.passives))
