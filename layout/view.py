# ============================================================================
# view.py   PNG view of a layout cell for the datasheet
# ============================================================================

import os
import sys

import pya

WIDTH  = 720
MARGIN = 0.04

gds_path = globals().get("gds")
out_path = globals().get("out")
depth = globals().get("depth")   # levels of hierarchy drawn; deeper cells show as named frames
if not gds_path or not out_path:
    sys.stderr.write("view: give -rd gds=FILE and -rd out=FILE.png\n")
    sys.exit(1)
if not os.path.isfile(gds_path):
    sys.stderr.write(f"view: {gds_path} does not exist\n")
    sys.exit(1)

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.stderr.write(f"view: the kit's layer properties {properties} do not exist\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds_path, 0)
view.load_layer_props(properties)
if depth is None:
    view.max_hier()
else:
    if not depth.isdigit():
        sys.stderr.write(f"view: depth {depth!r} is no whole number\n")
        sys.exit(1)
    view.min_hier_levels = 0
    view.max_hier_levels = int(depth)
    view.set_config("cell-box-visible", "true")
    view.set_config("cell-box-color", "#000000")
    view.set_config("cell-box-text-font", "2")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = view.active_cellview().cell.dbbox()
height = max(120, round(WIDTH * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))
view.save_image(out_path, WIDTH, height)
print(f"view: {out_path}, {WIDTH} x {height}")
