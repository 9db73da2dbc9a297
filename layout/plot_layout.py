import argparse
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS as a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"missing layout {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(args.gds), 0)
    view.max_hier()
    view.add_missing_layers()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    view.save_image(str(args.png), args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
