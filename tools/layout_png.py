# =============================================================================
# layout_png.py   render each block's GDS to a small PNG
# =============================================================================
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype, colour, KLayout stipple, drawn in this order
LAYERS = [
    ((64, 20), 0x9fc5e8, 1, "nwell"),
    ((65, 20), 0x6aa84f, 0, "diff"),
    ((65, 44), 0x38761d, 0, "tap"),
    ((66, 20), 0xcc0000, 0, "poly"),
    ((67, 20), 0x8e7cc3, 1, "li1"),
    ((68, 20), 0x3d85c6, 0, "met1"),
    ((69, 20), 0xe69138, 0, "met2"),
    ((70, 20), 0x4dd0e1, 0, "met3"),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds))
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/layout"))
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        if not gds.is_file():
            sys.exit(f"layout_png: no {gds}")
        png = args.out / (gds.stem + ".png")
        render(gds, png, args.width)
        print(f"layout_png: {png} {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
