import pytest

from rubtsense import control
from rubtsense.benches import conversion
from rubtsense.sim import SimulationError

DECK = """\
vclk clk_source 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
vstart start_source 0 pwl(0 0 250n 0 251n {vddd})
"""


def test_settle_count_read_from_the_rtl():
    assert control.settle_cycles() == 32
    assert control.settle_cycles("  localparam int SETTLE_CYCLES = 64;\n") == 64


def test_first_drawn_core_settled_at_six_point_nine_two_us():
    assert control.settled_time(DECK, 64) == pytest.approx(6.9205e-6)


def test_settled_follows_the_count_start_and_clock():
    assert control.settled_time(DECK, 32) == pytest.approx(3.7205e-6)
    later = DECK.replace("250n 0 251n", "350n 0 351n")
    assert control.settled_time(later, 32) == pytest.approx(3.8205e-6)
    slower = DECK.replace("49n 100n", "249n 500n")
    assert control.settled_time(slower, 32) == pytest.approx(20.5e-9 + 35 * 500e-9)


def test_conversion_bench_uses_the_deck_and_the_rtl():
    deck = conversion.DECK.read_text()
    assert conversion.SETTLED_S == control.settled_time(deck, control.settle_cycles())


def test_start_on_a_clock_edge_fails():
    with pytest.raises(SimulationError, match="CLK edge"):
        control.settled_time(DECK.replace("250n 0 251n", "320n 0 321n"), 32)


def test_missing_parameter_fails():
    with pytest.raises(SimulationError, match="SETTLE_CYCLES"):
        control.settle_cycles("localparam int TIMEOUT_SHORT = 96;")
