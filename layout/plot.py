import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour, dither pattern
STYLES = [
    ((31, 0), 0x80c080, 0x409040, 1),    # nwell
    ((1, 0), 0x40a040, 0x208020, 5),     # activ
    ((5, 0), 0xd04040, 0xa02020, 5),     # gatpoly
    ((128, 0), 0xc08080, 0x804040, 3),   # polyres
    ((8, 0), 0x4060d0, 0x203080, 9),     # metal1
    ((10, 0), 0xc0a040, 0x806010, 9),    # metal2
    ((30, 0), 0x40c0c0, 0x208080, 9),    # metal3
    ((50, 0), 0xc040c0, 0x802080, 9),    # metal4
    ((67, 0), 0xa0a0a0, 0x606060, 9),    # metal5
    ((36, 0), 0xe08030, 0xa05010, 3),    # mim
    ((126, 0), 0x806040, 0x503010, 13),  # topmetal1
]


def main(source, target, width=1400, height=None, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox() if window is None else window
    if height is None:
        height = int(width * box.height() / box.width()) + 1

    view.clear_layers()
    for (layer, datatype), fill, frame, dither in STYLES:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    window = None
    if len(sys.argv) > 3:
        window = db.DBox(*[float(value) for value in sys.argv[3].split(",")])
    main(sys.argv[1], sys.argv[2], window=window)
