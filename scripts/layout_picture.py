# Layout picture of one cell

import os
import sys
from pathlib import Path

import pya

WIDTH_PIXELS = 1200
MARGIN = 0.05


def fail(message):
    print(f"layout_picture: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def main():
    # Check the inputs
    # KLayout puts each -rd NAME=VALUE of its command line into the script's globals.
    settings = globals()
    for name in ("gds", "png"):
        if not settings.get(name):
            fail(f"no {name} given (pass -rd {name}=PATH)")
    layout_path, picture_path = Path(settings["gds"]), Path(settings["png"])
    if not layout_path.is_file():
        fail(f"no layout at {layout_path}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    layer_file = Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not layer_file.is_file():
        fail(f"no layer properties at {layer_file}")

    # Load the layout with the kit's layer colours
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(layout_path), True)
    view.load_layer_props(str(layer_file), True)
    view.add_missing_layers()
    for layer in view.each_layer():
        layer.visible = True
    view.max_hier()

    # Zoom to the top cell with a small margin
    cellview = view.cellview(index)
    if cellview.cell is None:
        fail(f"{layout_path} has no top cell")
    box = cellview.cell.dbbox()
    if box.empty():
        fail(f"top cell {cellview.cell.name} of {layout_path} is empty")
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height_pixels = round(WIDTH_PIXELS * frame.height() / frame.width())
    view.zoom_box(frame)

    # Save the picture
    picture_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(picture_path), WIDTH_PIXELS, height_pixels, 0, 1, 0, frame, False)
    if not picture_path.is_file() or picture_path.stat().st_size == 0:
        fail(f"KLayout wrote no picture to {picture_path}")
    print(f"layout_picture: wrote {picture_path} ({WIDTH_PIXELS} x {height_pixels} pixels) "
          f"of {cellview.cell.name}", flush=True)


main()
