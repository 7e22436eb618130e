import argparse
import datetime
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rubtsense import calibration

ROOT = Path(__file__).resolve().parents[1]
CONSTANTS_FILE = calibration.CONSTANTS_FILE
ONE_POINT_C = 27.0
TWO_POINT_C = (-40.0, 80.0)
SCALE = 0.1                   # y = R / R27 - 1 in tenths, so the coefficients are tens of °C
DEGREE = 3
TERMS = 2
ONE_POINT_FOLLOWS = True      # one-point coefficients linear in R27
CORRECTED_FEATURES = ("span", "ratio")
JUDGED_SEEDS = range(1, 21)   # the samples that signoff/rubtsense.toml judges
JUDGED_CORNERS = ("tt", "slow", "fast")
RATIO = re.compile(r"^ratio_([mp])(\d+(?:p\d+)?)\s*=\s*(\S+)\s*$")
CPU = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE)
MISMATCH = re.compile(r"_mismatch\b")


class FitError(RuntimeError):
    pass


@dataclass
class Run:
    name: str                 # corner, or corner and seed of a mismatch sample
    temps: np.ndarray
    ratios: np.ndarray
    cpu_s: float
    finished: str

    def at(self, temp):
        found = np.flatnonzero(self.temps == temp)
        if found.size == 0:
            raise FitError(f"run {self.name} has no ratio at {temp} °C")
        return float(self.ratios[found[0]])


# RUNS OF THE TRIM BENCH

def label_temp(sign, digits):
    value = float(digits.replace("p", "."))
    return -value if sign == "m" else value


def read_run(folder):
    """Ratios of one trim bench run folder, from its command.log and header.spice."""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    if not log.exists() or not header.exists():
        raise FitError(f"{folder} holds no command.log and header.spice of a trim bench run")
    points, cpu = {}, float("nan")
    for line in log.read_text().splitlines():
        if match := RATIO.match(line):
            points[label_temp(match[1], match[2])] = float(match[3])
        elif match := CPU.match(line):
            cpu = float(match[1])
    if len(points) < 5:
        raise FitError(f"{log} holds {len(points)} ratios; the run may have failed")
    text = header.read_text()
    corner = text.splitlines()[0].lstrip("* ").split(" sample ")[0].strip()
    name = corner
    if MISMATCH.search(text):
        seeds = [int(match[1]) for line in text.splitlines() if (match := SEED.match(line))]
        if len(seeds) != 1:
            raise FitError(f"{header} names no single seed")
        name = f"{corner} seed {seeds[0]}"
    temps = np.array(sorted(points))
    finished = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return Run(name, temps, np.array([points[temp] for temp in temps]), cpu,
               finished.strftime("%Y-%m-%dT%H:%MZ"))


def judged(run):
    """True for a run that a row of signoff/rubtsense.toml judges."""
    if " seed " in run.name:
        return int(run.name.split()[-1]) in JUDGED_SEEDS
    return run.name in JUDGED_CORNERS


def collect(folders):
    runs = []
    for folder in folders:
        found = sorted(Path(folder).glob("**/command.log")) or [Path(folder) / "command.log"]
        if not found:
            raise FitError(f"no trim bench runs under {folder}")
        runs += [read_run(log.parent) for log in found]
    return runs


# ONE-POINT FORM
# T - 27 = sum over k of (a_k + b_k (R27 - R0)) y^k, linear in a and b

def one_point_rows(run, reference, degree=DEGREE):
    r27 = run.at(ONE_POINT_C)
    y = (run.ratios / r27 - 1.0) / SCALE
    offset = r27 - reference
    columns = []
    for power in range(1, degree + 1):
        columns += [y ** power, offset * y ** power]
    return np.column_stack(columns), run.temps - ONE_POINT_C


# CORRECTED FORM
# T - t = shape(t) sum over j of (c_j0 + c_j1 (span - S0) + c_j2 (R-40 - R0)) v^j,
# with t the reading of the line through the two trim points

def line_reading(run):
    low, high = (run.at(temp) for temp in TWO_POINT_C)
    return TWO_POINT_C[0] + (run.ratios - low) / (high - low) * (TWO_POINT_C[1] - TWO_POINT_C[0])


def corrected_features(run, span, ratio):
    low, high = (run.at(temp) for temp in TWO_POINT_C)
    return np.array([1.0, high / low - span, low - ratio])


def corrected_rows(run, span, ratio, terms=TERMS):
    reading = line_reading(run)
    features = corrected_features(run, span, ratio)
    columns = []
    for power in range(terms):
        unit = np.zeros(terms)
        unit[power] = 1.0
        base = calibration.curvature(reading, TWO_POINT_C, unit)
        columns += [base * feature for feature in features]
    return np.column_stack(columns), run.temps - reading


# FIT

def solve(blocks, weights, used=None):
    """Weighted least squares; columns not used are held at zero."""
    rows = np.vstack([block[0] * np.sqrt(weight) for block, weight in zip(blocks, weights)])
    targets = np.concatenate([block[1] * np.sqrt(weight) for block, weight in zip(blocks, weights)])
    used = np.ones(rows.shape[1], dtype=bool) if used is None else np.asarray(used, dtype=bool)
    solution = np.zeros(rows.shape[1])
    solution[used], *_ = np.linalg.lstsq(rows[:, used], targets, rcond=None)
    return solution


def run_weights(runs):
    """Corners and mismatch samples as two groups of equal weight, so the few corners carry
    the process spread against the many samples."""
    samples = [" seed " in run.name for run in runs]
    count = sum(samples)
    corners = len(runs) - count
    if not count or not corners:
        return [1.0] * len(runs)
    return [1.0 / count if sample else 1.0 / corners for sample in samples]


def fit_one_point(runs, weights, degree=DEGREE, follows=ONE_POINT_FOLLOWS):
    """One-point constants; follows says whether the coefficients follow R27 or stay fixed."""
    reference = float(np.mean([run.at(ONE_POINT_C) for run in runs]))
    used = [True, follows] * degree
    solution = solve([one_point_rows(run, reference, degree) for run in runs], weights, used)
    return {"temp_c": ONE_POINT_C, "ratio": reference, "scale": SCALE,
            "coefficients": solution.reshape(degree, 2).tolist()}


def fit_corrected(runs, weights, terms=TERMS, features=CORRECTED_FEATURES):
    """Corrected constants; features names which of span and ratio the curvature terms follow."""
    low = [run.at(TWO_POINT_C[0]) for run in runs]
    span = float(np.mean([run.at(TWO_POINT_C[1]) / value for run, value in zip(runs, low)]))
    ratio = float(np.mean(low))
    used = [True, "span" in features, "ratio" in features] * terms
    solution = solve([corrected_rows(run, span, ratio, terms) for run in runs], weights, used)
    return {"temps_c": list(TWO_POINT_C), "span": span, "ratio": ratio,
            "coefficients": solution.reshape(terms, 3).tolist()}


def fit(runs, degree=DEGREE, terms=TERMS, follows=ONE_POINT_FOLLOWS, features=CORRECTED_FEATURES):
    """Constants of both trims, fitted on the given runs."""
    if len(runs) < 2 * max(degree, terms) + 2:
        raise FitError(f"{len(runs)} runs are too few to fit")
    weights = run_weights(runs)
    return {"one_point": fit_one_point(runs, weights, degree, follows),
            "corrected": fit_corrected(runs, weights, terms, features)}


def residuals(run, constants):
    """Errors in °C at each of a run's temperatures: plain two-point, one-point and corrected."""
    codes = 1024 * run.ratios
    plain = calibration.Trim(*_line(run))
    one = calibration.OnePointTrim.from_code(1024 * run.at(ONE_POINT_C), constants=constants)
    two = calibration.CorrectedTrim.from_codes(*[(temp, 1024 * run.at(temp)) for temp in TWO_POINT_C],
                                               constants=constants)
    return {name: np.array([trim_celsius(trim, code) for code in codes]) - run.temps
            for name, trim in (("plain", plain), ("one_point", one), ("corrected", two))}


def _line(run):
    low, high = (run.at(temp) for temp in TWO_POINT_C)
    slope = (high - low) / (TWO_POINT_C[1] - TWO_POINT_C[0])
    return slope, low - slope * TWO_POINT_C[0]


def trim_celsius(trim, code):
    if isinstance(trim, calibration.Trim):
        return (code / 1024 - trim.offset) / trim.slope
    return trim.celsius(code)


def worst_table(runs, constants):
    table = []
    for run in runs:
        errors = residuals(run, constants)
        table.append((run.name,) + tuple(float(np.max(np.abs(errors[name])))
                                         for name in ("plain", "one_point", "corrected")))
    return table


def print_table(title, table):
    print(f"{title}: worst error in °C (plain two-point, one-point, corrected two-point)")
    for name, *values in table:
        print(f"  {name:<16} " + " ".join(f"{value:7.3f}" for value in values))
    if table:
        print(f"  {'worst':<16} " + " ".join(f"{max(column):7.3f}" for column in list(zip(*table))[1:]))


# GENERATED FILE

def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def write(constants, runs, path=CONSTANTS_FILE):
    record = {
        "generated_by": "make trims (python -m rubtsense.trim_fit) from trim bench runs of trims/trims.toml; do not edit",
        "commit": revision(),
        "runs": [f"{run.name}, finished {run.finished}" for run in runs],
    } | constants
    Path(path).write_text(json.dumps(record, indent=2) + "\n")
    calibration.load_constants(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rubtsense.trim_fit")
    parser.add_argument("folders", nargs="+", help="signoff run folders of the trim bench")
    parser.add_argument("--out", default=str(CONSTANTS_FILE))
    parser.add_argument("--degree", type=int, default=DEGREE)
    parser.add_argument("--terms", type=int, default=TERMS)
    parser.add_argument("--check", nargs="*", default=[], help="run folders to judge with the written constants")
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folders)
        left = [run for run in runs if judged(run)]
        runs = [run for run in runs if not judged(run)]
        constants = fit(runs, args.degree, args.terms)
        write(constants, runs, args.out)
        loaded = calibration.load_constants(args.out)
        cpu = sum(run.cpu_s for run in runs)
        print(f"fitted on {len(runs)} runs ({cpu / 60:.1f} CPU-minutes), "
              f"left out {len(left)} judged runs: {', '.join(run.name for run in left) or 'none'}")
        print_table("fit runs", worst_table(runs, loaded))
        if args.check:
            print_table("other runs", worst_table(collect(args.check), loaded))
    except (FitError, ValueError) as error:
        print(f"trim_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
