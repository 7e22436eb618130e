import numpy as np
import pytest

from rubtsense import conversion
from rubtsense.sim import SimulationError

VDDD = 1.2
STEP = 20e-12


def clock(t, period, delay=0.0):
    return np.where(np.mod(t - delay, period) < period / 2, VDDD, 0.0) * (t >= delay)


def record(code=80, comp_period=4e-9, opening=1.0e-6, width=320e-9, done=True, err=False, current=100e-6):
    """Waveforms of an ideal conversion, shaped like the conversion bench's wrdata file."""
    t = np.arange(0, 2e-6, STEP)
    data = {
        "time": t,
        "v(xdut.gate)": np.where((t >= opening) & (t < opening + width), VDDD, 0.0),
        "v(xdut.comp_clk)": clock(t, comp_period, 1e-9),
        "v(start)": np.where(t > 0.1e-6, VDDD, 0.0),
        "v(done)": np.where(t > 1.8e-6, VDDD * done, 0.0),
        "v(err)": np.where(t > 1.8e-6, VDDD * err, 0.0),
        "v(vreg)": np.where((t > 1.2e-6) & (t < 1.21e-6), 1.25, 1.2),
        "i(vdda)": np.full_like(t, -current * 0.7),
        "i(vddd)": np.full_like(t, -current * 0.3),
    }
    for bit in range(16):
        data[f"v(code{bit})"] = np.full_like(t, VDDD * ((code >> bit) & 1))
    return data


def test_known_conversion():
    figures = conversion.analyse(record(), VDDD, 16)
    assert figures["code"] == 80
    assert figures["ratio"] == pytest.approx(80.0, rel=2e-3)
    assert figures["code_error"] < 0.2
    assert figures["ptat_period_ns"] == pytest.approx(20.0, rel=1e-3)
    assert figures["comp_period_ns"] == pytest.approx(4.0, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["vreg_peak_v"] == pytest.approx(1.25)
    assert figures["vreg_window_max_v"] == pytest.approx(1.25)
    assert figures["vreg_window_min_v"] == pytest.approx(1.2)


def test_code_bits_in_order():
    figures = conversion.analyse(record(code=0b1000000000000001), VDDD, 16)
    assert figures["code"] == 32769
    assert conversion.analyse(record(code=2), VDDD, 16)["code"] == 2


def test_code_off_by_two_is_seen_both_ways():
    assert conversion.analyse(record(code=82), VDDD, 16)["code_error"] == pytest.approx(2.0, abs=0.2)
    assert conversion.analyse(record(code=78), VDDD, 16)["code_error"] == pytest.approx(2.0, abs=0.2)


def test_double_comp_period_halves_the_ratio():
    figures = conversion.analyse(record(comp_period=8e-9), VDDD, 16)
    assert figures["ratio"] == pytest.approx(40.0, rel=2e-3)


def test_unfinished_conversion_fails():
    with pytest.raises(SimulationError, match="DONE"):
        conversion.analyse(record(done=False), VDDD, 16)


def test_error_flag_fails():
    with pytest.raises(SimulationError, match="ERR"):
        conversion.analyse(record(err=True), VDDD, 16)


def test_missing_gate_fails():
    data = record()
    data["v(xdut.gate)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="gate pulse"):
        conversion.analyse(data, VDDD, 16)


def test_missing_vector_fails():
    data = record()
    del data["v(code7)"]
    with pytest.raises(SimulationError, match="code7"):
        conversion.analyse(data, VDDD, 16)


def test_half_level_code_bit_fails():
    data = record()
    data["v(code3)"][-1] = 0.6
    with pytest.raises(SimulationError, match="CODE3"):
        conversion.analyse(data, VDDD, 16)


def test_named_file_round_trip(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(a) i(vdda)\n 0 0 0\n 1e-9 1 2\n 2e-9 0 4\n")
    data = conversion.read_named(path)
    assert list(data) == ["time", "v(a)", "i(vdda)"]
    assert data["i(vdda)"][2] == 4


@pytest.mark.parametrize("text", ["0 0\n1 1\n2 2\n", " time v(a)\n 0 0\n 1e-9\n", " time v(a)\n"])
def test_garbled_named_files_fail(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(SimulationError):
        conversion.read_named(path)


def test_shift_brings_the_pulse_ratio_to_one_period():
    assert conversion.shift_c(80.0, 80.16, 0.01, 16) == pytest.approx(1.0)
    assert conversion.shift_c(80.16, 80.0, 0.01, 16) == pytest.approx(-1.0)
    assert conversion.shift_c(80.0, 80.16, 0.01, 1) == pytest.approx(16.0)


def test_shift_refuses_an_empty_pulse_or_a_flat_slope():
    with pytest.raises(ValueError):
        conversion.shift_c(80.0, 80.16, 0.01, 0)
    with pytest.raises(ValueError):
        conversion.shift_c(80.0, 80.16, 0.0, 16)


def test_vreg_before_a_moment():
    data = record()
    assert conversion.vreg_before(data, 1.0e-6, 0.5e-6) == pytest.approx(1.2)
    assert conversion.vreg_before(data, 1.22e-6, 0.04e-6) == pytest.approx(1.2125, abs=1e-3)
    with pytest.raises(SimulationError):
        conversion.vreg_before(data, 3e-6, 0.5e-6)


def test_ratio_error_against_n_free_running_ratios():
    assert conversion.ratio_error_c(80.16, 5.0, 0.01, 16) == pytest.approx(1.0)
    assert conversion.ratio_error_c(79.84, 5.0, 0.01, 16) == pytest.approx(-1.0)
    assert conversion.ratio_error_c(80.0, 5.0, 0.01, 16) == pytest.approx(0.0, abs=1e-9)
