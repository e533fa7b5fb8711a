#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   Datasheet plots of the trimmed filter
# ------------------------------------------------------------------------------
"""Writes doc/response.png and doc/f0_code.png from schematic runs of the
whole filter. Run from the project root: python3 doc/plots.py"""

import os
import sys
import tempfile
from multiprocessing.pool import ThreadPool
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import TrimError, measure, search, spice      # noqa: E402
from trim.bench import tone_ratio                       # noqa: E402

CORNERS = {
    "tt":        ("tt", "typ",  "typ",  27, 1.80),
    "slow_cold": ("ss", "high", "high",  0, 1.62),
    "fast_hot":  ("ff", "low",  "low",  85, 1.98),
}
LEAVES  = ("ddcc", "cf", "midrail", "bias", "trimarray")
OPTIONS = "reltol=1e-4 method=gear"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def circuit_at(folder, corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    header = folder / f"header_{corner}.spice"
    header.write_text(spice.header_text(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                                        process, res, cap, temp, vdd, OPTIONS))
    netlist = folder / "leaves.spice"
    netlist.write_text("".join((ROOT / "netlist" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    return spice.Circuit(header, netlist)


def response(circuit, folder, code, name):
    waveform = folder / f"{name}.txt"
    spice.run(spice.ac_deck(circuit, code, False, waveform), folder / f"{name}.sp", [waveform],
              spice.own_environment(folder))
    frequency, level = measure.read_ac_response(waveform)
    return np.asarray(frequency), np.asarray(level)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_response(folder):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        circuit = circuit_at(folder, corner)
        environment = spice.own_environment(folder)
        trim = search.search(lambda code: tone_ratio(circuit, folder, code, environment))
        frequency, level = response(circuit, folder, trim.code, f"response_{corner}")
        reference = np.interp(measure.REFERENCE_HZ, frequency, level)
        axes.semilogx(frequency / 1e6, level - reference, label=f"{corner}, code {trim.code}")
        print(f"plots  {corner} trimmed to code {trim.code}", flush=True)

    axes.axhline(-3.01, color="grey", linewidth=0.6)
    axes.axvline(4.0, color="grey", linewidth=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="Output over 200 kHz level (dB)", ylim=(-70, 5), xlim=(0.01, 40),
             title="Trimmed response, schematic, at each corner")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")


def plot_code(folder):
    circuit = circuit_at(folder, "tt")
    with ThreadPool(2) as pool:
        results = pool.map(lambda code: response(circuit, folder, code, f"code_{code:02d}"), range(32))
    corners = [measure.response_figures(frequency, level)["f0_mhz"] for frequency, level in results]

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(range(32), corners, marker="o", markersize=3)
    axes.axhline(4.0, color="grey", linewidth=0.6)
    axes.set(xlabel="Trim code", ylabel="Corner (MHz)", title="Corner against code, schematic, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "f0_code.png")


def main():
    with tempfile.TemporaryDirectory(prefix="plots_") as name:
        folder = Path(name)
        try:
            plot_response(folder)
            plot_code(folder)
        except TrimError as error:
            print(f"Error: plots: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
