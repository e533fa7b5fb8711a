#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py   Picture of a drawn cell for the documents
# ------------------------------------------------------------------------------
"""Writes doc/CELL_layout.png from build/layout/CELL.gds. Run from the project
root with the Python that has the klayout module: $PYTHON_EXE doc/layout_png.py cf"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"layout_png: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()

    # Metal over the diffusion reads best; the fill patterns are too busy at this size.
    for layer in view.each_layer():
        layer.dither_pattern = 1
    out = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(out), 900, 800)
    print(f"layout_png: wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cf")
