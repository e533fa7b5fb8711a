#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   Block benches at the specification's crossings
# ------------------------------------------------------------------------------
"""Runs each block's bench once at tt and at the specification's crossings
through signoff, and writes the figures to doc/crossings.md.

Run from the project root: python3 doc/crossings.py [--cores N]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "crossings.md"

# (label, configuration, corner, extra arguments, words)
CONDITIONS = (
    ("tt",          "garlowpass", "tt",        [],                                 "tt, 1.8 V, 27 °C, typical passives"),
    ("slow_cold",   "garlowpass", "slow_cold", [],                                 "ss, 1.62 V, 0 °C, high passives"),
    ("ff_85c_1v62", "garlowpass", "fast_hot",  ["--at", "temp=85", "--at", "vdd=1.62"], "ff, 1.62 V, 85 °C, low passives"),
    ("ss_low",      "crossings",  "ss_low",    [],                                 "ss, 1.8 V, 27 °C, low passives"),
    ("ff_high",     "crossings",  "ff_high",   [],                                 "ff, 1.8 V, 27 °C, high passives"),
)

# (bench, figure, budget as words, test of the budget)
FIGURES = (
    ("ddcc",      "loop_gain_100k",  "at least 1000",     lambda v: v >= 1000),
    ("ddcc",      "rx_ohm",          "at most 10",        lambda v: v <= 10),
    ("ddcc",      "beta1_pole_mhz",  "see section 2",     None),
    ("ddcc",      "gamma_dc",        "1 ± 0.005",         lambda v: abs(v - 1) <= 0.005),
    ("ddcc",      "pm_x_deg",        "at least 45",       lambda v: v >= 45),
    ("ddcc",      "idd_ua",          "at most 300",       lambda v: v <= 300),
    ("ddcc",      "copy_thd_dbc",    "at most −57",       lambda v: v <= -57),
    ("cf",        "cf_gain",         "1 ± 0.005",         lambda v: abs(v - 1) <= 0.005),
    ("cf",        "cf_zin_ohm",      "at most 50",        lambda v: v <= 50),
    ("cf",        "cf_zout_mohm",    "at least 1",        lambda v: v >= 1),
    ("cf",        "pm_cf_deg",       "at least 45",       lambda v: v >= 45),
    ("cf",        "copy_thd_dbc",    "at most −56.5",     lambda v: v <= -56.5),
    ("midrail",   "vmid_err_mv",     "within ±10",        lambda v: abs(v) <= 10),
    ("midrail",   "zout_20m_ohm",    "at most 100",       lambda v: v <= 100),
    ("midrail",   "pm_midrail_deg",  "at least 45",       lambda v: v >= 45),
    ("bias",      "ib_max_err_pct",  "none",              None),
    ("trimarray", "step_ratio_min",  "at least 0.5",      lambda v: v >= 0.5),
    ("trimarray", "step_ratio_max",  "at most 1.5",       lambda v: v <= 1.5),
    ("trimarray", "wrong_way_steps", "0",                 lambda v: v == 0),
)

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_figures(bench, configuration, corner, extra, label, cores):
    folder = ROOT / "build" / "crossings" / f"{bench}_{label}"
    command = ["signoff", "sim", f"signoff/{configuration}.toml", bench, "--corner", corner,
               "--out", str(folder), "-j", str(cores), *extra]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if done.returncode != 0 or len(logs) != 1:
        print(f"crossings: {' '.join(command)} failed: {done.stderr.strip()[-300:]}", file=sys.stderr)
        return None
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def cell(figures, name, test):
    if figures is None:
        return "failed"
    if name not in figures:
        return "not printed"
    value = figures[name]
    text = f"{value:.4g}"
    return text if test is None or test(value) else f"**{text}**"


def write_record(results):
    lines = ["# Block benches at the crossings", "",
             "This record is written by doc/crossings.py from one run of each block bench under `signoff sim` at "
             "tt and at the specification's crossings. The drawn cells are simulated from their extracted layouts "
             "where their configuration names one, and the others from their schematics. A figure in bold misses "
             "the block budget beside it, and a run that failed is marked failed. The trimmed response at the "
             "passive crossings is judged by the rows of signoff/crossings.toml in every sign-off run.", "",
             "## 1. Conditions", "", "The conditions are listed below.", "",
             "| Label | Condition |", "|-------|-----------|"]
    lines += [f"| {label} | {words} |" for label, _, _, _, words in CONDITIONS]
    lines += ["", "## 2. Figures", "",
              "The β1 pole has no budget at a crossing. It must stay at 300 MHz or more at tt and 200 MHz or more "
              "at slow_cold, and move by at most 20 % over supply and temperature at a corner.", "",
              "| Bench | Figure | Budget | " + " | ".join(label for label, *_ in CONDITIONS) + " |",
              "|-------|--------|--------|" + "|".join("-" * (len(label) + 2) for label, *_ in CONDITIONS) + "|"]
    for bench, name, budget, test in FIGURES:
        values = [cell(results[bench][label], name, test) for label, *_ in CONDITIONS]
        lines.append(f"| {bench} | {name} | {budget} | " + " | ".join(values) + " |")
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    results = {}
    for bench in dict.fromkeys(bench for bench, *_ in FIGURES):
        results[bench] = {}
        for label, configuration, corner, extra, _ in CONDITIONS:
            results[bench][label] = bench_figures(bench, configuration, corner, extra, label, arguments.cores)
            print(f"crossings: {bench} at {label} {'done' if results[bench][label] else 'failed'}", flush=True)
    write_record(results)
    failed = sum(figures is None for bench in results.values() for figures in bench.values())
    print(f"crossings: written to {RECORD.relative_to(ROOT)}, {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
