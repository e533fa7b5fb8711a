#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ladder_fit.py   Ladder capacitor array fitted on transistors
# ------------------------------------------------------------------------------
"""Fits the unit counts and the shared unit side of the ladder capacitor array
so that the whole filter on transistors, at tt and code 13, follows a
fourth-order Butterworth response with its corner at 4.0 MHz.

The fit starts from the drawn array as Magic extracts it, so the extracted
cells must exist (signoff extract for each drawn cell). It first fits the four
capacitors as continuous values, each as the drawn array would present it
between its two nodes, with every other coupling and load of the array held as
drawn. It then chooses the one unit side and the whole unit counts nearest to
those values. The designer copies the counts and the side into
netlist/capacitors.spice and layout/capacitors.tcl, draws a pattern whose
centroids stay at the centre, and copies the fitted values into
bench/capacitors.sp. A new pattern moves the couplings, so the fit is run
again on the redrawn array until the drawn and fitted values agree.

Run from the project root: python3 netlist/ladder_fit.py
"""

import argparse
import itertools
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import TrimError, measure, spice, tester          # noqa: E402

# ------------------------------------------------------------------------------
# Target and array
# ------------------------------------------------------------------------------

# The fit stops at 5 MHz. Above it the array's couplings steepen the response
# beyond the Butterworth's (0.7 dB at 8 MHz), and points there bent C2 by 20 %
# and cost 1.6 dB of the 16 MHz attenuation.
F0             = 4.0e6
REFERENCE_HZ   = 200e3
FIT_HZ         = np.array([0.5, 1, 2, 3, 3.5, 4, 4.5, 5]) * 1e6
CODE           = 13
WORKERS        = 2                                        # ngspice runs at once, one core each

MIM_MODEL      = "sky130_fd_pr__cap_mim_m3_1"
DRAWN          = ROOT / "build" / "extracted" / "capacitors.spice"
POSITIONS      = 14 * 9                                   # most units and spares, the first array's
SIDE_STEP      = 0.01                                     # um, the layout's grid
SIDE_RANGE     = (8.0, 30.0)                              # um, the kit generator's range
UNIT_LARGEST   = 30.0
PROBE_SIDES    = (8.0, 12.0, 16.0, 20.0, 25.0, 30.0)
PROBE_HZ       = (1e6, 3e6)                               # three rows, as the reader asks
SHOWN          = 6                                        # choices printed, best first

# Ladder capacitors by their nodes, top plate first
CAPACITORS = {
    "XCa": ("iin", "vmid"),
    "XCb": ("n2", "vmid"),
    "XC1": ("m1", "n2"),
    "XC2": ("m2", "n3"),
}


def butterworth_db(f):
    return -10 * np.log10(1 + (f / F0) ** 8)


# ------------------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------------------

class Array:
    """The extracted array split into its units, their own couplings and the rest.

    Magic adds a coupling between the plates of every unit (metal4 over
    metal3), which the fit takes as part of the unit, in proportion to its
    area. It is read from the capacitor whose nodes carry the least routing
    besides, and what the other capacitors carry above it is their routing,
    held as drawn.
    """

    def __init__(self, path):
        text = Path(path).read_text()
        found = re.search(r"^\.subckt capacitors (.*?)$(.*?)^\.ends", text, re.S | re.M)
        if not found:
            raise TrimError(f"{path} holds no capacitors subcircuit")
        self.ports = found[1].split()
        self.counts = {name: 0 for name in CAPACITORS}
        sides, between = set(), {}
        for line in found[2].split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            pair = frozenset(words[1:3])
            if words[0][0] in "Xx" and words[3] == MIM_MODEL:
                size = dict(word.split("=") for word in words[4:])
                name = self.capacitor(pair)
                if name:
                    self.counts[name] += 1
                    sides |= {float(size["w"]), float(size["l"])}
            elif words[0][0] in "Cc":
                between[pair] = between.get(pair, 0.0) + spice_value(words[3])
        if len(sides) != 1 or not all(self.counts.values()):
            raise TrimError(f"{path} does not hold one unit size for all four capacitors")
        self.side = sides.pop()
        self.own = {name: between.pop(frozenset(nodes), 0.0) for name, nodes in CAPACITORS.items()}
        self.rest = between
        self.extra = min(self.own[name] / self.counts[name] for name in CAPACITORS)
        self.routing = {name: self.own[name] - self.counts[name] * self.extra for name in CAPACITORS}

    @staticmethod
    def capacitor(pair):
        for name, nodes in CAPACITORS.items():
            if pair == frozenset(nodes):
                return name
        return None

    def extra_at(self, side):
        return self.extra * (side / self.side) ** 2

    def subcircuit(self, counts, sides):
        """The array with these counts and sides, its other couplings as drawn."""
        lines = [f".subckt capacitors {' '.join(self.ports)}"]
        for name, (top, bottom) in CAPACITORS.items():
            side = sides[name]
            lines += [f"{name}_{k + 1}  {top}  {bottom}  {MIM_MODEL} w={side:.4f} l={side:.4f}"
                      for k in range(counts[name])]
            own = counts[name] * self.extra_at(side) + self.routing[name]
            lines.append(f"Cown_{name}  {top}  {bottom}  {own:.6g}")
        for k, (pair, value) in enumerate(sorted(self.rest.items(), key=lambda item: sorted(item[0]))):
            a, b = sorted(pair)
            lines.append(f"Crest_{k}  {a}  {b}  {value:.6g}")
        return "\n".join(lines + [".ends capacitors", ""])


def spice_value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    if not found:
        raise TrimError(f"cannot read the value {word}")
    return float(found[1]) * scale.get(found[2], 1.0)


# ------------------------------------------------------------------------------
# Kit unit
# ------------------------------------------------------------------------------

def unit_law(folder, header):
    """Kit value of one unit against its side, as a quadratic in the side."""
    lines = ["* cap_mim_m3_1 units against their side", f'.include "{header}"', ""]
    for k, side in enumerate(PROBE_SIDES):
        lines += [f"V{k}  p{k}  0  dc 0 ac 1", f"X{k}  p{k}  0  {MIM_MODEL} w={side:g} l={side:g}"]
    vectors = [f"c{k}" for k in range(len(PROBE_SIDES))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 3 {PROBE_HZ[0]:g} {PROBE_HZ[1]:g}",
              *[f"let c{k} = -imag(i(v{k}))/(2*pi*real(frequency))" for k in range(len(PROBE_SIDES))],
              f"wrdata {folder / 'units.txt'} {' '.join(vectors)}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder / "units.sp", [folder / "units.txt"])
    values = measure.read_waveform(folder / "units.txt", ["frequency", *vectors])[0, 1:]
    return np.polynomial.Polynomial.fit(PROBE_SIDES, values, 2).convert()


def side_for(law, value, array):
    """Side whose unit, kit value and Magic's coupling, reaches value."""
    whole = law + np.polynomial.Polynomial([0, 0, array.extra / array.side**2])
    roots = (whole - value).roots()
    found = [root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 0]
    if not found:
        raise TrimError(f"no unit side gives {value * 1e15:.4g} fF")
    return min(found)


def unit_value(law, side, array):
    return law(side) + array.extra_at(side)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Filter:
    """The whole filter at code 13 with the array replaced by a candidate."""

    def __init__(self, folder, header, leaves, array):
        self.folder, self.header, self.array = folder, header, array
        self.leaves = re.sub(r"^\.subckt capacitors .*?^\.ends capacitors[^\n]*\n", "{array}", leaves,
                             count=1, flags=re.S | re.M)
        if "{array}" not in self.leaves:
            raise TrimError("the leaf netlist holds no capacitors subcircuit")
        self.runs = itertools.count(1)

    def response(self, counts, sides):
        folder = self.folder / f"run{next(self.runs):03d}"
        folder.mkdir()
        netlist = folder / "cells.spice"
        netlist.write_text(self.leaves.replace("{array}", self.array.subcircuit(counts, sides)))
        circuit = spice.Circuit(header=self.header, netlist=netlist)
        waveform = folder / "ac.txt"
        spice.run(spice.ac_deck(circuit, CODE, True, waveform), folder / "ac.sp", [waveform])
        return measure.read_ac_response(waveform)


def relative_db(frequency, level):
    return np.interp(np.log10(FIT_HZ), np.log10(frequency), level) - measure.level_at(frequency, level, REFERENCE_HZ)


def fit(filter_, law, pool):
    """Levenberg-Marquardt on the logarithms of the four capacitors' values."""
    array = filter_.array
    names = list(CAPACITORS)
    target = butterworth_db(FIT_HZ)

    def residuals(points):
        def one(logs):
            values = dict(zip(names, np.exp(logs)))
            sides = {name: side_for(law, (values[name] - array.routing[name]) / array.counts[name], array)
                     for name in names}
            return relative_db(*filter_.response(array.counts, sides)) - target
        return list(pool.map(one, points))

    drawn = {name: array.counts[name] * unit_value(law, array.side, array) + array.routing[name] for name in names}
    x = np.log([drawn[name] for name in names])
    error = residuals([x])[0]
    print(f"drawn array: largest error against Butterworth {np.max(np.abs(error)):.3f} dB", file=sys.stderr)
    damping = 1e-2
    for iteration in range(12):
        probes = [x + 0.01 * np.eye(len(x))[k] for k in range(len(x))]
        jacobian = np.column_stack([(probed - error) / 0.01 for probed in residuals(probes)])
        normal = jacobian.T @ jacobian
        for attempt in range(6):
            step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error, rcond=None)[0]
            trial_error = residuals([x + step])[0]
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
    return drawn, dict(zip(names, np.exp(x))), error


# ------------------------------------------------------------------------------
# Whole units
# ------------------------------------------------------------------------------

def choices(values, law, array):
    """Unit counts and one side for the fitted values, the smallest worst error first."""
    found = {}
    for side in np.arange(SIDE_RANGE[0], SIDE_RANGE[1] + SIDE_STEP / 2, SIDE_STEP):
        side = round(float(side), 2)
        unit = unit_value(law, side, array)
        counts = {name: max(1, round((values[name] - array.routing[name]) / unit)) for name in CAPACITORS}
        if sum(counts.values()) > POSITIONS:
            continue
        built = {name: counts[name] * unit + array.routing[name] for name in CAPACITORS}
        worst = max(abs(built[name] / values[name] - 1) for name in CAPACITORS)
        key = tuple(counts.values())
        if key not in found or worst < found[key][0]:
            found[key] = (worst, side, counts, built)
    return sorted(found.values(), key=lambda choice: choice[0])


def odd_count(counts):
    spares = POSITIONS - sum(counts.values())
    return sum(1 for count in [*counts.values(), spares] if count % 2)


def kit_row(law, value):
    """Fewest equal kit units of at most the largest side that make value."""
    units = 1
    while law(UNIT_LARGEST) * units < value:
        units += 1
    roots = (law - value / units).roots()
    side = min(root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 0)
    return units, side


def figures(frequency, level):
    shown = measure.response_figures(frequency, level)
    error = relative_db(frequency, level) - butterworth_db(FIT_HZ)
    return (f"f0 {shown['f0_mhz']:.4f} MHz, ripple {shown['ripple_db']:.3f} dB, "
            f"16 MHz {shown['atten_16m_db']:.1f} dB, largest error {np.max(np.abs(error)):.3f} dB")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--keep", metavar="FOLDER", help="run in FOLDER and keep its decks")
    options = parser.parse_args()

    try:
        array = Array(DRAWN)
    except (OSError, TrimError) as error:
        sys.exit(f"ladder_fit: {error}; run signoff extract signoff/capacitors.toml capacitors first")

    with tempfile.TemporaryDirectory(prefix="ladder_fit_") as scratch:
        folder = Path(options.keep or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        os.environ.update(spice.own_environment(folder))
        header = folder / "header.spice"
        header.write_text(spice.header_text(os.environ["PDK_ROOT"], "sky130A", "tt", "typ", "typ", 27, 1.8,
                                            tester.spice_options()))
        try:
            law = unit_law(folder, header)
            filter_ = Filter(folder, header, tester.leaf_netlist(), array)
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                drawn, values, error = fit(filter_, law, pool)
                ranked = choices(values, law, array)
                best = ranked[0]
                chosen = filter_.response(best[2], {name: best[1] for name in CAPACITORS})
                as_drawn = filter_.response(array.counts, {name: array.side for name in CAPACITORS})
        except TrimError as failure:
            sys.exit(f"ladder_fit: {failure}")

    # Fitted values, each as the drawn array presents it between its nodes
    print(f"Magic's coupling a unit: {array.extra * 1e15:.2f} fF at {array.side:.2f} um")
    print(f"{'capacitor':10} {'drawn':>10} {'fitted':>10} {'error':>8} {'routing':>9}")
    for name in CAPACITORS:
        print(f"{name:10} {drawn[name] * 1e12:7.3f} pF {values[name] * 1e12:7.3f} pF "
              f"{(drawn[name] / values[name] - 1) * 100:+6.2f} % {array.routing[name] * 1e15:6.1f} fF")
    print(f"largest error of the fitted values against Butterworth: {np.max(np.abs(error)):.3f} dB")
    print()

    # Whole units, best first
    print(f"{'side':>7} {'units':>16} {'spares':>6} {'odd':>4} {'worst':>7}")
    for worst, side, counts, _ in ranked[:SHOWN]:
        units = " ".join(f"{count:3d}" for count in counts.values())
        print(f"{side:7.2f} {units:>16} {POSITIONS - sum(counts.values()):6d} {odd_count(counts):4d} "
              f"{worst * 100:6.2f} %")
    worst, side, counts, built = best
    print()
    print(f"chosen: unit side {side:.2f} um, kit {law(side) * 1e15:.1f} fF, "
          f"about {unit_value(law, side, array) * 1e15:.1f} fF extracted")
    for name in CAPACITORS:
        print(f"{name:10} {counts[name]:3d} units, {built[name] * 1e12:7.3f} pF against "
              f"{values[name] * 1e12:7.3f} pF fitted ({(built[name] / values[name] - 1) * 100:+.2f} %)")
    print(f"as drawn:   {figures(*as_drawn)}")
    print(f"as chosen:  {figures(*chosen)}")
    print()

    # Fitted values as rows of kit units, for the block bench
    print("fitted rows for bench/capacitors.sp")
    for name in CAPACITORS:
        units, row_side = kit_row(law, values[name])
        print(f"{name}_fit  {MIM_MODEL} w={row_side:.2f} l={row_side:.2f} m={units}")


if __name__ == "__main__":
    main()
