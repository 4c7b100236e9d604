import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS (name, GDS number, datatype, colour, dither pattern), drawn bottom first
DRAWN = [
    ("dnwell", 64, 18, 0xe4e4e4, 0),
    ("nwell", 64, 20, 0xd0e4ff, 0),
    ("diff", 65, 20, 0x40b040, 0),
    ("tap", 65, 44, 0x207060, 0),
    ("poly", 66, 20, 0xe02020, 0),
    ("li", 67, 20, 0x9040c0, 5),
    ("met1", 68, 20, 0x2040e0, 9),
    ("met2", 69, 20, 0xe07000, 5),
    ("met3", 70, 20, 0x00a0a0, 9),
    ("met4", 71, 20, 0xb08800, 5),
    ("met5", 72, 20, 0x606060, 9),
]
PIN = 16
LABEL = 5
HOLLOW = 1
MARGIN = 0.03            # of the longer side, on every edge


def fail(message):
    sys.exit(f"render_layout: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        fail(f"{path}: not a readable layout ({reason})")
    tops = sorted(cell.name for cell in layout.top_cells())
    if not tops:
        fail(f"{path}: the layout has no cell")
    if len(tops) > 1:
        fail(f"{path}: expected one top cell, found {len(tops)} ({', '.join(tops)})")
    return layout


def entry(source, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    return node


def render(gds, png, width):
    layout = read(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.show_layout(layout, False)
    view.max_hier()

    # LAYER LIST
    view.clear_layers()
    pinned = {}
    for name, number, datatype, colour, pattern in DRAWN:
        view.insert_layer(view.end_layers(), entry(f"{number}/{datatype}@1", colour, pattern))
        pinned.setdefault(number, colour)
    for number, colour in pinned.items():
        view.insert_layer(view.end_layers(), entry(f"{number}/{PIN}@1", colour, HOLLOW))

        # Show the top cell's labels only, because a subcell's labels repeat at every instance.
        label = entry(f"{number}/{LABEL}@1", 0x000000, HOLLOW)
        label.upper_hier_level = 1
        view.insert_layer(view.end_layers(), label)

    # PICTURE
    box = layout.top_cell().dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, oversampling=1, target=box)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels (default 1200)")
    args = parser.parse_args(argv)
    if args.width < 16:
        parser.error("--width must be at least 16 pixels")
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
