import sys

import numpy as np

from rubtsense import calibration, freerun, sim, trim

TEMPS_C = [-40.0, -10.0, 4.0, 27.0, 50.0, 80.0, 100.0, 120.0]


def trimmed_errors(ratios, n=1024):
    """Errors of the one-point and corrected trims at TEMPS_C, with n R as unrounded codes."""
    codes = dict(zip(TEMPS_C, (n * ratio for ratio in ratios)))
    one = calibration.OnePointTrim.from_code(codes[27.0], n)
    two = calibration.CorrectedTrim.from_codes((-40.0, codes[-40.0]), (80.0, codes[80.0]), n)
    one_point = [one.celsius(code, n) - temp for temp, code in codes.items()]
    corrected = [two.celsius(code, n) - temp for temp, code in codes.items()]
    return one_point, corrected


def main():
    try:
        context = sim.Context.from_env()
        points = freerun.at_temperatures(context, TEMPS_C, "trim")
        ratios = [points[temp].ratio for temp in TEMPS_C]
        slope, offset, residuals = trim.two_point(TEMPS_C, ratios)
        worst = trim.worst(residuals)
        one_point, corrected = trimmed_errors(ratios)
    except (sim.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Coefficient at 27 °C from the neighbouring points at -10 and 50 °C
    comp = {temp: points[temp].comp_ns for temp in TEMPS_C}
    comp_tc = np.log(comp[50.0] / comp[-10.0]) / 60.0 * 1e6

    figures = {}
    for temp, ratio, residual in zip(TEMPS_C, ratios, residuals):
        figures[f"ratio_{freerun.label(temp)}"] = ratio
        figures[f"residual_{freerun.label(temp)}_c"] = residual
    sim.report(figures | {
        "comp_period_min_ns": min(comp.values()),
        "vreg_drift_mv": max(abs(points[temp].drift_mv) for temp in TEMPS_C),
        "slope_per_c": slope,
        "comp_tc_ppm_per_k": comp_tc,
        "residual_c": worst,
        "one_point_residual_c": trim.worst(one_point),
        "corrected_residual_c": trim.worst(corrected),
    })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
