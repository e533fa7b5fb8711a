#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py   Generator of the datasheet from the sign-off runs
# ------------------------------------------------------------------------------
"""Types out doc/datasheet.md from the latest sign-off runs in build/signoff.

Run from the project root after `make check`: python3 doc/datasheet.py > doc/datasheet.md
"""

import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RUNS      = ROOT / "build" / "signoff"
LIMITS    = ROOT / "signoff" / "garlowpass.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
PENDING   = ROOT / "signoff" / "pending"
MODEL     = ROOT / "doc" / "model.md"
CORNERS   = ["tt", "slow_cold", "fast_hot"]
PLOTS     = ["response.png", "f0_code.png", "model_code.png", "model_held.png", "floorplan.png", "ddcc_layout.png",
             "cf_layout.png"]

# Drawn blocks by configuration, the macro last
DRAWN = {"ddcc": "ddcc", "cf": "cf", "trimarray": "trimarray", "capacitors": "capacitors", "midrail": "midrail",
         "bias": "bias", "macro": "garlowpass (macro)"}

# Rows whose figure is not a transistor simulation of the filter
SOURCES = {
    "model_agreement": "model against schematic and extracted layout",
    "logic_bench":     "logic simulation",
    "logic_reset":     "logic simulation",
    "flow_setup":      "routed standard cells",
    "flow_hold":       "routed standard cells",
    "flow_route":      "routed standard cells",
}
NETLISTS = {"schematic": "leaf cells extracted, routes estimated", "extracted": "extracted layout",
            "configured": "leaf cells extracted, routes estimated"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_run(name):
    folder = RUNS / name
    report = json.loads(read_text(folder / "report.json"))
    if report.get("release") is None and report.get("verdict") is None:
        raise DatasheetError(f"{folder / 'report.json'} holds no verdict")
    made = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    values = []
    path = folder / "spec" / "values.csv"
    if path.is_file():
        with open(path, newline="") as handle:
            values = list(csv.DictReader(handle))
        if values and set(values[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{path} has the columns {list(values[0])}")
    return {"name": name, "report": report, "values": values, "made": made.strftime("%Y-%m-%d %H:%M UTC")}


def read_limits(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_pending():
    rows = []
    for line in read_text(PENDING).split("\n"):
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def read_model_codes():
    """Corner against code from the model's record, one list of MHz a corner."""
    text = read_text(MODEL)
    section = re.search(r"^## 3\. Corner against code$(.*?)^## ", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{MODEL} has no section on the corner against code")
    lines = [line for line in section[1].split("\n") if line.startswith("|")]
    names = [word.strip() for word in lines[0].strip("|").split("|")][1:]
    table = {name: [] for name in names}
    for line in lines[2:]:
        cells = [word.strip() for word in line.strip("|").split("|")]
        for name, value in zip(names, cells[1:]):
            table[name].append(value)
    if any(len(column) != 32 for column in table.values()):
        raise DatasheetError(f"{MODEL} does not give all 32 codes")
    return table


def command_figure(run, bench, name):
    log = RUNS / run["name"] / "spec" / bench / "tt" / "command.log"
    found = re.search(rf"^{name} = (\S+)$", read_text(log), re.M)
    if not found:
        raise DatasheetError(f"{log} prints no {name}")
    return found[1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def number(text):
    value = float(text)
    return f"{value:.0f}" if value == int(value) and abs(value) < 1e6 else f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def worst(row, values):
    """The value nearest a limit, or across it."""
    low, high = row.get("min"), row.get("max")

    def margin(value):
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins)
    return min(values, key=margin)


def corner_of(where):
    return where.split()[0]


def characteristics(run, limits, corners):
    by_row = {}
    for entry in run["values"]:
        by_row.setdefault(entry["row"], []).append(entry)
    lines = ["| Row | Parameter | Limit | " + " | ".join(corners) + " | Unit | Source |",
             "|-----|-----------|-------|" + "|".join("------" for _ in corners) + "|------|--------|"]
    missing = []
    for row in limits.get("spec", []):
        entries = by_row.get(row["name"], [])
        if not entries:
            missing.append(row["name"])
        cells = []
        for corner in corners:
            values = [float(entry["value"]) for entry in entries if corner_of(entry["where"]) == corner]
            cells.append(number(str(worst(row, values))) if values else "–")
        netlist = entries[0]["netlist"] if entries else ""
        source = SOURCES.get(row["name"], NETLISTS.get(netlist, netlist or "not run"))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {row['about']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {row.get('unit', '')} | {source} |")
    return lines, missing


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

DESCRIPTION = """garlowpass is a trimmed fourth-order current-mode Butterworth low-pass filter with a 4.0 MHz corner, a SKY130 hard macro (sky130A) on one 1.8 V supply, for the anti-alias stage of a wearable ultrasound receive channel. Its two inductors are series lossy simulated floating inductors, each one minus-type DDCC with two resistors and a capacitor, coupled in one RLC ladder that a cascoded current follower closes at vmid. A 5-bit code scales every ladder resistor by the same factor, so the corner moves while Q holds. The tester chooses the code per die at 27 °C and 1.8 V from the AC response, and the die's fuses hold it. The trim register takes the stored code at every reset."""

DIAGRAM = """```
                     vmid                vmid
                      |                   |
                     C_A                 C_B
                      |                   |
 iin o-------+--------n1----[ SFI 1 ]-----n2----[ SFI 2 ]-----n3---->[ CF ]----o iout
 (Norton)    |             ddcc1 R1a R2a C1      ddcc2 R1b R2b C2      x at vmid
          20k||1p          ^                     ^                      cascoded z
             |             |                     |
            vmid       trimarray  <---- t[4:0] <---- trim register <---- rst_n sclk sdi le
                                                      |    ^                 sdo o
                                                      +----+---- stored[4:0] (fuses)
 iref o---> bias ---> ib to ddcc1, ddcc2, cf, midrail
            midrail buffer ---> vmid o
```"""

PINS = """| Pin | Direction | Function |
|-----|-----------|----------|
| iin | input | signal current from the previous stage's Norton output |
| iout | output | signal current into the next stage's input, returned to vmid |
| vmid | output | mid-rail reference, vdd/2, return of source and load |
| iref | input | 10 µA bias reference current |
| rst_n | input | reset, active low, asserted after every power-up; while low the strings take the stored code |
| sclk | input | serial clock of the trim port, up to 20 MHz |
| sdi | input | serial data in, taken on the rising edge of sclk |
| le | input | load enable, high for one rising edge of sclk |
| sdo | output | serial data out, the top bit of the frame |
| stored4 … stored0 | input | stored trim code, tied to the die's fuses or non-volatile store |
| vdd, vss | supply | supply and ground |"""

CONDITIONS = """| Condition | Value |
|-----------|-------|
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | 0 °C to 85 °C |
| Input source | Norton current, 20 kΩ in parallel with 1 pF to vmid |
| Load | next stage's input, 1 kΩ in parallel with 2 pF to vmid |
| Reference current iref | 10 µA |
| Trim condition | 27 °C, 1.8 V |
| Serial clock sclk | at most 20 MHz |
| Reset rst_n | low after every power-up until vdd is within its range (the testbenches release it 2 µs after the supply ramp) |"""

RESET = """The register has no power-on reset, and its flops come up in any state with the supply. A power-up with rst_n held high can therefore leave the trim strings at any code until the next reset."""

TRIM = """The tester applies a 4.0 MHz and a 200 kHz tone of 10 µA each with the die at 27 °C and 1.8 V, writes each code through the serial port, reads it back on sdo, and fits both output amplitudes over one period of the 200 kHz tone from 2.5 µs after the start, about 2 µs after the code is loaded. A ratio above −3.01 dB means the corner is high, so the code goes up. The search bisects over codes 0 to 31, measures code 0 or 31 only when its bracket reaches it, and keeps the nearer of the two codes that bracket the target, after five transients at a code inside the range. The chosen code is then stored in the die's fuses, and the register restores it at every reset.

Every string follows R = R_nom·(0.63 + 0.0275·code), so a higher code lowers the corner and code 13 is nominal. The table below gives the law's factor and the model's corner at each code at 27 °C and 1.8 V, from the model's record in doc/model.md (made by `make model`)."""


def datasheet():
    limits = read_limits(LIMITS)
    filter_run = read_run("garlowpass")
    crossings_run = read_run("crossings")
    cells = {name: read_run(name) for name in DRAWN}
    codes = read_model_codes()
    for plot in PLOTS:
        if not (ROOT / "doc" / plot).is_file():
            raise DatasheetError(f"the plot doc/{plot} is missing")

    lines = ["# garlowpass datasheet", "",
             "This datasheet is typed out by doc/datasheet.py from the latest sign-off runs in build/signoff "
             f"(signoff/garlowpass.toml ended {filter_run['report']['verdict']} at {filter_run['made']}), "
             "from the model's record and from the plots in doc/. Each table names the run that made it.", "",
             "## 1. Description", "", DESCRIPTION, "",
             "## 2. Block diagram", "", DIAGRAM, "",
             "## 3. Pins", "", "The macro's pins are listed below.", "", PINS, "",
             "## 4. Operating conditions", "", "The filter is specified under the conditions below.", "",
             CONDITIONS, "", RESET, ""]

    # electrical characteristics
    table, missing = characteristics(filter_run, limits, CORNERS)
    lines += ["## 5. Electrical characteristics", "",
              f"The table below gives the worst figure of each row at each corner, from `signoff run "
              f"signoff/garlowpass.toml` ({filter_run['made']}). Where a row is taken over supply and "
              "temperature or over mismatch samples, the corner's column holds the worst of them. Every leaf "
              "cell is simulated from its extracted layout, with the macro's top-level routes as wire-load "
              "estimates and the register as XSPICE gates.", "", *table, ""]
    if missing:
        lines += [f"No figure was printed for {', '.join(missing)} in that run.", ""]

    crossing_limits = read_limits(CROSSINGS)
    crossing_names = [corner["name"] for corner in crossing_limits.get("corner", [])]
    table, _ = characteristics(crossings_run, crossing_limits, crossing_names)
    lines += ["### 5.1 Passive crossings", "",
              f"The project's own rows at the passive crossings are listed below, from `signoff run "
              f"signoff/crossings.toml` ({crossings_run['made']}, {crossings_run['report']['verdict']}).", "",
              *table, ""]

    # trim
    lines += ["## 6. Trim", "", TRIM, "",
              "| Code | R / R_nom | " + " | ".join(f"{name} (MHz)" for name in codes) + " |",
              "|------|-----------|" + "|".join("------" for _ in codes) + "|"]
    for code in range(32):
        lines.append(f"| {code} | {0.63 + 0.0275 * code:.4f} | " + " | ".join(codes[name][code] for name in codes) + " |")
    lines += [""]

    # curves
    lines += ["## 7. Typical curves", "",
              "The trimmed response at each corner and the corner against code at tt come from transistor "
              "runs of doc/plots.py. The model's corner against code and its held corner over temperature "
              "come from `make model`.", "",
              "![Trimmed response at each corner](response.png)", "",
              "![Corner against code at tt, transistors](f0_code.png)", "",
              "![Corner against code, model](model_code.png)", "",
              "![Held corner against temperature, model](model_held.png)", ""]

    # layout
    areas = {name: run["report"]["figures"].get(f"{'garlowpass' if name == 'macro' else name}.area_um2")
             for name, run in cells.items()}
    if None in areas.values():
        raise DatasheetError("a drawn cell's report gives no area")
    register_area = command_figure(filter_run, "flow", "area_um2")
    register_cells = command_figure(filter_run, "flow", "cell_count")
    lines += ["## 8. Layout", "",
              "Each leaf cell is drawn by a short Magic Tcl script and signed off in its own configuration, "
              "and layout/garlowpass.tcl assembles them with the register's routed block into the macro, "
              "which is signed off whole with its LEF. They are listed below.", "",
              "| Block | Drawn by | Area (µm²) | Run |", "|-------|----------|------------|-----|"]
    for name in DRAWN:
        script = "layout/garlowpass.tcl, Magic" if name == "macro" else f"layout/{name}.tcl, Magic"
        area = areas[name]
        lines.append(f"| {DRAWN[name]} | {script} | {area:.0f} | signoff/{name}.toml, "
                     f"{cells[name]['report']['verdict']} |")
    lines += [f"| trim_register | flow/, stock OpenROAD flow, {register_cells} cells | {number(register_area)} "
              "| flow bench of signoff/garlowpass.toml |", "",
              "![Macro floorplan](floorplan.png)", "", "![Drawn DDCC](ddcc_layout.png)", "",
              "![Drawn current follower](cf_layout.png)", ""]

    # status
    lines += ["## 9. Verification status", "",
              "Each sign-off configuration's verdict in its latest run is listed below.", "",
              "| Configuration | Verdict | Faults planted and caught |", "|---------------|---------|---------------------------|"]
    for run in (*cells.values(), crossings_run, filter_run):
        faults = run["report"]["checks"].get("faults", {}).get("items", [])
        caught = ", ".join(f"{item['name']} ({item['status']})" for item in faults) or "none"
        lines.append(f"| signoff/{run['name']}.toml | {run['report']['verdict']} | {caught} |")
    lines += ["", "Every row not met and every part of the specification still open stands in signoff/pending, "
              "listed below with its reason.", "", "| Key | Reason |", "|-----|--------|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in read_pending()]
    return "\n".join(lines) + "\n"


def main():
    try:
        text = datasheet()
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
