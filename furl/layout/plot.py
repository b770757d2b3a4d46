# ----------------------------------------------------------------------------
# plot.py    PNG picture of a built layout
# ----------------------------------------------------------------------------

# Run from the project root under the kit's KLayout:
#   klayout -zz -r furl/layout/plot.py -rd gds=build/gds/NAME.gds -rd out=doc/figures/NAME.png

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as kdb  # noqa: E402
import klayout.lay as klay  # noqa: E402

from furl import kit  # noqa: E402

WIDTH  = 420
HIDDEN = ("Substrate", "EXTBlock", "TEXT", "Exchange", "prBoundary")


def plot(gds_path, out_path, width=WIDTH):
    if not os.path.isfile(gds_path):
        raise ValueError(f"layout missing: {gds_path}")
    view = klay.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(str(kit.layer_file()))
    view.max_hier()
    for layer in view.each_layer():
        if any(layer.name.startswith(name) for name in HIDDEN) or ".pin" in layer.name:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(out_path, width, height)
    print(f"{out_path}: {width} x {height} px")


try:
    plot(gds, out)  # noqa: F821  (set by klayout -rd)
except Exception as error:
    print(f"plot.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
