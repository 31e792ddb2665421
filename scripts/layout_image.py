# Layout image

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, lowest first
# Vias, contacts and implants are left out because at this scale they only
# darken the picture. TopMetal1 is drawn as an outline so that the MIM units
# under it stay visible.
LAYERS = [
    ("Activ", 1, 0, "#2ca02c", True),
    ("GatPoly", 5, 0, "#d62728", True),
    ("Metal1", 8, 0, "#1f77b4", True),
    ("Metal2", 10, 0, "#9467bd", True),
    ("Metal3", 30, 0, "#ff7f0e", True),
    ("Metal4", 50, 0, "#17becf", True),
    ("Metal5", 67, 0, "#8c564b", True),
    ("MIM", 36, 0, "#f4a6d7", True),
    ("TopMetal1", 126, 0, "#7f7f00", False),
]


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: layout_image.py LAYOUT.gds IMAGE.png WIDTH")
    path, image, width = arguments[0], arguments[1], int(arguments[2])

    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_image: {path} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_image: {path} is empty")

    # check that every shown layer holds shapes
    for name, layer, datatype, colour, filled in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None or tops[0].bbox_per_layer(index).empty():
            sys.exit(f"layout_image: {path} has no {name} ({layer}/{datatype})")

    # set up view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(path, False)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, filled in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if filled else 1
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    # render the bounding box at its own aspect ratio
    # The image then maps onto the box exactly, and the plot's axes can
    # be given in micrometres.
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(image, width, height, 0, 1, 0, box, False)

    print(f"box = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    print(f"pixels = {width} {height}")
    for name, layer, datatype, colour, filled in LAYERS:
        print(f"layer = {name} {colour} {'fill' if filled else 'outline'}")


if __name__ == "__main__":
    main(sys.argv[1:])
