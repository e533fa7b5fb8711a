# ------------------------------------------------------------------------------
# test_register_netlist.py   Routed register typed out as kit cells
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("trim_register", ROOT / "netlist" / "trim_register.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

PORTS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
         "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def module(cells):
    """A register whose ports are bits 2 to 16 and whose inner net is bit 20."""
    names = ["rst_n", "sclk", "sdi", "le", "sdo", "stored", "code"]
    ports, bit = {}, 2
    for name in names:
        width = 5 if name in ("stored", "code") else 1
        ports[name] = {"bits": list(range(bit, bit + width))}
        bit += width
    return {"modules": {"trim_register": {"ports": ports, "cells": cells,
                                          "netnames": {"inner": {"bits": [20], "hide_name": 0}}}}}


def inverter(kind, a, y):
    connections = {"A": a}
    if y is not None:
        connections["Y"] = y
    return {"type": kind, "connections": connections}


# ------------------------------------------------------------------------------
# Known netlists
# ------------------------------------------------------------------------------

def test_supplies_and_ports_take_the_macro_names():
    lines = generator.routed_subcircuit(module({"_1_": inverter("sky130_fd_sc_hd__inv_1", [3], [20]),
                                                "_2_": inverter("sky130_fd_sc_hd__inv_1", [20], [12])}), PORTS)
    assert lines[0].split()[2:] == ["rst_n", "sclk", "sdi", "le", "sdo", "stored4", "stored3", "stored2", "stored1",
                                     "stored0", "t4", "t3", "t2", "t1", "t0", "vdd", "vss"]
    assert "Xcell_1 sclk vss vss vdd vdd inner sky130_fd_sc_hd__inv_1" in lines
    assert "Xcell_2 inner vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends trim_register"


def test_an_unconnected_output_gets_a_net_of_its_own():
    lines = generator.routed_subcircuit(module({"clkload0": inverter("sky130_fd_sc_hd__clkinv_1", [3], None)}), PORTS)
    assert "Xclkload0 sclk vss vss vdd vdd open_clkload0_Y sky130_fd_sc_hd__clkinv_1" in lines


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(generator.NetlistError, match="nokit_inv is not in the kit's netlist"):
        generator.routed_subcircuit(module({"_1_": inverter("nokit_inv", [3], [20])}), PORTS)


def test_a_constant_on_a_pin_fails():
    with pytest.raises(generator.NetlistError, match="pin A of instance _1_ is not connected to one net"):
        generator.routed_subcircuit(module({"_1_": inverter("sky130_fd_sc_hd__inv_1", ["0"], [20])}), PORTS)


def test_a_module_of_another_name_fails():
    with pytest.raises(generator.NetlistError, match="has no module trim_register"):
        generator.routed_subcircuit({"modules": {}}, PORTS)
