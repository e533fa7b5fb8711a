#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py   Headroom tables of the analog blocks over corners
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import TrimError, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Corner, target and run folder
# ------------------------------------------------------------------------------

KIT          = "sky130A"
OPTIONS      = "reltol=1e-4 method=gear"
BIAS_CURRENT = 10e-6
TARGET       = 0.050       # V, least margin of every device
SAME_MARGIN  = 0.001       # V, spread under which no case is the worst
RUN_FOLDER   = Path("/tmp/headroom")
BLOCKS       = ("ddcc", "cf", "midrail", "bias", "trimarray")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    cap:     str
    temp:    float
    vdd:     float

    @property
    def vmid(self):
        return self.vdd / 2


# The locked slow_cold and fast_hot, and fast transistors at the hot end with
# the lowest supply, where the first DDCC's folded branch ran out of room.
CORNERS = (Corner("slow_cold", "ss", "high", "high", 0, 1.62),
           Corner("fast_hot", "ff", "low", "low", 85, 1.98),
           Corner("ff_85c_1v62", "ff", "low", "low", 85, 1.62))

# Operating-point values read from every MOS
PARAMETERS = ("vds", "vdsat", "vgs", "vth")


class HeadroomError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:     str          # as printed in the tables
    instance: str          # instance name inside the subcircuit
    model:    str
    nodes:    list

    @property
    def vector(self):
        # The kit wraps each MOS in a subcircuit whose own device is named
        # after the model with an m in front.
        return f"@m.xdut.{self.instance.lower()}.m{self.model}"

    @property
    def channel(self):
        return "p" if "__pfet_" in self.model else "n"


def subcircuit_lines(path, cell):
    if not path.is_file():
        raise HeadroomError(f"the netlist {path} is missing")

    # continuation lines joined, comments dropped
    lines = []
    for raw in path.read_text().split("\n"):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1] == cell]
    if len(found) != 1:
        raise HeadroomError(f"{path} holds {len(found)} subcircuits {cell}, not one")
    ports = lines[found[0]].split()[2:]
    body = []
    for line in lines[found[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise HeadroomError(f"subcircuit {cell} in {path} has no .ends")


def devices_of(path, cell):
    devices = []
    for line in subcircuit_lines(path, cell)[1]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        places = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not places:
            raise HeadroomError(f"cannot find the model of {words[0]} in {path}")
        model = words[places[0]]
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            continue
        nodes = words[1:places[0]]
        if len(nodes) != 4:
            raise HeadroomError(f"MOS {words[0]} in {path} has {len(nodes)} nodes, not 4")

        # prefix X or XM dropped
        name = words[0][1:]
        if words[0].startswith("XM"):
            name = name[1:]
        devices.append(Device(name, words[0], model, nodes))
    if not devices:
        raise HeadroomError(f"subcircuit {cell} in {path} holds no MOS")
    return devices


def device_line(path, cell, instance):
    for line in subcircuit_lines(path, cell)[1]:
        if line.split()[0] == instance:
            return line
    raise HeadroomError(f"subcircuit {cell} in {path} has no device {instance}")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass
class Case:
    label:   str
    sources: dict
    logic:   dict = field(default_factory=dict)    # gate nets held at a rail


def sweep(*axes):
    """Every combination of the axes; each axis lists (label, sources, logic)."""
    cases = []
    for picks in itertools.product(*axes):
        sources, logic = {}, {}
        for _, chosen, levels in picks:
            sources.update(chosen)
            logic.update(levels)
        cases.append(Case(", ".join(label for label, _, _ in picks if label), sources, logic))
    return cases


def volts(value):
    return f"{value:.2f} V"


def microamps(value):
    amount = round(value * 1e6)
    return "0 µA" if amount == 0 else f"{amount:+d} µA"


def level_axis(label, names, middle, offsets):
    return [(f"{label} {volts(middle + offset)}", {name: middle + offset for name in names}, {}) for offset in offsets]


def current_axis(name, amounts):
    return [(microamps(amount), {name: amount}, {}) for amount in amounts]


def end_axis(label, names, levels):
    return [(f"{label} {volts(level)}", {name: level for name in names}, {}) for level in levels]


def code_axis(codes, vdd):
    axis = []
    for code in codes:
        bits = [(code >> i) & 1 for i in range(5)]
        sources = {f"vt{i}": vdd * bit for i, bit in enumerate(bits)}

        # A set bit opens its switches, so each driver output is the inverse.
        logic = {f"t{i}": bit for i, bit in enumerate(bits)}
        logic.update({f"gate{i}": 1 - bit for i, bit in enumerate(bits)})
        axis.append((f"code {code}", sources, logic))
    return axis


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass
class Block:
    name:       str
    title:      str
    cell:       str
    bench:      list             # instance and fixed sources; xdut is the block
    cases:      list
    conditions: str              # sentences of section 1 before the common ones
    readouts:   dict = field(default_factory=dict)     # node vectors printed per case
    switches:   bool = False     # on and off margins instead of Vds - Vdsat

    @property
    def netlist(self):
        return ROOT / "netlist" / f"{self.cell}.spice"


def reaches_ib(device, devices):
    """Drain on ib, or on the source of a cascode whose drain is ib."""
    drain = device.nodes[0]
    if drain == "ib":
        return True
    return any(other.nodes[2] == drain and other.nodes[0] == "ib" for other in devices if other is not device)


def diode_loads():
    """Each bias output loaded by a copy of the diode on its block's ib pin."""
    lines = []
    for output, cell in (("ib_ddcc1", "ddcc"), ("ib_ddcc2", "ddcc"), ("ib_cf", "cf"), ("ib_mid", "midrail")):
        path = ROOT / "netlist" / f"{cell}.spice"
        ports = subcircuit_lines(path, cell)[0]
        if "ib" not in ports or "vdd" not in ports:
            raise HeadroomError(f"subcircuit {cell} in {path} has no ib or vdd port")
        devices = devices_of(path, cell)
        diodes = [device for device in devices
                  if device.nodes[1] == "ib" and device.nodes[2] == "vdd" and reaches_ib(device, devices)]
        if len(diodes) != 1:
            raise HeadroomError(f"expected one diode on the ib pin of {cell}, found {len(diodes)}")
        # A cascoded diode holds ib at its rail device's gate-source voltage,
        # so a plain diode of that device loads the output the same way.
        words = device_line(path, cell, diodes[0].instance).split()
        lines.append(f"Xload_{output} {output} {output} vdd vdd {' '.join(words[5:])}")
    return lines


def blocks(corner):
    vmid = corner.vmid
    end_low, end_high = vmid - 0.15, vmid + 0.15
    ladder_ends = ("vn1", "vm1", "vn2", "vm2")
    x_ends = ("vx1", "vx2")
    return {
        "ddcc": Block(
            "ddcc", "DDCC", "ddcc",
            ["Xdut y1 y2 y3 x x zn ib vdd 0 ddcc",
             "Vy1 y1 0 0", "Vy2 y2 0 0", "Vy3 y3 0 0", "Vzn zn 0 0",
             "Ix x 0 0", f"Ibias ib 0 {BIAS_CURRENT:g}"],
            sweep(level_axis("y", ("vy1", "vy2", "vy3"), vmid, (-0.2, 0.0, 0.2)),
                  level_axis("zn", ("vzn",), vmid, (-0.2, 0.0, 0.2)),
                  current_axis("ix", (-40e-6, 0.0, 40e-6))),
            "A 10 µA sink on the ib pin stood for the bias block. All three y inputs sat together at vmid and at "
            "vmid ± 0.2 V, the ladder swing. The sense pin xs was joined to x, and "
            "x carried 0 µA and ±40 µA. The zn pin was held at each of the same three levels, which covers zn at "
            "vmid and zn on y3 as in the ladder. Positive pin currents leave the cell.",
            {"v(x)": "x"}),
        "cf": Block(
            "cf", "current follower", "cf",
            ["Xdut x x ref z ib vdd 0 cf",
             f"Vref ref 0 {vmid:g}", "Vz z 0 0", "Ix x 0 0", f"Ibias ib 0 {BIAS_CURRENT:g}"],
            sweep(level_axis("z", ("vz",), vmid, (-0.1, 0.0, 0.1)),
                  current_axis("ix", (-40e-6, 0.0, 40e-6))),
            "A 10 µA sink on the ib pin stood for the bias block. The ref pin sat at vdd/2, and the sense pin xs "
            "was joined to x. The x pin carried 0 µA and ±40 µA, and z was held at vdd/2 and at vdd/2 ± 0.1 V. "
            "Positive pin currents leave the cell.",
            {"v(x)": "x"}),
        "midrail": Block(
            "midrail", "mid-rail buffer", "midrail",
            ["Xdut vmid vmid ib vdd 0 midrail",
             "Iout vmid 0 0", f"Ibias ib 0 {BIAS_CURRENT:g}"],
            sweep(current_axis("iout", (-100e-6, 0.0, 100e-6))),
            "A 10 µA sink on the ib pin stood for the bias block. The feedback pin fb was joined to vmid, and vmid "
            "carried 0 µA and ±100 µA. Positive pin currents leave the cell.",
            {"v(vmid)": "vmid"}),
        "bias": Block(
            "bias", "bias mirror", "bias",
            ["Xdut iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd 0 bias",
             f"Iref vdd iref {BIAS_CURRENT:g}", *diode_loads()],
            [Case("diode loads", {})],
            "The reference took 10 µA from vdd. Each output was loaded by a copy of the bias diode of the block that "
            "it feeds, so it sat at the voltage that diode gives at the corner.",
            {"v(ib_ddcc1)": "ib_ddcc1", "v(ib_ddcc2)": "ib_ddcc2", "v(ib_cf)": "ib_cf", "v(ib_mid)": "ib_mid"}),
        "trimarray": Block(
            "trimarray", "trim array", "trimarray",
            ["Xdut n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd 0 trimarray",
             *[f"V{end[1:]} {end[1:]} 0 0" for end in ladder_ends + x_ends],
             *[f"Vt{i} t{i} 0 0" for i in range(5)]],
            sweep(code_axis((0, 13, 31), corner.vdd),
                  end_axis("ladder", ladder_ends, (end_low, end_high)),
                  end_axis("x", x_ends, (end_low, end_high))),
            "The code pins were driven to the rails at codes 0, 13 and 31. The ladder ends of all four strings "
            "(n1, m1, n2, m2) and their x ends (x1, x2) were each held at vdd/2 ± 0.15 V, in all four combinations.",
            switches=True),
    }


# ------------------------------------------------------------------------------
# Deck, run and parse
# ------------------------------------------------------------------------------

def deck(block, corner, header, devices, values):
    # Printed figures go to their own file, because ngspice interleaves its
    # notes on stderr with stdout in the log.
    lines = [f"* headroom of {block.name} at {corner.name}", f'.include "{header}"', f'.include "{block.netlist}"',
             "", f"Vsupply vdd 0 {corner.vdd:g}", *block.bench, "", ".control", "set num_threads=1"]

    # one operating point a case
    for number, case in enumerate(block.cases):
        lines += [f"alter @{source}[dc] = {value:.6g}" for source, value in case.sources.items()]
        lines += ["op", f"echo case {number} >> {values.name}"]
        if block.readouts:
            lines.append("print " + " ".join(block.readouts) + f" >> {values.name}")
        lines += ["print " + " ".join(f"{device.vector}[{name}]" for name in PARAMETERS) + f" >> {values.name}"
                  for device in devices]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(block, values, devices):
    wanted = {device.vector.lower(): device.name for device in devices}
    results = [{} for _ in block.cases]
    readouts = [{} for _ in block.cases]
    number = None
    if not values.is_file():
        raise HeadroomError(f"{block.name}: ngspice wrote no {values}")

    # values by case
    for line in values.read_text(errors="replace").split("\n"):
        marker = re.fullmatch(r"case (\d+)", line.strip())
        if marker:
            number = int(marker[1])
            continue
        if not line.strip():
            continue
        printed = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if not printed or number is None:
            raise HeadroomError(f"{block.name}: cannot parse the line '{line.strip()[:120]}' of {values}")
        vector, value = printed[1].lower(), float(printed[2])
        if not math.isfinite(value):
            raise HeadroomError(f"{block.name} case {number}: {vector} is {value}")
        found = re.fullmatch(r"(@m\.xdut\.\S+)\[(\w+)\]", vector)
        if found and found[1] in wanted:
            results[number].setdefault(wanted[found[1]], {})[found[2]] = value
        elif vector in block.readouts:
            readouts[number][vector] = value

    # every device, value and readout of every case present
    for number, case in enumerate(block.cases):
        for device in devices:
            missing = [name for name in PARAMETERS if name not in results[number].get(device.name, {})]
            if missing:
                raise HeadroomError(f"{block.name} case '{case.label}': no {', '.join(missing)} of {device.name} "
                                    f"({device.vector}) in {values}")
        for vector in block.readouts:
            if vector not in readouts[number]:
                raise HeadroomError(f"{block.name} case '{case.label}': no {vector} in {values}")
    return results, readouts


def simulate(block, corner, header, environment):
    devices = devices_of(block.netlist, block.cell)
    deck_path = RUN_FOLDER / f"{block.name}_{corner.name}.sp"
    values = RUN_FOLDER / f"{block.name}_{corner.name}.values"
    try:
        spice.run(deck(block, corner, header, devices, values), deck_path, [values], environment)
    except TrimError as error:
        raise HeadroomError(str(error)) from None
    results, readouts = parse(block, values, devices)
    return devices, results, readouts


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def saturation_rows(block, devices, results):
    rows = []
    for device in devices:
        worst, margins = None, []
        for case, values in zip(block.cases, results):
            vds, vdsat = values[device.name]["vds"], values[device.name]["vdsat"]
            margin = abs(vds) - abs(vdsat)
            margins.append(margin)
            if worst is None or margin < worst["margin"]:
                worst = {"device": device.name, "vds": abs(vds), "vdsat": abs(vdsat), "margin": margin,
                         "case": case.label}
        if len(margins) > 1 and max(margins) - min(margins) < SAME_MARGIN:
            worst["case"] = "every case"
        rows.append(worst)
    return rows


def switch_rows(block, devices, results):
    rows = []
    for device in devices:
        gate = device.nodes[1]
        worst, margins = {}, {"on": [], "off": []}
        for case, values in zip(block.cases, results):

            # state from the gate's logic level
            if gate not in case.logic:
                raise HeadroomError(f"{block.name}: the gate {gate} of {device.name} has no logic level")
            high = case.logic[gate] == 1
            state = "on" if high == (device.channel == "n") else "off"

            # Vgs taken from the lower terminal of an NMOS (upper of a PMOS),
            # which is the source that the model uses for its Vth.
            vgs, vds, vth = (values[device.name][name] for name in ("vgs", "vds", "vth"))
            vgs_source = vgs - min(0.0, vds)
            margin = vgs_source - vth if state == "on" else vth - vgs_source
            margins[state].append(margin)
            if state not in worst or margin < worst[state]["margin"]:
                worst[state] = {"device": device.name, "state": state, "vgs": vgs_source, "vth": vth,
                                "margin": margin, "case": case.label}
        for state in ("on", "off"):
            if len(margins[state]) > 1 and max(margins[state]) - min(margins[state]) < SAME_MARGIN:
                worst[state]["case"] = "every case"
        rows += [worst[state] for state in ("on", "off") if state in worst]
    return rows


# ------------------------------------------------------------------------------
# Reasons of the misses
# ------------------------------------------------------------------------------

# Why each known miss happens and what would fix it, keyed by block and device
# (with the state for a switch). A miss without an entry still prints.
SELF_CASCODE = ("It is the rail device of a self-cascode pair and runs in triode by design, as the cell's own "
                "comment says, so its Vds stays below its Vdsat in every case. The row can pass only with a cascode "
                "that has its own bias branch in place of the pair.")

REASONS = {
    ("cf", "fol_n"):
        "Its drain is the gate of the PMOS z mirror, one low-Vt gate-source drop under vdd, and x sits at vdd/2. "
        "With 40 µA leaving x the mirror carries about 60 µA, its drop takes all of the 0.81 V at 1.62 V, and the "
        "follower enters triode. At the 16 µA signal peak its margin is about 1 mV, and the cf bench still reads a "
        "copy THD of -72 dBc at slow_cold. A wider mirror would lower the drop but slow the copy at 4 MHz.",
    ("cf", "chain_n"):
        "It is the native diode of the battery, so its Vds equals its Vgs and it cannot leave saturation. The "
        "model's Vdsat of a native device in weak inversion exceeds its small Vgs.",
    ("cf", "pmir_in"):
        "The wide-swing PMOS mirror has only the low-Vt gate-source drop for the rail device and the cascode "
        "together. With 40 µA leaving x the rail device carries about 60 µA and its Vdsat rises to meet its Vds. "
        "At ±16 µA, the signal peak, its margin stays above 50 mV at every corner.",
    ("cf", "pmir_out"):
        "It matches pmir_in, and its Vds follows pmir_in's through the cascodes.",
    ("cf", "pmir_in_cas"):
        "With 40 µA into x the PMOS follower takes the current and fol_n nearly turns off, so the mirror's "
        "gate-source drop falls towards the threshold, and the input cascode gets what is left after the rail "
        "device. At the 16 µA signal peak the margin is -26 mV at fast_hot. The copy then carries little current, "
        "and the cf bench reads a copy THD of -68 dBc at fast_hot.",
    ("bias", "ref_lo"):    SELF_CASCODE,
    ("bias", "ddcc1_lo"):  SELF_CASCODE,
    ("bias", "ddcc2_lo"):  SELF_CASCODE,
    ("bias", "cf_lo"):     SELF_CASCODE,
    ("bias", "mid_lo"):    SELF_CASCODE,
}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def readout_sentence(block, readouts):
    if not block.readouts:
        return ""
    parts = []
    for vector, node in block.readouts.items():
        values = [readout[vector] for readout in readouts]
        low, high = min(values), max(values)
        if abs(high - low) < 0.5e-3:
            parts.append(f"{node} sat at {low:.3f} V")
        else:
            parts.append(f"{node} ranged from {low:.3f} V to {high:.3f} V")
    opening = " In that case " if len(readouts) == 1 else " Over the cases "
    return opening + join_words(parts) + "."


def fixed(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def join_words(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def margin_table(block, rows):
    if block.switches:
        out = ["| Device | State | Vgs (V) | Vth (V) | Margin (mV) | Worst case |",
               "|--------|-------|---------|---------|-------------|------------|"]
        out += [f"| {row['device']} | {row['state']} | {fixed(row['vgs'])} | {fixed(row['vth'])} | "
                f"{round(row['margin'] * 1e3)} | {row['case']} |" for row in rows]
    else:
        out = ["| Device | Vds (V) | Vdsat (V) | Margin (mV) | Worst case |",
               "|--------|---------|-----------|-------------|------------|"]
        out += [f"| {row['device']} | {fixed(row['vds'])} | {fixed(row['vdsat'])} | {round(row['margin'] * 1e3)} | "
                f"{row['case']} |" for row in rows]
    return out


def document(block, results):
    """results maps each corner to its rows and readouts."""
    out = [f"# Headroom of the {block.title}", "", "## 1. Conditions", ""]
    names = join_words([corner.name for corner in results])
    out.append(f"The figures come from schematic operating points of the {block.cell} cell at {names}, made by "
               f"doc/headroom.py. This file is generated by that script. The corners are listed below.")
    out += ["", "| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |",
            "|--------|---------|------------|------------------|--------------------------|"]
    out += [f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} | {corner.res} |"
            for corner in results]
    count = len(block.cases)
    cases = "This is the only case." if count == 1 else f"That makes {count} cases at each corner."
    out += ["", f"{block.conditions} {cases}", ""]
    if block.switches:
        out.append("Every MOS of the cell is a switch or a switch driver, so each is judged by its gate drive. For a "
                   "device that its gate turns on, the margin is Vgs − Vth. For a device that its gate turns off, the "
                   "margin is Vth − Vgs. Both are taken from the terminal that acts as the source, with the model's "
                   "Vth at the operating point, and in magnitude for PMOS. Each device has an on row over the cases "
                   "that turn it on and an off row over the cases that turn it off, each with the case of the "
                   "smallest margin. A row marked every case varies by less than 1 mV over those cases. The target is "
                   "a margin of at least 50 mV in every row.")
    else:
        spread = "" if count == 1 else " A row marked every case varies by less than 1 mV over the cases."
        out.append("Each row gives the case with the smallest margin, which is |Vds| − |Vdsat| with the model's "
                   f"Vdsat.{spread} Resistors and capacitors are not listed. The target is a margin of at least 50 mV "
                   "in every row.")

    # one table a corner
    section = 2
    for corner, (rows, readouts) in results.items():
        out += ["", f"## {section}. Margins at {corner.name}", "",
                f"The worst case of each device at {corner.name} is listed below."
                f"{readout_sentence(block, readouts)}", ""]
        out += margin_table(block, rows)
        section += 1

    # misses
    out += ["", f"## {section}. Devices under 50 mV", ""]
    misses = [(corner, row) for corner, (rows, _) in results.items() for row in rows if row["margin"] < TARGET]
    if not misses:
        out.append("Every device holds at least 50 mV in every case at every corner, so the target is met.")
    else:
        count = len(misses)
        out.append(f"The target is not met. {count} row{'s' if count > 1 else ''} fall{'' if count > 1 else 's'} "
                   f"below 50 mV, and each is listed below with its reason.")
        out.append("")
        for corner, row in misses:
            state = f" {row['state']}" if "state" in row else ""
            reason = REASONS.get((block.name, row["device"] + state),
                                 "The reason for this miss has not been analysed.")
            where = {"every case": " in every case"}.get(row["case"], f" at {row['case']}")
            if len(block.cases) == 1:
                where = ""
            out.append(f"- {row['device']}{state} holds {row['margin'] * 1e3:.1f} mV at {corner.name}{where}. "
                       f"{reason}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def build(names):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(pdk_root, KIT).is_dir():
        raise HeadroomError(f"the kit {KIT} is missing under {pdk_root}")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    environment = spice.own_environment(RUN_FOLDER)

    results = {name: {} for name in names}
    for corner in CORNERS:

        # kit header
        header = RUN_FOLDER / f"{corner.name}.spice"
        try:
            header.write_text(spice.header_text(pdk_root, KIT, corner.process, corner.res, corner.cap,
                                                corner.temp, corner.vdd, OPTIONS))
        except TrimError as error:
            raise HeadroomError(str(error)) from None

        # blocks in turn
        every = blocks(corner)
        for name in names:
            block = every[name]
            start = time.monotonic()
            devices, values, readouts = simulate(block, corner, header, environment)
            rows = (switch_rows if block.switches else saturation_rows)(block, devices, values)
            results[name][corner] = (rows, readouts)
            misses = sum(row["margin"] < TARGET for row in rows)
            print(f"{name} at {corner.name}: {len(block.cases)} case(s), {len(devices)} devices, "
                  f"{misses} rows under 50 mV, {time.monotonic() - start:.1f} s", file=sys.stderr)

    texts = {}
    for name in names:
        texts[name] = document(blocks(CORNERS[0])[name], results[name])
    return texts


def main():
    parser = argparse.ArgumentParser(description="Headroom tables of the analog blocks over corners.")
    parser.add_argument("block", nargs="?", choices=BLOCKS, help="print one block's document to stdout")
    parser.add_argument("--all", action="store_true", help="write doc/headroom_BLOCK.md for every block")
    arguments = parser.parse_args()
    if bool(arguments.block) == arguments.all:
        parser.error("give one block or --all")

    try:
        texts = build(BLOCKS if arguments.all else [arguments.block])
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    # documents written only once every block has run
    if arguments.all:
        for name, text in texts.items():
            (ROOT / "doc" / f"headroom_{name}.md").write_text(text)
    else:
        sys.stdout.write(texts[arguments.block])
    return 0


if __name__ == "__main__":
    sys.exit(main())
