"""Layout pictures for the datasheet."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds, png, width=640):
    """Draw every level of one cell in the kit's layer colours on white."""
    if not os.path.exists(gds):
        raise SystemExit(f"layout: {gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"layout: {gds} holds nothing to draw")
    height = max(160, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        picture(f"build/gds/{cell}.gds", f"doc/plots/{cell}_layout.png")
