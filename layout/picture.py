import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers only, bottom to top; implants, wells and markers would hide the devices
SHOWN = [
    ((31, 0), 0xd8d8c0, 2),
    ((1, 0), 0x40a040, 0),
    ((5, 0), 0xd03030, 0),
    ((8, 0), 0x3060d0, 2),
    ((10, 0), 0xa060c0, 2),
    ((30, 0), 0xc08030, 2),
    ((50, 0), 0x30a0a0, 2),
    ((67, 0), 0x808080, 3),
    ((128, 0), 0xff8080, 0),
    ((36, 0), 0x606060, 5),
    ((126, 0), 0xe0b000, 3),
]


def main(gds, png, width=1000, window=None):
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color, pattern in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = color
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = window or view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    window = db.DBox(*map(float, sys.argv[3:7])) if len(sys.argv) > 6 else None
    main(sys.argv[1], sys.argv[2], window=window)
