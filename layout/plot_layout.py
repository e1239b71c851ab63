import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, 0xB0B0B0, 9),
    ("diff", 65, 20, 0x2E8B57, 2),
    ("tap", 65, 44, 0x6B8E23, 2),
    ("poly", 66, 20, 0xD22D2D, 0),
    ("li", 67, 20, 0x8A5FBF, 3),
    ("met1", 68, 20, 0x3070E0, 5),
    ("met2", 69, 20, 0xE08A20, 7),
    ("met3", 70, 20, 0x20B0B0, 13),
    ("via1", 68, 44, 0x000000, 0),
    ("via2", 69, 44, 0x000000, 0),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 1100, 820, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
