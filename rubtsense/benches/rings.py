import sys

from rubtsense import freerun, sim


def main():
    try:
        context = sim.Context.from_env()
        cases = [freerun.Case("nominal", context.temp, context.vdd, context.vddd, context.vref)]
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
    sim.report(figures)
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
