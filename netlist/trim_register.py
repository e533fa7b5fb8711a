#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_register.py   Generator of the register's standard-cell netlist
# ------------------------------------------------------------------------------
"""Types out netlist/trim_register.spice from the flow's synthesised netlist.

Run from the project root:
    python3 netlist/trim_register.py SYNTHESISED.v > netlist/trim_register.spice
"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP         = "trim_register"
KIT_CELLS   = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES    = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS   = {"0": "vss", "1": "vdd"}
PORT_ORDER  = ["rst_n", "sclk", "sdi", "le", "sdo", "stored[4]", "stored[3]", "stored[2]", "stored[1]", "stored[0]",
               "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"]
PORT_NAMES  = {"stored[4]": "stored4", "stored[3]": "stored3", "stored[2]": "stored2", "stored[1]": "stored1",
               "stored[0]": "stored0", "code[4]": "t4", "code[3]": "t3", "code[2]": "t2", "code[1]": "t1",
               "code[0]": "t0"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def kit_pins(pdk_root):
    path = Path(pdk_root, KIT_CELLS)
    if not path.is_file():
        raise NetlistError(f"the kit's standard-cell netlist {path} is missing")
    pins = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def read_json(verilog):
    if not Path(verilog).is_file():
        raise NetlistError(f"the synthesised netlist {verilog} is missing")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {verilog}; hierarchy -top {TOP}; write_json {output}"],
                              capture_output=True, text=True)
        if done.returncode != 0 or not output.is_file():
            raise NetlistError(f"yosys could not read {verilog}: {done.stderr.strip()[:300]}")
        return json.loads(output.read_text())


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    return name if name[:1].isalpha() else f"net_{name}"


def net_names(module):
    names = {}

    # ports first, then named nets, then yosys's own
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            key = port if len(entry["bits"]) == 1 else f"{port}[{index}]"
            names.setdefault(bit, PORT_NAMES.get(key, key))
    for hidden in (False, True):
        for net, entry in sorted(module["netnames"].items()):
            if bool(entry.get("hide_name")) != hidden:
                continue
            for index, bit in enumerate(entry["bits"]):
                key = net if len(entry["bits"]) == 1 else f"{net}_{index}"
                names.setdefault(bit, spice_name(key))
    return names


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuit(netlist, pins):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"the synthesised netlist has no module {TOP}")
    ports = [f"{port}[{index}]" if len(entry["bits"]) > 1 else port
             for port, entry in module["ports"].items() for index in range(len(entry["bits"]))]
    if sorted(ports) != sorted(PORT_ORDER):
        raise NetlistError(f"the module {TOP} has the ports {ports}, not {PORT_ORDER}")
    names = net_names(module)

    # Each port must reach the cells under its own name. A port that the
    # netlist ties straight to another net is joined to it by a small resistor.
    lines = [".subckt trim_register " + " ".join(PORT_NAMES.get(port, port) for port in PORT_ORDER) + " vdd vss"]
    for name, entry in sorted(module["cells"].items()):
        kind = entry["type"]
        if kind not in pins:
            raise NetlistError(f"the cell {kind} of instance {name} is not in the kit's netlist")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = entry["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"pin {pin} of instance {name} ({kind}) is not connected to one net")
            bit = bits[0]
            nodes.append(CONSTANTS[bit] if isinstance(bit, str) else names[bit])
        lines.append(f"X{spice_name(name).replace('net_', 'cell_', 1)} {' '.join(nodes)} {kind}")
    lines.append(".ends trim_register")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 netlist/trim_register.py SYNTHESISED.v", file=sys.stderr)
        return 2
    try:
        pins = kit_pins(os.environ.get("PDK_ROOT", ""))
        lines = subcircuit(read_json(arguments[0]), pins)
    except NetlistError as error:
        print(f"Error: trim_register.py: {error}", file=sys.stderr)
        return 1

    banner = ["* " + "-" * 78,
              "* trim_register.spice   Trim register as the flow's standard cells",
              "* " + "-" * 78,
              "* Generated by netlist/trim_register.py from the stock flow's synthesis of",
              "* rtl/trim_register.sv. Do not edit by hand. Analyses about an operating",
              "* point simulate these cells, and transients co-simulate the same source",
              "* (netlist/trim_register_cosim.spice).",
              ""]
    print("\n".join(banner + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
