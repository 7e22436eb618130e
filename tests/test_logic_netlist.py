import pytest

from rubtsense import logic_netlist

LIBERTY = """
library (test) {
  cell (inv) { area : 4.0; }
  cell (flop) { area : 40.0; }
}
"""

CELLS = """
.subckt inv Y A VDD VSS
.ends
.subckt flop Q CLK D
+ RESET_B VDD VSS
.ends
"""

ROUTED_CAPS = {"CLK": 3e-15, "RST_N": 4e-15, "CODE[0]": 5e-15, "CODE[1]": 6e-15, "toggle": 7e-15}


def design(types=("flop", "inv")):
    flop, inv = types
    return {"modules": {"rubtsense_ctrl": {
        "ports": {
            "CLK": {"direction": "input", "bits": [2]},
            "RST_N": {"direction": "input", "bits": [3]},
            "CODE": {"direction": "output", "bits": [4, 5]},
        },
        "cells": {
            "$flop": {"type": flop, "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                      "connections": {"Q": [4], "CLK": [2], "D": [6], "RESET_B": [3]}},
            "$inv": {"type": inv, "port_directions": {"Y": "output", "A": "input"},
                     "connections": {"Y": [6], "A": [4]}},
            "$buf": {"type": inv, "port_directions": {"Y": "output", "A": "input"},
                     "connections": {"Y": [5], "A": [6]}},
        },
        "netnames": {"toggle": {"hide_name": 0, "bits": [6]}, "$auto": {"hide_name": 1, "bits": [6]}},
    }}}


def test_pin_order_across_continuation_lines():
    assert logic_netlist.cell_pins(CELLS)["flop"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_split_supplies_follow_the_clock():
    text = logic_netlist.write_spice(design(), logic_netlist.cell_pins(CELLS), LIBERTY, ROUTED_CAPS, split_supplies=True)
    flop = next(line for line in text.splitlines() if line.endswith(" flop"))
    assert "VDD_CLK" in flop.split()


def test_unknown_cell_fails():
    with pytest.raises(logic_netlist.NetlistError, match="no kit subcircuit"):
        logic_netlist.write_spice(design(("flop", "nand")), logic_netlist.cell_pins(CELLS), LIBERTY, ROUTED_CAPS)


def flop(clock, q, q_n):
    return {"type": "sg13g2_dfrbp_1",
            "port_directions": {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
            "connections": {"Q": [q], "Q_N": [q_n], "CLK": [clock], "D": [q_n], "RESET_B": [4]}}


def test_ripple_stages_join_the_domain_of_their_chain():
    module = {
        "ports": {
            "PTAT_CLK": {"direction": "input", "bits": [2]},
            "COMP_CLK": {"direction": "input", "bits": [3]},
            "RST_N": {"direction": "input", "bits": [4]},
            "ENABLE": {"direction": "input", "bits": [5]},
        },
        "cells": {
            "period_first": flop(2, 10, 11),
            "period_second": flop(11, 12, 13),
            "clock_and": {"type": "sg13g2_and2_1", "port_directions": {"A": "input", "B": "input", "X": "output"},
                          "connections": {"A": [3], "B": [5], "X": [20]}},
            "count_first": flop(20, 21, 22),
            "count_second": flop(22, 23, 24),
            "count_third": flop(24, 25, 26),
        },
        "netnames": {},
    }
    domain = logic_netlist.domains(module)
    assert domain["period_first"] == "ptat"
    assert domain["period_second"] == "ptat"
    assert domain["clock_and"] == "comp"
    assert domain["count_first"] == "comp"
    assert domain["count_second"] == "ripple"
    assert domain["count_third"] == "ripple"


# ROUTED BLOCK
def routed_design():
    """The small design as the flow writes it: ports sorted, a fill cell and a bus net."""
    block = design()["modules"]["rubtsense_ctrl"]
    block["ports"] = {name: block["ports"][name] for name in ("CODE", "CLK", "RST_N")}
    block["cells"]["fill"] = {"type": "inv", "port_directions": {"Y": "output", "A": "input"}, "connections": {}}
    return {"modules": {"rubtsense_ctrl": block}}



def test_routed_netlist_takes_the_spef_capacitance():
    text = logic_netlist.write_spice(routed_design(), logic_netlist.cell_pins(CELLS), LIBERTY, ROUTED_CAPS)
    loads = {line.split()[1]: line.split()[-1] for line in text.splitlines() if line.startswith("xw_")}
    assert loads == {"CLK": "c=3.000e-15", "RST_N": "c=4.000e-15", "CODE0": "c=5.000e-15",
                     "CODE1": "c=6.000e-15", "toggle": "c=7.000e-15"}


def test_routed_netlist_keeps_the_rtl_port_order_and_drops_fill():
    text = logic_netlist.write_spice(routed_design(), logic_netlist.cell_pins(CELLS), LIBERTY, ROUTED_CAPS)
    assert ".subckt rubtsense_ctrl CLK RST_N CODE0 CODE1 VDD VSS" in text
    assert "left out: inv 1" in text
    assert sum(1 for line in text.splitlines() if line.startswith("x") and not line.startswith("xw_")) == 3


def test_net_missing_from_the_spef_fails():
    caps = {name: value for name, value in ROUTED_CAPS.items() if name != "CODE[1]"}
    with pytest.raises(logic_netlist.NetlistError, match="no net CODE1"):
        logic_netlist.write_spice(routed_design(), logic_netlist.cell_pins(CELLS), LIBERTY, caps)
