# ------------------------------------------------------------------------------
# mismatch.py   Fixed-seed mismatch run of the tester trim
# ------------------------------------------------------------------------------
"""Runs the trim bench over mismatch samples at each corner through signoff,
trimmed at 27 C and 1.8 V and held over supply and temperature, and writes
every sample to doc/mismatch.md.

Run from the project root: python3 -m trim.mismatch [--cores N]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import TrimError

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/garlowpass.toml"
RECORD   = ROOT / "doc" / "mismatch.md"
SAMPLES  = {"tt": 30, "slow_cold": 10, "fast_hot": 10}
# Held conditions, one signoff run each. The nominal runs put the lowest held
# corner at 85 C with 1.62 V and the highest at 0 C with 1.98 V at every
# corner, so each sample is held at those two ends only, which halves the
# run time against all four.
HELD_AT  = {"held_hot": (85.0, 1.62), "held_cold": (0.0, 1.98)}
FIGURES  = ("code", "f0_trim_mhz", "f0_mhz", "offset_na")
LOW_MHZ, HIGH_MHZ   = 3.88, 4.12
HELD_LOW, HELD_HIGH = 3.6, 4.4

FIGURE_LINE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$")
SAMPLE_DIR  = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_signoff(corner, samples, extra, folder, cores):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(samples),
               "--out", str(folder), "-j", str(cores), *extra]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)

    # A sample whose trim failed leaves no figures and is recorded as failed,
    # so a non-zero exit goes on as long as the run's folders exist.
    if done.returncode != 0:
        print(f"mc: signoff exited {done.returncode} at {corner}: {done.stderr.strip()[-300:]}", flush=True)


def sample_figures(folder):
    records = {}
    bench = folder / "spec" / "trim"
    if not bench.is_dir():
        raise TrimError(f"{bench} is missing")
    for run in sorted(bench.iterdir()):
        found = SAMPLE_DIR.match(run.name)
        if not found:
            continue
        # A run stopped before its end counts as not run.
        log = run / "command.log"
        if not log.is_file():
            continue
        figures = {}
        text = log.read_text(errors="replace")
        for line in text.splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])

        # A run that ended either printed its figures or an error.
        if not figures and "Error:" not in text:
            continue
        condition = (float(found["temp"]), float(found["vdd"]))
        records.setdefault(int(found["sample"]), {})[condition] = figures
    return records


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def failed(figures, *names):
    return any(name not in figures for name in names)


def corner_rows(corner, trims, helds):
    rows, misses, not_run = [], 0, 0
    for sample in sorted(set(trims) | set(helds)):
        trim = trims.get(sample, {}).get((27.0, 1.8), {})
        held = helds.get(sample, {})
        cells = [corner, str(sample)]
        if sample not in trims:
            cells += ["not run", "", ""]
        elif failed(trim, "code", "f0_trim_mhz", "offset_na"):
            cells += ["failed", "", ""]
            misses += 1
        else:
            cells += [f"{trim['code']:.0f}", f"{trim['f0_trim_mhz']:.4f}", f"{trim['offset_na']:.1f}"]
            misses += not LOW_MHZ <= trim["f0_trim_mhz"] <= HIGH_MHZ
        values = [figures["f0_mhz"] for figures in held.values() if "f0_mhz" in figures]
        if len(values) < len(held):
            cells += ["failed", "", ""]
            misses += 1
        elif not values:
            cells += ["not run", "", ""]
            not_run += len(HELD_AT)
        else:
            cells += [f"{min(values):.4f}", f"{max(values):.4f}", f"{len(values)} of {len(HELD_AT)}"]
            not_run += len(HELD_AT) - len(values)
            misses += not (HELD_LOW <= min(values) and max(values) <= HELD_HIGH)
        rows.append(cells)
    return rows, misses, not_run


def write_record(tables, command):
    lines = ["# Mismatch run of the tester trim", "",
             f"This record is written by trim/mismatch.py (`{command}`) from runs of the trim bench under "
             "`signoff sim` with fixed seeds, with every drawn leaf cell taken from its extracted layout, the "
             "top-level routes as wire-load estimates and the register as XSPICE gates. Each sample is trimmed by the tester's search at 27 °C and 1.8 V with "
             "the corner's process and passives. The trimmed corner and the output offset current (iout into the "
             "1 kΩ load with no input) are read at the trim condition. The held corner is read with the worst 2 % trim "
             "residual on the side the drift runs, at 85 °C with 1.62 V and at 0 °C with 1.98 V, the two ends where "
             "the nominal runs put the lowest and highest held corner. The table gives the lowest and highest held "
             "reading and how many of the two ends ran. A failed run is listed as failed, and a held run that had "
             "not ended when the run was stopped is left out and counted as not run.", ""]

    lines += ["## 1. Summary", "", "The table below counts the samples of each corner and those that miss "
              f"{LOW_MHZ} MHz to {HIGH_MHZ} MHz trimmed or {HELD_LOW} MHz to {HELD_HIGH} MHz held, failed runs "
              "included.", "",
              "| Corner | Samples | Misses | Held ends not run | Trimmed corner, MHz | Held corner, MHz | Offset, nA |",
              "|--------|---------|--------|--------------|---------------------|------------------|------------|"]
    for corner, (rows, misses, not_run) in tables.items():
        trimmed = [float(r[3]) for r in rows if r[3] not in ("failed", "not run", "")]
        offsets = [float(r[4]) for r in rows if r[4] not in ("failed", "not run", "")]
        held_low = [float(r[5]) for r in rows if r[5] not in ("failed", "not run", "")]
        held_high = [float(r[6]) for r in rows if r[6] not in ("failed", "not run", "")]
        span = lambda values, form: f"{min(values):{form}} to {max(values):{form}}" if values else "none"
        lines.append(f"| {corner} | {len(rows)} | {misses} | {not_run} | {span(trimmed, '.4f')} | "
                     f"{span(held_low + held_high, '.4f')} | {span(offsets, '.1f')} |")

    lines += ["", "## 2. Samples", "", "Every sample is listed below.", "",
              "| Corner | Sample | Code | Trimmed, MHz | Offset, nA | Held lowest, MHz | Held highest, MHz | Held ends |",
              "|--------|--------|------|--------------|------------|------------------|-------------------|-----------|"]
    for rows, _, _ in tables.values():
        lines += ["| " + " | ".join(row) + " |" for row in rows]
    RECORD.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--record-only", action="store_true",
                        help="write the record from the runs that build/mc already holds")
    arguments = parser.parse_args()

    tables = {}
    try:
        for corner, samples in SAMPLES.items():
            trim_folder = ROOT / "build" / "mc" / f"{corner}_trim"
            if not arguments.record_only:
                run_signoff(corner, samples, [], trim_folder, arguments.cores)
            helds = {}
            for name, (temp, vdd) in HELD_AT.items():
                held_folder = ROOT / "build" / "mc" / f"{corner}_{name}"
                if not arguments.record_only:
                    run_signoff(corner, samples, ["--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"],
                                held_folder, arguments.cores)
                for sample, conditions in sample_figures(held_folder).items():
                    if (temp, vdd) in conditions:
                        helds.setdefault(sample, {})[temp, vdd] = conditions[temp, vdd]
            tables[corner] = corner_rows(corner, sample_figures(trim_folder), helds)
            print(f"mc {corner}: {len(tables[corner][0])} samples, {tables[corner][1]} misses, "
                  f"{tables[corner][2]} held ends not run", flush=True)
    except TrimError as error:
        print(f"Error: mismatch run: {error}", file=sys.stderr)
        return 1

    write_record(tables, "make mc")
    print(f"mc: every sample is recorded in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
