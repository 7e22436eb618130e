import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubtsense import measure, sim, trim

CASES = Path(__file__).parent / "cases"


def square(period, duty=0.5, cycles=8, edge=50e-12, delay=0.3e-9, high=1.2, step=10e-12):
    """A trapezoidal clock sampled on a fixed step, with its first rise at delay."""
    t = np.arange(0, delay + cycles * period, step)
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    v = high * (rising - falling)
    v[t < delay] = 0
    return t, v


# EDGES AND PERIODS
def test_period_of_known_clock():
    t, v = square(20e-9)
    assert measure.mean_period(t, v, 0.6) == pytest.approx(20e-9, rel=1e-4)


def test_period_tells_apart_clocks_a_factor_two_apart():
    t, v = square(4e-9, cycles=16)
    assert measure.mean_period(t, v, 0.6) == pytest.approx(4e-9, rel=1e-3)
    assert measure.mean_period(t, v, 0.6) != pytest.approx(8e-9, rel=0.1)


def test_rising_and_falling_edges_are_not_swapped():
    t, v = square(10e-9, duty=0.3, cycles=2)
    rise = measure.edges(t, v, 0.6, rising=True)
    fall = measure.edges(t, v, 0.6, rising=False)
    assert rise[0] == pytest.approx(0.3e-9 + 25e-12, abs=1e-12)
    assert fall[0] == pytest.approx(0.3e-9 + 3e-9 + 25e-12, abs=1e-12)


def test_pulse_width_and_ratio():
    t, v = square(200e-9, duty=0.4, cycles=1)
    width = measure.pulse_width(t, v, 0.6)
    assert width == pytest.approx(80e-9, rel=1e-4)
    assert measure.ratio(width, 4e-9) == pytest.approx(20.0, rel=1e-4)
    assert measure.ratio(4e-9, width) == pytest.approx(0.05, rel=1e-4)


def test_last_periods_only():
    t1, v1 = square(10e-9, cycles=4)
    t2, v2 = square(20e-9, cycles=4, delay=0)
    t = np.concatenate([t1, t2 + t1[-1] + 10e-12])
    v = np.concatenate([v1, v2])
    assert measure.mean_period(t, v, 0.6, count=3) == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(ValueError, match="steady"):
        measure.mean_period(t, v, 0.6)


# BAD WAVEFORMS
def test_flat_line_has_no_period():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ValueError, match="edges"):
        measure.periods(t, np.full_like(t, 1.2), 0.6)


def test_too_few_cycles_for_count():
    t, v = square(20e-9, cycles=3)
    with pytest.raises(ValueError, match="need at least 8"):
        measure.periods(t, v, 0.6, count=7)


def test_pulse_that_never_falls():
    t = np.linspace(0, 1e-6, 100)
    v = np.where(t > 0.5e-6, 1.2, 0.0)
    with pytest.raises(ValueError, match="never falls"):
        measure.pulse_width(t, v, 0.6)


@pytest.mark.parametrize("name", ["garbled_nan.data", "time_reversed.data"])
def test_garbled_files_fail(name):
    t, v = np.loadtxt(CASES / name, unpack=True)
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.6)


@pytest.mark.parametrize("name", ["truncated.data", "text_only.data"])
def test_unreadable_files_fail(name):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="no waveform"):
        sim.read_wrdata(tmp_path / "absent.data")


def test_mismatched_columns_fail():
    with pytest.raises(ValueError, match="shape"):
        measure.edges(np.arange(5.0), np.arange(4.0), 1)


# FIGURES FROM NGSPICE OUTPUT
def test_parse_figures():
    text = "ptat_period_ns = 20.5\nnoise here\nspeed_ratio=4.1e0\n  comp_period_ns = -3\n"
    assert sim.parse(text) == {"ptat_period_ns": 20.5, "speed_ratio": 4.1, "comp_period_ns": -3.0}


def test_context_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimulationError, match="SIGNOFF_HEADER"):
        sim.Context.from_env()


# TWO-POINT TRIM
TEMPS = [-40.0, -15.0, 10.0, 35.0, 60.0, 80.0, 120.0]


def test_linear_ratio_trims_to_zero():
    ratios = [5.0 * (t + 273.15) / 300.15 for t in TEMPS]
    slope, offset, residual = trim.two_point(TEMPS, ratios)
    assert slope == pytest.approx(5.0 / 300.15)
    assert np.max(np.abs(residual)) < 1e-9


def test_known_bow_gives_known_residual():
    # A parabola through zero at both trim points, peaking 1 °C of ratio midway
    slope = 0.0166
    bow = [(t + 40) * (t - 80) / (60 * -60) for t in TEMPS]
    ratios = [4.0 + slope * t + slope * b for t, b in zip(TEMPS, bow)]
    _, _, residual = trim.two_point(TEMPS, ratios)
    assert residual[TEMPS.index(-40.0)] == pytest.approx(0, abs=1e-9)
    assert residual[TEMPS.index(80.0)] == pytest.approx(0, abs=1e-9)
    assert residual[TEMPS.index(10.0)] == pytest.approx(50 * 70 / 3600, rel=1e-6)
    assert residual[TEMPS.index(120.0)] == pytest.approx(160 * 40 / -3600, rel=1e-6)
    assert trim.worst(residual) == pytest.approx(160 * 40 / 3600, rel=1e-6)


def test_residual_sign_follows_the_error():
    ratios = [5.0 * (t + 273.15) / 300.15 for t in TEMPS]
    ratios[TEMPS.index(35.0)] += 0.0333 * 5.0 / 300.15
    _, _, residual = trim.two_point(TEMPS, ratios)
    assert residual[TEMPS.index(35.0)] == pytest.approx(0.0333, rel=1e-6)


def test_worst_in_both_orders():
    assert trim.worst([0.5, -1.5, 1.0]) == 1.5
    assert trim.worst([1.0, -1.5, 0.5][::-1]) == 1.5
    assert trim.worst([-0.2, 0.7]) == 0.7
    assert trim.worst([0.7, -0.2]) == 0.7


def test_trim_needs_its_points():
    with pytest.raises(ValueError, match="trim temperatures"):
        trim.two_point([-40.0, 27.0], [4.0, 5.0])
    with pytest.raises(ValueError, match="length"):
        trim.two_point([-40.0, 80.0], [4.0])
    with pytest.raises(ValueError, match="finite"):
        trim.two_point([-40.0, 80.0], [4.0, float("nan")])
    with pytest.raises(ValueError):
        trim.worst([])


def test_shift_in_degrees():
    slope = trim.nominal_slope(5.0, 27.0)
    assert slope == pytest.approx(5.0 / 300.15)
    assert trim.shift_c(5.0, 5.0 * 1.0033, slope) == pytest.approx(0.99, rel=0.01)
    assert trim.shift_c(5.0 * 1.0033, 5.0, slope) == pytest.approx(-0.99, rel=0.01)
    with pytest.raises(ValueError):
        trim.shift_c(5.0, 5.1, 0.0)


# CPU TIME OF A BENCH
def test_cpu_time_counts_a_waited_child():
    before = sim.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    assert sim.cpu_seconds() - before > 0.2
