#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# floorplan.py   Picture of the macro's floorplan from its GDS
# ------------------------------------------------------------------------------
"""Draws doc/floorplan.png from build/layout/garlowpass.gds.

Run from the project root after make layout: python3 doc/floorplan.py
"""

import re
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT    = Path(__file__).resolve().parent.parent
GDS     = ROOT / "build" / "layout" / "garlowpass.gds"
LEF     = ROOT / "build" / "layout" / "garlowpass.lef"
PICTURE = ROOT / "doc" / "floorplan.png"

# Top-level wiring layers and their colours
WIRES = {(68, 20): ("metal1", "#7f7f7f"), (69, 20): ("metal2", "#9467bd"), (70, 20): ("metal3", "#1f77b4"),
         (71, 20): ("metal4", "#2ca02c"), (72, 20): ("metal5", "#d62728")}
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]
NAMES  = {"ddcc": "DDCC", "cf": "current follower", "trimarray": "trim array", "capacitors": "ladder capacitors",
          "midrail": "mid-rail buffer", "bias": "bias", "trim_register": "register"}
SCALE_UM    = 50.0
PIN_SPACING = 9.0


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
    figure, axes = plt.subplots(figsize=(11, 11 * (box.height() + 70.0) / (box.width() + 120.0) + 0.4))

    # Leaf cells
    counts = {}
    for instance in sorted(top.each_inst(), key=lambda one: one.dbbox().left):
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

    # Pins, their names spread apart with a leader to each
    left, bottom = [], []
    for number, datatype in LABELS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pin = (shape.text.x * layout.dbu, shape.text.y * layout.dbu, shape.text.string)
                (bottom if pin[1] < box.bottom + 2.0 else left).append(pin)
    text_y = box.top + 10.0
    for x, y, name in sorted(left, key=lambda pin: -pin[1]):
        text_y = min(y, text_y - PIN_SPACING)
        axes.plot([x, x - 12.0], [y, text_y], color="black", linewidth=0.4)
        axes.text(x - 13.0, text_y, name, ha="right", va="center", fontsize=7)
    text_x = box.left - 10.0
    for x, y, name in sorted(bottom):
        text_x = max(x, text_x + PIN_SPACING)
        axes.plot([x, text_x], [y, y - 12.0], color="black", linewidth=0.4)
        axes.text(text_x, y - 13.0, name, ha="center", va="top", rotation=90, fontsize=7)

    # Scale bar
    x0, y0 = box.left, box.bottom - 12.0
    axes.plot([x0, x0 + SCALE_UM], [y0, y0], color="black", linewidth=2)
    axes.text(x0 + SCALE_UM / 2, y0 - 3.0, f"{SCALE_UM:.0f} um", ha="center", va="top", fontsize=8)

    axes.set_xlim(box.left - 60.0, box.right + 60.0)
    axes.set_ylim(box.bottom - 60.0, box.top + 8.0)
    axes.set_aspect("equal")
    axes.axis("off")
    size = re.search(r"SIZE (\S+) BY (\S+) ;", LEF.read_text()) if LEF.is_file() else None
    if size is None:
        print(f"Error: floorplan.py: {LEF} gives no SIZE", file=sys.stderr)
        return 1
    axes.set_title(f"garlowpass macro, {float(size[1]):.1f} um x {float(size[2]):.1f} um (LEF)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=110)
    print(f"floorplan.py: wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
