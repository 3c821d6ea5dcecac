# ============================================================================
# variants.py   netlists of the op amp with each compensation form
# ============================================================================

import json
from types import SimpleNamespace

from . import size


def variant_name(cell, form):
    return f"{cell}_{form}"


def compensated(sizing, compensation, taps, cc_pf):
    """A copy of the sizing whose capacitors take the chosen Cc on the given taps. A part
    that holds them takes its ports again from its nets where the taps change them."""
    changed = json.loads(json.dumps(sizing))
    for name, tap in zip(compensation.capacitors, taps):
        entry = changed["capacitors"][name]
        capacitor = SimpleNamespace(name=name, role=entry["role"],
                                    nets={"p": compensation.output, "n": tap})
        changed["capacitors"][name] = size.size_capacitor(capacitor, cc_pf)
    for part in capacitor_parts(changed, compensation):
        entry = changed["cells"][part]
        ports = size.part_ports(changed, part)
        if set(ports) != set(entry["ports"]):
            entry["ports"] = ports
    return changed


def capacitor_parts(sizing, compensation):
    """The parts that hold a compensation capacitor."""
    cells = sizing.get("cells", {})
    parts = {part for entry in cells.values() for part in entry.get("parts", [])}
    return [part for part in cells if part in parts
            and any(name in cells[part]["devices"] for name in compensation.capacitors)]


def variant_netlist(sizing, compensation, form, cc_pf, name, source):
    """The netlist of one form at a Cc, as a cell of the given name."""
    changed = compensated(sizing, compensation, compensation.forms[form], cc_pf)
    changed["cells"][name] = changed["cells"][compensation.cell]
    return size.netlist(changed, name, source, command="clinch compensate")
