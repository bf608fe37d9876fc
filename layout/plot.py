import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 900


def add_text(path, key, text):
    # tEXt chunk just before IEND, so the file names the script that made it
    data = path.read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    path.write_bytes(data[:end] + chunk + data[end:])


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: layout/plot.py CELL")
    cell = sys.argv[1]
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.exists():
        raise SystemExit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    add_text(png, "Software", f"layout/plot.py from build/layout/{cell}.gds")


if __name__ == "__main__":
    main()
