import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), 0xc8c8a0, "nwell"), ((65, 20), 0x20a020, "diff"), ((65, 44), 0x206020, "tap"),
    ((66, 20), 0xd02020, "poly"), ((67, 20), 0x8040c0, "li1"), ((68, 20), 0x2060e0, "met1"),
    ((69, 20), 0xe08020, "met2"), ((70, 20), 0x20c0c0, "met3"), ((89, 44), 0x806040, "capm"),
    ((71, 20), 0xa0a0a0, "met4"),
]


def main(gds, png, pixels=400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = int(pixels * box.height() / box.width())
    view.save_image_with_options(png, pixels, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
