#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_table.py   Per-device output noise against the noise budget
# ------------------------------------------------------------------------------
"""Runs the noise bench's .noise on the schematic at tt and slow_cold, at the
code of each corner's trim, and writes doc/noise.md.

Run from the project root: python3 doc/noise_table.py [--corners tt slow_cold]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import TrimError, bench, noise, spice, tester   # noqa: E402

RECORD  = ROOT / "doc" / "noise.md"
FOLDER  = ROOT / "build" / "noise_table"
LEADERS = 25

# ------------------------------------------------------------------------------
# Budget lines
# ------------------------------------------------------------------------------

# (item, 30 nA budget, 20 nA goal), in the budget's order
BUDGET = (
    ("Ladder strings and switches", 6,  6),
    ("Mid-rail",                    2,  2),
    ("Bias",                        1,  1),
    ("DDCC1 input",                 17, 10),
    ("DDCC1 zn copy",               10, 7),
    ("DDCC2 input",                 6,  4),
    ("DDCC2 zn copy",               12, 8),
    ("Current follower input",      6,  4),
    ("Current follower z copy",     12, 8),
    ("Register",                    0,  0),
    ("Bench harness",               0,  0),
)

# Instances of the DDCC and the follower that carry the copy to zn or z
DDCC_COPY = re.compile(r"^x(copy_|nmirror|pmirror|zpcas|zncas)")
CF_COPY   = re.compile(r"^x(copy_|pmir|nmir)")
INSTANCE  = re.compile(r"^[mr]\.xdut\.xcore\.(?:xfilter\.)?(x[^.]+)\.(x[^.]+)")
HARNESS   = re.compile(r"^r[^.]+$")


def item_of(device):
    # The harness's reference and code-pin resistors sit outside the macro.
    if HARNESS.match(device):
        return "Bench harness"
    found = INSTANCE.match(device)
    if not found:
        raise TrimError(f"device {device} lies in no block of the filter")
    block, instance = found[1], found[2]
    if block in ("xddcc1", "xddcc2"):
        number = block[-1]
        return f"DDCC{number} zn copy" if DDCC_COPY.match(instance) else f"DDCC{number} input"
    if block == "xcf":
        return "Current follower z copy" if CF_COPY.match(instance) else "Current follower input"
    items = {"xtrim": "Ladder strings and switches", "xmidrail": "Mid-rail", "xbias": "Bias",
             "xregister": "Register"}
    if block not in items:
        raise TrimError(f"device {device} lies in the unknown block {block}")
    return items[block]


def instance_of(device):
    if HARNESS.match(device):
        return f"harness {device}"
    found = INSTANCE.match(device)
    if not found:
        raise TrimError(f"device {device} lies in no block of the filter")
    return f"{found[1][1:]} {found[2][1:]}"


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def corner_noise(corner):
    folder = FOLDER / corner["name"]
    circuit = tester.prepare(corner, "sky130A", folder, temp=corner["temp"], vdd=corner["vdd"],
                             purpose="noise table", extracted=False)
    environment = spice.own_environment(folder)
    code = bench.bracketed_code(circuit, folder, environment)[0].code
    result = noise.output_noise(circuit, folder, code, environment)

    # shares by instance and by budget item, in A rms at the output
    instances, items = {}, {}
    for device, share in result["devices"].items():
        current = share / 1e3
        instances[instance_of(device)] = instances.get(instance_of(device), 0) + current ** 2
        items[item_of(device)] = items.get(item_of(device), 0) + current ** 2
    return {"code": code, "total": result["total"], "switches": result["switches"],
            "closed": result["closed_switches"], "instances": instances, "items": items}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def nano(squared):
    return math.sqrt(squared) * 1e9


def record(results):
    names = list(results)
    lines = ["# Output noise of garlowpass by device", "",
             "## 1. Budget", "",
             "The table below gives each item of the noise budget against the output noise that its devices "
             "give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which "
             "runs the noise bench's .noise on the schematic (the drawn cells as their netlists, not their "
             "extractions) at each corner's own supply and temperature, at the "
             "code of that corner's trim. A closed trim switch, whose channel noise ngspice "
             "returns as NaN, is counted from its conductance and the transfer of its segment or shunt.", ""]
    header = "| Item | Budget | Goal | " + " | ".join(names) + " |"
    lines += [header, "|" + "---|" * (3 + len(names))]
    for item, budget, goal in BUDGET:
        cells = [f"{nano(results[name]['items'].get(item, 0)):.2f}" for name in names]
        lines.append(f"| {item} | {budget} | {goal} | " + " | ".join(cells) + " |")
    lines.append("| Total | 30 | 20 | " + " | ".join(f"**{results[name]['total'] * 1e9:.2f}**" for name in names)
                 + " |")
    lines += ["", "The trimmed code and the closed switches' share at each corner are listed below.", "",
              "| Corner | Code | Closed switches counted | Their share (nA) |", "|---|---|---|---|"]
    for name in names:
        result = results[name]
        lines.append(f"| {name} | {result['code']} | {result['closed']} | {result['switches'] * 1e9:.3f} |")

    for number, name in enumerate(names, start=2):
        instances = sorted(results[name]["instances"].items(), key=lambda pair: -pair[1])
        lines += ["", f"## {number}. Leading devices at {name}", "",
                  f"The {LEADERS} instances that give the most output noise at {name} are listed below, "
                  f"out of {len(instances)}.", "",
                  "| Instance | Output noise (nA) | Share of the total power |", "|---|---|---|"]
        total = results[name]["total"] ** 2
        for instance, squared in instances[:LEADERS]:
            lines.append(f"| {instance} | {nano(squared):.2f} | {100 * squared / total:.1f} % |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/noise_table.py", description="Per-device output noise")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold"])
    options = parser.parse_args(arguments)
    try:
        corners = [tester.choose_corner(name, "sky130A", tester.read_corners()) for name in options.corners]
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            results = dict(zip(options.corners, pool.map(corner_noise, corners)))
    except TrimError as error:
        print(f"Error: noise table: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(record(results))
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
