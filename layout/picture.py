"""Draw a GDS as a PNG with the kit's layer colours, in KLayout's batch mode."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1200


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * box.width()
    view.zoom_box(box.enlarged(margin, margin))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    height = int(WIDTH_PX * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(png, WIDTH_PX, height)


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2])
