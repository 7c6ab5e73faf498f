"""Draws a GDS cell to a PNG with the kit's layer colours and a caption that names its scripts.

Usage: picture.py LAYOUT.gds PICTURE.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CAPTION = "qdiv: layout/qdiv.py, picture: layout/picture.py"
SIZE = (600, 900)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()

    # caption as polygons under the cell, on a layer of its own
    caption = layout.layer(1000, 0)
    text = db.TextGenerator.default_generator().text(CAPTION, layout.dbu, 2.2)
    text.move(round(box.left / layout.dbu), round((box.bottom - 4.5) / layout.dbu))
    top.shapes(caption).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    node = lay.LayerPropertiesNode()
    node.source = "1000/0@1"
    node.fill_color = node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 6, box.right + 1, box.top + 1))
    view.save_image(target, *SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
