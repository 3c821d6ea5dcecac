# ============================================================================
# pcells.py   unit transistors of the matched groups from SG13_dev
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sizing import SizingError, distinct_units, read_sizing  # noqa: E402

LIBRARY = "SG13_dev"


def fail(message):
    sys.stderr.write(f"pcells: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

sizing_path = globals().get("sizing")
out_path    = globals().get("out")
cell_name   = globals().get("cell", "r2r_input_pairs")

if not sizing_path or not out_path:
    fail("give -rd sizing=FILE and -rd out=FILE")
if pya.Library.library_by_name(LIBRARY) is None:
    fail(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

try:
    groups, _ = read_sizing(sizing_path, cell_name)
except SizingError as error:
    fail(error)

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"

# Every variant of a PCell bears the PCell's name, so each one is copied into a static cell named after its sizes.
for unit in distinct_units(groups):
    variant = layout.create_cell(unit.pcell, LIBRARY, unit.parameters)
    if variant is None:
        fail(f"{LIBRARY} has no PCell {unit.pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = unit.name
    layout.delete_cell(variant.cell_index())
    if static.bbox().empty():
        fail(f"{unit.pcell} {unit.parameters} drew nothing")
    print(f"pcells: {unit.name} {static.dbbox()}")

os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
layout.write(out_path)
