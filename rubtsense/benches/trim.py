import re
import sys
from pathlib import Path

import numpy as np

from rubtsense import sim, trim

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rings.sp"
TEMPS_C = [-40.0, -10.0, 27.0, 50.0, 80.0, 100.0, 120.0]
FIGURES = ("ptat_period_ns", "comp_period_ns", "speed_ratio")


def body(temp, vdd=None, vddd=None):
    """The rings deck at one temperature and one reference, with VDDA or VDDD changed if asked."""
    lines = sim.expand(DECK, ROOT)[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    changes = [(r"(?i)^\s*foreach reference .*$", "foreach reference 1.20")]
    if vdd is not None:
        changes.append((r"(?i)^vdda\s+vdda_source\s+0\s+.*$", f"vdda vdda_source 0 {vdd}"))
    if vddd is not None:
        changes.append((r"(?i)^vddd\s+vddd_source\s+0\s+.*$", f"vddd vddd_source 0 {vddd}"))
    for pattern, replacement in changes:
        found = [index for index, line in enumerate(lines) if re.match(pattern, line)]
        if len(found) != 1:
            raise sim.SimulationError(f"{DECK}: expected one line matching {pattern}, found {len(found)}")
        lines[found[0]] = replacement
    # A later .temp wins over the header's
    return "\n".join([f".temp {temp}"] + lines)


def oscillate(context, name, temp, **change):
    return context.run(name, body(temp, **change), FIGURES)


def main():
    try:
        context = sim.Context.from_env()
        runs = {temp: oscillate(context, f"trim_{temp:+.0f}", temp) for temp in TEMPS_C}
        ratios = [runs[temp]["speed_ratio"] for temp in TEMPS_C]
        slope, offset, residuals = trim.two_point(TEMPS_C, ratios)
        worst = trim.worst(residuals)
    except (sim.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Coefficient at 27 °C from the neighbouring points at -10 and 50 °C
    comp = {temp: runs[temp]["comp_period_ns"] for temp in TEMPS_C}
    comp_tc = np.log(comp[50.0] / comp[-10.0]) / 60.0 * 1e6

    for temp, ratio, residual in zip(TEMPS_C, ratios, residuals):
        label = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        print(f"ratio_{label} = {ratio:.6g}")
        print(f"residual_{label}_c = {residual:.4g}")
    print(f"slope_per_c = {slope:.6g}")
    print(f"comp_tc_ppm_per_k = {comp_tc:.4g}")
    print(f"residual_c = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
