import numpy as np
import pytest

from rubtsense import logic_current
from rubtsense.sim import SimulationError

GATE = logic_current.GATE


def waveform(gate_edges=((2e-9, 6e-9),), points=801):
    t = np.linspace(0, 8e-9, points)
    gate = np.zeros_like(t)
    for rise, fall in gate_edges:
        gate[(t >= rise) & (t < fall)] = 1.2
    return {
        "time": t,
        GATE: gate,
        "i(vvdd_comp)": np.full_like(t, -40e-6),
        "i(vvdd_ptat)": -10e-6 * (1 + np.sin(2 * np.pi * t / 1e-9)),
    }


# MEAN OVER THE WINDOW
def test_known_means_inside_the_gate():
    data = waveform()
    data["i(vvdd_comp)"][data["time"] < 1.9e-9] = -1e-3
    currents, opening, closing = logic_current.window_currents(data, {"comp": "i(vvdd_comp)", "ptat": "i(vvdd_ptat)"})
    assert opening == pytest.approx(2e-9, abs=2e-11)
    assert closing == pytest.approx(6e-9, abs=2e-11)
    assert currents["comp"] == pytest.approx(40.0, rel=1e-6)
    assert currents["ptat"] == pytest.approx(10.0, rel=1e-2)


def test_labels_follow_their_vectors_in_either_order():
    data = waveform()
    forward, _, _ = logic_current.window_currents(data, {"a": "i(vvdd_comp)", "b": "i(vvdd_ptat)"})
    backward, _, _ = logic_current.window_currents(data, {"a": "i(vvdd_ptat)", "b": "i(vvdd_comp)"})
    assert forward["a"] == pytest.approx(backward["b"])
    assert forward["b"] == pytest.approx(backward["a"])
    assert forward["a"] != pytest.approx(forward["b"])


def test_missing_vector_fails():
    with pytest.raises(SimulationError, match="no vector"):
        logic_current.window_currents(waveform(), {"clk": "i(vvdd_clk)"})


def test_garbled_current_fails():
    data = waveform()
    data["i(vvdd_comp)"][400] = np.nan
    with pytest.raises(SimulationError, match="not numbers"):
        logic_current.window_currents(data, {"comp": "i(vvdd_comp)"})


def test_two_gate_pulses_fail():
    data = waveform(gate_edges=((1e-9, 2e-9), (4e-9, 6e-9)))
    with pytest.raises(SimulationError, match="one gate pulse"):
        logic_current.window_currents(data, {"comp": "i(vvdd_comp)"})


def test_gate_that_never_closes_fails():
    data = waveform(gate_edges=((2e-9, 9e-9),))
    with pytest.raises(SimulationError):
        logic_current.window_currents(data, {"comp": "i(vvdd_comp)"})


# START STATE
NETLIST = """\
x1 busy CLK n3 RST_N VDD_CLK VDD_PTAT VDD_COMP VDD_RIPPLE VSS sg13g2_dfrbpq_1
x2 cycles_1 CLK n4 RST_N VDD_CLK VSS sg13g2_dfrbpq_1
x3 gate PTAT_CLK n5 clear VDD_PTAT VSS sg13g2_dfrbpq_1
x4 n6 n7 n8 VDD_CLK VSS sg13g2_nand2_1
"""


def test_slave_latch_set_for_every_clk_flip_flop():
    lines = logic_current.initial_conditions(NETLIST, 1.2, {"busy": 1, "cycles_1": 0})
    assert lines == [
        ".ic v(xlogic.x1.net5)=1.2 v(xlogic.x1.net2)=0",
        ".ic v(xlogic.x2.net5)=0 v(xlogic.x2.net2)=1.2",
    ]


def test_flip_flop_without_a_state_fails():
    with pytest.raises(SimulationError, match="cycles_1"):
        logic_current.initial_conditions(NETLIST, 1.2, {"busy": 1})


def test_supply_without_flip_flops_fails():
    with pytest.raises(SimulationError, match="no flip-flops"):
        logic_current.initial_conditions(NETLIST, 1.2, {}, supply="VDD_NONE")


def test_flip_flop_behind_a_port_buffer_takes_the_port_state():
    netlist = NETLIST + "x5 net21 CLK n9 RST_N VDD_CLK VSS sg13g2_dfrbpq_1\nx6 DONE net21 VDD_CLK VSS sg13g2_buf_1\n"
    lines = logic_current.initial_conditions(netlist, 1.2, {"busy": 1, "cycles_1": 0, "DONE": 1})
    assert ".ic v(xlogic.x5.net5)=1.2 v(xlogic.x5.net2)=0" in lines


def test_flip_flop_of_another_kind_fails():
    netlist = NETLIST + "x5 busy CLK n9 RST_N VDD_CLK VSS sg13g2_dfrbpq_2\n"
    with pytest.raises(SimulationError, match="sg13g2_dfrbpq_2"):
        logic_current.initial_conditions(netlist, 1.2, {"busy": 1, "cycles_1": 0})


def test_settle_count_state():
    state = logic_current.clk_state(61)
    assert sum(state[f"cycles_{bit}"] << bit for bit in range(11)) == 61
    assert state["busy"] == 1 and state["settled"] == 0


# DECK
def test_deck_refuses_periods_too_close(tmp_path):
    with pytest.raises(SimulationError, match="three"):
        logic_current.deck(5e-9, 2e-9, 1.2, netlist=tmp_path / "none.spice")


def test_deck_needs_the_netlist(tmp_path):
    with pytest.raises(SimulationError, match="make flow"):
        logic_current.deck(19.5e-9, 3e-9, 1.2, netlist=tmp_path / "none.spice")


def test_ring_clocks_driven_from_a_counted_supply_with_unloaded_twins(tmp_path):
    netlist = tmp_path / "logic.spice"
    netlist.write_text("\n".join(f"x{index} {net} CLK n{index} RST_N VDD_CLK VSS sg13g2_dfrbpq_1"
                                 for index, net in enumerate(logic_current.clk_state())))
    lines = logic_current.deck(20e-9, 3e-9, 1.2, netlist=netlist).splitlines()
    for name in logic_current.RING_CLOCKS:
        assert f"xdrive_{name} {name} {name}_source vdd_clock_drivers 0 sg13g2_buf_2" in lines
        assert f"xtwin_{name} {name}_twin {name}_source vdd_clock_twins 0 sg13g2_buf_2" in lines
    assert not any(line.startswith(f"xdrive_{name} ") and "vdd_drivers" in line
                   for name in logic_current.RING_CLOCKS for line in lines)


def test_clock_load_counts_in_the_logic_share():
    currents = {"clk": 10.0, "ptat": 8.0, "comp": 23.0, "ripple": 14.0,
                "clock_drivers": 9.0, "clock_twins": 6.0, "drivers": 50.0}
    load, logic = logic_current.logic_share(currents)
    assert load == pytest.approx(3.0)
    assert logic == pytest.approx(58.0)


# COUNTER READ-OUT
def test_code_read_at_the_counter_flip_flops():
    data = {logic_current.COUNT.format(bit=bit): np.array([0.0, 1.2 * ((0x5A >> bit) & 1)]) for bit in range(16)}
    assert logic_current.counted_code(data, 1.2) == 0x5A


def test_counter_bit_between_levels_fails():
    data = {logic_current.COUNT.format(bit=bit): np.array([0.0, 0.0]) for bit in range(16)}
    data[logic_current.COUNT.format(bit=3)][-1] = 0.6
    with pytest.raises(SimulationError, match="bit 3"):
        logic_current.counted_code(data, 1.2)
