import os
import sys
from pathlib import Path

import numpy as np

from rubtsense import sim, trim

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rings.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TEMPS_C = [-40.0, -10.0, 27.0, 50.0, 80.0, 100.0, 120.0]
RESULTS = {"ptat_ns": "case_ptat", "comp_ns": "case_comp", "drift_mv": "case_drift", "vreg_v": "case_vreg"}


def label(value):
    return f"{value:+g}".replace("+", "p").replace("-", "m").replace(".", "p")


def split_deck():
    """The rings deck as circuit, search set-up and the body that measures one operating point."""
    lines = [line for line in sim.expand(DECK, ROOT)[1:] if line.strip().lower() != ".end"]
    marks = {}
    for index, line in enumerate(lines):
        text = line.strip().lower()
        for key, mark in (("control", ".control"), ("loop", "foreach reference"),
                          ("begin", "* one operating point"), ("end", "* end of operating point")):
            if text.startswith(mark):
                marks.setdefault(key, index)
    if len(marks) != 4:
        raise sim.SimulationError(f"{DECK}: control section not as expected, found {sorted(marks)}")
    circuit = lines[:marks["control"]]
    setup = lines[marks["control"]:marks["loop"]]
    body = lines[marks["begin"]:marks["end"]]
    return circuit, setup, body


def operating_points(context, name, cases):
    """One ngspice process through every case, each a dict of temp, vdd, vddd and reference.

    A case that changes only VDDD from the one before reuses its pass gate.
    """
    circuit, setup, body = split_deck()
    control = list(setup) + ["set own_temperature = 1"]
    previous = None
    for case in cases:
        vdd = case.get("vdd", context.vdd)
        vddd = case.get("vddd", context.vddd)
        same = previous == (case["temp"], vdd, case.get("reference", context.vref))
        control += [
            f"set temperature = {case['temp']:g}",
            f"set reference = {case.get('reference', context.vref):.3f}",
            f"alterparam vdd = {vdd:g}",
            f"alterparam vddd = {vddd:g}",
            f"set supply = {vdd:g}",
            f"set predicted = {2 if same else 0}",
        ]
        control += body
        control += [f'echo "{key}_{case["label"]} = ${variable}"' for key, variable in RESULTS.items()]
        previous = (case["temp"], vdd, case.get("reference", context.vref))
    control.append(".endc")
    text = "\n".join([f".include {os.path.expandvars(STDCELLS)}"] + circuit + control)
    values = context.run(name, text)
    results = {}
    for case in cases:
        figures = {key: values.get(f"{key}_{case['label']}") for key in RESULTS}
        absent = [key for key, value in figures.items() if value is None]
        if absent:
            raise sim.SimulationError(f"{name}: no {', '.join(absent)} for case {case['label']}")
        figures["ratio"] = figures["ptat_ns"] / figures["comp_ns"]
        results[case["label"]] = figures
    return results


def free_running(context, temps, name="free_running"):
    """Periods, speed ratio and VREG drift of the free-running rings at each temperature."""
    runs = operating_points(context, name, [{"temp": temp, "label": label(temp)} for temp in temps])
    return {temp: {"ptat_period_ns": runs[label(temp)]["ptat_ns"],
                   "comp_period_ns": runs[label(temp)]["comp_ns"],
                   "speed_ratio": runs[label(temp)]["ratio"],
                   "vreg_drift_mv": runs[label(temp)]["drift_mv"]} for temp in temps}


def main():
    try:
        context = sim.Context.from_env()
        runs = free_running(context, TEMPS_C, "trim")
        ratios = [runs[temp]["speed_ratio"] for temp in TEMPS_C]
        slope, offset, residuals = trim.two_point(TEMPS_C, ratios)
        worst = trim.worst(residuals)
    except (sim.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Coefficient at 27 °C from the neighbouring points at -10 and 50 °C
    comp = {temp: runs[temp]["comp_period_ns"] for temp in TEMPS_C}
    comp_tc = np.log(comp[50.0] / comp[-10.0]) / 60.0 * 1e6
    drift = max(abs(runs[temp]["vreg_drift_mv"]) for temp in TEMPS_C)

    figures = {}
    for temp, ratio, residual in zip(TEMPS_C, ratios, residuals):
        figures[f"ratio_{label(temp)}"] = ratio
        figures[f"residual_{label(temp)}_c"] = residual
    sim.report(figures | {
        "comp_period_min_ns": min(comp.values()),
        "vreg_drift_mv": drift,
        "slope_per_c": slope,
        "comp_tc_ppm_per_k": comp_tc,
        "residual_c": worst,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
