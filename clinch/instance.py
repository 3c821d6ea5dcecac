# ============================================================================
# instance.py   MOS instances of a sizing, split halves apart
# ============================================================================

# Halves of a split device, from its source to its drain
HALVES = ("A", "B")


def instances(sizing, names=None):
    """Every MOS instance of the named devices (default all) by its netlist name, each
    a copy of its device's entry with the device's name under "device". A split
    device gives two halves of half the length, and only its drain-side half
    carries the device's saturation marking."""
    found = {}
    for name in sizing["devices"] if names is None else names:
        device = sizing["devices"].get(name)
        if device is None:
            continue
        common = {key: value for key, value in device.items() if key != "split"}
        common["device"] = name
        split = device.get("split")
        if not split:
            found[name] = common
            continue
        source_half, drain_half = split["halves"]
        found[source_half] = dict(common, d=split["net"], l_um=split["l_um"], saturated=None)
        found[drain_half] = dict(common, s=split["net"], l_um=split["l_um"])
    return found


def parts(sizing, cell):
    """The part of the cell that holds each device, by device name; empty for a cell
    that has no parts."""
    cells = sizing.get("cells", {})
    found = {}
    for part in cells.get(cell, {}).get("parts", []):
        for name in cells[part]["devices"]:
            found[name] = part
    return found
