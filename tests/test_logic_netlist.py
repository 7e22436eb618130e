import pytest

from rubtsense import logic_netlist

LIBERTY = """
library (test) {
  default_wire_load : "large";
  cell (inv) { area : 4.0; }
  cell (flop) { area : 40.0; }
  wire_load ("small") {
    capacitance : 0.0001;
    fanout_length (1, 10);
    fanout_length (5, 30);
    resistance : 0.001;
    slope : 2;
  }
  wire_load ("large") {
    capacitance : 0.0002;
    fanout_length (1, 20);
    fanout_length (5, 60);
    resistance : 0.001;
    slope : 5;
  }
  wire_load_selection (table) {
    wire_load_from_area (0, 100, small);
    wire_load_from_area (100, 1000, large);
  }
}
"""

CELLS = """
.subckt inv Y A VDD VSS
.ends
.subckt flop Q CLK D
+ RESET_B VDD VSS
.ends
"""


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


def test_wire_load_chosen_by_area():
    assert logic_netlist.wire_load(LIBERTY, 50)["name"] == "small"
    assert logic_netlist.wire_load(LIBERTY, 500)["name"] == "large"
    assert logic_netlist.wire_load(LIBERTY, 5000)["name"] == "large"


def test_wire_length_between_and_beyond_the_points():
    model = logic_netlist.wire_load(LIBERTY, 50)
    assert logic_netlist.wire_length(model, 1) == pytest.approx(10)
    assert logic_netlist.wire_length(model, 3) == pytest.approx(20)
    assert logic_netlist.wire_length(model, 7) == pytest.approx(34)
    assert logic_netlist.wire_capacitance(model, 3) == pytest.approx(2e-15)


def test_netlist_has_a_wire_load_on_every_connected_net():
    text = logic_netlist.write_spice(design(), logic_netlist.cell_pins(CELLS), LIBERTY)
    assert ".subckt rubtsense_ctrl CLK RST_N CODE0 CODE1 VDD VSS" in text
    loads = {line.split()[1]: line.split()[-1] for line in text.splitlines() if line.startswith("xw_")}
    assert set(loads) == {"CLK", "RST_N", "CODE0", "CODE1", "toggle"}
    assert loads["CODE0"] == "c=1.500e-15"   # the inverter and the port
    assert loads["CODE1"] == "c=1.000e-15"


def test_split_supplies_follow_the_clock():
    text = logic_netlist.write_spice(design(), logic_netlist.cell_pins(CELLS), LIBERTY, split_supplies=True)
    flop = next(line for line in text.splitlines() if line.endswith(" flop"))
    assert "VDD_CLK" in flop.split()


def test_unknown_cell_fails():
    with pytest.raises(logic_netlist.NetlistError, match="no kit subcircuit"):
        logic_netlist.write_spice(design(("flop", "nand")), logic_netlist.cell_pins(CELLS), LIBERTY)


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
