# ------------------------------------------------------------------------------
# tester.py   Tester trim of one process corner at 27 C, 1.8 V
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import TrimError, spice
from .bench import print_figures, trim_and_measure

LIMITS = spice.ROOT / "signoff" / "garlowpass.limits.toml"
CONFIG = spice.ROOT / "signoff" / "garlowpass.toml"
KITS   = {"sky130": "sky130A", "sky130A": "sky130A"}     # limits name, installed name


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None


def read_corners(path=LIMITS):
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise TrimError(f"{path} lists no corners")
    return corners


def accepted(corners):
    return ", ".join(f"{corner['name']} ({corner['process']})" if corner["process"] != corner["name"]
                     else corner["name"] for corner in corners)


def choose_corner(name, kit, corners):
    if kit not in KITS:
        raise TrimError(f"kit {kit} is not this design's kit; the tester trims on {', '.join(sorted(KITS))} "
                        f"at the corners {accepted(corners)}")

    # corner name, or the process of exactly one corner
    found = [corner for corner in corners if corner["name"] == name]
    found = found or [corner for corner in corners if corner["process"] == name]
    if len(found) != 1:
        raise TrimError(f"unknown corner {name}; accepted corners are {accepted(corners)}")
    return found[0]


# ------------------------------------------------------------------------------
# Header and leaf netlist
# ------------------------------------------------------------------------------

def spice_options(path=CONFIG):
    return str(read_toml(path).get("spice", {}).get("options", ""))


def leaf_netlist(path=CONFIG, extracted=True):
    config = read_toml(path)
    library = config.get("library", {})
    cells, pattern = library.get("cells", []), library.get("schematic", "")
    if not cells or "{cell}" not in pattern:
        raise TrimError(f"{path} names no leaf cells in [library]")
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell} if extracted else set()
    text = []
    for cell in cells:
        source = spice.ROOT / pattern.format(cell=cell)

        # drawn cells as the sign-off run simulates them
        if cell in drawn:
            source = spice.ROOT / "build" / "extracted" / f"{cell}.spice"
            if not source.is_file():
                raise TrimError(f"the drawn cell {cell} has no extracted netlist {source}; run make pex")
        if not source.is_file():
            raise TrimError(f"the leaf cell {cell} has no netlist {source}")
        text.append(source.read_text())

    # the kit's standard cells, which the register's output buffers use
    pdk_root = os.environ.get("PDK_ROOT")
    cells = Path(pdk_root or "", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not pdk_root or not cells.is_file():
        raise TrimError(f"the kit's standard-cell netlist {cells} is missing")
    text.append(f".include {cells}")
    return "\n".join(text)


def prepare(corner, kit, folder, temp=spice.TRIM_TEMP, vdd=spice.TRIM_VDD, purpose="tester trim", extracted=True):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrimError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {purpose} at {corner['name']}, {temp:g} C, {vdd:g} V\n" +
                      spice.header_text(pdk_root, KITS[kit], corner["process"], corner.get("res", "typ"),
                                        corner.get("cap", "typ"), temp, vdd, spice_options()))
    netlist = folder / "cells.spice"
    netlist.write_text(leaf_netlist(extracted=extracted))
    return spice.Circuit(header, netlist)


# ------------------------------------------------------------------------------
# User command
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.tester", description="Tester trim of one process corner")
    parser.add_argument("--corner", default="tt", help="corner name or process (tt, ss, ff)")
    parser.add_argument("--kit", default="sky130A", help="installed kit under $PDK_ROOT")
    options = parser.parse_args(arguments)

    try:
        corner = choose_corner(options.corner, options.kit, read_corners())
        folder = spice.ROOT / "build" / "trim" / corner["name"]
        circuit = prepare(corner, options.kit, folder)
        print(f"trim  corner {corner['name']}, process {corner['process']}, {spice.TRIM_TEMP} C, "
              f"{spice.TRIM_VDD} V, in {folder}", flush=True)
        figures = trim_and_measure(circuit, folder, spice.own_environment(folder), held=False)
    except TrimError as error:
        print(f"Error: tester trim: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
