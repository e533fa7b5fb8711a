#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ladder_fit.py   Re-synthesis of the ladder capacitors on transistors
# ------------------------------------------------------------------------------
"""Fits C_A, C_B, C1 and C2 of netlist/garlowpass.spice so that the whole filter
on transistors, at tt and code 13, follows a fourth-order Butterworth response
with its corner at 4.0 MHz. Each capacitor is a row of equal MIM units, and
the fit keeps each row's unit count and changes the unit side. It prints the
values and unit sides, and the designer copies them into the top cell, adding
a unit where a side would pass the generator's 30 um.

The drawn cells are taken from their extracted netlists, as the sign-off run
simulates them, so make pex must have run first.

Run from the project root: python3 netlist/ladder_fit.py [--corner tt]
"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import TrimError, spice, tester                # noqa: E402

# ------------------------------------------------------------------------------
# Target
# ------------------------------------------------------------------------------

F0             = 4.0e6
REFERENCE_HZ   = 200e3
FIT_HZ         = np.array([0.5, 1, 2, 3, 3.5, 4, 4.5, 5, 6, 8]) * 1e6
CODE           = 13
MIM_DENSITY    = 2.0e-15                                  # F/um2, cap_mim_m3_1 typical
UNIT_LARGEST   = 30.0                                     # um, side of the kit generator's largest unit
CAPACITORS     = ("XCa", "XCb", "XC1", "XC2")


def butterworth_db(f):
    return -10 * np.log10(1 + (f / F0) ** 8)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def unit_pattern(name):
    return rf"^({name}_\d+\s.*?)\bw=([\d.]+) l=([\d.]+)"


def current_values(top):
    values, counts = {}, {}
    for name in CAPACITORS:
        units = re.findall(unit_pattern(name), top, re.M)
        counts[name] = len(units)
        values[name] = sum(float(w) * float(l) for _, w, l in units) * MIM_DENSITY
    return values, counts


def unit_side(value, count):
    return np.sqrt(value / MIM_DENSITY / count)


def sized_top(top, values, counts):
    for name, value in values.items():
        side = unit_side(value, counts[name])
        top = re.sub(unit_pattern(name), rf"\g<1>w={side:.2f} l={side:.2f}", top, flags=re.M)
    return top


def response_db(folder, header, netlist, top, values, counts, frequencies):
    top_path = folder / "top.spice"
    top_path.write_text(sized_top(top, values, counts))
    circuit = spice.Circuit(header=header, netlist=netlist, top=top_path)
    waveform = folder / "ac.txt"
    spice.run(spice.ac_deck(circuit, CODE, True, waveform), folder / "ac.sp", [waveform])

    data = np.loadtxt(waveform, skiprows=1)
    f = data[:, 0]
    current = (data[:, 1] + 1j * data[:, 2] - data[:, 3] - 1j * data[:, 4]) / 1e3
    level = 20 * np.log10(np.abs(current))
    reference = np.interp(REFERENCE_HZ, f, level)
    return np.interp(frequencies, f, level) - reference


def fit(folder, header, netlist, top):
    names = list(CAPACITORS)
    start, counts = current_values(top)
    x = np.log([start[n] for n in names])
    target = butterworth_db(FIT_HZ)

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        return response_db(folder, header, netlist, top, values, counts, FIT_HZ) - target

    # Levenberg-Marquardt with a finite-difference Jacobian
    error = residual(x)
    damping = 1e-2
    for iteration in range(12):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            probe = x.copy()
            probe[k] += 0.01
            jacobian[:, k] = (residual(probe) - error) / 0.01
        if not np.all(np.any(jacobian, axis=0)):
            print(f"ladder_fit: a capacitor leaves the response unchanged: {jacobian}", file=sys.stderr)
        normal = jacobian.T @ jacobian
        for attempt in range(6):
            step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error, rcond=None)[0]
            trial_error = residual(x + step)
            if np.sum(trial_error**2) < np.sum(error**2):
                break
            damping *= 10
        else:
            break
        print(f"iteration {iteration}: rms error {np.sqrt(np.mean(error**2)):.4f} dB -> "
              f"{np.sqrt(np.mean(trial_error**2)):.4f} dB", file=sys.stderr)
        x, error = x + step, trial_error
        damping /= 3
        if np.max(np.abs(step)) < 1e-3:
            break
    return dict(zip(names, np.exp(x))), counts, error


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=["tt"])
    parser.parse_args()

    top = (ROOT / "netlist" / "garlowpass.spice").read_text()
    with tempfile.TemporaryDirectory(prefix="ladder_fit_") as name:
        folder = Path(name)
        environment = spice.own_environment(folder)
        os.environ.update(environment)
        header = folder / "header.spice"
        header.write_text(spice.header_text(os.environ["PDK_ROOT"], "sky130A", "tt", "typ", "typ", 27, 1.8,
                                            tester.spice_options()))

        # leaf cells as the sign-off run takes them, the drawn ones extracted
        netlist = folder / "leaves.spice"
        try:
            netlist.write_text(tester.leaf_netlist())
        except TrimError as error:
            sys.exit(f"ladder_fit: {error}")

        values, counts, error = fit(folder, header, netlist, top)

    print(f"{'capacitor':10} {'value':>10} {'units':>6} {'side':>8}")
    for name, value in values.items():
        side = unit_side(value, counts[name])
        warning = "  add a unit" if side > UNIT_LARGEST else ""
        print(f"{name:10} {value * 1e12:8.3f} pF {counts[name]:6d} {side:8.2f}{warning}")
    print(f"largest error against Butterworth: {np.max(np.abs(error)):.3f} dB")


if __name__ == "__main__":
    main()
