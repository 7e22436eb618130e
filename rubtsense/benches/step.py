import re
import sys
from pathlib import Path

from rubtsense import conversion, sim
from rubtsense.benches import trim as trim_bench

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "conversion.sp"
PERIODS_IN_PULSE = 16
STEP_V = 0.1
STEP_EDGE = 1e-9
SLOPE_SPAN_C = 20.0
HOTTEST_C = 120.0

# In the conversion deck SETTLED rises 66 CLK edges after START, at 6.92 us, and the gate
# opens two to three PTAT edges later. The step is aimed at the middle of the window from
# the free-running PTAT period, so the quiet and stepped runs can go side by side.
SETTLED_S = 6.92e-6
OPENING_PERIODS = 2.5
AIM_TOLERANCE_PERIODS = 2.0


def body(name, step_at=None, vdd=None):
    """The conversion deck writing its own waveform file, with a step on VDDA if asked."""
    lines = [line for line in sim.expand(DECK, ROOT)[1:] if line.strip().lower() != ".end"]
    text = "\n".join(lines)
    if text.count("conversion.data") != 1:
        raise sim.SimulationError(f"{DECK} must write conversion.data exactly once")
    text = text.replace("conversion.data", f"{name}.data")

    # The logic's clocked load draws from VDDD only, and this figure depends on VREG, so the
    # step runs leave it out to halve their run time.
    text, count = re.subn(r"(?im)^xlogic_load\s.*$", "", text)
    if count != 1:
        raise sim.SimulationError(f"no single logic load in the deck expanded from {DECK}")
    if step_at is not None:
        source = re.compile(r"(?im)^vdda\s+vdda_source\s+0\s+.*$")
        pwl = f"pwl(0 {vdd} {step_at:.6e} {vdd} {step_at + STEP_EDGE:.6e} {vdd + STEP_V})"
        text, count = source.subn(f"vdda vdda_source 0 {pwl}", text)
        if count != 1:
            raise sim.SimulationError(f"no single VDDA source in {DECK}")
    return text


def main():
    try:
        context = sim.Context.from_env()

        # SLOPE FROM THE FREE-RUNNING OSCILLATORS
        span = SLOPE_SPAN_C if context.temp + SLOPE_SPAN_C <= HOTTEST_C else -SLOPE_SPAN_C
        rings = trim_bench.free_running(context, [context.temp, context.temp + span])
        here, there = rings[context.temp], rings[context.temp + span]
        slope = (there["speed_ratio"] - here["speed_ratio"]) / span
        ptat_period = here["ptat_period_ns"] * 1e-9

        # QUIET AND STEPPED CONVERSIONS
        aim = SETTLED_S + (OPENING_PERIODS + PERIODS_IN_PULSE / 2) * ptat_period
        sim.run_parallel(context, {
            "quiet": body("quiet"),
            "stepped": body("stepped", step_at=aim, vdd=context.vdd),
        })
        quiet, stepped = (conversion.analyse(conversion.read_named(context.folder / f"{name}.data"),
                                             context.vddd, PERIODS_IN_PULSE) for name in ("quiet", "stepped"))
        middle = (stepped["window_start_us"] * 1e3 + stepped["window_ns"] / 2) * 1e-9
        if abs(aim - middle) > AIM_TOLERANCE_PERIODS * ptat_period:
            raise sim.SimulationError(f"the step at {aim * 1e6:.4f} us missed the middle of the window at {middle * 1e6:.4f} us")
        shift = abs(conversion.shift_c(quiet["ratio"], stepped["ratio"], slope, PERIODS_IN_PULSE))
    except (sim.SimulationError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    sim.report({
        "ratio_quiet": quiet["ratio"],
        "ratio_stepped": stepped["ratio"],
        "code_quiet": quiet["code"],
        "code_stepped": stepped["code"],
        "slope_per_c": slope,
        "step_offset_ns": (aim - middle) * 1e9,
        "vreg_window_min_v": stepped["vreg_window_min_v"],
        "vreg_window_max_v": stepped["vreg_window_max_v"],
        "shift_c": shift,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
