import sys

from rubtsense import sim, trim
from rubtsense.benches.trim import oscillate

VDDA_RANGE = (3.0, 3.6)
VDDD_RANGE = (1.08, 1.32)
TEMPS_C = (-40.0, 120.0)
TRIM_C = (-40.0, 80.0)


def main():
    try:
        context = sim.Context.from_env()

        # Trim slope at the corner's own supplies
        cold, hot = (oscillate(context, f"slope_{temp:+.0f}", temp)["speed_ratio"] for temp in TRIM_C)
        slope = (hot - cold) / (TRIM_C[1] - TRIM_C[0])

        shifts = []
        for temp in TEMPS_C:
            low, high = (oscillate(context, f"vdda_{vdd}_{temp:+.0f}", temp, vdd=vdd)["speed_ratio"] for vdd in VDDA_RANGE)
            shifts.append(abs(trim.shift_c(low, high, slope)))
        low, high = (oscillate(context, f"vddd_{vddd}", 27.0, vddd=vddd)["speed_ratio"] for vddd in VDDD_RANGE)
        vddd_shift = abs(trim.shift_c(low, high, slope))
    except (sim.SimulationError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    print(f"slope_per_c = {slope:.6g}")
    print(f"shift_cold_c = {shifts[0]:.4g}")
    print(f"shift_hot_c = {shifts[1]:.4g}")
    print(f"shift_c = {max(shifts):.4g}")
    print(f"vddd_shift_c = {vddd_shift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
