#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   Datasheet plots of the trimmed filter
# ------------------------------------------------------------------------------
"""Writes doc/response.png and doc/f0_code.png from runs of the whole filter,
with the drawn cells taken from their extracted layouts as make pex leaves
them. Run from the project root: python3 doc/plots.py"""

import os
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import TrimError, measure, search, spice, sweep, tester   # noqa: E402
from trim.bench import tone_ratio                                  # noqa: E402


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def circuit_at(folder, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrimError("PDK_ROOT is not set")
    header = folder / f"header_{corner['name']}.spice"
    header.write_text(spice.header_text(pdk_root, "sky130A", corner["process"], corner.get("res", "typ"),
                                        corner.get("cap", "typ"), corner["temp"], corner["vdd"],
                                        tester.spice_options()))
    netlist = folder / "leaves.spice"
    netlist.write_text(tester.leaf_netlist())
    return spice.Circuit(header, netlist)


def level_at(circuit, folder, code, name):
    waveform = folder / f"{name}.txt"
    spice.run(spice.ac_deck(circuit, code, False, waveform), folder / f"{name}.sp", [waveform],
              spice.own_environment(folder))
    frequency, level = measure.read_ac_response(waveform)
    return np.asarray(frequency), np.asarray(level)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_response(folder, corners):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in corners:
        circuit = circuit_at(folder, corner)
        environment = spice.own_environment(folder)
        trim = search.search(lambda code: tone_ratio(circuit, folder, code, environment))
        frequency, level = level_at(circuit, folder, trim.code, f"response_{corner['name']}")
        reference = np.interp(measure.REFERENCE_HZ, frequency, level)
        axes.semilogx(frequency / 1e6, level - reference, label=f"{corner['name']}, code {trim.code}")
        print(f"plots  {corner['name']} trimmed to code {trim.code}", flush=True)

    axes.axhline(-3.01, color="grey", linewidth=0.6)
    axes.axvline(4.0, color="grey", linewidth=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="Output over 200 kHz level (dB)", ylim=(-70, 5), xlim=(0.01, 40),
             title="Trimmed response at each corner, drawn cells extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")


def plot_code(folder, corners):
    typical = [corner for corner in corners if corner["name"] == "tt"]
    if len(typical) != 1:
        raise TrimError("the limits name no single corner tt")
    circuit = circuit_at(folder, typical[0])
    responses = sweep.code_responses(circuit, folder, spice.own_environment(folder))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(list(sweep.CODES), [result["f0_mhz"] for result in responses], marker="o", markersize=3)
    axes.axhline(4.0, color="grey", linewidth=0.6)
    axes.set(xlabel="Trim code", ylabel="Corner (MHz)", title="Corner against code at tt, drawn cells extracted")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "f0_code.png")


def main():
    with tempfile.TemporaryDirectory(prefix="plots_") as name:
        folder = Path(name)
        try:
            corners = tester.read_corners()
            plot_response(folder, corners)
            plot_code(folder, corners)
        except TrimError as error:
            print(f"Error: plots: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
