import sys

from rubtsense import freerun, logic_current, sim


def main():
    try:
        context = sim.Context.from_env()
        rings = freerun.at_temperatures(context, [context.temp])[context.temp]
        figures = logic_current.domain_currents(context, rings.ptat_ns * 1e-9, rings.comp_ns * 1e-9)
    except (sim.SimulationError, ValueError) as error:
        print(f"logic_current: {error}", file=sys.stderr)
        return 1
    figures["ptat_period_ns"] = rings.ptat_ns
    figures["comp_period_ns"] = rings.comp_ns
    sim.report(figures)
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
