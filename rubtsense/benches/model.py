import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import numpy as np

from rubtsense import control, freerun, model, sim
from rubtsense.conversion import read_named

FIT_TEMPS_C = (-50.0, -30.0, 0.0, 45.0, 80.0, 110.0, 130.0)
CHECK_TEMPS_C = (-40.0, 27.0, 120.0)
SENSITIVITY_TEMP_C = 45.0
REFERENCE_STEP = 0.01
CHECK_PERIODS = 16
TRIM_C = (-40.0, 80.0)
RESOLUTION_C = (22.0, 32.0)
SHORT, LONG = 16, 1024

# REGULATOR RUNS
SETTLE_DECK = model.ROOT / "benches" / "regulator_settle.sp"
REPLICA_DECK = model.ROOT / "benches" / "regulator_ac.sp"
REPLICA_SECTION = ("* REPLICA LOADS", "* SUPPLIES AND REFERENCE")
ENABLE_S = 100e-9
# REG_EN rises at the edge that accepts START, and the settle count ends SETTLE_CYCLES + 1
# edges of the 10 MHz clock later.
CLOCK_S = 100e-9
SETTLE_S = (control.settle_cycles() + 1) * CLOCK_S


class Search(freerun.Search):
    """The free-running search, with a longer window taken from the solved start of some cases."""

    def __init__(self, context, name, long_labels):
        super().__init__(context, name)
        self.long_labels = long_labels
        self.long = {}

    def run(self, cases):
        results = {}
        with freerun.Ngspice(self.context.folder, self.name, freerun.circuit(self.context)) as spice:
            spice.command(f"save {freerun.VECTORS} {freerun.GATE}", "set wr_singlescale", "set wr_vecnames",
                          "option numdgt=9")
            for case in cases:
                results[case.label] = self.point(spice, case)
                if case.label in self.long_labels:
                    self.long[case.label] = self.measure(spice, case, CHECK_PERIODS)
        return results


def replica_loads():
    """The replica loads of the regulator_ac deck, so that both benches load the regulator alike."""
    text = REPLICA_DECK.read_text()
    first, last = (text.find(marker) for marker in REPLICA_SECTION)
    if first < 0 or last < first:
        raise sim.SimulationError(f"no replica loads between '{REPLICA_SECTION[0]}' and '{REPLICA_SECTION[1]}' in {REPLICA_DECK.name}")
    return text[first:last]


def regulator_laws(context):
    """Start-up laws and tau_reg of the regulator on the replica loads, and VREG at the end of its settle count."""
    body = "\n".join(sim.expand(SETTLE_DECK, model.ROOT)[1:])
    body = body[:body.rfind(".end")]
    values = context.run("regulator_settle", replica_loads() + body, ["loop_vreg_v"])
    loop = values["loop_vreg_v"]
    step = read_named(context.folder / "settle_step.data")
    tau_reg = model.tail_time_constant(step["time"], step["v(vreg)"], loop)
    start = read_named(context.folder / "settle_start.data")
    laws = model.start_up(start["time"], start["v(vreg)"], ENABLE_S, loop, tau_reg)
    settled = float(np.interp(ENABLE_S + SETTLE_S, start["time"], start["v(vreg)"]))
    return laws, loop, settled


def revision():
    """The checked-out commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=model.ROOT, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=model.ROOT,
                                 capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown commit"
    if head.returncode != 0 or changes.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changes.stdout.strip() else "")


def sample(temp, point):
    return model.Sample(temp, point.ptat_ns * 1e-9, point.comp_ns * 1e-9, point.vreg_v, point.loop_vreg_v)


def main():
    try:
        context = sim.Context.from_env()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise sim.SimulationError("SIGNOFF_CORNER unset")

        # TRANSISTOR RUNS
        # One search over rising temperature, so the sink and the jump carry from case to case.
        # The regulator's own runs go alongside it in a second ngspice process.
        temps = sorted(FIT_TEMPS_C + CHECK_TEMPS_C)
        cases = [freerun.Case(freerun.label(temp), temp, context.vdd, context.vddd, context.vref) for temp in temps]
        nominal_label = freerun.label(SENSITIVITY_TEMP_C)
        at = temps.index(SENSITIVITY_TEMP_C) + 1
        cases.insert(at, freerun.Case("high", SENSITIVITY_TEMP_C, context.vdd, context.vddd, context.vref + REFERENCE_STEP))
        search = Search(context, "model", {freerun.label(temp) for temp in CHECK_TEMPS_C})
        with ThreadPoolExecutor(max_workers=1) as pool:
            regulator = pool.submit(regulator_laws, context)
            points = search.run(cases)
            start_laws, replica_loop, replica_settled = regulator.result()

        # LAWS
        samples = [sample(temp, points[freerun.label(temp)]) for temp in FIT_TEMPS_C]
        laws, residuals = model.fit_laws(samples, sample(SENSITIVITY_TEMP_C, points[nominal_label]),
                                         sample(SENSITIVITY_TEMP_C, points["high"]), start_laws)
        record = {
            "corner": corner,
            "process": context.process,
            "vdd": context.vdd,
            "vddd": context.vddd,
            "vref": context.vref,
            "revision": revision(),
            "finished_utc": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
            "fit_temps_c": list(FIT_TEMPS_C),
            "sensitivity_temp_c": SENSITIVITY_TEMP_C,
            "laws": laws,
            "points": {label: {"temp_c": case.temp, "vref": case.vref, "ptat_ns": points[label].ptat_ns,
                               "comp_ns": points[label].comp_ns, "vreg_v": points[label].vreg_v,
                               "loop_vreg_v": points[label].loop_vreg_v}
                       for label, case in ((case.label, case) for case in cases)},
            "checks": {label: {"periods": CHECK_PERIODS, "ptat_ns": point.ptat_ns, "comp_ns": point.comp_ns,
                               "vreg_v": point.vreg_v, "loop_vreg_v": point.loop_vreg_v, "drift_mv": point.drift_mv}
                       for label, point in search.long.items()},
        }
        (context.folder / "laws.json").write_text(json.dumps(record, indent=2) + "\n")

        # MODEL RUNS
        short_temps = sorted(set(CHECK_TEMPS_C + TRIM_C + (context.temp,)))
        jobs = [(temp, SHORT) for temp in short_temps] + [(temp, LONG) for temp in RESOLUTION_C]
        results = model.Model(context.folder / "model").runs(laws, jobs)
        short = dict(zip(short_temps, results[:len(short_temps)]))
        long = dict(zip(RESOLUTION_C, results[len(short_temps):]))

        codes = long[RESOLUTION_C[1]]["code"] - long[RESOLUTION_C[0]]["code"]
        if codes <= 0:
            raise ValueError(f"the n = {LONG} code does not rise from {RESOLUTION_C[0]:g} to {RESOLUTION_C[1]:g} °C")
        resolution = (RESOLUTION_C[1] - RESOLUTION_C[0]) / codes
        slope = (short[TRIM_C[1]]["ratio"] - short[TRIM_C[0]]["ratio"]) / (TRIM_C[1] - TRIM_C[0])
        if slope <= 0:
            raise ValueError(f"the model's ratio does not rise from {TRIM_C[0]:g} to {TRIM_C[1]:g} °C")
    except (sim.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The model's ratio is n times T_ptat over T_comp, and the transistor side is the same
    # n-period ratio, so both are compared per PTAT period.
    figures = {}
    for temp in CHECK_TEMPS_C:
        name = freerun.label(temp)
        transistor = search.long[name]
        figures[f"model_ratio_{name}"] = short[temp]["ratio"]
        figures[f"transistor_ratio_{name}"] = transistor.ratio
        figures[f"transistor_window_mv_{name}"] = (transistor.vreg_v - transistor.loop_vreg_v) * 1e3
        figures[f"transistor_drift_mv_{name}"] = transistor.drift_mv
        figures[f"agreement_{name}_c"] = abs(short[temp]["ratio"] - transistor.ratio) / slope
    figures |= {f"law_{name}": laws[name] for name in model.LAWS
                if name not in ("p0", "c0", "kick_v") and name not in model.REGULATOR_LAWS}
    fit_residual = max(abs(error) * item.ptat_s / item.comp_s for error, item in zip(residuals["ratio"], samples))
    own = short[context.temp]
    sim.report(figures | {
        "law_p0_ns": laws["p0"] * 1e9,
        "law_c0_ns": laws["c0"] * 1e9,
        "t_start_us": laws["t_start"] * 1e6,
        "tau_boost_us": laws["tau_boost"] * 1e6,
        "t_release_us": laws["t_release"] * 1e6,
        "kick_mv": laws["kick_v"] * 1e3,
        "tau_reg_us": laws["tau_reg"] * 1e6,
        "replica_settle_error_mv": abs(replica_settled - replica_loop) * 1e3,
        "model_settle_error_mv": abs(own["vreg_settled"] - model.evaluate(laws, context.temp)[2]) * 1e3,
        "vreg_sensitivity_per_v": laws["kc"] - laws["kp"],
        "fit_ptat_residual_ppm": max(abs(residuals["ptat"])) * 1e6,
        "fit_comp_residual_ppm": max(abs(residuals["comp"])) * 1e6,
        "fit_vreg_residual_mv": max(abs(residuals["vreg"])) * 1e3,
        "fit_residual_c": fit_residual / slope,
        "vreg_drift_mv": max(abs(point.drift_mv) for point in points.values()),
        "slope_per_c": slope,
        f"code_{freerun.label(RESOLUTION_C[0])}": long[RESOLUTION_C[0]]["code"],
        f"code_{freerun.label(RESOLUTION_C[1])}": long[RESOLUTION_C[1]]["code"],
        "resolution_c": resolution,
        "agreement_c": max(figures[f"agreement_{freerun.label(temp)}_c"] for temp in CHECK_TEMPS_C),
        "implausible_codes": sum(result["implausible"] for result in results),
    })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
