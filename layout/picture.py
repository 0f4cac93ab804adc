"""Render a GDS to a small PNG with KLayout: picture.py CELL.gds CELL.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800                  # pixels; the height follows the cell's aspect
MAX_HEIGHT = 800
# implants, thresholds and markers that would cover the devices (layer, datatype)
HIDDEN = {(93, 44), (94, 20), (125, 44), (78, 44), (95, 20), (81, 4), (81, 23), (81, 53), (235, 4),
          (64, 18), (64, 59), (122, 16), (64, 16), (65, 44), (66, 44), (67, 5), (68, 5), (69, 5)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp, True)
    else:
        view.add_missing_layers()
    layout = view.cellview(index).layout()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.layer_index() >= 0:
            info = layout.get_info(props.layer_index())
            if (info.layer, info.datatype) in HIDDEN:
                props.visible = False
                view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(60, min(MAX_HEIGHT, round(WIDTH * box.height() / max(box.width(), 1e-3))))
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py INPUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
