# ============================================================================
# pcells.py   unit transistors and passives from SG13_dev
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sizing import SizingError, distinct_passives, distinct_units, parts, read_sizing  # noqa: E402

LIBRARY = "SG13_dev"


def fail(message):
    sys.stderr.write(f"pcells: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

sizing_path = globals().get("sizing")
out_path    = globals().get("out")
cell_names  = globals().get("cells", "")

if not sizing_path or not out_path:
    fail("give -rd sizing=FILE and -rd out=FILE")
if pya.Library.library_by_name(LIBRARY) is None:
    fail(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

try:
    names = cell_names.split(",") if cell_names else parts(sizing_path)
    drawn = [read_sizing(sizing_path, name) for name in names]
except SizingError as error:
    fail(error)
if not drawn:
    fail(f"{sizing_path} names no cell to draw")

# ----------------------------------------------------------------------------
# Static cells
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"


def static_cell(pcell, name, parameters):
    """Every variant of a PCell bears the PCell's name, so each one is copied into a static cell."""
    variant = layout.create_cell(pcell, LIBRARY, parameters)
    if variant is None:
        fail(f"{LIBRARY} has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())
    if static.bbox().empty():
        fail(f"{pcell} {parameters} drew nothing")
    print(f"pcells: {name} {static.dbbox()}")


for unit in distinct_units(drawn):
    static_cell(unit.pcell, unit.name, unit.parameters)
for pcell, name, parameters in distinct_passives(drawn):
    static_cell(pcell, name, dict(parameters))

os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
layout.write(out_path)
