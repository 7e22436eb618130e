import sys

from rubtsense import freerun, sim, trim

VDDA_RANGE = (3.0, 3.6)
VDDD_RANGE = (1.08, 1.32)
TEMPS_C = (-40.0, 120.0)
TRIM_C = (-40.0, 80.0)
VDDD_TEMP_C = 27.0


def key(temp, vdd, vddd):
    return f"{freerun.label(temp)}_a{freerun.label(vdd)}_d{freerun.label(vddd)}"


def main():
    try:
        context = sim.Context.from_env()
        wanted = [(temp, context.vdd, context.vddd) for temp in TRIM_C]
        wanted += [(temp, vdd, context.vddd) for temp in TEMPS_C for vdd in VDDA_RANGE]
        wanted += [(VDDD_TEMP_C, context.vdd, vddd) for vddd in VDDD_RANGE]

        # Every point runs on the loop's own VREG at its supply, so the regulator's line
        # error reaches the shift.
        cases = [freerun.Case(key(*case), case[0], case[1], case[2], context.vref) for case in sorted(set(wanted))]
        points = freerun.Search(context, "supply").run(cases)
        ratio = {case: points[key(*case)].ratio for case in wanted}
        vreg = {case: points[key(*case)].vreg_v for case in wanted}

        # Trim slope at the corner's own supplies
        slope, _, _ = trim.two_point(TRIM_C, [ratio[(temp, context.vdd, context.vddd)] for temp in TRIM_C], at=TRIM_C)

        shifts = [abs(trim.shift_c(ratio[(temp, VDDA_RANGE[0], context.vddd)],
                                   ratio[(temp, VDDA_RANGE[1], context.vddd)], slope)) for temp in TEMPS_C]
        line = [abs(vreg[(temp, VDDA_RANGE[1], context.vddd)] - vreg[(temp, VDDA_RANGE[0], context.vddd)])
                for temp in TEMPS_C]
        vddd_shift = abs(trim.shift_c(ratio[(VDDD_TEMP_C, context.vdd, VDDD_RANGE[0])],
                                      ratio[(VDDD_TEMP_C, context.vdd, VDDD_RANGE[1])], slope))
        drift = max(abs(point.drift_mv) for point in points.values())
    except (sim.SimulationError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    sim.report({
        "slope_per_c": slope,
        "shift_cold_c": shifts[0],
        "shift_hot_c": shifts[1],
        "line_mv": max(line) * 1e3,
        "vreg_drift_mv": drift,
        "shift_c": max(shifts),
        "vddd_shift_c": vddd_shift,
    })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
