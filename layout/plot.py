import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    cell = view.active_cellview().cell
    area = cell.dbbox()
    if "box" in globals():
        x1, y1, x2, y2 = (float(value) for value in box.split(","))
        area = db.DBox(x1, y1, x2, y2)
    pixels = int(globals().get("width", "1600"))
    height = max(1, int(pixels * area.height() / area.width()))
    view.zoom_box(area)
    view.save_image_with_options(png, pixels, height, 0, 0, 0, area, False)


main()
