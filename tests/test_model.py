import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rubtsense import model, records

CASES = Path(__file__).parent / "cases"
# The start-up settles within a part per million of the loop's value in the 32-cycle count, so
# the known answers below hold at the loop's VREG.
LAWS = {"v0": 1.2, "v1": 2e-6, "v2": -1e-8, "p0": 22e-9, "p1": 2.4e-3, "p2": -3e-7, "p3": -6e-9, "p4": 2e-11,
        "p5": -1e-13, "c0": 3.26e-9, "c1": 1.6e-4, "c2": -4.7e-7, "c3": -1.9e-9, "c4": 1e-11, "kp": 1.25, "kc": 2.0,
        "t_start": 0.5e-6, "tau_boost": 0.1e-6, "t_release": 1.2e-6, "kick_v": -0.02, "tau_reg": 0.15e-6}
REGULATOR = {name: LAWS[name] for name in model.REGULATOR_LAWS}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.Model(tmp_path_factory.mktemp("model"))


def law_ratio(laws, temp):
    ptat, comp, _ = model.evaluate(laws, temp)
    return ptat / comp


# KNOWN ANSWERS

@pytest.mark.parametrize("temp, n", [(-40.0, 16), (27.0, 16), (120.0, 16), (-40.0, 1024), (120.0, 1024)])
def test_code_is_n_times_the_law_ratio(compiled, temp, n):
    result = compiled.run(LAWS, temp, n)
    ratio = law_ratio(LAWS, temp)
    assert abs(result["code"] - n * ratio) <= 1
    assert result["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert result["vreg_open"] == pytest.approx(model.evaluate(LAWS, temp)[2], abs=1e-5)


# The ratio stays above the control's plausible minimum of 3.5, below which ERR is set.
def test_longer_compensation_period_lowers_the_code(compiled):
    slower = LAWS | {"c0": 1.5 * LAWS["c0"]}
    assert compiled.run(slower, 27.0, 1024)["code"] == pytest.approx(compiled.run(LAWS, 27.0, 1024)["code"] / 1.5, abs=1)


def test_runs_keep_their_order(compiled):
    jobs = [(120.0, 16), (-40.0, 16), (27.0, 16)]
    results = compiled.runs(LAWS, jobs)
    assert [result["ratio"] for result in results] == pytest.approx([law_ratio(LAWS, temp) for temp, _ in jobs], rel=1e-6)


def test_exact_points_return_their_coefficients():
    x = np.array([-62.0, -27.0, 13.0, 53.0, 88.0])
    (a0, a1, a2), residuals = model.polynomial(x, 1.2 + 3e-6 * x - 2e-8 * x * x, 2)
    assert (a0, a1, a2) == pytest.approx((1.2, 3e-6, -2e-8), rel=1e-6)
    assert np.max(np.abs(residuals)) < 1e-12

    temps = x + model.REFERENCE_C
    periods = 22e-9 * (1 + 2.4e-3 * x - 3e-7 * x ** 2 - 6e-9 * x ** 3)
    law, residuals = model.period_law(temps, periods, 3)
    assert law == pytest.approx((22e-9, 2.4e-3, -3e-7, -6e-9), rel=1e-6)
    assert np.max(np.abs(residuals)) < 1e-9


def sample_of(laws, temp, vreg=None):
    ptat, comp, loop = model.evaluate(laws, temp, vreg)
    return model.Sample(temp, ptat, comp, loop if vreg is None else vreg, loop)


def test_fit_recovers_the_laws_from_samples_off_the_loop_vreg():
    # Windows sit up to 0.3 mV away from the loop's VREG, as the search allows
    offsets = [3e-4, -2e-4, 1e-4, -3e-4, 2e-4]
    samples = []
    offsets += [-1e-4, 3e-4]
    for temp, offset in zip((-50.0, -30.0, 0.0, 45.0, 80.0, 110.0, 130.0), offsets):
        samples.append(sample_of(LAWS, temp, model.evaluate(LAWS, temp)[2] + offset))
    nominal = sample_of(LAWS, 45.0)
    high = sample_of(LAWS, 45.0, model.evaluate(LAWS, 45.0)[2] + 0.01)
    laws, residuals = model.fit_laws(samples, nominal, high, REGULATOR)
    for name in model.LAWS:
        assert laws[name] == pytest.approx(LAWS[name], rel=1e-4, abs=1e-15), name
    assert np.max(np.abs(residuals["ratio"])) < 1e-9
    assert laws["kc"] - laws["kp"] == pytest.approx(0.75, rel=1e-6)


def test_lower_degrees_leave_the_higher_terms_out():
    samples = [sample_of(LAWS, temp) for temp in (-50.0, -30.0, 0.0, 45.0, 80.0, 110.0, 130.0)]
    nominal, high = sample_of(LAWS, 45.0), sample_of(LAWS, 45.0, model.evaluate(LAWS, 45.0)[2] + 0.01)
    laws, residuals = model.fit_laws(samples, nominal, high, REGULATOR, ptat_degree=3, comp_degree=2)
    assert laws["p4"] == laws["p5"] == laws["c3"] == laws["c4"] == 0
    assert np.max(np.abs(residuals["ptat"])) > 1e-4


def test_regulator_laws_pass_through_the_fit():
    samples = [sample_of(LAWS, temp) for temp in (-50.0, -30.0, 0.0, 45.0, 80.0, 110.0, 130.0)]
    nominal, high = sample_of(LAWS, 45.0), sample_of(LAWS, 45.0, model.evaluate(LAWS, 45.0)[2] + 0.01)
    other = {"t_start": 0.7e-6, "tau_boost": 0.3e-6, "t_release": 1.9e-6, "kick_v": -0.017, "tau_reg": 0.26e-6}
    laws, _ = model.fit_laws(samples, nominal, high, other)
    assert {name: laws[name] for name in model.REGULATOR_LAWS} == other
    with pytest.raises(ValueError, match="tau_reg"):
        model.fit_laws(samples, nominal, high, other | {"tau_reg": 0.0})


def test_vreg_slope_sign_in_both_orders():
    low, high = 20e-9, 20e-9 * math.exp(-1.25 * 0.01)
    assert model.vreg_slope(low, 1.20, high, 1.21) == pytest.approx(1.25)
    assert model.vreg_slope(high, 1.21, low, 1.20) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        model.vreg_slope(low, 1.20, high, 1.20)


def test_tail_of_a_known_exponential_from_either_side():
    t = np.linspace(0, 4e-6, 2001)
    for sign in (1, -1):
        v = 1.2 - sign * 5e-3 * np.exp(-t / 0.4e-6)
        assert model.tail_time_constant(t, v, 1.2) == pytest.approx(0.4e-6, rel=1e-3)


def test_tail_after_an_overshoot():
    # A fast first response overshoots by 8 % of the step, and the tail after it decays with 0.25 us
    t = np.linspace(0, 4e-6, 4001)
    v = 1.2 - 5e-3 * np.exp(-t / 0.02e-6) + 0.4e-3 * (1 - np.exp(-t / 0.02e-6)) * np.exp(-t / 0.25e-6)
    assert model.tail_time_constant(t, v, 1.2) == pytest.approx(0.25e-6, rel=0.02)


def test_tail_fails_when_unsettled_or_garbled():
    t = np.linspace(0, 1e-6, 501)
    with pytest.raises(ValueError, match="not settled"):
        model.tail_time_constant(t, 1.2 - 5e-3 * np.exp(-t / 0.4e-6), 1.2)
    v = 1.2 - 5e-3 * np.exp(-t / 0.05e-6)
    v[100] = np.nan
    with pytest.raises(ValueError):
        model.tail_time_constant(t, v, 1.2)
    with pytest.raises(ValueError):
        model.tail_time_constant(t[::-1], v, 1.2)


def test_start_up_of_known_laws():
    enable, final = 0.1e-6, 1.2
    t = np.linspace(0, 5e-6, 50001)
    since = t - enable
    rise = final * (1 - np.exp(-np.clip(since - 0.6e-6, 0, None) / 0.15e-6))
    tail = final - 0.018 * np.exp(-np.clip(since - 1.8e-6, 0, None) / 0.25e-6)
    v = np.where(since < 1.8e-6, rise, tail)
    laws = model.start_up(t, v, enable, final, 0.25e-6)
    assert laws["t_start"] == pytest.approx(0.6e-6, rel=1e-3)
    assert laws["tau_boost"] == pytest.approx(0.15e-6, rel=1e-3)
    assert laws["t_release"] == pytest.approx(1.8e-6, rel=1e-3)
    assert laws["kick_v"] == pytest.approx(-0.018, rel=1e-3)
    assert laws["tau_reg"] == 0.25e-6


def test_linearity_of_known_curves():
    temps = np.arange(-40.0, 121.0)
    straight = 6000 + 16 * temps
    trimmed, inl, inl_c = records.linearity(temps, straight)
    assert np.max(np.abs(trimmed)) < 1e-9 and np.max(np.abs(inl)) < 1e-9

    # A bow of 8 codes at mid-range: the end-point line misses it there by 8 codes, 0.5 °C
    bowed = straight + 8 * (1 - ((temps - 40) / 80) ** 2)
    trimmed, inl, inl_c = records.linearity(temps, bowed)
    assert inl[temps == 40][0] == pytest.approx(8.0)
    assert inl_c[temps == 40][0] == pytest.approx(0.5)
    assert trimmed[temps == -40][0] == pytest.approx(0.0) and trimmed[temps == 80][0] == pytest.approx(0.0)
    assert trimmed[temps == 120][0] < 0 < trimmed[temps == 20][0]
    with pytest.raises(ValueError):
        records.linearity(temps, straight[::-1])


# FAILURES

def test_good_output_parses():
    assert model.parse((CASES / "model_good.txt").read_text()) == {
        "code": 109, "err": 0, "ratio": pytest.approx(6.832287627), "vreg_open": pytest.approx(1.1998971),
        "vreg_settled": pytest.approx(1.199897055), "enable_ns": pytest.approx(450.0),
        "open_ns": pytest.approx(3808.530614), "close_ns": pytest.approx(4159.826150)}


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_missing.txt", "model_nan.txt", "model_repeated.txt"])
def test_bad_output_fails(case):
    with pytest.raises(model.ModelError):
        model.parse((CASES / case).read_text())


def test_empty_output_fails():
    with pytest.raises(model.ModelError, match="printed no"):
        model.parse("")


def fake_vvp(monkeypatch, returncode, case):
    text = (CASES / case).read_text()
    monkeypatch.setattr(model.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, returncode, text, ""))


def test_nonzero_exit_fails(compiled, monkeypatch):
    fake_vvp(monkeypatch, 1, "model_good.txt")
    with pytest.raises(model.ModelError, match="exited with 1"):
        compiled.run(LAWS, 27.0, 16)


def test_err_set_fails(compiled, monkeypatch):
    fake_vvp(monkeypatch, 0, "model_err.txt")
    with pytest.raises(model.ModelError, match="ERR"):
        compiled.run(LAWS, 27.0, 16)


def test_garbled_run_fails(compiled, monkeypatch):
    fake_vvp(monkeypatch, 0, "model_garbled.txt")
    with pytest.raises(model.ModelError):
        compiled.run(LAWS, 27.0, 16)


def test_compile_error_fails(tmp_path):
    with pytest.raises(model.ModelError, match="iverilog exited"):
        model.Model(tmp_path, sources=(model.SOURCES[0], CASES / "model_broken.sv"))


def test_missing_image_fails(tmp_path, compiled):
    compiled_elsewhere = model.Model.__new__(model.Model)
    compiled_elsewhere.image, compiled_elsewhere.vvp = tmp_path / "none.vvp", compiled.vvp
    with pytest.raises(model.ModelError):
        compiled_elsewhere.run(LAWS, 27.0, 16)


def test_laws_must_be_whole_and_finite():
    with pytest.raises(model.ModelError, match="kc"):
        model.plusargs({name: value for name, value in LAWS.items() if name != "kc"}, 27.0, 16)
    with pytest.raises(model.ModelError):
        model.plusargs(LAWS | {"p1": float("nan")}, 27.0, 16)
    with pytest.raises(model.ModelError):
        model.plusargs(LAWS, 27.0, 64)


# PLAUSIBLE CODES
@pytest.mark.parametrize("code, n, inside", [(55, 16, False), (56, 16, True), (200, 16, True), (201, 16, False),
                                             (3583, 1024, False), (3584, 1024, True), (12801, 1024, False)])
def test_plausible_range_is_the_controls(code, n, inside):
    assert model.plausible(code, n) is inside
