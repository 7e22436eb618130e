import sys

import numpy as np

from rubtsense import freerun, sim, trim

TEMPS_C = [-40.0, -10.0, 27.0, 50.0, 80.0, 100.0, 120.0]


def main():
    try:
        context = sim.Context.from_env()
        points = freerun.at_temperatures(context, TEMPS_C, "trim")
        ratios = [points[temp].ratio for temp in TEMPS_C]
        slope, offset, residuals = trim.two_point(TEMPS_C, ratios)
        worst = trim.worst(residuals)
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
    })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
