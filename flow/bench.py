# ------------------------------------------------------------------------------
# bench.py   Stock OpenROAD flow of the trim register and its figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN   = "trim_register"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
DERATES  = {"early": 0.95, "late": 1.05}

ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")

LIBERTY_LINE = re.compile(r"^read_liberty -corner (\S+) (\S+)$", re.M)
DERATE_LINE  = re.compile(r"^set_timing_derate\b(.*)$", re.M)
EXTRACTED    = re.compile(r"^\[INFO RCX-0045\] Extract \d+ nets", re.M)


class FlowError(RuntimeError):
    pass


def folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"the flow wrote no {path}") from None


# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

def make(work, target, log_path):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", target]

    # A parallel make of the project passes its job server down through these
    # variables, and the stock flow's rules break under it (Design failures, note 47).
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment)
    except FileNotFoundError:
        raise FlowError("make is not on the PATH") from None
    if done.returncode != 0:
        raise FlowError(f"make {target} stopped with exit code {done.returncode}; see {log_path}")


def synthesise(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The stock clean target clears an earlier netlist, which make would
    # otherwise keep after a change of the configuration.
    make(work, "clean_synth", work / "clean_synth.log")
    make(work, "synth", work / "synth.log")

    netlist = folder(work, "results") / "1_2_yosys.v"
    if f"module {DESIGN}" not in read_text(netlist):
        raise FlowError(f"{netlist} holds no module {DESIGN}")
    return netlist


def run_flow(work):
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make(work, "finish", work / "flow.log")
    return work


# ------------------------------------------------------------------------------
# Metrics and final reports
# ------------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives no finite number for {key} (read {value!r})")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path} gives {key} = {value}, not a count")
    return int(value)


def check_corners(log_text, log_path):
    read = {corner: Path(liberty).name for corner, liberty in LIBERTY_LINE.findall(log_text)}
    missing = [corner for corner in CORNERS if corner not in read]
    if missing:
        raise FlowError(f"{log_path} shows no Liberty read for the {' and '.join(missing)} corner")
    if not EXTRACTED.search(log_text):
        raise FlowError(f"{log_path} shows no extraction of the routed nets")


def check_derates(sdc_text, sdc_path):
    found = {}
    for arguments in DERATE_LINE.findall(sdc_text):
        words = arguments.split()
        if len(words) != 2 or words[0].lstrip("-") not in DERATES:
            raise FlowError(f"{sdc_path} has a derate that is not one plain early or late factor: {arguments.strip()}")
        try:
            found[words[0].lstrip("-")] = float(words[1])
        except ValueError:
            raise FlowError(f"{sdc_path} has a derate factor that is not a number: {words[1]}") from None
    for side, factor in DERATES.items():
        if side not in found or not math.isclose(found[side], factor, abs_tol=1e-6):
            raise FlowError(f"{sdc_path} sets no {side} derate of {factor}")


def figures(work):
    logs, results = folder(work, "logs"), folder(work, "results")
    route_path, final_path = logs / "5_2_route.json", logs / "6_report.json"
    route, final = read_metrics(route_path), read_metrics(final_path)

    # The final report times the extracted routes with both corners loaded.
    check_corners(read_text(logs / "6_report.log"), logs / "6_report.log")
    check_derates(read_text(results / "6_final.sdc"), results / "6_final.sdc")

    # Violations are the detailed router's DRC markers after its last
    # iteration, the pins that check_antennas flags after routing, and the
    # final report's max slew, capacitance and fanout violations.
    violations = (count(route, "detailedroute__route__drc_errors", route_path)
                  + count(route, "detailedroute__antenna__violating__pins", route_path)
                  + sum(count(final, key, final_path) for key in ELECTRICAL))

    # The instance count leaves fillers out, and the well taps come off too.
    cells = (count(final, "finish__design__instance__count", final_path)
             - count(final, "finish__design__instance__count__class:tap_cell", final_path))

    return {"setup_slack_ns":   number(final, "finish__timing__setup__ws", final_path),
            "hold_slack_ns":    number(final, "finish__timing__hold__ws", final_path),
            "route_violations": violations,
            "area_um2":         number(final, "finish__design__die__area", final_path),
            "cell_count":       cells}


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the stock OpenROAD flow on the trim register")
    parser.add_argument("--synthesis-only", metavar="WORK",
                        help="run synthesis alone in WORK and print the gate-level netlist's path")
    options = parser.parse_args(arguments)

    try:
        if options.synthesis_only:
            print(synthesise(options.synthesis_only))
            return 0

        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
        start = time.monotonic()
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"Error: flow bench: {error}", file=sys.stderr)
        return 1

    print(f"flow  routed {DESIGN} in {time.monotonic() - start:.0f} s under {work}", flush=True)
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
