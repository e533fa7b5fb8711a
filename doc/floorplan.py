#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# floorplan.py   Picture of the macro's floorplan from its GDS
# ------------------------------------------------------------------------------
"""Draws doc/floorplan.png from build/layout/garlowpass.gds.

Run from the project root after make layout: python3 doc/floorplan.py
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT    = Path(__file__).resolve().parent.parent
GDS     = ROOT / "build" / "layout" / "garlowpass.gds"
PICTURE = ROOT / "doc" / "floorplan.png"

# Top-level wiring layers and their colours
WIRES = {(68, 20): ("metal1", "#7f7f7f"), (69, 20): ("metal2", "#9467bd"), (70, 20): ("metal3", "#1f77b4"),
         (71, 20): ("metal4", "#2ca02c"), (72, 20): ("metal5", "#d62728")}
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]
NAMES  = {"ddcc": "DDCC", "cf": "current follower", "trimarray": "trim array", "capacitors": "ladder capacitors",
          "midrail": "mid-rail buffer", "bias": "bias", "trim_register": "register"}
SCALE_UM = 50.0


def main():
    if not GDS.is_file():
        print(f"Error: floorplan.py: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("garlowpass")
    if top is None:
        print("Error: floorplan.py: the GDS has no cell garlowpass", file=sys.stderr)
        return 1
    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(9, 9 * box.height() / box.width() + 0.6))

    # Leaf cells
    counts = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index).name
        outline = instance.dbbox()
        counts[cell] = counts.get(cell, 0) + 1
        axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                 facecolor="#f3efe0", edgecolor="black", linewidth=1.0))
        name = NAMES.get(cell, cell)
        if cell == "ddcc":
            name = f"DDCC{counts[cell]}"
        axes.text(outline.center().x, outline.center().y, name, ha="center", va="center", fontsize=9)

    # Top-level wires
    for (number, datatype), (_, colour) in WIRES.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                outline = shape.dbbox()
                axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                         facecolor=colour, edgecolor="none", alpha=0.6))

    # Pins
    for number, datatype in LABELS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                x, y = shape.text.x * layout.dbu, shape.text.y * layout.dbu
                on_top = y > box.top - 2.0
                axes.annotate(shape.text.string, (x, y), fontsize=7, rotation=90 if on_top else 0,
                              ha="center" if on_top else "right", va="bottom" if on_top else "center",
                              xytext=(0, 3) if on_top else (-3, 0), textcoords="offset points")

    # Scale bar
    x0, y0 = box.right - SCALE_UM - 5.0, box.bottom - 12.0
    axes.plot([x0, x0 + SCALE_UM], [y0, y0], color="black", linewidth=2)
    axes.text(x0 + SCALE_UM / 2, y0 - 3.0, f"{SCALE_UM:.0f} um", ha="center", va="top", fontsize=8)

    axes.set_xlim(box.left - 25.0, box.right + 5.0)
    axes.set_ylim(box.bottom - 22.0, box.top + 25.0)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"garlowpass macro, {box.width():.1f} um x {box.height():.1f} um", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=110)
    print(f"floorplan.py: wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
