# ============================================================================
# view.py   PNG view of a layout cell for the datasheet
# ============================================================================

import os
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

WIDTH  = 720
MARGIN = 0.04


def fail(text):
    sys.stderr.write(f"view: {text}\n")
    sys.exit(1)


def arguments():
    given = globals()
    if given.get("gds") or given.get("out"):
        return given.get("gds"), given.get("out"), given.get("depth")
    if len(sys.argv) not in (3, 4):
        fail("usage: view.py GDS OUT.png [DEPTH]")
    return sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else None


def main():
    gds_path, out_path, depth = arguments()
    if not gds_path or not out_path:
        fail("give -rd gds=FILE and -rd out=FILE.png")
    if not os.path.isfile(gds_path):
        fail(f"{gds_path} does not exist")
    if depth is not None and not str(depth).isdigit():
        fail(f"depth {depth!r} is no whole number")

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if not os.path.isfile(properties):
        fail(f"the kit's layer properties {properties} do not exist")

    view = lay.LayoutView()
    view.load_layout(gds_path, 0)
    view.load_layer_props(properties)
    if depth is None:
        view.max_hier()
    else:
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


main()
