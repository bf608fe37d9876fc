import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tickbridge.picture import add_text  # noqa: E402

PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 900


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
