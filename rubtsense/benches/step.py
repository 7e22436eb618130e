import re
import sys
from pathlib import Path

from rubtsense import conversion, sim, trim

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "conversion.sp"
PERIODS_IN_PULSE = 16
STEP_V = 0.1
STEP_EDGE = 1e-9
SLOPE_SPAN_C = 20.0
HOTTEST_C = 120.0


def body(temp=None, step_at=None, vdd=None):
    """The conversion bench's deck, with a VDDA step or another temperature."""
    lines = sim.expand(DECK, ROOT)[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    if step_at is not None:
        source = re.compile(r"(?i)^vdda\s+vdda_source\s+0\s+")
        pwl = f"pwl(0 {vdd} {step_at:.6e} {vdd} {step_at + STEP_EDGE:.6e} {vdd + STEP_V})"
        changed = [source.sub(f"vdda vdda_source 0 {pwl} ; ", line) if source.match(line) else line for line in lines]
        if changed == lines:
            raise sim.SimulationError(f"no VDDA source in {DECK}")
        lines = changed
    if temp is not None:
        lines.insert(0, f".temp {temp}")
    return "\n".join(lines)


def convert(context, name, **change):
    context.run(name, body(**change))
    data = conversion.read_named(context.folder / "conversion.data")
    return conversion.analyse(data, context.vddd, PERIODS_IN_PULSE)


def main():
    try:
        context = sim.Context.from_env()
        quiet = convert(context, "quiet")
        middle = (quiet["window_start_us"] + quiet["window_ns"] / 2e3) * 1e-6
        stepped = convert(context, "stepped", step_at=middle, vdd=context.vdd)

        # The slope is taken towards the middle of the range at the hot end
        span = SLOPE_SPAN_C if context.temp + SLOPE_SPAN_C <= HOTTEST_C else -SLOPE_SPAN_C
        other = convert(context, "slope", temp=context.temp + span)
    except (sim.SimulationError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    slope = (other["ratio"] - quiet["ratio"]) / span
    print(f"ratio_quiet = {quiet['ratio']:.6g}")
    print(f"ratio_stepped = {stepped['ratio']:.6g}")
    print(f"slope_per_c = {slope:.6g}")
    print(f"shift_c = {abs(trim.shift_c(quiet['ratio'], stepped['ratio'], slope)):.4g}")
    print(f"vreg_window_min_v = {stepped['vreg_window_min_v']:.6g}")
    print(f"vreg_window_max_v = {stepped['vreg_window_max_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
