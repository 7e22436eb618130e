import pytest

from rubtsense import forked, sim

DECK = """* conversion
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
.tran 1n 8.2u
.control
* kept quiet
save v(done) v(vreg)
+ i(vdda)
stop when v(done) > 0.6
run
wrdata conversion.data v(done) v(vreg)
+ i(vdda)
.endc
.end
"""


def test_deck_loses_its_control_block_and_steps_far_away():
    circuit, save, vectors = forked.split_deck(DECK, 3.3, 0.1)
    assert ".control" not in circuit and "wrdata" not in circuit
    assert "vdda vdda_source 0 pulse(3.3 3.4 1.000000e+00 1e-09 1e-09 1 2)" in circuit
    assert save == "save v(done) v(vreg) i(vdda)"
    assert vectors == ["v(done)", "v(vreg)", "i(vdda)"]


def test_step_comes_at_its_time_with_a_1_ns_edge():
    assert forked.pulse(3.0, 0.1, 4.25e-6) == "pulse(3 3.1 4.250000e-06 1e-09 1e-09 1 2)"


@pytest.mark.parametrize("broken", [
    DECK.replace(".control", "").replace(".endc", ""),
    DECK.replace("vdda vdda_source 0 {vdd}", "vdda vdda_source 0 {vdd}\nvdda vdda_source 0 {vdd}"),
    DECK.replace("wrdata conversion.data", "echo"),
])
def test_deck_without_one_control_block_source_or_write_fails(broken):
    with pytest.raises(sim.SimulationError):
        forked.split_deck(broken, 3.3, 0.1)
