#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_register.py   Generator of the register's gate-level netlist
# ------------------------------------------------------------------------------
"""Types out netlist/trim_register.spice from the flow's synthesised netlist.

Run from the project root:
    python3 netlist/trim_register.py SYNTHESISED.v > netlist/trim_register.spice

Each standard cell of the netlist becomes an XSPICE lookup table of its
Liberty function, and each flip-flop an XSPICE flip-flop with its clear.
"""

import itertools
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP         = "trim_register"
KIT         = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY     = f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS   = f"{KIT}/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}
INPUTS      = ["rst_n", "sclk", "sdi", "le", "stored[4]", "stored[3]", "stored[2]", "stored[1]", "stored[0]"]
OUTPUTS     = ["sdo", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"]
PORT_NAMES  = {"stored[4]": "stored4", "stored[3]": "stored3", "stored[2]": "stored2", "stored[1]": "stored1",
               "stored[0]": "stored0", "code[4]": "t4", "code[3]": "t3", "code[2]": "t2", "code[1]": "t1",
               "code[0]": "t0"}
PORT_ORDER  = ["rst_n", "sclk", "sdi", "le", "sdo", "stored[4]", "stored[3]", "stored[2]", "stored[1]", "stored[0]",
               "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"]
OUTPUT_CELL = "sky130_fd_sc_hd__buf_2"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

def kit_path(pdk_root, relative):
    path = Path(pdk_root, relative)
    if not pdk_root or not path.is_file():
        raise NetlistError(f"the kit's file {path} is missing")
    return path


def kit_pins(pdk_root):
    pins = {}
    for line in kit_path(pdk_root, KIT_CELLS).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [pin for pin in words[2:] if pin not in SUPPLY_PINS]
    return pins


def cell_text(liberty, name):
    start = liberty.find(f'cell ("{name}")')
    if start < 0:
        raise NetlistError(f"the kit's Liberty has no cell {name}")
    depth, index = 0, liberty.index("{", start)
    for index in range(index, len(liberty)):
        depth += {"{": 1, "}": -1}.get(liberty[index], 0)
        if depth == 0:
            return liberty[start:index]
    raise NetlistError(f"the kit's Liberty ends inside cell {name}")


def attribute(text, name):
    found = re.findall(rf'\b{name}\s*:\s*"([^"]*)"', text)
    return found


def pin_blocks(text):
    """(pin, direction, function) of each pin of a cell."""
    blocks = []
    for found in re.finditer(r'\bpin \("(\w+)"\)\s*\{', text):
        depth, index = 1, found.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        body = text[found.end():index]
        direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", body)
        functions = attribute(body, "function")
        blocks.append((found[1], direction[1] if direction else "", functions[0] if functions else None))
    return blocks


# ------------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------------

def evaluate(function, values):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ")
    expression = re.sub(r"\b(\w+)\b", lambda word: word[1] if word[1] in ("not", "and", "or") else
                        f"values[{word[1]!r}]", expression)
    try:
        return bool(eval(expression, {"values": values}))
    except (KeyError, SyntaxError) as error:
        raise NetlistError(f"cannot evaluate the Liberty function {function!r}: {error}") from None


def lookup_table(function, inputs):
    """d_lut's table: entry k holds the output with input i at bit i of k."""
    table = ""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, reversed(bits)))
        table += "1" if evaluate(function, values) else "0"
    return table


def flop(text, inputs):
    """Clock, data and active-low clear of a flip-flop cell, from its ff group."""
    group = re.search(r"\bff \(\"(\w+)\",\s*\"(\w+)\"\)\s*\{([^}]*)\}", text)
    clocked, state, clear = (attribute(group[3], key) for key in ("clocked_on", "next_state", "clear"))
    if not (clocked and state and clear) or attribute(group[3], "preset"):
        raise NetlistError("only flip-flops with a clock, a data input and a clear are mapped")
    low_clear = re.fullmatch(r"!\s*(\w+)", clear[0])
    if clocked[0] not in inputs or state[0] not in inputs or not low_clear:
        raise NetlistError(f"flip-flop group {group[0][:80]!r} is not one clock, one data input and an active-low clear")
    return clocked[0], state[0], low_clear[1], group[1]


def cell_models(liberty, kinds, pins):
    """XSPICE model and pin order of each kind of cell."""
    models = {}
    for kind in sorted(kinds):
        text = cell_text(liberty, kind)
        inputs = [pin for pin, direction, _ in pin_blocks(text) if direction == "input"]
        outputs = [(pin, function) for pin, direction, function in pin_blocks(text) if direction == "output"]
        if len(outputs) != 1 or outputs[0][1] is None:
            raise NetlistError(f"the cell {kind} has not exactly one output with a function")
        output, function = outputs[0]
        if "ff (" in text:
            clock, data, clear, state = flop(text, inputs)
            if function != state:
                raise NetlistError(f"the flip-flop {kind} drives {output} with {function}, not its state {state}")
            models[kind] = {"flop": (clock, data, clear), "output": output}
        else:
            models[kind] = {"inputs": inputs, "output": output, "table": lookup_table(function, inputs)}
        if set(pins[kind]) != set(inputs) | {output}:
            raise NetlistError(f"the cell {kind} has the pins {pins[kind]} in its netlist and others in its Liberty")
    return models


# ------------------------------------------------------------------------------
# Synthesised netlist
# ------------------------------------------------------------------------------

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


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    return name if name[:1].isalpha() else f"net_{name}"


def net_names(module):
    """Digital net of each bit: ports by their own names, then named nets, then yosys's."""
    names = {}
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            key = port if len(entry["bits"]) == 1 else f"{port}[{index}]"
            names.setdefault(bit, "d_" + PORT_NAMES.get(key, key))
    for hidden in (False, True):
        for net, entry in sorted(module["netnames"].items()):
            if bool(entry.get("hide_name")) != hidden:
                continue
            for index, bit in enumerate(entry["bits"]):
                key = net if len(entry["bits"]) == 1 else f"{net}_{index}"
                names.setdefault(bit, "d_" + spice_name(key))
    return names


def subcircuit(netlist, pins, liberty):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"the synthesised netlist has no module {TOP}")
    ports = [f"{port}[{index}]" if len(entry["bits"]) > 1 else port
             for port, entry in module["ports"].items() for index in range(len(entry["bits"]))]
    if sorted(ports) != sorted(INPUTS + OUTPUTS):
        raise NetlistError(f"the module {TOP} has the ports {ports}, not {INPUTS + OUTPUTS}")
    names = net_names(module)
    cells = sorted(module["cells"].items())
    unknown = sorted({entry["type"] for _, entry in cells if entry["type"] not in pins})
    if unknown:
        raise NetlistError(f"the cells {unknown} are not in the kit's netlist")
    models = cell_models(liberty, {entry["type"] for _, entry in cells}, pins)

    def net(entry, pin, name):
        bits = entry["connections"].get(pin)
        if not bits or len(bits) != 1:
            raise NetlistError(f"pin {pin} of instance {name} is not connected to one net")
        return {"0": "d_low", "1": "d_high"}.get(bits[0], None) if isinstance(bits[0], str) else names[bits[0]]

    digital_in = ["d_" + PORT_NAMES.get(port, port) for port in INPUTS]
    digital_out = ["d_" + PORT_NAMES.get(port, port) for port in OUTPUTS]
    drives = [f"{PORT_NAMES.get(port, port)}_drive" for port in OUTPUTS]
    analog = " ".join(PORT_NAMES.get(port, port) for port in PORT_ORDER)

    lines = [f".subckt {TOP} {analog} vdd vss", "",
             "* Inputs",
             "* One threshold at half the supply, because a band between two thresholds",
             "* passes an unknown state on every edge.",
             f"Ainputs  [{' '.join(PORT_NAMES.get(port, port) for port in INPUTS)}]",
             f"+        [{' '.join(digital_in)}] input_bridge",
             ".model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})", ""]
    constants = {bit for _, entry in cells for bits in entry["connections"].values() for bit in bits
                 if isinstance(bit, str)}
    if constants:
        lines += ["* Constants", "Alow     d_low  logic_low", "Ahigh    d_high logic_high",
                  ".model logic_low  d_pulldown", ".model logic_high d_pullup", ""]
    lines += ["* Cells of the synthesised netlist"]
    for name, entry in cells:
        kind, model = entry["type"], models[entry["type"]]
        instance = spice_name(name).replace("net_", "cell_", 1)
        output = net(entry, model["output"], name)
        if "flop" in model:
            clock, data, clear = model["flop"]
            lines += [f"Aclear_{instance} {net(entry, clear, name)} clear_{instance} logic_invert",
                      f"A{instance} {net(entry, data, name)} {net(entry, clock, name)} NULL clear_{instance} "
                      f"{output} NULL {kind}"]
        else:
            inputs = " ".join(net(entry, pin, name) for pin in model["inputs"])
            lines.append(f"A{instance} [{inputs}] {output} {kind}")
    lines += ["", "* Cell models: each cell's Liberty function, inputs from the least significant bit",
              ".model logic_invert d_inverter"]
    for kind, model in sorted(models.items()):
        if "flop" in model:
            lines.append(f".model {kind} d_dff(ic=2)")
        else:
            lines.append(f".model {kind} d_lut(table_values=\"{model['table']}\")   $ {' '.join(model['inputs'])}")

    lines += ["", "* Outputs through the kit's buffers on the macro's supply",
              f"Aoutputs [{' '.join(digital_out)}]",
              f"+        [{' '.join(drives)}] output_bridge",
              ".model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)"]
    for port, drive in zip(OUTPUTS, drives):
        pin = PORT_NAMES.get(port, port)
        lines.append(f"Xbuffer_{pin:<4} {drive:<9} vss vss vdd vdd {pin:<4} {OUTPUT_CELL}")
    lines.append(f".ends {TOP}")
    return lines


# ------------------------------------------------------------------------------
# Routed block as kit cells
# ------------------------------------------------------------------------------

SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(pdk_root):
    ports = {}
    for line in kit_path(pdk_root, KIT_CELLS).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def routed_subcircuit(netlist, ports):
    """The routed register as instances of the kit's cells, for the macro's LVS."""
    module = netlist["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"the routed netlist has no module {TOP}")
    names = {bit: name[2:] for bit, name in net_names(module).items()}
    analog = " ".join(PORT_NAMES.get(port, port) for port in PORT_ORDER)
    lines = [f".subckt {TOP} {analog} vdd vss", ""]
    for name, entry in sorted(module["cells"].items()):
        kind = entry["type"]
        if kind not in ports:
            raise NetlistError(f"the cell {kind} is not in the kit's netlist")
        nets = []
        for pin in ports[kind]:
            bits = entry["connections"].get(pin)
            if pin in SUPPLY_NETS and not bits:
                nets.append(SUPPLY_NETS[pin])
            elif not bits:
                nets.append(f"open_{spice_name(name)}_{pin}")
            elif len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of instance {name} is not connected to one net")
            else:
                nets.append(names[bits[0]])
        lines.append(f"X{spice_name(name).replace('net_', 'cell_', 1)} {' '.join(nets)} {kind}")
    lines.append(f".ends {TOP}")
    return lines


def main(arguments):
    routed = arguments[:1] == ["--routed"]
    if routed:
        arguments = arguments[1:]
    if len(arguments) != 1:
        print("usage: python3 netlist/trim_register.py [--routed] NETLIST.v", file=sys.stderr)
        return 2
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if routed:
            lines = routed_subcircuit(read_json(arguments[0]), kit_ports(pdk_root))
        else:
            pins = kit_pins(pdk_root)
            liberty = kit_path(pdk_root, LIBERTY).read_text()
            lines = subcircuit(read_json(arguments[0]), pins, liberty)
    except NetlistError as error:
        print(f"Error: trim_register.py: {error}", file=sys.stderr)
        return 1

    if routed:
        print("\n".join(["* " + "-" * 78,
                         "* trim_register   Routed trim register as the kit's cells",
                         "* " + "-" * 78,
                         "* Typed out by netlist/trim_register.py --routed from the flow's final",
                         "* netlist, for the macro's LVS alone.", ""] + lines))
        return 0

    banner = ["* " + "-" * 78,
              "* trim_register.spice   Trim register as the flow's gates in XSPICE",
              "* " + "-" * 78,
              "* Generated by netlist/trim_register.py from the stock flow's synthesis of",
              "* rtl/trim_register.sv. Do not edit by hand.",
              "*",
              "* Each standard cell runs as an event-driven XSPICE gate of its Liberty",
              "* function, with XSPICE's default delays, and only the output buffers are",
              "* transistors. The cells as transistors took three and a half times as long",
              "* in every ac and dc run of the filter, and Icarus under d_cosim gives no",
              "* output at an operating point and stopped on a time reversal when ngspice",
              "* rejected a step.",
              ""]
    print("\n".join(banner + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
