import sys

from rubtsense import freerun, sim

REFERENCE_STEP = 0.01
SENSITIVITY_TEMP_C = 27.0


def main():
    try:
        context = sim.Context.from_env()
        # The VREG sensitivity is taken at 27 °C only, which halves the other runs
        cases = [freerun.Case("nominal", context.temp, context.vdd, context.vddd, context.vref)]
        if context.temp == SENSITIVITY_TEMP_C:
            cases.append(freerun.Case("high", context.temp, context.vdd, context.vddd, context.vref + REFERENCE_STEP))
        points = freerun.Search(context, "rings").run(cases)
    except (sim.SimulationError, ValueError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1

    nominal = points["nominal"]
    figures = {
        "ptat_period_ns": nominal.ptat_ns,
        "comp_period_ns": nominal.comp_ns,
        "speed_ratio": nominal.ratio,
        "vreg_v": nominal.vreg_v,
        "vreg_drift_mv": max(abs(point.drift_mv) for point in points.values()),
        "supply_ua": nominal.supply_ua,
    }
    if "high" in points:
        figures["vreg_sensitivity_per_v"] = freerun.log_slope(nominal, points["high"])
    sim.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
