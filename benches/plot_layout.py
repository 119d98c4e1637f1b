"""The routed klockring_ctrl from the stock flow's GDS, as a PNG (run with the flow's KLayout Python)."""

import argparse
from pathlib import Path

import klayout.lay as lay

# ASAP7 GDS layers shown: cell outlines, then the routing metals from M1 up
SHOWN = [("100/0", 0xd0d0d0, 1), ("19/0", 0xbfbfbf, 5),
         ("20/0", 0x1f5fd0, 5), ("30/0", 0xd03030, 5), ("40/0", 0x20a040, 5),
         ("50/0", 0xe08a00, 5), ("60/0", 0x8040c0, 5), ("70/0", 0x00a0a0, 5)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}: run the flow first")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for source, color, pattern in SHOWN:
        layer = lay.LayerProperties()
        layer.source = source
        layer.fill_color = color
        layer.frame_color = color
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)


if __name__ == "__main__":
    main()
