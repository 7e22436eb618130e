import numpy as np
import pytest

from rubtsense import calibration, trim_fit
from rubtsense.trim_fit import Run

ONE_POINT_LAW = np.array([[45.0, 12.0], [-2.5, 1.5], [0.4, -0.3]])
CORRECTED_LAW = np.array([[-0.9, 30.0, 1.5], [0.4, -5.0, 0.5]])


def one_point_run(r27, name):
    y = np.linspace(-1.6, 2.0, 10)
    y = np.append(y, 0.0)
    offset = r27 - 6.8
    temps = 27.0 + sum((base + change * offset) * y ** (power + 1)
                       for power, (base, change) in enumerate(ONE_POINT_LAW))
    order = np.argsort(temps)
    return Run(name, temps[order], (r27 * (1.0 + 0.1 * y))[order], 100.0, "")


def corrected_run(low, span, name, span_mean, low_mean):
    readings = np.array([-40.0, -20.0, 0.0, 27.0, 50.0, 80.0, 100.0, 120.0])
    features = np.array([1.0, span - span_mean, low - low_mean])
    terms = CORRECTED_LAW @ features
    temps = readings + calibration.curvature(readings, (-40.0, 80.0), terms)
    ratios = low + (readings + 40.0) / 120.0 * (low * span - low)
    return Run(name, temps, ratios, 100.0, "")


# SYNTHETIC CURVES WITH KNOWN CONSTANTS
def test_one_point_fit_recovers_its_law():
    runs = [one_point_run(r27, f"run {index}") for index, r27 in enumerate((6.6, 6.7, 6.8, 6.9, 7.0))]
    fitted = trim_fit.fit_one_point(runs, [1.0] * len(runs))
    assert fitted["ratio"] == pytest.approx(6.8)
    assert np.array(fitted["coefficients"]) == pytest.approx(ONE_POINT_LAW, abs=1e-6)


def test_corrected_fit_recovers_its_law():
    pairs = [(5.7, 1.30), (5.8, 1.32), (5.9, 1.31), (5.8, 1.29), (5.75, 1.33), (5.85, 1.30)]
    span_mean = np.mean([span for _, span in pairs])
    low_mean = np.mean([low for low, _ in pairs])
    runs = [corrected_run(low, span, f"run {index}", span_mean, low_mean) for index, (low, span) in enumerate(pairs)]
    fitted = trim_fit.fit_corrected(runs, [1.0] * len(runs))
    assert fitted["span"] == pytest.approx(span_mean)
    assert fitted["ratio"] == pytest.approx(low_mean)
    assert np.array(fitted["coefficients"]) == pytest.approx(CORRECTED_LAW, abs=1e-6)


def test_fitted_constants_read_their_runs_back(tmp_path):
    pairs = [(5.7, 1.30), (5.8, 1.32), (5.9, 1.31), (5.8, 1.29), (5.75, 1.33), (5.85, 1.30)]
    runs = [corrected_run(low, span, f"run {index}", 1.31, 5.8) for index, (low, span) in enumerate(pairs)]
    constants = {"one_point": {"temp_c": 27.0, "ratio": 6.8, "scale": 0.1, "coefficients": ONE_POINT_LAW.tolist()},
                 "corrected": trim_fit.fit_corrected(runs, [1.0] * len(runs))}
    path = tmp_path / "constants.json"
    trim_fit.write(constants, runs, path)
    loaded = calibration.load_constants(path)
    for run in runs:
        two = calibration.CorrectedTrim.from_codes(*[(temp, 1024 * run.at(temp)) for temp in (-40.0, 80.0)],
                                                   constants=loaded)
        assert [two.celsius(1024 * ratio) for ratio in run.ratios] == pytest.approx(run.temps, abs=1e-6)


# RUN FOLDERS
def test_sample_run_is_read_with_its_seed(tmp_path):
    (tmp_path / "header.spice").write_text(
        "* tt sample 20003\n.lib models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=20003 \n.temp 27\n")
    (tmp_path / "command.log").write_text(
        "ratio_m40 = 5.8\nratio_p4 = 6.5\nratio_p27 = 6.8\nratio_p80 = 7.6\nratio_p120 = 8.2\ncpu_s = 120.5\n")
    run = trim_fit.read_run(tmp_path)
    assert run.name == "tt seed 20003"
    assert list(run.temps) == [-40.0, 4.0, 27.0, 80.0, 120.0]
    assert run.at(27.0) == 6.8
    assert run.cpu_s == 120.5
    assert not trim_fit.judged(run)


def test_failed_run_is_refused(tmp_path):
    (tmp_path / "header.spice").write_text("* sf\n.temp 27\n")
    (tmp_path / "command.log").write_text("trim: no operating point\n")
    with pytest.raises(trim_fit.FitError):
        trim_fit.read_run(tmp_path)


@pytest.mark.parametrize("name, judged", [
    ("tt", True), ("slow", True), ("fast", True), ("tt seed 1", True), ("tt seed 20", True),
    ("sf", False), ("tt_wcs", False), ("tt seed 21", False), ("tt seed 20001", False),
])
def test_judged_runs_are_left_out(name, judged):
    assert trim_fit.judged(Run(name, np.zeros(1), np.zeros(1), 0.0, "")) == judged


def test_too_few_runs_are_refused():
    runs = [one_point_run(6.8, "one"), one_point_run(6.9, "two")]
    with pytest.raises(trim_fit.FitError):
        trim_fit.fit(runs)
