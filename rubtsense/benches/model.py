import json
import os
import subprocess
import sys
from datetime import datetime, timezone

from rubtsense import freerun, model, sim
from rubtsense.conversion import read_named

FIT_TEMPS_C = (-38.0, 0.0, 40.0, 80.0, 118.0)
CHECK_TEMPS_C = (-40.0, 27.0, 120.0)
SENSITIVITY_TEMP_C = 40.0
REFERENCE_STEP = 0.01
TRIM_C = (-40.0, 80.0)
RESOLUTION_C = (22.0, 32.0)
SHORT, LONG = 16, 1024

# REGULATOR SETTLING RUN
SETTLE_STEP_V = 0.005
SETTLE_STOP_S = 4e-6
SETTLE_STEP_S = 10e-9
SETTLE_BAND = 0.01
RING_CURRENT_POWER = 3        # the rings' current goes roughly as VREG cubed
LOAD_CONDUCTANCE = """
* Settling load, off except in the settling run
.param settle_g = 0
gsettle vreg 0 vreg 0 {settle_g}
"""


class Search(freerun.Search):
    """The free-running search, with the regulator's settling taken after one of its cases."""

    def __init__(self, context, name, settle_label):
        super().__init__(context, name)
        self.settle_label = settle_label
        self.tau_reg = None

    def run(self, cases):
        results = {}
        text = freerun.circuit(self.context)
        if text.count("\n.end\n") != 1:
            raise sim.SimulationError("the free-running deck has no single .end line")
        text = text.replace("\n.end\n", LOAD_CONDUCTANCE + ".end\n")
        with freerun.Ngspice(self.context.folder, self.name, text) as spice:
            spice.command(f"save {freerun.VECTORS} {freerun.GATE}", "set wr_singlescale", "set wr_vecnames",
                          "option numdgt=9")
            for case in cases:
                results[case.label] = self.point(spice, case)
                if case.label == self.settle_label:
                    self.tau_reg = self.settling(spice, case)
        if self.tau_reg is None:
            raise sim.SimulationError(f"no case {self.settle_label} for the settling run")
        return results

    def settling(self, spice, case):
        """tau_reg from VREG started 5 mV below the loop's own, with the rings stopped.

        An ideal sink of the rings' mean current leaves the loop with no load conductance, and
        it then rings far more than it does with the rings running. The load here carries the same current at the loop's
        VREG with the conductance of a current that goes as VREG cubed.
        """
        # As in the search, an operating point that fails every stepping method is tried again
        # with the load moved by a percent or two.
        values = {}
        for nudge in freerun.OPERATING_POINT_NUDGES:
            load = self.load * (1 + nudge)
            conductance = RING_CURRENT_POWER * load / case.vref
            offset = load - conductance * case.vref
            try:
                spice.command(f"alterparam vdd = {case.vdd:g}", f"alterparam vddd = {case.vddd:g}",
                              f"alterparam vref = {case.vref:.6f}", "alterparam run_level = 0", "alterparam hold_level = 0",
                              f"alterparam load = {offset:.6e}", f"alterparam load_after = {offset:.6e}",
                              f"alterparam settle_g = {conductance:.6e}", "reset", f"option temp={case.temp:g}", "op")
                values = spice.values(f"print v(vreg) {freerun.GATE}")
            except sim.SimulationError as error:
                spice.log.write(f"* settling: no operating point at {load * 1e6:.3f} uA ({error})\n")
                continue
            if "v(vreg)" in values and freerun.GATE in values:
                break
        if "v(vreg)" not in values or freerun.GATE not in values:
            raise sim.SimulationError(f"{self.name}: no operating point for the settling run")
        loop_vreg = values["v(vreg)"]
        data_file = f"{self.name}_settle.data"
        spice.command(f"alterparam vreg_start = {loop_vreg - SETTLE_STEP_V:.7f}",
                      f"alterparam gate_start = {values[freerun.GATE]:.7f}", "reset", f"option temp={case.temp:g}",
                      f"tran {SETTLE_STEP_S / 5:.4e} {SETTLE_STOP_S:.4e} 0 {SETTLE_STEP_S:.4e}",
                      f"wrdata {data_file} v(vreg)", "alterparam settle_g = 0")
        data = read_named(self.context.folder / data_file)
        return model.settling_time_constant(data["time"], data["v(vreg)"], loop_vreg, SETTLE_BAND)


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
        # One search over rising temperature, so the sink and the jump carry from case to case
        temps = sorted(FIT_TEMPS_C + CHECK_TEMPS_C)
        cases = [freerun.Case(freerun.label(temp), temp, context.vdd, context.vddd, context.vref) for temp in temps]
        nominal_label = freerun.label(SENSITIVITY_TEMP_C)
        at = temps.index(SENSITIVITY_TEMP_C) + 1
        cases.insert(at, freerun.Case("high", SENSITIVITY_TEMP_C, context.vdd, context.vddd, context.vref + REFERENCE_STEP))
        search = Search(context, "model", nominal_label)
        points = search.run(cases)

        # LAWS
        samples = [sample(temp, points[freerun.label(temp)]) for temp in FIT_TEMPS_C]
        laws, residuals = model.fit_laws(samples, sample(SENSITIVITY_TEMP_C, points[nominal_label]),
                                         sample(SENSITIVITY_TEMP_C, points["high"]), search.tau_reg)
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
        }
        (context.folder / "laws.json").write_text(json.dumps(record, indent=2) + "\n")

        # MODEL RUNS
        short_temps = sorted(set(CHECK_TEMPS_C + TRIM_C))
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

    figures = {}
    for temp in CHECK_TEMPS_C:
        name = freerun.label(temp)
        transistor = points[name].ratio
        figures[f"model_ratio_{name}"] = short[temp]["ratio"]
        figures[f"transistor_ratio_{name}"] = transistor
        figures[f"agreement_{name}_c"] = abs(short[temp]["ratio"] - transistor) / slope
    figures |= {f"law_{name}": laws[name] for name in model.LAWS if name not in ("p0", "c0", "tau_reg")}
    fit_residual = max(abs(error) * item.ptat_s / item.comp_s for error, item in zip(residuals["ratio"], samples))
    sim.report(figures | {
        "law_p0_ns": laws["p0"] * 1e9,
        "law_c0_ns": laws["c0"] * 1e9,
        "tau_reg_us": laws["tau_reg"] * 1e6,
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
