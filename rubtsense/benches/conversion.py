import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rubtsense import control, conversion, freerun, logic_current, sim

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "conversion.sp"
PERIODS_IN_PULSE = 16
STEP_V = 0.1
SLOPE_SPAN_C = 20.0
HOTTEST_C = 120.0
TYPICAL = "tt"

# SETTLED rises when the RTL's settle count ends after the deck's START, and the gate opens
# three to four PTAT edges later. The step is aimed at the middle of the window from the
# free-running PTAT period, which the bench finds while the shared part of the run goes on.
SETTLED_S = control.settled_time(DECK.read_text(), control.settle_cycles())
OPENING_PERIODS = 3.5
AIM_TOLERANCE_PERIODS = 2.0


def body():
    """The conversion deck without its title and end lines."""
    lines = [line for line in sim.expand(DECK, ROOT)[1:] if line.strip().lower() != ".end"]
    return "\n".join(lines)


class Conversions:
    """The quiet and stepped conversions as one run that forks before the step (rubtsense.forked)."""

    def __init__(self, context):
        self.folder = context.folder
        deck = self.folder / "conversion.sp"
        deck.write_text(f"* conversion\n.include {context.header}\n.include {context.netlist}\n"
                        f"{body().strip()}\n.end\n")
        self.errors = open(self.folder / "forked.err", "w")
        self.process = subprocess.Popen(
            [sys.executable, "-m", "rubtsense.forked", deck.name, f"{context.vdd:g}", f"{STEP_V:g}", f"{SETTLED_S:.6e}"],
            cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.DEVNULL, stderr=self.errors, text=True,
            env=os.environ | {"PYTHONPATH": str(ROOT)})

    def step_at(self, time):
        try:
            self.process.stdin.write(f"{time:.9e}\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass

    def wait(self):
        status = self.process.wait()
        self.errors.close()
        if status != 0:
            text = (self.folder / "forked.err").read_text().strip()
            raise sim.SimulationError(f"the forked conversions failed: {text or f'exit {status}'}")


def main():
    try:
        context = sim.Context.from_env()

        # CONVERSIONS AND FREE-RUNNING POINTS SIDE BY SIDE
        # The forked conversions start at once. The corner's own free-running point gives the
        # loop's VREG with both rings running and the PTAT period that aims the step, and a
        # second point 20 °C towards mid-range gives the slope of the speed ratio. The
        # specification sets the active current at the typical corner only, so the logic's own
        # run of about 15 CPU-minutes is made there alone, clocked at the free-running periods
        # alongside the conversions. It would add about 30 CPU-minutes at slow and fast, which
        # CI's budget does not hold.
        span = SLOPE_SPAN_C if context.temp + SLOPE_SPAN_C <= HOTTEST_C else -SLOPE_SPAN_C
        search = freerun.Search(context, "free_running")
        with ThreadPoolExecutor(max_workers=4) as pool:
            conversions = Conversions(context)
            here = search.run([freerun.Case("here", context.temp, context.vdd, context.vddd, context.vref)])["here"]
            aim = SETTLED_S + (OPENING_PERIODS + PERIODS_IN_PULSE / 2) * here.ptat_ns * 1e-9
            conversions.step_at(aim)
            logic_job = None
            if os.environ.get("SIGNOFF_CORNER") == TYPICAL:
                logic_job = pool.submit(logic_current.domain_currents, context, here.ptat_ns * 1e-9, here.comp_ns * 1e-9)
            there = freerun.Search(context, "slope").run(
                [freerun.Case("there", context.temp + span, context.vdd, context.vddd, context.vref)])["there"]
            conversions.wait()
            logic = logic_job.result() if logic_job else None
        slope = (there.ratio - here.ratio) / span

        quiet, stepped = (conversion.analyse(conversion.read_named(context.folder / f"{name}.data"),
                                             context.vddd, PERIODS_IN_PULSE) for name in ("quiet", "stepped"))
        quiet_data = conversion.read_named(context.folder / "quiet.data")
        middle = (stepped["window_start_us"] * 1e3 + stepped["window_ns"] / 2) * 1e-9
        if abs(aim - middle) > AIM_TOLERANCE_PERIODS * here.ptat_ns * 1e-9:
            raise sim.SimulationError(f"the step at {aim * 1e6:.4f} us missed the middle of the window at {middle * 1e6:.4f} us")
        step_shift = abs(conversion.shift_c(quiet["ratio"], stepped["ratio"], slope, PERIODS_IN_PULSE))

        # SETTLE ERROR AGAINST THE LOOP'S OWN VREG WITH THE RINGS RUNNING
        # The reference is the loop's operating point under the rings' mean current. The
        # free-running window only lands within the search's 0.2 mV of it, and at slow that
        # spread alone moved the figure from 0.13 to 0.26 mV between two runs.
        settled_vreg = conversion.vreg_before(quiet_data, SETTLED_S, here.ptat_ns * 1e-9)
        settle_error = abs(settled_vreg - here.loop_vreg_v) * 1e3

        # WHOLE-CIRCUIT RATIO AGAINST A FREE-RUNNING RUN AT THE WINDOW'S VREG
        window_vreg = quiet["vreg_window_mean_v"]
        matched = search.run([freerun.Case("window", context.temp, context.vdd, context.vddd, context.vref,
                                           vreg=window_vreg)])["window"]
        ratio_error = abs(conversion.ratio_error_c(quiet["ratio"], matched.ratio, slope, PERIODS_IN_PULSE))
    except (sim.SimulationError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    sim.report({
        "code": quiet["code"],
        "ratio": quiet["ratio"],
        "code_error": quiet["code_error"],
        "ptat_period_ns": quiet["ptat_period_ns"],
        "comp_period_ns": quiet["comp_period_ns"],
        "analog_ua": quiet["supply_ua"],
        "vreg_peak_v": max(quiet["vreg_peak_v"], stepped["vreg_peak_v"]),
        "vreg_window_min_v": quiet["vreg_window_min_v"],
        "vreg_window_max_v": quiet["vreg_window_max_v"],
        "vreg_loop_v": here.loop_vreg_v,
        "vreg_free_v": here.vreg_v,
        "vreg_settled_v": settled_vreg,
        "settle_error_mv": settle_error,
        "free_ratio": matched.ratio,
        "ratio_error_c": ratio_error,
        "ratio_stepped": stepped["ratio"],
        "code_stepped": stepped["code"],
        "slope_per_c": slope,
        "step_offset_ns": (aim - middle) * 1e9,
        "step_shift_c": step_shift,
    })
    if logic is not None:
        sim.report({
            "logic_ua": logic["logic_ua"],
            "clock_load_ua": logic["clock_load_ua"],
            "supply_ua": quiet["supply_ua"] + logic["logic_ua"],
        })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
