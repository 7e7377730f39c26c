import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, box)


# The whole array above, and its left end (connector, reset drivers, first columns) below.
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "vernier_array.gds"))
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "vernier_array_layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--detail", type=float, default=60.0, help="width of the lower view in um")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # Implants, wells and markers would hide the devices at this scale.
    hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in hidden:
            properties.visible = False
        layer.next()

    whole = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = arguments.width
    upper_height = max(40, int(width * whole.height() / whole.width()))
    left = whole.left
    detail = db.DBox(left, whole.bottom, left + arguments.detail, whole.top)
    lower_height = int(width * detail.height() / detail.width())
    upper = render(view, whole, width, upper_height)
    lower = render(view, detail, width, lower_height)

    gap = 8
    image = lay.PixelBuffer(width, upper_height + gap + lower_height)
    image.fill(0xffffffff)
    for y in range(upper_height):
        for x in range(width):
            image.set_pixel(x, y, upper.pixel(x, y))
    for y in range(lower_height):
        for x in range(width):
            image.set_pixel(x, upper_height + gap + y, lower.pixel(x, y))
    image.write_png(arguments.output)


if __name__ == "__main__":
    main()
