"""Draw a PNG of each drawn block from its GDS in build/layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.join(here, "..", "..")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def draw(cell, output, pixels=480):
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_plots: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(round(pixels * box.height() / box.width()), 120)
    view.zoom_box(box)
    view.save_image(output, pixels, height)
    print(f"wrote {output}")


if __name__ == "__main__":
    for cell in sys.argv[1:] or ["fp_varactor", "fp_buffer", "fp_filter", "fp_dac"]:
        draw(cell, os.path.join(here, f"layout_{cell}.png"))
