import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rubtsense import measure, sim
from rubtsense.conversion import read_named

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "free_running.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
READY = "@@ready"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({sim.NUMBER})\s*$")
VECTORS = "v(ptat_clk) v(comp_clk) v(vreg) i(vdda)"
GATE = "v(xdut.xregulator.gate)"
BIAS_LINES = ("v(xdut.xcomp.biasp)", "v(xdut.xcomp.biasn)")

# SEARCH LIMITS
DRIFT_LIMIT_MV = 0.3          # VREG change across the measured PTAT period
VREG_TOLERANCE_V = 2e-4       # window mean against the loop's own VREG, 0.02 % of R
ROUNDS = 8
# Drift and window offset (mV) against a step of the sink (uA) and of the start (mV), measured
# by steps of 2 uA and 1 mV around the solved points at 27 °C at tt, slow and fast alike. With
# 1.9 pF on VREG the window settles within a few nanoseconds where the fixed pass gate meets the
# rings' current, so the sink sets the offset and the start hardly matters. A sink step acts
# for a PTAT period, so its row goes with the period, here that of tt at 27 °C.
RESPONSE = np.array([[-0.21, 3.23],
                     [-0.05, -0.10]])
RESPONSE_PERIOD = 22e-9
MOST_LOAD_STEP_UA = 30.0
MOST_START_STEP_MV = 1.5
# Shares of the sink tried in turn when an operating point fails. Since the deck seeds every node
# of the regulator's bias and OTA none has failed, but before that the failures came at scattered
# sinks at slow while a sink a tenth of a percent away mostly converged, so the small steps come
# first and the search stays close to its aim.
OPERATING_POINT_NUDGES = (0.0, 0.001, -0.001, 0.002, -0.002, 0.004, -0.004, 0.01, -0.01, 0.02, -0.02)
FIRST_STOP = 70e-9
# The start's jump scatters by a millivolt or more between solved cases, since the window hardly
# depends on it. The first is the median of the solved jumps of the trim bench's 23 runs in the
# CI run of 1452509 (2.5 to 4.8 mV from the 10th to the 90th percentile).
FIRST_JUMP = 3.7e-3

# SINK AGAINST TEMPERATURE
# ln(sink) = ln(s27) + a (T - 27) + b (T - 27)^2 by process, fitted to the solved sinks of the
# trim bench at tt, slow and fast in the CI run of 1452509 (extracted core, each corner's own
# supplies). A new case scales the law by the solved case nearest in temperature, and on that
# run's 20 mismatch samples the first round would land 0.16 mV rms from the loop's VREG against
# 0.30 mV with a parabola through the cases already solved. Any other process starts from tt's law.
SINK_LAW = {
    "tt": (84.51e-6, -8.239e-4, 2.717e-6),
    "ss": (66.58e-6, -9.796e-4, 3.473e-6),
    "ff": (108.05e-6, -7.728e-4, 2.455e-6),
}
RELEASE_S = 10e-9            # bias lines held this long, a few compensation periods


@dataclass
class Case:
    """One operating point: temperature, supplies and reference, optionally a VREG to run at."""
    label: str
    temp: float
    vdd: float
    vddd: float
    vref: float
    vreg: float | None = None


@dataclass
class Point:
    ptat_ns: float
    comp_ns: float
    vreg_v: float
    loop_vreg_v: float
    drift_mv: float
    supply_ua: float
    load_ua: float
    rounds: int

    @property
    def ratio(self):
        return self.ptat_ns / self.comp_ns


class Ngspice:
    """One ngspice process in pipe mode, driven a command at a time."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, *lines):
        """Send lines, return what ngspice printed up to the ready mark, and fail on trouble."""
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {READY}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise sim.SimulationError(f"ngspice ended early in {self.name}; see {self.log.name}") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == READY:
                break
            printed.append(line)
        else:
            raise sim.SimulationError(f"ngspice ended early in {self.name}; see {self.log.name}")
        trouble = [line for line in printed if sim.TROUBLE.match(line)]
        if trouble:
            raise sim.SimulationError(f"{self.name}: {trouble[0].strip()}; see {self.log.name}")
        return printed

    def values(self, *lines):
        """Vectors that `print` shows as `name = value`."""
        found = {}
        for line in self.command(*lines):
            match = PRINTED.match(line)
            if match:
                found[match[1].lower()] = float(match[2])
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def circuit(context, deck=DECK):
    """A bench deck behind the signoff header and netlist, with the kit's standard cells."""
    lines = [line for line in sim.expand(deck, ROOT)[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {deck.stem}", f".include {context.header}", f".include {context.netlist}",
                      f".include {os.path.expandvars(STDCELLS)}", *lines, ".end", ""])


def window(t, ptat, comp, level, skip=1, periods=1):
    """`periods` whole PTAT periods after `skip` others, and the mean compensation period inside them.

    The rings start from RUN, and the first PTAT edge comes after about half a period. The
    first whole period holds the release of the bias lines and is left out.
    """
    rises = measure.edges(t, ptat, level, rising=True)
    falls = measure.edges(t, ptat, level, rising=False)
    crossings = np.sort(np.concatenate([rises, falls]))
    needed = 2 * (skip + periods) + 1
    if crossings.size < needed:
        raise ValueError(f"{crossings.size} PTAT crossings, need {needed}")
    start, stop = crossings[2 * skip], crossings[2 * (skip + periods)]
    comp_rises = measure.edges(t, comp, level, rising=True)
    inside = comp_rises[(comp_rises >= start) & (comp_rises <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} compensation edges in {periods} PTAT periods, need 3")
    return float(start), float(stop), float(np.mean(np.diff(inside)))


def mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def analyse(data, vddd, skip=1, supply="i(vdda)", periods=1):
    """Mean periods, VREG and its drift, and the current of the `supply` source over `periods` PTAT periods of a run."""
    t = data["time"]
    start, stop, comp_period = window(t, data["v(ptat_clk)"], data["v(comp_clk)"], vddd / 2, skip, periods)
    ptat_period = (stop - start) / periods
    if t[-1] < stop + comp_period:
        raise ValueError("the run ends before the last compensation period of the window")
    vreg = data["v(vreg)"]

    # VREG is averaged over one compensation period at either end, so the ripple of
    # both rings drops out of the drift.
    first = mean(t, vreg, start, start + comp_period)
    last = mean(t, vreg, stop, stop + comp_period)
    return {
        "ptat_period": ptat_period,
        "comp_period": comp_period,
        "start": start,
        "stop": stop,
        "vreg": mean(t, vreg, start, stop),
        "drift": (last - first) / (stop - start),
        "drift_mv": (last - first) * 1e3,
        "supply": -mean(t, data[supply], start, stop),
    }


class Search:
    """Free-running runs on the loop's own VREG, all cases of a bench in one ngspice process.

    For each case an operating point with the rings stopped and a sink of the rings' mean
    current gives the loop's VREG, the pass gate and the bias lines. A timed run then starts
    there with the sink off, the rings running and the bias lines held through the start.
    The sink is corrected from the VREG drift until VREG holds still, and the start from the
    jump until the window mean is the loop's VREG.
    """

    def __init__(self, context, name):
        self.context = context
        self.name = name
        self.load = None
        self.stop = FIRST_STOP
        self.jump = FIRST_JUMP
        self.temp = None
        self.solved = []   # (temperature, sink, jump, (vdd, vddd, aim)) of each case that held still
        self.starts = {}   # label: start and window of the accepted round

    def run(self, cases):
        results = {}
        with Ngspice(self.context.folder, self.name, circuit(self.context)) as spice:
            spice.command(f"save {VECTORS} {GATE}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9")
            for case in cases:
                results[case.label] = self.point(spice, case)
        return results

    def operating_point(self, spice, case, vref):
        """Loop VREG, pass gate and bias lines with the rings stopped and the sink at self.load.

        At a few sinks the operating point fails every stepping method, while one a
        percent away converges at once, so a failed one is tried again with the sink moved.
        """
        for nudge in OPERATING_POINT_NUDGES:
            load = self.load * (1 + nudge)
            try:
                spice.command(f"alterparam vdd = {case.vdd:g}", f"alterparam vddd = {case.vddd:g}",
                              f"alterparam vref = {vref:.6f}", "alterparam run_level = 0",
                              f"alterparam load = {load:.6e}", f"alterparam load_after = {load:.6e}",
                              "alterparam hold_level = 0", "reset", f"option temp={case.temp:g}", "op")
                values = spice.values(f"print v(vreg) {GATE} {' '.join(BIAS_LINES)}")
            except sim.SimulationError as error:
                spice.log.write(f"* search {case.label}: no operating point at {load * 1e6:.3f} uA ({error})\n")
                continue
            if all(name in values for name in ("v(vreg)", GATE, *BIAS_LINES)):
                self.load = load
                return values["v(vreg)"], values[GATE], tuple(values[name] for name in BIAS_LINES)
        raise sim.SimulationError(f"{self.name}: no operating point for case {case.label} "
                                  f"at {len(OPERATING_POINT_NUDGES)} sinks near {self.load * 1e6:.2f} uA")

    def timed(self, spice, case, vreg_start, gate, bias, vref, periods=1, stop=None):
        """One timed run from a start, analysed over `periods` PTAT periods. Without a `stop` the
        search's own end is used, and it grows whenever a run ends before its window does."""
        data_file = f"{self.name}.data"
        end = stop or self.stop
        for _ in range(3):
            spice.command(f"alterparam vref = {vref:.6f}", f"alterparam run_level = {case.vddd:g}",
                          "alterparam load_after = 0", f"alterparam vreg_start = {vreg_start:.7f}",
                          f"alterparam gate_start = {gate:.7f}", "alterparam hold_level = 1",
                          f"alterparam hold_p = {bias[0]:.7f}", f"alterparam hold_n = {bias[1]:.7f}",
                          f"alterparam release = {RELEASE_S:.4e}", "reset", f"option temp={case.temp:g}",
                          f"tran 0.5n {end:.4e}", f"wrdata {data_file} {VECTORS}")
            data = read_named(self.context.folder / data_file)
            try:
                return analyse(data, case.vddd, periods=periods)
            except ValueError:
                # A window sized at another temperature can end before the fifth crossing
                end *= 1.5
                if stop is None:
                    self.stop = end
        raise sim.SimulationError(f"{self.name}: no {periods} whole PTAT periods within {end * 1e9:.0f} ns "
                                  f"for {case.label}")

    def measure(self, spice, case, periods):
        """A timed run from the solved start of `case`, taken over `periods` whole PTAT periods.

        The start is exactly that of the accepted round, so the run repeats its waveform and
        goes on for the longer window.
        """
        if case.label not in self.starts:
            raise sim.SimulationError(f"{self.name}: case {case.label} has no solved start")
        loop_vreg, gate, bias, vref, jump, first = self.starts[case.label]
        stop = first["start"] + periods * 1.03 * first["ptat_period"] + 1.2 * first["comp_period"]
        run = self.timed(spice, case, loop_vreg - jump, gate, bias, vref, periods, stop)
        return Point(run["ptat_period"] * 1e9, run["comp_period"] * 1e9, run["vreg"], loop_vreg,
                     run["drift_mv"], run["supply"] * 1e6, self.load * 1e6, 0)

    def law(self, temp):
        s27, slope, curvature = SINK_LAW.get(self.context.process, SINK_LAW["tt"])
        return s27 * np.exp(slope * (temp - 27.0) + curvature * (temp - 27.0) ** 2)

    def guess(self, case, aim):
        """Sink and jump for a new case, from the solved case nearest in temperature.

        A case at the same supplies and VREG aim is preferred. The sink follows the process's
        law from that case, and as VREG cubed between aims.
        """
        key = (case.vdd, case.vddd, aim)
        same = [item for item in self.solved if item[3] == key]
        if same or self.solved:
            # The jump is taken from the last solved case alone. With the small load capacitor the
            # start hardly moves the window, so solved jumps scatter by a millivolt or so.
            pool = same or self.solved
            temp, load, _, (_, _, other_aim) = min(pool, key=lambda item: abs(item[0] - case.temp))
            self.load = load * self.law(case.temp) / self.law(temp) * (aim / other_aim) ** 3
            self.jump = pool[-1][2]
        else:
            self.load = self.law(case.temp) * (aim / case.vref) ** 3
            self.jump = FIRST_JUMP
        if self.temp is not None:
            self.stop *= 1 + 4e-3 * abs(case.temp - self.temp)

    def point(self, spice, case):
        aim = case.vreg if case.vreg is not None else case.vref
        self.guess(case, aim)
        self.temp = case.temp

        vref = case.vref
        load_limit, start_limit, last_steps = MOST_LOAD_STEP_UA, MOST_START_STEP_MV, (0.0, 0.0)
        for rounds in range(1, ROUNDS + 1):
            loop_vreg, gate, bias = self.operating_point(spice, case, vref)
            if case.vreg is not None and abs(loop_vreg - case.vreg) > VREG_TOLERANCE_V / 4:
                # The loop follows VREF one to one, so one more operating point lands on the target
                vref += case.vreg - loop_vreg
                loop_vreg, gate, bias = self.operating_point(spice, case, vref)
            run = self.timed(spice, case, loop_vreg - self.jump, gate, bias, vref)
            self.stop = run["stop"] + 1.2 * run["comp_period"] + 0.03 * run["ptat_period"]

            # Newton step towards no drift and a window at the loop's VREG
            offset_mv = (run["vreg"] - loop_vreg) * 1e3
            response = RESPONSE * [[run["ptat_period"] / RESPONSE_PERIOD], [1.0]]
            load_step, start_step = np.linalg.solve(response.T, [-run["drift_mv"], -offset_mv])
            spice.log.write(f"* search {case.label} round {rounds}: load {self.load * 1e6:.3f} uA, "
                            f"drift {run['drift_mv']:.4f} mV, window {run['vreg']:.6f} V, "
                            f"loop {loop_vreg:.6f} V, jump {self.jump * 1e3:.4f} mV\n")
            if abs(run["drift_mv"]) < DRIFT_LIMIT_MV and abs(run["vreg"] - loop_vreg) < VREG_TOLERANCE_V:
                self.solved.append((case.temp, self.load + load_step * 1e-6, self.jump - start_step * 1e-3,
                                    (case.vdd, case.vddd, aim)))
                self.starts[case.label] = (loop_vreg, gate, bias, vref, self.jump, run)
                return Point(run["ptat_period"] * 1e9, run["comp_period"] * 1e9, run["vreg"], loop_vreg,
                             run["drift_mv"], run["supply"] * 1e6, self.load * 1e6, rounds)

            # A large miss bends VREG beyond the straight response, so the step is bounded. A sink
            # beyond what the loop holds pulls its VREG down, and the bounded steps can then swing
            # between two sinks for good, so the bound halves whenever a step reverses.
            if load_step * last_steps[0] < 0:
                load_limit /= 2
            if start_step * last_steps[1] < 0:
                start_limit /= 2
            last_steps = (float(np.clip(load_step, -load_limit, load_limit)),
                          float(np.clip(start_step, -start_limit, start_limit)))
            self.load += last_steps[0] * 1e-6
            self.jump -= last_steps[1] * 1e-3
        raise sim.SimulationError(f"{self.name}: VREG did not hold still for {case.label} in {ROUNDS} rounds "
                                  f"(drift {run['drift_mv']:.3f} mV, window {run['vreg']:.5f} V against {loop_vreg:.5f} V)")


def label(value):
    return f"{value:+g}".replace("+", "p").replace("-", "m").replace(".", "p")


def at_temperatures(context, temps, name="free_running"):
    """Free-running points at each temperature, at the corner's own supplies and reference."""
    cases = [Case(label(temp), temp, context.vdd, context.vddd, context.vref) for temp in temps]
    points = Search(context, name).run(cases)
    return {temp: points[label(temp)] for temp in temps}


def log_slope(low, high):
    """d ln R / d VREG between two points that differ in VREG."""
    if high.vreg_v == low.vreg_v:
        raise ValueError("both points sit at one VREG")
    return float(np.log(high.ratio / low.ratio) / (high.vreg_v - low.vreg_v))
