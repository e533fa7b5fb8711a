# ------------------------------------------------------------------------------
# records.py   Model records too long for CI, written to doc/model.md
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from trim import TrimError, search, spice, tester

from . import characterise, simulate

FOLDER       = spice.ROOT / "build" / "model" / "records"
DOCUMENT     = spice.ROOT / "doc" / "model.md"
CODE_PLOT    = spice.ROOT / "doc" / "model_code.png"
HELD_PLOT    = spice.ROOT / "doc" / "model_held.png"
KIT          = "sky130A"
TEMPERATURES = [0.0, 8.5, 17.0, 25.5, 34.0, 42.5, 51.0, 59.5, 68.0, 76.5, 85.0]
SUPPLIES     = [1.62, 1.71, 1.80, 1.89, 1.98]
WORKERS      = 2          # ngspice runs at once by default, one core each
TARGET_MHZ   = 4.0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def trim_record(corner, binary):
    """Characterisation at the trim condition, the model's trim and its corner at every code."""
    folder = FOLDER / corner["name"] / "trim"
    circuit = tester.prepare(corner, KIT, folder)
    parameters = characterise.characterise(circuit, folder, spice.own_environment(folder))
    trim = search.search(lambda code: simulate.tone_ratio(binary, parameters, folder, code))
    corners = [simulate.corner_mhz(binary, parameters, folder, code) for code in range(characterise.CODES)]
    return {"code": trim.code, "ratio_db": trim.ratio_db, "f0_mhz": corners}


def held_point(corner, binary, code, temp, vdd):
    """Model corner at the held code, the blocks characterised at temp and vdd."""
    folder = FOLDER / corner["name"] / f"temp_{temp:g}_vdd_{vdd:g}"
    try:
        circuit = tester.prepare(corner, KIT, folder, temp, vdd, "model record")
        parameters = characterise.characterise(circuit, folder, spice.own_environment(folder), condition=None)
        return simulate.corner_mhz(binary, parameters, folder, code), None
    except TrimError as error:
        return None, str(error)


def run_records(corners, workers=WORKERS):
    binary = simulate.build(FOLDER / "verilator")
    records = {}
    for corner in corners:
        name = corner["name"]
        start = time.time()
        try:
            records[name] = trim_record(corner, binary)
        except TrimError as error:
            records[name] = {"error": str(error)}
            print(f"model record {name}: trim condition failed: {error}", file=sys.stderr, flush=True)
            continue
        code = records[name]["code"]
        print(f"model record {name}: model trim chose code {code}", flush=True)

        # held corner over the grid
        points = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda point: held_point(corner, binary, code, *point), points))
        records[name]["held"] = dict(zip(points, results))
        failed = sum(1 for value, _ in results if value is None)
        print(f"model record {name}: {len(points) - failed} of {len(points)} held points in "
              f"{time.time() - start:.0f} s", flush=True)
    return records


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(characterise.CODES)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, record in records.items():
        if "f0_mhz" in record:
            axes.plot(codes, record["f0_mhz"], marker=".", label=name)
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("corner (MHz)")
    axes.set_title("Model corner against code, 27 °C, 1.8 V")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(CODE_PLOT, dpi=100)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    styles = {name: style for name, style in zip(records, ("-", "--", ":", "-."))}
    for name, record in records.items():
        for vdd in SUPPLIES:
            values = [record.get("held", {}).get((temp, vdd), (None, None))[0] for temp in TEMPERATURES]
            values = [np.nan if value is None else value for value in values]
            axes.plot(TEMPERATURES, values, styles[name], label=f"{name}, {vdd:.2f} V")
    for limit in (TARGET_MHZ * 0.9, TARGET_MHZ * 1.1):
        axes.axhline(limit, color="grey", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("held corner (MHz)")
    axes.set_title("Model corner at the model's trimmed code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(HELD_PLOT, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def cell(value):
    return "failed" if value is None else f"{value:.3f}"


def document(records, corners):
    names = [corner["name"] for corner in corners]
    lines = ["# Model records", "",
             "This record is written by `make model` (`python3 -m model.records`). Every figure in it comes "
             "from the real-number model under Verilator, with its parameters taken from block simulations "
             "of the schematic cells, and of the drawn cells from their extracted layouts, at the same "
             "corner and condition. None is a transistor-level figure of the whole filter.", "",
             "## 1. Model", "",
             "The model integrates the ladder equations with each DDCC's gains, X impedance and pin "
             "capacitances, the current follower's gain and input impedance, and the strings at every code. "
             "At the trim condition (27 °C, 1.8 V) it runs the tester's trim on its own 4 MHz and 200 kHz "
             "tones. The corner is the frequency 3.01 dB below the 200 kHz level of its impulse response.", "",
             "## 2. Trimmed code", "",
             "The model's trim at each corner is listed below.", "",
             "| Corner | Process | Passives | Code | Ratio at code (dB) | Corner at code (MHz) |",
             "|--------|---------|----------|------|--------------------|----------------------|"]
    for corner in corners:
        record = records[corner["name"]]
        passives = f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"
        if "error" in record:
            lines.append(f"| {corner['name']} | {corner['process']} | {passives} | failed | | |")
        else:
            lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {record['code']} | "
                         f"{record['ratio_db']:+.3f} | {record['f0_mhz'][record['code']]:.3f} |")

    lines += ["", "## 3. Corner against code", "",
              "The model's corner at every code at 27 °C and 1.8 V is listed below in MHz, and plotted in "
              "model_code.png.", "",
              "| Code | " + " | ".join(names) + " |", "|------|" + "|".join("------" for _ in names) + "|"]
    for code in range(characterise.CODES):
        values = [records[name]["f0_mhz"][code] if "f0_mhz" in records[name] else None for name in names]
        lines.append(f"| {code} | " + " | ".join(cell(value) for value in values) + " |")
    lines += ["", "![Model corner against code](model_code.png)"]

    lines += ["", "## 4. Held corner", "",
              "Each corner's code is held at the model's trimmed code while the blocks are characterised "
              "again at every temperature and supply of the grid. The tables give the model's corner in MHz, "
              "and model_held.png plots it. The specification holds the transistors' held corner within 10 % "
              "of 4.0 MHz, which is 3.6 MHz to 4.4 MHz.", ""]
    failures = []
    for section, name in enumerate(names, start=1):
        record = records[name]
        held = record.get("held")
        lines += [f"### 4.{section} {name}", ""]
        if held is None:
            lines += [f"The held grid did not run, because the trim condition failed: {record['error']}", ""]
            failures.append((name, "trim condition", record["error"]))
            continue
        values = [value for value, _ in held.values() if value is not None]
        if values:
            outside = sum(1 for value in values if not TARGET_MHZ * 0.9 <= value <= TARGET_MHZ * 1.1)
            lines += [f"At code {record['code']} the held corner runs from {min(values):.3f} MHz to "
                      f"{max(values):.3f} MHz over the {len(values)} points that ran, and {outside} of them lie "
                      f"outside 3.6 MHz to 4.4 MHz.", ""]
        lines += ["| Temperature (°C) | " + " | ".join(f"{vdd:.2f} V" for vdd in SUPPLIES) + " |",
                  "|------------------|" + "|".join("--------" for _ in SUPPLIES) + "|"]
        for temp in TEMPERATURES:
            lines.append(f"| {temp:g} | " + " | ".join(cell(held[(temp, vdd)][0]) for vdd in SUPPLIES) + " |")
            failures += [(name, f"{temp:g} C, {vdd:.2f} V", held[(temp, vdd)][1])
                         for vdd in SUPPLIES if held[(temp, vdd)][0] is None]
        lines.append("")
    lines += ["![Held corner against temperature](model_held.png)", "", "## 5. Failures", ""]
    if failures:
        lines += ["The runs below failed, and their cells above read failed.", "",
                  "| Corner | Point | Reason |", "|--------|-------|--------|"]
        lines += [f"| {name} | {point} | {reason.replace('|', '/')[:200]} |" for name, point, reason in failures]
    else:
        lines.append("Every run of this record ended with a figure.")
    DOCUMENT.write_text("\n".join(lines) + "\n")
    return failures


# ------------------------------------------------------------------------------
# User command
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description="Model records of every corner")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    options = parser.parse_args(arguments)
    try:
        corners = tester.read_corners()
        records = run_records(corners, max(1, options.workers))
    except TrimError as error:
        print(f"Error: model records: {error}", file=sys.stderr)
        return 1
    failures = document(records, corners)
    plots(records)
    print(f"model records written to {DOCUMENT}, {CODE_PLOT.name} and {HELD_PLOT.name}; "
          f"{len(failures)} failed runs", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
