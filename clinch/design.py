# ============================================================================
# design.py   design files read and checked
# ============================================================================

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

TERMINALS = ("d", "g", "s", "b")
PATTERNS = {("ABBA", "BAAB")}
RINGS = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}


class DesignError(ValueError):
    pass


@dataclass
class Device:
    name: str
    role: str
    kind: str
    gm_id: float
    l_um: float
    id_ua: float
    vds: float
    vsb: float
    nets: dict
    units: int = 1


@dataclass
class Group:
    name: str
    devices: list
    rows: list
    ring: str
    ring_net: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    groups: list = field(default_factory=list)


@dataclass
class Design:
    path: Path
    name: str
    corner: str
    temp: float
    vdd: float
    devices: dict
    cells: dict


def _take(table, key, kind, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: '{key}' must be a {kind.__name__}, not {value!r}")
    return value


def _no_extra(table, allowed, where):
    extra = sorted(set(table) - set(allowed))
    if extra:
        raise DesignError(f"{where}: unknown key {', '.join(extra)}")


def _device(table, index):
    where = f"device {index + 1}"
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    name = _take(table, "name", str, where)
    where = f"device {name}"
    _no_extra(table, ("name", "role", "type", "gm_id", "l", "id_ua", "vds", "vsb", "nets", "units"),
              where)
    kind = _take(table, "type", str, where)
    try:
        kit.mos(kind)
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    l_um = _take(table, "l", float, where)
    try:
        kit.check_length(kind, l_um)
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    gm_id = _take(table, "gm_id", float, where)
    id_ua = _take(table, "id_ua", float, where)
    if gm_id <= 0 or id_ua <= 0:
        raise DesignError(f"{where}: gm_id and id_ua must be positive")
    nets = _take(table, "nets", dict, where)
    if sorted(nets) != sorted(TERMINALS) or not all(isinstance(v, str) and v for v in nets.values()):
        raise DesignError(f"{where}: nets must name d, g, s and b, each once")
    units = table.get("units", 1)
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise DesignError(f"{where}: units must be a whole number of at least 1")
    return Device(name=name, role=_take(table, "role", str, where), kind=kind, gm_id=gm_id,
                  l_um=l_um, id_ua=id_ua, vds=_take(table, "vds", float, where),
                  vsb=_take(table, "vsb", float, where), nets=dict(nets), units=units)


def _group(table, cell, devices):
    where = f"cell {cell}, group {table.get('name', '?')}"
    _no_extra(table, ("name", "devices", "rows"), where)
    name = _take(table, "name", str, where)
    members = _take(table, "devices", list, where)
    rows = _take(table, "rows", list, where)
    if len(members) != 2 or any(member not in devices for member in members):
        raise DesignError(f"{where}: devices must name two devices of the design")
    first, second = (devices[member] for member in members)
    if (first.kind, first.l_um, first.units) != (second.kind, second.l_um, second.units):
        raise DesignError(f"{where}: {first.name} and {second.name} differ in type, length or units")
    if tuple(rows) not in PATTERNS:
        raise DesignError(f"{where}: rows {rows} is not a known common-centroid pattern")
    if first.units != sum(row.count("A") for row in rows):
        raise DesignError(f"{where}: {first.name} has {first.units} units, the rows place "
                          f"{sum(row.count('A') for row in rows)}")
    ring, ring_net = RINGS[first.kind]
    return Group(name=name, devices=members, rows=rows, ring=ring, ring_net=ring_net)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing design file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"garbled design file {path}: {error}") from None

    where = str(path)
    _no_extra(data, ("name", "corner", "temp", "vdd", "device", "cell"), where)
    corner = _take(data, "corner", str, where)
    if corner not in kit.MOS_CORNERS:
        raise DesignError(f"{where}: unknown corner {corner!r}")

    devices = {}
    for index, table in enumerate(_take(data, "device", list, where)):
        device = _device(table, index)
        if device.name in devices:
            raise DesignError(f"{where}: device {device.name} is given twice")
        devices[device.name] = device

    cells = {}
    for table in _take(data, "cell", list, where):
        cell_where = f"cell {table.get('name', '?')}"
        _no_extra(table, ("name", "ports", "devices", "group"), cell_where)
        name = _take(table, "name", str, cell_where)
        members = _take(table, "devices", list, cell_where)
        unknown = [member for member in members if member not in devices]
        if unknown:
            raise DesignError(f"{cell_where}: unknown device {', '.join(map(str, unknown))}")
        ports = _take(table, "ports", list, cell_where)
        nets = {net for member in members for net in devices[member].nets.values()}
        missing = [port for port in ports if port not in nets]
        if missing:
            raise DesignError(f"{cell_where}: port {', '.join(missing)} meets no device")
        groups = [_group(group, name, devices) for group in table.get("group", [])]
        cells[name] = Cell(name=name, ports=ports, devices=members, groups=groups)

    return Design(path=path, name=_take(data, "name", str, where), corner=corner,
                  temp=_take(data, "temp", float, where), vdd=_take(data, "vdd", float, where),
                  devices=devices, cells=cells)
