#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trimarray.py   Generator of the trimmed resistor strings
# ------------------------------------------------------------------------------
"""Types out netlist/trimarray.spice from the ladder's resistor values.

Run from the project root: python3 netlist/trimarray.py > netlist/trimarray.spice
"""

import math
import sys

# ------------------------------------------------------------------------------
# Ladder resistors at code 13
# ------------------------------------------------------------------------------

# (name, ladder-node end, x end, value at code 13 in ohm)
STRINGS = [
    ("r1a", "n1", "x1", 1513.0),
    ("r2a", "m1", "x1", 7706.0),
    ("r1b", "n2", "x2", 1688.0),
    ("r2b", "m2", "x2", 2974.0),
]

# ------------------------------------------------------------------------------
# Trim law and kit figures
# ------------------------------------------------------------------------------

BITS          = 5
LAW_OFFSET    = 0.63      # R = R_nom * (LAW_OFFSET + LAW_STEP * code)
LAW_STEP      = 0.0275
NOMINAL_CODE  = 13
SWITCH_L      = 0.5       # um, shortest native device
RON_WIDTH     = 2300.0    # ohm um of nfet_03v3_nvt at L = 0.5 um, gate at vdd, tt, 0.9 V
HEAD          = 345.83    # ohm um, res_high_po contact head
SHEET         = 325.0     # ohm per square, res_high_po body
BODY_DW       = -0.001    # um, body width offset
HEAD_DW       = 0.1558    # um, head width offset
BODY_DL       = 0.247     # um, body length offset
WIDE          = 5.73      # um, widest res_high_po
NARROW        = 1.41      # um
L_MIN         = 1.0       # um, shortest body drawn
SWITCH_FF     = 2.45      # fF per um of closed switch, both ends, slow_cold
R1_INNER_FF   = 300.0     # fF of switches allowed inside an R1 string

# ------------------------------------------------------------------------------
# Segments and shunts, bit 0 to bit 4
# ------------------------------------------------------------------------------

# A clear bit closes a shunt across its segment, made of a switch and a
# resistor in series. The step share is the bit's step over its segment, and
# the switch is given in least significant steps of on-resistance.
#
# The switch's share of each step must follow 1, 1, 2, 4, 8 from bit 0 up.
# Then at every carry the switches that close take up as much of the moving
# on-resistance as the one that opens, and the step holds at every process,
# supply and temperature. Equal switches broke this at the major carry.
# The series resistor lets a narrow switch hold a small share, at the cost of
# closed resistance, which the fixed part gives up.
STEP_SHARE    = [0.213, 0.268, 0.426, 0.677, 0.900]
SWITCH_STEPS  = [4.40,  2.78,  2.20,  1.75,  1.975]   # bit 4: its switch is the whole shunt

# Each bit's step in least significant steps is 2**i times its weight. The
# filter's corner moves by a larger share at a carry than between carries,
# with every cell drawn, and the weights even the steps out against the
# sweep's largest step at fast_hot and the passive crossings (Design
# failures, note 87).
STEP_WEIGHT   = [1.01,  1.00,  0.99,  0.9925, 1.00]


def device_resistance(w, l):
    """Typical resistance of one res_high_po device."""
    weff = w + BODY_DW
    return HEAD / (weff + HEAD_DW) + SHEET * (l + BODY_DL) / weff


def body_length(w, r):
    """Drawn length that gives resistance r at width w."""
    weff = w + BODY_DW
    return (r - HEAD / (weff + HEAD_DW)) * weff / SHEET - BODY_DL


def realise(r):
    """Parallel count, width and length of a resistance."""
    if r >= 500.0:
        return 1, NARROW, body_length(NARROW, r)
    count = 1
    while body_length(WIDE, count * r) < L_MIN:
        count += 1
    return count, WIDE, body_length(WIDE, count * r)


def diffusion(w, nf):
    """Junction area and perimeter of one side of a fingered device."""
    regions = math.ceil((nf + 1) / 2)
    finger = w / nf
    return 0.29 * finger * regions, 2 * (finger + 0.29) * regions


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def resistor_lines(name, a, b, r, why):
    count, w, l = realise(r)
    lines = []
    for k in range(count):
        note = why + (f" as {count} in parallel" if count > 1 else "")
        lines.append(f"XR{name}_{k} {a} {b} vss sky130_fd_pr__res_high_po "
                     f"w={w:.2f} l={l:.2f}" + (f"   $ {note}" if k == 0 else ""))
    return lines


def switch_lines(name, i, a, b, ron):
    width = RON_WIDTH / ron
    nf = max(1, math.ceil(width / 10.0))
    width = round(width / nf, 2) * nf
    area, perimeter = diffusion(width, nf)
    line = (f"XM{name}_b{i} {a} gate{i} {b} vss sky130_fd_pr__nfet_03v3_nvt "
            f"w={width:.2f} l={SWITCH_L} nf={nf} ad={area:.2f} as={area:.2f} "
            f"pd={perimeter:.2f} ps={perimeter:.2f}   $ {ron:.1f} ohm")
    return [line], width


def string_lines(name, start, end, r13):
    r_nom = r13 / (LAW_OFFSET + LAW_STEP * NOMINAL_CODE)
    step = LAW_STEP * r_nom

    # segment, switch and series resistor of each bit
    bits = []
    for i in range(BITS):
        segment = step * 2**i * STEP_WEIGHT[i] / STEP_SHARE[i]
        shunt = segment * (1 - STEP_SHARE[i]) / STEP_SHARE[i]
        ron = SWITCH_STEPS[i] * step
        if ron > shunt + 1.0:
            raise SystemExit(f"{name} bit {i}: switch of {ron:.1f} ohm exceeds its shunt of {shunt:.1f} ohm")
        bits.append((segment, ron, max(shunt - ron, 0.0), segment * shunt / (segment + shunt)))
    fixed = LAW_OFFSET * r_nom - sum(closed for _, _, _, closed in bits)
    if fixed <= 0.0:
        raise SystemExit(f"{name}: the closed shunts exceed the law's offset")

    # The bits run from bit 0 at the ladder node, each switch at the far end
    # of its shunt, and the fixed part joins x. Every node inside the string
    # moves towards x as its code rises, and with this order the carries
    # move the switch capacitance least.
    lines = []
    nodes = [start] + [f"{name}_{i + 1}" for i in range(BITS)]
    switch_width = 0.0
    for i in range(BITS):
        a, b = nodes[i], nodes[i + 1]
        segment, ron, series, _ = bits[i]
        lines += resistor_lines(f"{name}_s{i}", a, b, segment, f"segment {i}, {segment:.1f} ohm")
        if series >= 1.0:
            middle = f"{name}_m{i}"
            lines += resistor_lines(f"{name}_r{i}", a, middle, series, f"shunt {i}, {series:.1f} ohm")
            a = middle
        switch, width = switch_lines(name, i, a, b, ron)
        lines += switch
        switch_width += width
    lines += resistor_lines(f"{name}_tail", nodes[-1], end, fixed, "fixed part, x end")

    # capacitance of the closed switches, all of it counted inside the string
    switch_ff = switch_width * SWITCH_FF
    if name.startswith("r1") and switch_ff > R1_INNER_FF:
        raise SystemExit(f"{name}: {switch_ff:.0f} fF of switches inside an R1 string, "
                         f"above {R1_INNER_FF:.0f} fF")
    lines.insert(0, f"* {name}: R_nom {r_nom:.1f} ohm, step {step:.2f} ohm, fixed part {fixed:.1f} ohm, "
                    f"switches {switch_width:.1f} um, about {switch_ff:.0f} fF closed")
    return lines


def driver_lines():
    lines = []
    for i in range(BITS):
        lines.append(f"XMdrive{i}_n gate{i} t{i} vss vss sky130_fd_pr__nfet_01v8 "
                     f"w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a set bit opens its switches")
        lines.append(f"XMdrive{i}_p gate{i} t{i} vdd vdd sky130_fd_pr__pfet_01v8 "
                     f"w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drives a few pF of gates in ns")
    return lines


def main():
    out = [
        "* " + "-" * 78,
        "* trimarray.spice   Trimmed ladder resistor strings and drivers",
        "* " + "-" * 78,
        "* Generated by netlist/trimarray.py; edit the generator, not this file.",
        "",
        ".subckt trimarray n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd vss",
        "",
        "* " + "-" * 78,
        "* Gate drivers",
        "* " + "-" * 78,
        "",
    ]
    out += driver_lines()
    for name, start, end, r13 in STRINGS:
        out += ["", "* " + "-" * 78, f"* String {name}", "* " + "-" * 78, ""]
        out += string_lines(name, start, end, r13)
    out += ["", ".ends trimarray"]
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
