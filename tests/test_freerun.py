from pathlib import Path

import numpy as np
import pytest

from rubtsense import freerun, sim

VDDD = 1.2
STEP = 10e-12


def clock(t, period, delay):
    return np.where(np.mod(t - delay, period) < period / 2, VDDD, 0.0) * (t >= delay)


def run(ptat=20e-9, comp=3e-9, drift=0.0, supply=100e-6, length=50e-9):
    """Waveforms of a free-running run, shaped like the search's wrdata file."""
    t = np.arange(0, length, STEP)
    return {
        "time": t,
        "v(ptat_clk)": clock(t, ptat, 1.005e-9),
        "v(comp_clk)": clock(t, comp, 0.5e-9),
        "v(vreg)": 1.2 + drift * t,
        "i(vdda)": np.full_like(t, -supply),
    }


def test_known_periods_and_current():
    figures = freerun.analyse(run(), VDDD)
    assert figures["ptat_period"] == pytest.approx(20e-9, rel=1e-3)
    assert figures["comp_period"] == pytest.approx(3e-9, rel=1e-3)
    assert figures["supply"] == pytest.approx(100e-6)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_drift_sign_and_size():
    rising = freerun.analyse(run(drift=1e4), VDDD)
    falling = freerun.analyse(run(drift=-1e4), VDDD)
    assert rising["drift_mv"] == pytest.approx(0.2, rel=1e-2)
    assert falling["drift_mv"] == pytest.approx(-0.2, rel=1e-2)
    assert rising["drift"] == pytest.approx(1e4, rel=1e-2)


def test_double_comp_period_halves_the_ratio():
    single = freerun.analyse(run(comp=3e-9), VDDD)
    double = freerun.analyse(run(comp=6e-9, length=60e-9), VDDD)
    assert single["ptat_period"] / single["comp_period"] == pytest.approx(
        2 * double["ptat_period"] / double["comp_period"], rel=2e-3)


def test_run_ending_inside_the_window_fails():
    with pytest.raises(ValueError):
        freerun.analyse(run(length=35e-9), VDDD)
    with pytest.raises(ValueError):
        freerun.analyse(run(length=41.5e-9), VDDD)


def test_stopped_compensation_ring_fails():
    data = run()
    data["v(comp_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="compensation"):
        freerun.analyse(data, VDDD)


def test_garbled_waveform_fails():
    data = run()
    data["v(vreg)"][100] = np.nan
    data["v(ptat_clk)"][100] = np.nan
    with pytest.raises(ValueError):
        freerun.analyse(data, VDDD)


def point(ratio, vreg):
    return freerun.Point(ratio * 3.0, 3.0, vreg, vreg, 0.0, 100.0, 80.0, 1)


def test_log_slope_in_both_orders():
    low, high = point(6.0, 1.20), point(6.0 * np.exp(0.01), 1.21)
    assert freerun.log_slope(low, high) == pytest.approx(1.0, rel=1e-6)
    assert freerun.log_slope(high, low) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        freerun.log_slope(low, point(6.1, 1.20))


def test_labels_are_distinct():
    assert freerun.label(-40) == "m40"
    assert freerun.label(27) == "p27"
    assert freerun.label(3.6) == "p3p6"


def test_later_window_needs_a_longer_run():
    data = run(length=70e-9)
    second = freerun.analyse(data, VDDD)
    third = freerun.analyse(data, VDDD, skip=2)
    assert third["start"] == pytest.approx(second["start"] + 20e-9, rel=1e-3)
    assert third["ptat_period"] == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(ValueError):
        freerun.analyse(run(length=55e-9), VDDD, skip=2)


# FIRST GUESS OF A NEW CASE
def search_with(solved, process="ss"):
    context = sim.Context(Path("h"), Path("n"), Path("."), 27.0, 3.0, 1.08, 1.2, process)
    search = freerun.Search(context, "guess")
    search.solved = [(temp, load, jump, (3.0, 1.08, aim)) for temp, load, jump, aim in solved]
    if solved:
        search.temp = solved[-1][0]
    return search


def law_ratio(process, temp, other):
    s27, slope, curvature = freerun.SINK_LAW[process]
    return np.exp(slope * (temp - other) + curvature * ((temp - 27.0) ** 2 - (other - 27.0) ** 2))


def test_first_case_follows_the_process_law():
    for process in ("tt", "ss", "ff"):
        search = search_with([], process)
        search.guess(freerun.Case("p27", 27.0, 3.0, 1.08, 1.2), 1.2)
        assert search.load == pytest.approx(freerun.SINK_LAW[process][0])
    # The sink falls as it warms at every process
    search = search_with([], "ff")
    search.guess(freerun.Case("m40", -40.0, 3.0, 1.08, 1.2), 1.2)
    cold = search.load
    search.guess(freerun.Case("p120", 120.0, 3.0, 1.08, 1.2), 1.2)
    assert cold > search.load


def test_unknown_process_starts_from_the_typical_law():
    search = search_with([], "nokit")
    search.guess(freerun.Case("p27", 27.0, 3.0, 1.08, 1.2), 1.2)
    assert search.load == pytest.approx(freerun.SINK_LAW["tt"][0])
    assert search.jump == pytest.approx(freerun.FIRST_JUMP)


def test_sink_scales_the_law_from_the_nearest_solved_case():
    # The model bench's order: -40 and -38 °C solved, then 0 °C
    search = search_with([(-40.0, 72.198e-6, 2.07e-3, 1.2), (-38.0, 71.981e-6, 2.35e-3, 1.2)])
    search.guess(freerun.Case("p0", 0.0, 3.0, 1.08, 1.2), 1.2)
    assert search.load == pytest.approx(71.981e-6 * law_ratio("ss", 0.0, -38.0))
    assert search.jump == pytest.approx(2.35e-3)
    assert 60e-6 < search.load < 72e-6


def test_nearest_case_is_taken_whatever_the_order():
    search = search_with([(120.0, 62.6e-6, 3e-3, 1.2), (-40.0, 72.2e-6, 1e-3, 1.2)])
    search.guess(freerun.Case("p100", 100.0, 3.0, 1.08, 1.2), 1.2)
    assert search.load == pytest.approx(62.6e-6 * law_ratio("ss", 100.0, 120.0))


def test_sink_goes_as_vreg_cubed_to_another_aim():
    search = search_with([(40.0, 65.75e-6, 3e-3, 1.2)])
    search.guess(freerun.Case("high", 40.0, 3.0, 1.08, 1.21), 1.21)
    assert search.load == pytest.approx(65.75e-6 * (1.21 / 1.2) ** 3)
    # A case at the same aim is preferred to a nearer one at another aim
    search = search_with([(27.0, 66.5e-6, 3e-3, 1.2), (40.0, 67.7e-6, 3e-3, 1.21)])
    search.guess(freerun.Case("p40", 40.0, 3.0, 1.08, 1.2), 1.2)
    assert search.load == pytest.approx(66.5e-6 * law_ratio("ss", 40.0, 27.0))
