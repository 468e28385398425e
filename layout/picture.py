# Picture of a drawn cell

import argparse
import os
import struct
import zlib

import klayout.db
import klayout.lay


def add_text(path, key, text):
    """Write a tEXt chunk after the header, so the file names its generator."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Load the layout with the kit's layer properties
    view = klayout.lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width() * 1.05))
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image(args.png, args.width, height)
    add_text(args.png, "Software", f"layout/picture.py from {args.gds}")
    print(f"picture: wrote {args.png} ({args.width} by {height}) from {args.gds}", flush=True)


if __name__ == "__main__":
    main()
