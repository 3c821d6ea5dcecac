# ============================================================================
# design.py   design files read and checked
# ============================================================================

import ast
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import instance, kit

TERMINALS           = ("d", "g", "s", "b")
RESISTOR_TERMINALS  = ("p", "n", "b")
CAPACITOR_TERMINALS = ("p", "n")
RINGS               = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}
RAILS               = ("VDD", "VSS")
LETTERS             = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


class DesignError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

# Names that an expression may take from a sized device, with their units.
DEVICE_FIGURES = {"id": "uA", "gm": "uS", "vgs": "V", "vsb": "V", "vds": "V"}
CONSTANTS = {"pi": math.pi}
OPERATORS = (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


@dataclass(frozen=True)
class Expression:
    text: str
    names: tuple

    def __call__(self, lookup):
        tree = ast.parse(self.text, mode="eval")
        return float(_evaluate(tree.body, lookup, self.text))


def _evaluate(node, lookup, text):
    if isinstance(node, ast.Constant):
        return node.value
    if isinstance(node, ast.Name):
        return CONSTANTS[node.id] if node.id in CONSTANTS else lookup(node.id)
    if isinstance(node, ast.UnaryOp):
        value = _evaluate(node.operand, lookup, text)
        return -value if isinstance(node.op, ast.USub) else value
    left = _evaluate(node.left, lookup, text)
    right = _evaluate(node.right, lookup, text)
    if isinstance(node.op, ast.Add):
        return left + right
    if isinstance(node.op, ast.Sub):
        return left - right
    if isinstance(node.op, ast.Mult):
        return left * right
    if isinstance(node.op, ast.Pow):
        return left ** right
    if right == 0:
        raise DesignError(f"'{text}' divides by zero")
    return left / right


def expression(text, where, key):
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise DesignError(f"{where}: '{key}' is not an expression: {text!r}") from None
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Name):
            names.append(node.id)
        elif isinstance(node, ast.Constant):
            if not isinstance(node.value, (int, float)) or isinstance(node.value, bool):
                raise DesignError(f"{where}: '{key}' may hold numbers only: {text!r}")
        elif isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Load) + OPERATORS):
            continue
        else:
            raise DesignError(f"{where}: '{key}' may use + - * / ** and names only: {text!r}")
    return Expression(text, tuple(names))


def _number(table, key, where, default=None):
    """A float, or an expression over parameters, ratios and sized devices."""
    if key not in table:
        if default is not None:
            return default
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool):
        raise DesignError(f"{where}: '{key}' must be a number or an expression, not {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        return expression(value, where, key)
    raise DesignError(f"{where}: '{key}' must be a number or an expression, not {value!r}")


@dataclass
class Device:
    name: str
    role: str
    kind: str
    gm_id: float
    l_um: float
    id_ua: object
    vds: object
    vsb: object
    nets: dict
    units: int = 1
    gate: str = ""
    vcm: object = None
    code: int = 4
    w_um: float = 0.0
    ng: int = 1
    finger_w: float = 0.0
    loop: object = None
    split: str = ""
    saturated: tuple = ()
    share: dict = None


@dataclass
class Ratio:
    name: str
    device: str
    vds: float
    vsb: float


@dataclass
class Resistor:
    name: str
    role: str
    w_um: float
    r_kohm: object
    nets: dict


@dataclass
class Capacitor:
    name: str
    role: str
    c_pf: object
    nets: dict


@dataclass
class Control:
    first: str
    second: str
    vcm: object
    cell: str


@dataclass
class Compensation:
    cell: str
    capacitors: list
    output: str
    load_pf: float
    signal: list
    forms: dict
    target_pm: float
    cc_pf: tuple
    limits: str
    row: str
    devices: dict
    mirror_node: str
    screen: "Screen" = None


@dataclass
class Screen:
    bench: str
    row: str
    points: list


@dataclass
class Group:
    name: str
    devices: list
    rows: list
    fingers: int
    ring: str
    ring_net: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    groups: list = field(default_factory=list)
    parts: list = field(default_factory=list)


@dataclass
class Design:
    path: Path
    name: str
    corner: str
    temp: float
    vdd: float
    devices: dict
    cells: dict
    parameters: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    control: Control = None
    compensation: Compensation = None

    def element(self, name):
        for kind in (self.devices, self.resistors, self.capacitors):
            if name in kind:
                return kind[name]
        return None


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
    _no_extra(table, ("name", "role", "type", "gm_id", "gate", "w", "ng", "l", "id_ua", "vds", "vsb",
                      "vcm", "code", "nets", "units", "finger", "loop_vgs", "split", "saturated", "share"), where)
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

    # A device is sized from its gm/ID, at the gate voltage of the device named by
    # gate, or drawn at the width w that the design file gives (switches, start-up).
    given = [key for key in ("gm_id", "gate", "w") if key in table]
    if len(given) != 1:
        raise DesignError(f"{where}: give exactly one of gm_id, gate and w")
    gm_id, gate, w_um, ng = 0.0, "", 0.0, 1
    if "gm_id" in table:
        gm_id = _take(table, "gm_id", float, where)
        if gm_id <= 0:
            raise DesignError(f"{where}: gm_id must be positive")
    elif "gate" in table:
        gate = _take(table, "gate", str, where)
    else:
        w_um = _take(table, "w", float, where)
        ng = table.get("ng", 1)
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            raise DesignError(f"{where}: ng must be a whole number of at least 1")
        try:
            kit.check_finger_width(kind, w_um / ng)
        except kit.KitError as error:
            raise DesignError(f"{where}: {error}") from None
    if "ng" in table and not w_um:
        raise DesignError(f"{where}: ng goes with w only; sizing chooses the fingers")
    # A replica names the finger width of the device that it copies.
    finger_w = 0.0
    if "finger" in table:
        if w_um:
            raise DesignError(f"{where}: finger goes with gm_id or gate; a drawn device gives ng")
        finger_w = _take(table, "finger", float, where)
    code = table.get("code", 4)
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise DesignError(f"{where}: code must be a trim code from 0 to 7")
    id_ua = _number(table, "id_ua", where)
    if isinstance(id_ua, float) and id_ua <= 0:
        raise DesignError(f"{where}: id_ua must be positive")
    nets = _take(table, "nets", dict, where)
    if sorted(nets) != sorted(TERMINALS) or not all(isinstance(v, str) and v for v in nets.values()):
        raise DesignError(f"{where}: nets must name d, g, s and b, each once")
    units = table.get("units", 1)
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise DesignError(f"{where}: units must be a whole number of at least 1")
    split = _split(table, nets, kind, l_um, w_um, where)
    saturated = _saturated(table, where)
    return Device(name=name, role=_take(table, "role", str, where), kind=kind, gm_id=gm_id,
                  l_um=l_um, id_ua=id_ua, vds=_number(table, "vds", where),
                  vsb=_number(table, "vsb", where), nets=dict(nets), units=units, gate=gate,
                  vcm=_number(table, "vcm", where, default=None) if "vcm" in table else None,
                  code=code, w_um=w_um, ng=ng, finger_w=finger_w,
                  loop=_number(table, "loop_vgs", where) if "loop_vgs" in table else None,
                  split=split, saturated=saturated, share=_share(table, name, where))


# A floating source in parallel with others carries at least the fraction least
# of the current of the device of its branch that it names (of).
def _share(table, name, where):
    if "share" not in table:
        return None
    value = _take(table, "share", dict, where)
    _no_extra(value, ("of", "least"), f"{where}: share")
    of = _take(value, "of", str, f"{where}: share")
    least = _take(value, "least", float, f"{where}: share")
    if of == name:
        raise DesignError(f"{where}: share must name another device of the branch, not {name} itself")
    if not 0 < least <= 1:
        raise DesignError(f"{where}: share least must lie above 0 and at most 1, not {least!r}")
    return {"of": of, "least": least}


# A split device is drawn as two series halves of half its length on one gate,
# with the named net between them. It is sized whole, for the current of its
# two halves (the stack factor of the sizer).
def _split(table, nets, kind, l_um, w_um, where):
    if "split" not in table:
        return ""
    split = _take(table, "split", str, where)
    if not split or split in nets.values():
        raise DesignError(f"{where}: split must name a new net between the halves, not {split!r}")
    if w_um:
        raise DesignError(f"{where}: split goes with gm_id or gate; a drawn device is not split")
    try:
        kit.check_length(kind, l_um / 2)
    except kit.KitError as error:
        raise DesignError(f"{where}: a half of a split device: {error}") from None
    return split


# Common modes at which the device must stay in saturation: true for every one
# that the checks run, or a list of them.
SATURATED_ALL = ("all",)


def _saturated(table, where):
    if "saturated" not in table:
        return ()
    value = table["saturated"]
    if value is True:
        return SATURATED_ALL
    if (isinstance(value, list) and value
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        return tuple(float(v) for v in value)
    raise DesignError(f"{where}: saturated must be true or a list of common modes in V, not {value!r}")


def _two_terminal(table, index, what, value_key, nets, keys=()):
    where = f"{what} {index + 1}"
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    name = _take(table, "name", str, where)
    where = f"{what} {name}"
    _no_extra(table, ("name", "role", value_key, "nets") + keys, where)
    given = _take(table, "nets", dict, where)
    if sorted(given) != sorted(nets) or not all(isinstance(v, str) and v for v in given.values()):
        raise DesignError(f"{where}: nets must name {', '.join(nets)}, each once")
    return name, where, given


def _resistor(table, index):
    name, where, nets = _two_terminal(table, index, "resistor", "r_kohm", RESISTOR_TERMINALS, ("w",))
    w_um = _take(table, "w", float, where)
    try:
        kit.check_resistor_width(w_um)
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    return Resistor(name=name, role=_take(table, "role", str, where), w_um=w_um,
                    r_kohm=_number(table, "r_kohm", where), nets=nets)


def _capacitor(table, index):
    name, where, nets = _two_terminal(table, index, "capacitor", "c_pf", CAPACITOR_TERMINALS)
    return Capacitor(name=name, role=_take(table, "role", str, where),
                     c_pf=_number(table, "c_pf", where), nets=nets)


def _ratio(table, index, devices):
    where = f"ratio {index + 1}"
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    name = _take(table, "name", str, where)
    where = f"ratio {name}"
    _no_extra(table, ("name", "device", "vds", "vsb"), where)
    device = _take(table, "device", str, where)
    if device not in devices:
        raise DesignError(f"{where}: unknown device {device}")
    return Ratio(name=name, device=device, vds=_take(table, "vds", float, where),
                 vsb=_take(table, "vsb", float, where))


def _check_names(design):
    """Every name of an expression is a constant, a parameter, a ratio or a device's figure."""
    known = set(CONSTANTS) | set(design.parameters) | set(design.ratios)
    for device in design.devices:
        known |= {f"{figure}_{device}" for figure in DEVICE_FIGURES}
    elements = [(f"device {d.name}", d, ("id_ua", "vds", "vsb", "vcm", "loop"))
                for d in design.devices.values()]
    elements += [(f"resistor {r.name}", r, ("r_kohm",)) for r in design.resistors.values()]
    elements += [(f"capacitor {c.name}", c, ("c_pf",)) for c in design.capacitors.values()]
    for where, element, keys in elements:
        for key in keys:
            value = getattr(element, key)
            if isinstance(value, Expression):
                unknown = sorted(set(value.names) - known)
                if unknown:
                    raise DesignError(f"{where}: '{key}' uses unknown name {', '.join(unknown)}")


def _check_gates(devices):
    for device in devices.values():
        if not device.gate:
            continue
        where = f"device {device.name}"
        source = devices.get(device.gate)
        if source is None:
            raise DesignError(f"{where}: gate names unknown device {device.gate}")
        if source.gate:
            raise DesignError(f"{where}: gate names {source.name}, which is itself sized by gate")
        if (source.kind, source.nets["g"], source.nets["b"]) != (device.kind, device.nets["g"],
                                                                 device.nets["b"]):
            raise DesignError(f"{where}: shares no gate and bulk with {source.name} of its own type")


def _check_splits(devices):
    nets = {net for device in devices.values() for net in device.nets.values()}
    seen = set()
    for device in devices.values():
        if not device.split:
            continue
        if device.split in nets or device.split in seen:
            raise DesignError(f"device {device.name}: split net {device.split} is used elsewhere")
        seen.add(device.split)


def _check_shares(devices):
    for device in devices.values():
        if device.share and device.share["of"] not in devices:
            raise DesignError(f"device {device.name}: share names {device.share['of']}, which is no device")


# ----------------------------------------------------------------------------
# Cells and parts
# ----------------------------------------------------------------------------
# A part is a cell that another cell lists under parts. Every net of a part is
# one of its ports, so that the nets keep their names at the level above.

def _group(table, cell, members, devices, grouped):
    """A matched set of MOS instances of one cell. grouped maps each instance already
    in a group of the cell to that group, and is added to."""
    where = f"cell {cell}, group {table.get('name', '?')}"
    _no_extra(table, ("name", "devices", "rows", "fingers"), where)
    name = _take(table, "name", str, where)
    listed = _take(table, "devices", list, where)
    known = cell_instances(members, devices)
    if len(listed) < 2 or not all(isinstance(entry, str) for entry in listed):
        raise DesignError(f"{where}: devices must name two or more MOS instances")
    for entry in listed:
        if entry in devices and devices[entry].split and entry in members:
            halves = " and ".join(f"{entry}{half}" for half in instance.HALVES)
            raise DesignError(f"{where}: {entry} is split; list its halves {halves}")
        if entry not in known:
            raise DesignError(f"{where}: {entry} is not a MOS instance of the cell")
        if listed.count(entry) > 1:
            raise DesignError(f"{where}: {entry} is listed twice")
        if entry in grouped:
            raise DesignError(f"{where}: {entry} is already in group {grouped[entry]}")
    kinds = sorted({known[entry].kind for entry in listed})
    if len(kinds) > 1:
        raise DesignError(f"{where}: devices mix types ({', '.join(kinds)}); a group holds one type")
    if len(listed) > len(LETTERS):
        raise DesignError(f"{where}: a group holds at most {len(LETTERS)} instances")

    # Letter A stands for the first listed instance, B for the second, and so on.
    rows = None
    if "rows" in table:
        rows = _take(table, "rows", list, where)
        letters = LETTERS[:len(listed)]
        if not rows or not all(isinstance(row, str) and row for row in rows):
            raise DesignError(f"{where}: rows must be a list of strings")
        for row in rows:
            stray = sorted(set(row) - set(letters))
            if stray:
                raise DesignError(f"{where}: row {row!r} holds {', '.join(stray)}, which names no listed "
                                  f"instance (letters {letters})")
    fingers = None
    if "fingers" in table:
        fingers = table["fingers"]
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise DesignError(f"{where}: fingers must be a positive whole number, not {fingers!r}")
    for entry in listed:
        grouped[entry] = name
    ring, ring_net = RINGS[kinds[0]]
    return Group(name=name, devices=listed, rows=rows, fingers=fingers, ring=ring, ring_net=ring_net)


def cell_instances(members, devices):
    """The MOS instances of a cell by netlist name, each with its device; a split
    device gives its two halves."""
    found = {}
    for name in members:
        device = devices.get(name)
        if device is None:
            continue
        if device.split:
            found.update({f"{name}{half}": device for half in instance.HALVES})
        else:
            found[name] = device
    return found


def element_nets(element):
    """The nets of a device, resistor or capacitor in terminal order; a split device
    adds its middle net after its own terminals."""
    if isinstance(element, Device):
        return [element.nets[terminal] for terminal in TERMINALS] + ([element.split] if element.split else [])
    terminals = RESISTOR_TERMINALS if isinstance(element, Resistor) else CAPACITOR_TERMINALS
    return [element.nets[terminal] for terminal in terminals]


def ordered_ports(nets):
    """Nets in order of first appearance, with the rails moved to the end."""
    seen = list(dict.fromkeys(nets))
    return [net for net in seen if net not in RAILS] + [net for net in RAILS if net in seen]


def _repeated(names):
    return sorted({name for name in names if names.count(name) > 1}, key=str)


def _refuse(found, where, text):
    """A DesignError that lists what was found, if anything was."""
    if found:
        raise DesignError(f"{where}: {text.format(', '.join(map(str, found)))}")


def _cell(table, elements, devices):
    where = f"cell {table.get('name', '?')}"
    _no_extra(table, ("name", "ports", "devices", "group", "parts"), where)
    name = _take(table, "name", str, where)
    members = _take(table, "devices", list, where)
    _refuse([member for member in members if member not in elements], where, "unknown device {}")
    _refuse(_repeated(members), where, "{} is listed twice")
    ports = None
    if "ports" in table:
        ports = _take(table, "ports", list, where)
        nets = {net for member in members for net in element_nets(elements[member])}
        _refuse([port for port in ports if port not in nets], where, "port {} meets no device")
        _refuse(_repeated(ports), where, "port {} is given twice")
    parts = []
    if "parts" in table:
        parts = _take(table, "parts", list, where)
        if not parts or not all(isinstance(part, str) for part in parts):
            raise DesignError(f"{where}: parts must be a list of cell names")
    tables = table.get("group", [])
    if not isinstance(tables, list) or not all(isinstance(group, dict) for group in tables):
        raise DesignError(f"{where}: group must be a list of tables ([[cell.group]])")
    grouped = {}
    groups = [_group(group, name, members, devices, grouped) for group in tables]
    return Cell(name=name, ports=ports, devices=members, groups=groups, parts=parts)


def _check_parts(cells, elements):
    """Each cell with parts is split exactly by them: every device of the cell lies in
    one part, and a part holds no device that the cell does not list. A part takes its
    nets as ports, in order of first appearance where its ports are left out."""
    owners = {}
    for cell in cells.values():
        where = f"cell {cell.name}"
        for part in cell.parts:
            if part not in cells:
                raise DesignError(f"{where}: unknown part {part}")
            if part == cell.name or cells[part].parts:
                raise DesignError(f"{where}: part {part} has parts of its own; parts hold devices only")
            if cell.parts.count(part) > 1:
                raise DesignError(f"{where}: part {part} is listed twice")
            owners.setdefault(part, cell.name)
        if not cell.parts:
            continue
        holder = {}
        for part in cell.parts:
            for member in cells[part].devices:
                if member in holder:
                    raise DesignError(f"{where}: {member} lies in both parts {holder[member]} and {part}")
                if member not in cell.devices:
                    raise DesignError(f"{where}: part {part} holds {member}, which the cell does not list")
                holder[member] = part
        for member in cell.devices:
            if member not in holder:
                raise DesignError(f"{where}: {member} lies in none of its parts")

    for cell in cells.values():
        if cell.name in owners:
            nets = ordered_ports(net for member in cell.devices for net in element_nets(elements[member]))
            if cell.ports is None:
                cell.ports = nets
                continue
            inner = [net for net in nets if net not in cell.ports]
            if inner:
                raise DesignError(f"cell {cell.name}: net {', '.join(inner)} is not a port; every net of a "
                                  f"part must be one")
        elif cell.ports is None:
            raise DesignError(f"cell {cell.name}: missing key 'ports'")


COMPENSATION_ROLES = ("input", "output", "cascode", "mirror", "control")
COMPENSATION_FORMS = ("single_zero", "zero_pair")


def _names(table, key, where):
    names = _take(table, key, list, where)
    if not names or not all(isinstance(name, str) for name in names):
        raise DesignError(f"{where}: {key} must be a list of names")
    return names


def _compensation(table, elements, capacitors, cells):
    where = "compensation"
    _no_extra(table, ("cell", "capacitors", "output", "load_pf", "signal", "target_pm", "cc_pf",
                      "limits", "row", "devices", "mirror_node", "mirror_tap", "screen") + COMPENSATION_FORMS, where)
    cell = _take(table, "cell", str, where)
    if cell not in cells:
        raise DesignError(f"{where}: unknown cell {cell}")
    caps = _names(table, "capacitors", where)
    for name in caps:
        if name not in capacitors:
            raise DesignError(f"{where}: {name} is not a capacitor of the design")
    signal = _names(table, "signal", where)
    output = _take(table, "output", str, where)
    mirror_node = _take(table, "mirror_node", str, where)
    for net in (output, mirror_node):
        if net not in signal:
            raise DesignError(f"{where}: {net} is not one of the signal nets")
    forms = {}
    for form in COMPENSATION_FORMS + ("mirror_tap",):
        if form == "mirror_tap" and form not in table:
            continue
        taps = _names(table, form, where)
        if len(taps) != len(caps):
            raise DesignError(f"{where}: {form} needs one tap for each of {', '.join(caps)}")
        outside = [net for net in taps if net not in signal]
        if outside:
            raise DesignError(f"{where}: {form} taps {', '.join(outside)}, which is not a signal net")
        forms[form] = taps
    devices = _take(table, "devices", dict, where)
    _no_extra(devices, COMPENSATION_ROLES, f"{where}.devices")
    roles = {}
    for role in COMPENSATION_ROLES:
        roles[role] = _names(devices, role, f"{where}.devices")
        for name in roles[role]:
            if name not in elements:
                raise DesignError(f"{where}.devices: unknown device {name}")
    cc = _take(table, "cc_pf", list, where)
    if (len(cc) != 3 or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in cc)
            or not 0 < cc[0] < cc[1] or cc[2] <= 0):
        raise DesignError(f"{where}: cc_pf must be [least, greatest, step] in pF, with 0 < least < greatest")
    load_pf = _number(table, "load_pf", where)
    target_pm = _number(table, "target_pm", where)
    if load_pf <= 0 or not 0 < target_pm < 90:
        raise DesignError(f"{where}: load_pf must be positive and target_pm between 0 and 90 deg")
    screen = _screen(_take(table, "screen", dict, where), f"{where}.screen") if "screen" in table else None
    return Compensation(cell=cell, capacitors=caps, output=output, load_pf=load_pf, signal=signal,
                        forms=forms, target_pm=target_pm, cc_pf=tuple(float(v) for v in cc),
                        limits=_take(table, "limits", str, where), row=_take(table, "row", str, where),
                        devices=roles, mirror_node=mirror_node, screen=screen)


def _screen(table, where):
    """The bench, row and points of the large-signal screen; a point is 'CORNER TEMP'."""
    _no_extra(table, ("bench", "row", "points"), where)
    points = []
    for text in _names(table, "points", where):
        words = text.split()
        try:
            if len(words) != 2:
                raise ValueError
            points.append((words[0], float(words[1])))
        except ValueError:
            raise DesignError(f"{where}: point {text!r} is not 'CORNER TEMP'") from None
    if len(set(points)) < len(points):
        raise DesignError(f"{where}: a point is listed twice")
    return Screen(bench=_take(table, "bench", str, where), row=_take(table, "row", str, where), points=points)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing design file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"garbled design file {path}: {error}") from None

    where = str(path)
    _no_extra(data, ("name", "corner", "temp", "vdd", "parameters", "ratio", "device", "resistor",
                     "capacitor", "control", "cell", "compensation"), where)
    corner = _take(data, "corner", str, where)
    if corner not in kit.MOS_CORNERS:
        raise DesignError(f"{where}: unknown corner {corner!r}")

    parameters = {}
    for key, value in data.get("parameters", {}).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{where}: parameter {key} must be a number, not {value!r}")
        parameters[key] = float(value)

    elements = {}
    devices, resistors, capacitors = {}, {}, {}
    for index, table in enumerate(_take(data, "device", list, where)):
        device = _device(table, index)
        if device.name in elements:
            raise DesignError(f"{where}: {device.name} is given twice")
        devices[device.name] = elements[device.name] = device
    for index, table in enumerate(data.get("resistor", [])):
        resistor = _resistor(table, index)
        if resistor.name in elements:
            raise DesignError(f"{where}: {resistor.name} is given twice")
        resistors[resistor.name] = elements[resistor.name] = resistor
    for index, table in enumerate(data.get("capacitor", [])):
        capacitor = _capacitor(table, index)
        if capacitor.name in elements:
            raise DesignError(f"{where}: {capacitor.name} is given twice")
        capacitors[capacitor.name] = elements[capacitor.name] = capacitor
    _check_gates(devices)
    _check_splits(devices)
    _check_shares(devices)

    ratios = {}
    for index, table in enumerate(data.get("ratio", [])):
        ratio = _ratio(table, index, devices)
        if ratio.name in ratios or ratio.name in parameters:
            raise DesignError(f"{where}: ratio {ratio.name} is given twice")
        ratios[ratio.name] = ratio

    control = None
    if "control" in data:
        table = _take(data, "control", dict, where)
        _no_extra(table, ("first", "second", "vcm", "cell"), "control")
        control = Control(first=_take(table, "first", str, "control"),
                          second=_take(table, "second", str, "control"),
                          vcm=_number(table, "vcm", "control"),
                          cell=_take(table, "cell", str, "control"))
        for name in (control.first, control.second):
            if name not in devices:
                raise DesignError(f"control: unknown device {name}")
        if devices[control.first].kind == devices[control.second].kind:
            raise DesignError("control: the first and second devices must be of opposite types")

    cells = {}
    for table in _take(data, "cell", list, where):
        cell = _cell(table, elements, devices)
        if cell.name in cells:
            raise DesignError(f"{where}: cell {cell.name} is given twice")
        cells[cell.name] = cell
    _check_parts(cells, elements)

    if control is not None:
        if control.cell not in cells:
            raise DesignError(f"control: unknown cell {control.cell}")
        missing = [name for name in (control.first, control.second)
                   if name not in cells[control.cell].devices]
        if missing:
            raise DesignError(f"control: cell {control.cell} lacks {', '.join(missing)}")

    compensation = None
    if "compensation" in data:
        compensation = _compensation(_take(data, "compensation", dict, where), elements, capacitors,
                                     cells)

    design = Design(path=path, name=_take(data, "name", str, where), corner=corner,
                    temp=_take(data, "temp", float, where), vdd=_take(data, "vdd", float, where),
                    devices=devices, cells=cells, parameters=parameters, ratios=ratios,
                    resistors=resistors, capacitors=capacitors, control=control,
                    compensation=compensation)
    _check_names(design)
    return design
