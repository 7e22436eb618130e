import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rubtsense import calibration  # noqa: E402
BOX_SCRIPT = Path(__file__).resolve().parent / "layout_box.py"

CONFIGURATIONS = ("rubtsense", "regulator", "ptat_ring", "comp_bias", "comp_ring")
DRAWN = ("regulator", "ptat_ring", "comp_bias", "comp_ring")
OSCILLATORS = frozenset(("ptat_ring", "comp_bias", "comp_ring"))
RECORD_COLUMNS = ("corner", "temp_c", "code", "ratio", "trimmed_error_c", "inl_codes", "inl_c")
AC_VECTORS = ("frequency", "loop_db", "loop_phase", "rejection")
STARTUP_VECTORS = ("time", "v(start)", "v(done)", "v(vreg)", "v(xdut.gate)")
TEMPERATURE_RANGE = (-40.0, 120.0)
MISMATCH_ROW = "residual_mismatch"
RESIDUAL_ROW = "residual"
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
WIDTH_IN = 7.0
DPI = 100

# Benches that simulate no analog cell, whatever their folders hold
BENCH_SOURCES = {
    "model": "model",
    "logic": "RTL with the model",
    "reset": "RTL and synthesised netlist",
    "flow": "routed netlist",
}

PARAMETERS = {
    "residual": "Residual after two-point trim, -40 to 120 °C",
    "supply_shift": "Shift from VDDA 3.0 to 3.6 V at -40 and 120 °C",
    "rejection": "Rejection of VDDA at 1 MHz",
    "phase_margin": "Regulator loop phase margin",
    "step": "Shift from a 100 mV step on VDDA in an n = 16 conversion",
    "resolution": "Resolution at n = 1024, 27 °C",
    "supply_current": "Active supply current, mean over the counting window",
    "agreement": "Model against transistors, n = 16 ratio at -40, 27 and 120 °C",
    "ptat_period": "PTAT period",
    "speed_ratio": "PTAT over compensation period, 27 °C",
    "function_tt": "n = 16 code against the unquantized ratio",
    "function": "n = 16 code against the unquantized ratio",
    "startup_settle": "VREG at the end of the settle count against the loop's own VREG",
    "vreg_peak": "Highest VREG from START to DONE",
    "logic_bench": "Failed checks of the logic testbench",
    "reset": "Outputs unknown after reset (Icarus)",
    "route": "Violations after detailed routing",
    "slack_slow": "Worst slack at the slow corner, 5 % derate",
    "slack_fast": "Worst slack at the fast corner, 5 % derate",
    "residual_typical": "Residual after two-point trim at tt",
    "residual_mismatch": "Residual after two-point trim, 20 mismatch samples",
    "vddd_shift": "Shift from VDDD 1.08 to 1.32 V at 27 °C",
    "ratio_error": "Whole-circuit ratio against a free-running run at the window's VREG",
    "comp_period_min": "Smallest compensation period, -40 to 120 °C",
}

SUPPLY_FIGURES = {
    "analog_ua": "regulator, rings, network and their buffers (VDDA and VDDD of the whole circuit, "
                 "the control through d_cosim drawing nothing)",
    "logic_ua": "conversion control synthesised onto sg13g2_stdcell (VDDD, its own transistor run "
                "over the same window)",
    "clock_load_ua": "ring clock inputs of the control and their wires (VDDD, part of logic_ua)",
    "supply_ua": "whole IP, VDDA and VDDD together",
}


# TRIMS
# Each trim is built from the codes that the trim bench's ratios give at the trim count, as
# {temperature: code}, and returns an object with celsius(code, n). Every trim is one column of
# the accuracy table.
TRIM_COUNT = 1024
READ_COUNTS = (1024, 16)
TOTAL_ERROR_C = 2.0
QUARTER_SHARE_C = 0.5
VREF_TEMP_C = 45.0   # the model bench's VREG step is taken there


def two_point_trim(codes):
    low, high = calibration.TRIM_TEMPS_C
    return calibration.Trim.from_codes((low, codes[low]), (high, codes[high]), n=TRIM_COUNT)


def one_point_trim(codes):
    return calibration.OnePointTrim.from_code(codes[27.0], TRIM_COUNT)


def corrected_trim(codes):
    low, high = calibration.TRIM_TEMPS_C
    return calibration.CorrectedTrim.from_codes((low, codes[low]), (high, codes[high]), TRIM_COUNT)


TRIMS = {
    "two-point at -40 and 80 °C": two_point_trim,
    "one-point at 27 °C": one_point_trim,
    "corrected two-point": corrected_trim,
}
UNQUANTIZED = ("residual_c", "one_point_residual_c", "corrected_residual_c")   # the trim bench's figures, in TRIMS's order


class InputError(Exception):
    pass


class MissingInput(InputError):
    pass


# CONFIGURATIONS
@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    statistic: str | None
    own: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddd: float | None = None


@dataclass
class Configuration:
    name: str
    rows: list
    corners: list


def load_toml(path):
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not TOML: {error}") from None


def spec_rows(data, path, own):
    rows = []
    for entry in data.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise InputError(f"{path}: a [[spec]] lacks a name or a bench.figure")
        rows.append(Row(name, figure, entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                        entry.get("statistic"), own))
    return rows


def read_configuration(config_dir, name):
    path = Path(config_dir) / f"{name}.toml"
    data = load_toml(path)
    limits = {}
    if "include" in data:
        limits = load_toml(Path(config_dir).resolve().parent / data["include"])
    rows = spec_rows(limits, path, False) + spec_rows(data, path, True)
    corners = []
    for entry in limits.get("corner", []) + data.get("corner", []):
        try:
            vddd = entry.get("params", {}).get("vddd")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  None if vddd is None else float(vddd)))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise InputError(f"{path}: a [[corner]] lacks its name, process, vdd or temp") from None
    if not rows or not corners:
        raise InputError(f"{path} and its limits give no [[spec]] rows or no [[corner]]")
    return Configuration(name, rows, corners)


# READERS
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """The `name = value` lines of a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number} is not a 'name = value' line: {line.strip()[:60]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: {name} is not a number: {text[:30]!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise InputError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    if not figures:
        raise InputError(f"{path} holds no figures")
    return figures


def need(figures, names, path):
    absent = [name for name in names if name not in figures]
    if absent:
        raise InputError(f"{path} has no {', '.join(absent)}")
    return [figures[name] for name in names]


def read_wrdata(path, wanted):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames), by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    raw = path.read_bytes()
    if not raw.endswith(b"\n"):
        raise InputError(f"{path} does not end with a whole line, so it was cut short")
    end = raw.index(b"\n")
    names = raw[:end].decode(errors="replace").split()
    absent = [name for name in wanted if name not in names]
    if absent:
        raise InputError(f"{path}: header has no {', '.join(absent)}")
    repeated = [name for name in wanted if names.count(name) > 1]
    if repeated:
        raise InputError(f"{path}: {', '.join(repeated)} named twice (a complex vector?)")
    # ngspice writes fixed-width fields, so lines of one length have every column. Only then
    # are the wanted columns read alone, which keeps a 100 MB table to a fraction of a second.
    lines = np.flatnonzero(np.frombuffer(raw, np.uint8) == 10)
    if lines.size < 3:
        raise InputError(f"{path} holds {lines.size - 1} rows")
    lengths = np.diff(lines)
    usecols = [names.index(name) for name in wanted]
    if not np.all(lengths == lengths[0]):
        usecols = None
    try:
        table = np.loadtxt(path, skiprows=1, usecols=usecols, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path} is not a table of numbers: {str(error).splitlines()[0]}") from None
    if usecols is None:
        if table.shape[1] != len(names):
            raise InputError(f"{path} holds {table.shape[1]} columns for {len(names)} names")
        table = table[:, [names.index(name) for name in wanted]]
    if table.shape[0] < 2:
        raise InputError(f"{path} holds {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise InputError(f"{path}: {wanted[0]} runs backwards")
    return {name: table[:, index] for index, name in enumerate(wanted)}


def read_ac(path):
    data = read_wrdata(path, AC_VECTORS)
    frequency = data["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequency is not positive and rising")
    if not frequency[0] < 1e6 < frequency[-1]:
        raise InputError(f"{path}: the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses 1 MHz")
    return data


def read_records(path, corners):
    """The model's records, as a dict of columns for each corner, sorted by temperature."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    with open(path, newline="") as handle:
        # The generator's comment lines come first
        reader = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(reader, None)
        if header is None or sorted(header) != sorted(RECORD_COLUMNS):
            raise InputError(f"{path}: header {header} is not {', '.join(RECORD_COLUMNS)}")
        rows = {corner: [] for corner in corners}
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(header):
                raise InputError(f"{path}:{number} has {len(fields)} fields for {len(header)} columns")
            record = dict(zip(header, fields))
            if record["corner"] not in rows:
                raise InputError(f"{path}:{number}: unknown corner {record['corner']!r}")
            try:
                values = [float(record[name]) for name in RECORD_COLUMNS[1:]]
            except ValueError:
                raise InputError(f"{path}:{number} holds a field that is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise InputError(f"{path}:{number} holds a value that is not finite")
            rows[record["corner"]].append(values)
    records = {}
    for corner, values in rows.items():
        table = np.array(values).reshape(-1, len(RECORD_COLUMNS) - 1)
        table = table[np.argsort(table[:, 0], kind="stable")]
        temps = table[:, 0]
        if temps.size < 2:
            raise InputError(f"{path} holds {temps.size} records at {corner}")
        if np.any(np.diff(temps) == 0):
            raise InputError(f"{path} repeats a temperature at {corner}")
        if temps[0] > TEMPERATURE_RANGE[0] or temps[-1] < TEMPERATURE_RANGE[1]:
            raise InputError(f"{path} covers {temps[0]:g} to {temps[-1]:g} °C at {corner}, "
                             f"not {TEMPERATURE_RANGE[0]:g} to {TEMPERATURE_RANGE[1]:g} °C")
        records[corner] = {name: table[:, index] for index, name in enumerate(RECORD_COLUMNS[1:])}
    return records


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: header {header} is not row,where,value,unit,netlist")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise InputError(f"{path}:{number} has {len(fields)} fields for 5 columns")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise InputError(f"{path}:{number} is incomplete")
            values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
        named = {item["name"]: item for item in items}
        notes = report["checks"]["spec"].get("notes", [])
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path} is not a signoff report: {error!r}") from None
    # Stretch rows are judged in the notes only, as 'stretch row NAME, met on the schematic: ...'.
    stretch = {}
    for note in notes:
        match = re.match(r"^stretch row (\w+), ([^:]+):", str(note))
        if match:
            stretch[match[1]] = match[2].strip()
    return {"verdict": verdict, "items": named, "stretch": stretch, "version": report.get("version", "")}


def read_cells(path):
    """The cells of a bench's cells.spice, each marked extracted or not."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise InputError(f"{path} does not begin with the list of a bench's cells")
    cells = {}
    for before, line in zip(lines, lines[1:]):
        match = re.match(r"(?i)\.subckt\s+(\S+)", line)
        if not match:
            continue
        name = match[1]
        if before == f"* {name}, extracted by Magic":
            cells[name] = True
        elif before == f"* {name}":
            cells[name] = False
    if not cells:
        raise InputError(f"{path} names no cell")
    return cells


def describe_cells(names):
    names = set(names)
    if names == OSCILLATORS:
        return "oscillators"
    return " and ".join(sorted(names))


def cells_source(cells):
    extracted = [name for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return f"extracted {describe_cells(extracted)}, schematic {describe_cells(schematic)}"


def bench_source(config_dir, bench, netlists=()):
    """Model, schematic or extracted, from the netlists of the run and the bench's cells."""
    if "model" in netlists or bench == "model":
        return "model"
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    listed = sorted((Path(config_dir) / "spec" / bench).glob("*/cells.spice"))
    if listed:
        return cells_source(read_cells(listed[0]))
    return ", ".join(sorted(netlists))


def read_areas(layout_dir, cells, klayout="klayout"):
    """Width and height in µm of each cell's GDS bounding box."""
    paths = [Path(layout_dir) / f"{cell}.gds" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MissingInput(f"{', '.join(missing)} missing (make layout writes them)")
    command = [klayout, "-b", "-r", str(BOX_SCRIPT), "-rd", "gds=" + ",".join(str(path) for path in paths)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise InputError(f"{klayout} is not on PATH, so the GDS bounding boxes cannot be read") from None
    lines = done.stdout.split("\n")
    boxes = {}
    for cell, line in zip(cells, [line for line in lines if line.strip()]):
        fields = line.split()
        try:
            width, height = float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            break
        if fields[0] != cell or not (width > 0 and height > 0):
            break
        boxes[cell] = (width, height)
    if done.returncode != 0 or len(boxes) != len(cells):
        trouble = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise InputError(f"klayout read no bounding box from {', '.join(map(str, paths))}: {trouble}")
    return boxes


# RUN FOLDERS
@dataclass
class Inputs:
    configurations: dict = field(default_factory=dict)
    found: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    def attempt(self, key, load):
        try:
            self.found[key] = load()
        except MissingInput as error:
            self.problems.append((key, str(error), True))
        except InputError as error:
            self.problems.append((key, str(error), False))

    def has(self, *keys):
        return all(key in self.found for key in keys)


def spec_dir(run, config):
    return Path(run) / config / "spec"


def load_trim(run, corners):
    residual = re.compile(r"^(residual|ratio)_([mp])(\d+)(?:_c)?$")
    trim = {}
    for corner in corners:
        path = spec_dir(run, "rubtsense") / "trim" / corner / "command.log"
        figures = read_figures(path)
        found = {"residual": {}, "ratio": {}}
        for name, value in figures.items():
            match = residual.match(name)
            if match and (match[1] == "ratio") != name.endswith("_c"):
                temp = float(match[3])
                found[match[1]][-temp if match[2] == "m" else temp] = value
        temps = sorted(found["residual"])
        if len(temps) < 3:
            raise InputError(f"{path} holds {len(temps)} residuals")
        if sorted(found["ratio"]) != temps:
            raise InputError(f"{path} does not give a ratio at every temperature of its residuals")
        trim[corner] = {"temps": np.array(temps),
                        "residuals": np.array([found["residual"][temp] for temp in temps]),
                        "ratios": np.array([found["ratio"][temp] for temp in temps]),
                        **dict(zip(UNQUANTIZED, need(figures, list(UNQUANTIZED), path)))}
    return trim


def load_mismatch(run):
    values = read_values(spec_dir(run, "rubtsense") / "values.csv")
    folder = spec_dir(run, "rubtsense") / "trim"
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in folder.glob("tt_sample_*")
                     if path.name.rsplit("_", 1)[1].isdigit())
    if not numbers:
        raise MissingInput(f"{folder} holds no tt_sample_K folders")
    if numbers != list(range(1, len(numbers) + 1)):
        raise InputError(f"{folder}: the mismatch samples are not numbered 1 to {len(numbers)}")
    residuals = []
    for number in numbers:
        path = folder / f"tt_sample_{number}" / "command.log"
        residuals.append(need(read_figures(path), ["residual_c"], path)[0])
    band = [entry["value"] for entry in values if entry["row"] == MISMATCH_ROW]
    if not band:
        raise InputError(f"the run's values.csv has no {MISMATCH_ROW} row")
    return {"residuals": np.array(residuals), "band": (min(band), max(band)),
            "where": next(entry["where"] for entry in values if entry["row"] == MISMATCH_ROW)}


def per_corner(corners, load):
    """load(corner) for every corner, naming every missing file rather than the first."""
    found, missing = {}, []
    for corner in corners:
        try:
            found[corner] = load(corner)
        except MissingInput as error:
            missing.append(str(error))
    if missing:
        raise MissingInput("; ".join(missing))
    return found


def load_ac(run, corners):
    folder = spec_dir(run, "rubtsense") / "regulator_ac"
    return per_corner(corners, lambda corner: read_ac(folder / corner / "regulator_ac.data"))


def load_startup(run):
    folder = spec_dir(run, "rubtsense") / "conversion" / "tt"
    figures = read_figures(folder / "command.log")
    vreg_loop = need(figures, ["vreg_loop_v"], folder / "command.log")[0]
    data = read_wrdata(folder / "quiet.data", STARTUP_VECTORS)
    return {"data": data, "vreg_loop": vreg_loop}


# The current row is judged at tt, so the other corners are shown where the run made them.
def load_supply(run, corners):
    folder = spec_dir(run, "rubtsense") / "conversion"

    def currents(corner):
        path = folder / corner / "command.log"
        found = {name: value for name, value in read_figures(path).items() if name.endswith("_ua")}
        if not found:
            raise InputError(f"{path} holds no supply current (no *_ua figure)")
        return found

    shown = [corner for corner in corners if corner == "tt" or (folder / corner / "command.log").exists()]
    rings = spec_dir(run, "rubtsense") / "rings" / "tt_temp_27" / "command.log"
    free = need(read_figures(rings), ["supply_ua"], rings)[0]
    return {"conversion": per_corner(shown, currents), "rings": free}


ENERGY_VECTORS = ("time", "v(start)", "v(done)", "v(xdut.gate)", "i(vdda)", "i(vddd)")


def load_energy(run, configuration):
    """Energy of the quiet n = 16 conversion at each corner, and what an n = 1024 one adds.

    The whole-circuit run gives the analog share from START to DONE, which holds the time
    REG_EN is high. Its control is d_cosim and draws nothing, so the control's own window
    current (logic_ua, where the run made it) is charged for the whole of START to DONE.
    """
    folder = spec_dir(run, "rubtsense") / "conversion"
    found = {}
    for corner in configuration.corners:
        if corner.name != "tt" and not (folder / corner.name).is_dir():
            continue
        path = folder / corner.name / "quiet.data"
        figures = read_figures(folder / corner.name / "command.log")
        ptat_ns = need(figures, ["ptat_period_ns"], folder / corner.name / "command.log")[0]
        if corner.vddd is None:
            raise InputError(f"corner {corner.name} gives no vddd")
        data = read_wrdata(path, ENERGY_VECTORS)
        time_s = data["time"]
        start = crossing(time_s, data["v(start)"], corner.vddd / 2, path)
        done = crossing(time_s, data["v(done)"], corner.vddd / 2, path)
        opening = crossing(time_s, data["v(xdut.gate)"], corner.vddd / 2, path)
        closing = crossing(time_s, -data["v(xdut.gate)"], -corner.vddd / 2, path, after=opening)
        power = -(corner.vdd * data["i(vdda)"] + corner.vddd * data["i(vddd)"])
        inside = (time_s >= start) & (time_s <= done)
        window = (time_s >= opening) & (time_s <= closing)
        analog_j = np.trapezoid(power[inside], time_s[inside])
        window_w = np.trapezoid(power[window], time_s[window]) / (closing - opening)
        logic_ua = figures.get("logic_ua")
        found[corner.name] = {"start_to_done_s": done - start, "ptat_s": ptat_ns * 1e-9,
                              "analog_j": analog_j, "window_w": window_w, "vddd": corner.vddd,
                              "logic_ua": logic_ua}
    return found


def crossing(time_s, values, level, path, after=None):
    above = values > level
    if after is not None:
        above &= time_s > after
    rising = np.flatnonzero(above[1:] & ~above[:-1])
    if after is not None:
        rising = rising[time_s[rising] > after]
    if rising.size == 0:
        raise InputError(f"{path}: no crossing of {level:g}")
    return time_s[rising[0] + 1]


def load_rings(run, corners):
    folder = spec_dir(run, "rubtsense") / "rings"
    rings = []
    for corner in corners:
        found = []
        for path in folder.glob(f"{corner}_temp_*"):
            try:
                temp = float(path.name[len(corner) + len("_temp_"):])
            except ValueError:
                raise InputError(f"{path} is not named CORNER_temp_T") from None
            found.append((temp, read_figures(path / "command.log")))
        if not found:
            raise MissingInput(f"{folder} holds no {corner}_temp_T folder")
        rings += [(corner, temp, figures) for temp, figures in sorted(found, key=lambda item: item[0])]
    return rings


def load_model(run, corners):
    folder = spec_dir(run, "rubtsense") / "model"
    return per_corner(corners, lambda corner: read_figures(folder / corner / "command.log"))


def load_characteristics(run, configurations):
    tables = {}
    for name, configuration in configurations.items():
        folder = Path(run) / name
        report = read_report(folder / "report.json")
        values = read_values(folder / "spec" / "values.csv")
        known = {row.name for row in configuration.rows}
        unknown = sorted({entry["row"] for entry in values} - known)
        if unknown:
            raise InputError(f"{folder}/spec/values.csv holds rows {', '.join(unknown)} that "
                             f"signoff/{name}.toml does not list")
        sources = {}
        for row in configuration.rows:
            netlists = {entry["netlist"] for entry in values if entry["row"] == row.name}
            sources[row.name] = bench_source(folder, row.bench, netlists)
        tables[name] = {"report": report, "values": values, "sources": sources}
    return tables


def gather(args):
    inputs = Inputs()
    for name in CONFIGURATIONS:
        try:
            inputs.configurations[name] = read_configuration(args.config, name)
        except InputError as error:
            inputs.problems.append(("configuration", str(error), False))
    if "rubtsense" not in inputs.configurations:
        return inputs
    corners = [corner.name for corner in inputs.configurations["rubtsense"].corners]

    inputs.attempt("records", lambda: read_records(args.records, corners))
    inputs.attempt("characteristics", lambda: load_characteristics(args.run, inputs.configurations))
    inputs.attempt("trim", lambda: load_trim(args.run, corners))
    inputs.attempt("mismatch", lambda: load_mismatch(args.run))
    inputs.attempt("sources", lambda: {bench: bench_source(Path(args.run) / "rubtsense", bench)
                                       for bench in ("trim", "regulator_ac", "conversion", "rings")})
    inputs.attempt("regulator_ac", lambda: load_ac(args.run, corners))
    inputs.attempt("startup", lambda: load_startup(args.run))
    inputs.attempt("supply", lambda: load_supply(args.run, corners))
    inputs.attempt("energy", lambda: load_energy(args.run, inputs.configurations["rubtsense"]))
    inputs.attempt("rings", lambda: load_rings(args.run, corners))
    inputs.attempt("model", lambda: load_model(args.run, corners))
    inputs.attempt("areas", lambda: read_areas(args.layout, DRAWN, args.klayout))
    return inputs


# PLOTS
def corner_label(corner):
    if corner.name == corner.process:
        return corner.name
    return f"{corner.name} ({corner.process}, {corner.vdd:.1f} V)"


def figure(height, title, source):
    plot = plt.figure(figsize=(WIDTH_IN, height), dpi=DPI)
    plot.suptitle(f"{title}\n{source}", fontsize=9)
    return plot


def save(plot, path):
    plot.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(plot)
    return path


def limit_of(configuration, name):
    for row in configuration.rows:
        if row.name == name:
            return row
    raise InputError(f"signoff/{configuration.name}.toml has no row {name}")


def plot_transfer(inputs, records_name, out):
    configuration = inputs.configurations["rubtsense"]
    records = inputs.found["records"]
    plot = figure(4.2, "Code at n = 1024 against temperature", f"model, records {records_name}")
    axes = plot.add_subplot()
    for corner in configuration.corners:
        record = records[corner.name]
        axes.plot(record["temp_c"], record["code"], color=COLOURS.get(corner.name), label=corner_label(corner))
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("CODE")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    plot.tight_layout()
    return save(plot, out / "datasheet_transfer.png")


def plot_trimmed_error(inputs, records_name, out):
    configuration = inputs.configurations["rubtsense"]
    trim, records = inputs.found["trim"], inputs.found["records"]
    source = inputs.found["sources"]["trim"]
    limit = limit_of(configuration, RESIDUAL_ROW).maximum
    plot = figure(4.6, "Error after two-point trim at -40 and 80 °C",
                  f"points: rubtsense trim bench ({source})\nlines: model, records {records_name}")
    axes = plot.add_subplot()
    for corner in configuration.corners:
        colour = COLOURS.get(corner.name)
        record = records[corner.name]
        axes.plot(record["temp_c"], record["trimmed_error_c"], color=colour, linewidth=1.2)
        axes.plot(trim[corner.name]["temps"], trim[corner.name]["residuals"], "o", color=colour,
                  markersize=5, label=corner_label(corner))
    if limit is not None:
        for level in (-limit, limit):
            axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Trimmed error (°C)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    plot.tight_layout()
    return save(plot, out / "datasheet_trimmed_error.png")


def plot_mismatch(inputs, out):
    configuration = inputs.configurations["rubtsense"]
    mismatch, trim = inputs.found["mismatch"], inputs.found["trim"]
    source = inputs.found["sources"]["trim"]
    residuals = mismatch["residuals"]
    low, high = mismatch["band"]
    limit = limit_of(configuration, MISMATCH_ROW).maximum
    plot = figure(3.8, f"Worst trimmed error of {residuals.size} mismatch samples at tt, -40 to 120 °C",
                  f"rubtsense trim bench, tt_sample_1 to {residuals.size} ({source})")
    axes = plot.add_subplot()
    axes.hist(residuals, bins=min(12, max(4, residuals.size // 2)), color="tab:grey", edgecolor="black")
    axes.axvline(trim["tt"]["residual_c"], color="black", linewidth=1.2, label="tt without mismatch")
    axes.axvspan(low, high, color="tab:blue", alpha=0.12,
                 label=f"{mismatch['where'].replace('3sigma', 'mean ± 3σ')}: {low:.2f} to {high:.2f} °C")
    if limit is not None:
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1.0, label=f"limit {limit:g} °C")
    axes.set_xlabel("Worst trimmed error (°C)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    plot.tight_layout()
    return save(plot, out / "datasheet_mismatch.png")


def plot_regulator(inputs, out):
    configuration = inputs.configurations["rubtsense"]
    data = inputs.found["regulator_ac"]
    source = inputs.found["sources"]["regulator_ac"]
    plot = figure(7.0, "Regulator loop gain and phase, and rejection of VDDA",
                  f"rubtsense regulator_ac bench ({source})")
    gain, phase, rejection = plot.subplots(3, 1, sharex=True)
    for corner in configuration.corners:
        colour, label = COLOURS.get(corner.name), corner_label(corner)
        corner_data = data[corner.name]
        frequency = corner_data["frequency"]
        gain.semilogx(frequency, corner_data["loop_db"], color=colour, label=label)
        phase.semilogx(frequency, corner_data["loop_phase"], color=colour)
        rejection.semilogx(frequency, corner_data["rejection"], color=colour)
    gain.axhline(0, color="grey", linewidth=0.8)
    rejection.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (°)")
    rejection.set_ylabel("Rejection (dB)")
    rejection.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase, rejection):
        axes.grid(alpha=0.3)
    gain.legend(fontsize=8)
    plot.tight_layout()
    return save(plot, out / "datasheet_regulator_ac.png")


def plot_startup(inputs, out):
    startup = inputs.found["startup"]
    data, vreg_loop = startup["data"], startup["vreg_loop"]
    source = inputs.found["sources"]["conversion"]
    time_us = data["time"] * 1e6
    plot = figure(6.4, "Start-up and one n = 16 conversion at tt",
                  f"rubtsense conversion bench, tt, quiet run ({source}, control as RTL)")
    vreg, detail, logic = plot.subplots(3, 1, sharex=True, gridspec_kw={"height_ratios": [2, 2, 2]})
    vreg.plot(time_us, data["v(vreg)"], color="black", linewidth=0.9)
    vreg.set_ylabel("VREG (V)")
    detail.plot(time_us, (data["v(vreg)"] - vreg_loop) * 1e3, color="black", linewidth=0.7)
    detail.axhline(0, color="grey", linewidth=0.8)
    detail.set_ylim(-2.0, 2.0)
    detail.set_ylabel(f"VREG - {vreg_loop:.4f} V (mV)")
    for offset, (name, label) in enumerate((("v(start)", "START"), ("v(xdut.gate)", "gate"), ("v(done)", "DONE"))):
        logic.plot(time_us, data[name] + 1.6 * offset, linewidth=0.9, color="black")
    logic.set_yticks([0.6, 2.2, 3.8], ["START", "gate", "DONE"])
    logic.set_xlabel("Time (µs)")
    for axes in (vreg, detail, logic):
        axes.grid(alpha=0.3)
    plot.tight_layout()
    return save(plot, out / "datasheet_startup.png")


# TABLES
def number(value):
    if value is None:
        return ""
    size = abs(value)
    if size >= 1000:
        return f"{value:.0f}"
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.4f}"
    return f"{value:.3g}"


def limit_text(row):
    prefix = "3σ " if row.statistic == "3sigma" else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{prefix}{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"{prefix}≥ {row.minimum:g}"
    if row.maximum is not None:
        return f"{prefix}≤ {row.maximum:g}"
    return ""


def split_where(where, corners):
    """Corner name and the rest of a values.csv 'where' (tt temp=-40, or tt, 3sigma of 20 samples)."""
    match = re.match(r"^(\w+)[ ,]*(.*)$", where)
    if match and match[1] in corners:
        return match[1], match[2].strip()
    return None, where.strip()


def condition_text(corners, qualifier):
    qualifier = re.sub(r"^temp=(-?[\d.]+)$", r"\1 °C", qualifier).replace("3sigma", "3σ")
    text = ", ".join(corners) if corners else "no corner"
    return f"{text}; {qualifier}" if qualifier else text


def status_text(report, name, stretch):
    items = report["items"]
    item = items.get(name)
    if item is None and name in report["stretch"]:
        verdict = report["stretch"][name]
        return "met, stretch" if verdict.startswith("met") else f"{verdict}, stretch"
    if item is None:
        return "not in the report"
    status = item.get("status", "")
    if status == "pass":
        text = "met"
    elif status == "fail" and item.get("pending"):
        reason = item["pending"].split(":", 1)[0].strip()
        text = f"pending ({reason})"
        shadow = items.get(f"{name}/schematic")
        if shadow and shadow.get("status") == "pass":
            text = f"met, {text}"
    elif status == "fail":
        text = "missed"
    else:
        text = status
    return f"{text}, stretch" if stretch else text


def characteristic_lines(configuration, table):
    corners = [corner.name for corner in configuration.corners]
    lines = []
    for row in configuration.rows:
        entries = [entry for entry in table["values"] if entry["row"] == row.name]
        parameter = PARAMETERS.get(row.name, row.about) if configuration.name == "rubtsense" else row.about
        if row.own:
            parameter += " (own row)"
        base = {"parameter": parameter, "unit": row.unit, "limit": limit_text(row),
                "source": table["sources"][row.name], "run": f"{configuration.name}, {row.bench}",
                "status": status_text(table["report"], row.name, row.stretch)}
        if not entries:
            lines.append(base | {"condition": "", "min": "", "typ": "not measured", "max": ""})
            continue
        groups = {}
        for entry in entries:
            corner, qualifier = split_where(entry["where"], corners)
            groups.setdefault(qualifier, []).append((corner, entry))
        for qualifier, group in groups.items():
            found = [corner for corner in corners if any(item[0] == corner for item in group)]
            values = [entry["value"] for _, entry in group]
            typical = [entry["value"] for corner, entry in group if corner == "tt"]
            unit = group[0][1]["unit"] or row.unit
            line = base | {"condition": condition_text(found, qualifier), "unit": unit,
                           "typ": number(typical[0]) if len(typical) == 1 else ""}
            if len(values) > 1:
                line |= {"min": number(min(values)), "max": number(max(values))}
            else:
                line |= {"min": "", "max": "", "typ": number(values[0])}
            lines.append(line)
    return lines


def list_table(title, header, rows, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + str(cell)).rstrip())
    return text + [""]


def section_marker(name):
    return [f".. {name}", ""]


def characteristics_text(inputs, run_name):
    if "characteristics" not in inputs.found:
        return ["The electrical characteristics are not available from this run.", ""]
    tables = inputs.found["characteristics"]
    verdicts = ", ".join(f"{name} {tables[name]['report']['verdict']}" for name in CONFIGURATIONS)
    version = tables["rubtsense"]["report"]["version"]
    text = [f"Figures of the signoff run in ``{run_name}`` (signoff {version}). "
            f"Verdicts: {verdicts}. Minimum and maximum are taken over the corners "
            "and typical is the tt value.", ""]
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run", "Status"]
    rows = []
    for name in CONFIGURATIONS:
        for line in characteristic_lines(inputs.configurations[name], tables[name]):
            rows.append([line[key] for key in ("parameter", "condition", "min", "typ", "max", "unit",
                                               "limit", "source", "run", "status")])
    return text + list_table("Electrical characteristics", header, rows)


def supply_text(inputs):
    if "supply" not in inputs.found:
        return ["The supply current by block is not available from this run.", ""]
    supply = inputs.found["supply"]
    sources = inputs.found.get("sources", {})
    corners = list(supply["conversion"])
    names = []
    for figures in supply["conversion"].values():
        names += [name for name in figures if name not in names]
    rows = []
    for name in names:
        rows.append([f"``{name}``", SUPPLY_FIGURES.get(name, "figure of the conversion bench")]
                    + [number(supply["conversion"][corner].get(name)) for corner in corners]
                    + [f"rubtsense, conversion ({sources.get('conversion', '')})"])
    rows.append(["``supply_ua``", "regulator, both rings and the network free running (VDDA), 27 °C",
                 *(number(supply["rings"]) if corner == "tt" else "" for corner in corners)]
                + [f"rubtsense, rings ({sources.get('rings', '')})"])
    return list_table("Supply current by corner in uA, mean over the counting window",
                      ["Figure", "Block and supply", *corners, "Run"], rows)


def rings_text(inputs):
    if "rings" not in inputs.found:
        return ["The rings' figures by corner are not available from this run.", ""]
    rings = inputs.found["rings"]
    names = []
    for _, _, figures in rings:
        names += [name for name in figures if name not in names]
    rows = [[corner, f"{temp:g}"] + [number(figures.get(name)) for name in names]
            for corner, temp, figures in rings]
    source = inputs.found.get("sources", {}).get("rings", "")
    return ([f"Free-running rings on the loop's own VREG, rubtsense rings bench ({source}).", ""]
            + list_table("Rings by corner and temperature",
                         ["Corner", "°C"] + [f"``{name}``" for name in names], rows))


def model_text(inputs):
    if "model" not in inputs.found:
        return ["The model bench's figures are not available from this run.", ""]
    model = inputs.found["model"]
    corners = list(model)
    names = []
    for figures in model.values():
        names += [name for name in figures if name not in names]
    rows = [[f"``{name}``"] + [number(model[corner].get(name)) for corner in corners] for name in names]
    return (["Figures printed by the rubtsense model bench (model).", ""]
            + list_table("Model bench by corner", ["Figure"] + corners, rows))


def areas_text(inputs):
    if "areas" not in inputs.found:
        return ["The drawn cells' areas are not available: build/layout holds no GDS.", ""]
    boxes = inputs.found["areas"]
    rows = [[cell, f"{width:.2f}", f"{height:.2f}", f"{width * height:.1f}"]
            for cell, (width, height) in boxes.items()]
    total = sum(width * height for width, height in boxes.values())
    rows.append(["drawn core, sum", "", "", f"{total:.1f}"])
    return list_table("Bounding boxes of the drawn cells' GDS (make layout)",
                      ["Cell", "Width (µm)", "Height (µm)", "Area (µm²)"], rows)


def accuracy_text(inputs):
    if "trim" not in inputs.found:
        return ["The trimmed accuracy is not available from this run.", ""]
    trim = inputs.found["trim"]
    source = inputs.found.get("sources", {}).get("trim", "")
    rows = []
    for corner, bench in trim.items():
        temps, ratios = bench["temps"], bench["ratios"]
        codes = {temp: round(TRIM_COUNT * ratio) for temp, ratio in zip(temps, ratios)}
        built = {name: make(codes) for name, make in TRIMS.items()}
        rows.append([corner, "unquantized"] + [number(bench[figure]) for figure in UNQUANTIZED])
        for count in READ_COUNTS:
            worst = []
            for trimmed in built.values():
                errors = [trimmed.celsius(round(count * ratio), count) - temp for temp, ratio in zip(temps, ratios)]
                worst.append(number(max(abs(error) for error in errors)))
            rows.append([corner, f"n = {count}"] + worst)
    return ([f"Worst error over the trim bench's temperatures, rubtsense trim bench ({source}). The trim "
             f"codes are the bench's ratios times {TRIM_COUNT}, rounded, and every reading is the ratio "
             "times n, rounded, converted with the trim.", ""]
            + list_table("Trimmed error in °C with quantization", ["Corner", "Reading"] + list(TRIMS), rows))


def vref_text(inputs):
    if not inputs.has("trim", "model"):
        return ["The reading's VREF sensitivity is not available from this run.", ""]
    trim, model = inputs.found["trim"], inputs.found["model"]
    rows = []
    for corner, bench in trim.items():
        figures = model.get(corner, {})
        if "vreg_sensitivity_per_v" not in figures:
            rows.append([corner, "not printed", "", "", "", "", ""])
            continue
        sensitivity = figures["vreg_sensitivity_per_v"]
        low, high = calibration.TRIM_TEMPS_C
        ratio = float(np.interp(VREF_TEMP_C, bench["temps"], bench["ratios"]))
        slope = (np.interp(high, bench["temps"], bench["ratios"])
                 - np.interp(low, bench["temps"], bench["ratios"])) / (high - low)
        per_mv = sensitivity * ratio / slope * 1e-3
        margin = TOTAL_ERROR_C - bench["residual_c"]
        rows.append([corner, number(sensitivity), number(ratio), f"{slope:.5f}", f"{per_mv:.3f}",
                     f"{QUARTER_SHARE_C / per_mv:.2f}", f"{margin / per_mv:.2f}"])
    return (["d ln R / d VREG from the rubtsense model bench at 45 °C (model), R at 45 °C and the "
             "two-point slope from the rubtsense trim bench.", ""]
            + list_table("Reading against VREF",
                         ["Corner", "d ln R / d VREG (1/V)", "R at 45 °C", "Slope (1/°C)", "°C per mV",
                          f"mV for {QUARTER_SHARE_C:g} °C", "mV for the margin left by the residual"], rows))


def energy_text(inputs):
    if "energy" not in inputs.found:
        return ["The energy per conversion is not available from this run.", ""]
    energy = inputs.found["energy"]
    source = inputs.found.get("sources", {}).get("conversion", "")
    rows = []
    for corner, found in energy.items():
        extra_s = (READ_COUNTS[0] - 16) * found["ptat_s"]
        logic_w = None if found["logic_ua"] is None else found["logic_ua"] * 1e-6 * found["vddd"]
        short_j = found["analog_j"] + (logic_w or 0.0) * found["start_to_done_s"]
        long_j = short_j + (found["window_w"] + (logic_w or 0.0)) * extra_s
        rows.append([corner, f"{found['start_to_done_s'] * 1e6:.3f}", f"{(found['start_to_done_s'] + extra_s) * 1e6:.2f}",
                     f"{found['analog_j'] * 1e9:.3f}", f"{found['window_w'] * 1e6:.1f}",
                     "not run" if logic_w is None else f"{logic_w * 1e6:.1f}",
                     f"{short_j * 1e9:.3f}" + ("" if logic_w is not None else " (analog only)"),
                     f"{long_j * 1e9:.2f}" + ("" if logic_w is not None else " (analog only)")])
    return ([f"Quiet n = 16 conversion of the rubtsense conversion bench ({source}, control as RTL). The "
             "analog energy is VDDA and VDDD power integrated from START to DONE. The control's power is "
             "its own transistor run's mean over the counting window, charged for the whole of START to "
             "DONE. An n = 1024 conversion adds 1008 PTAT periods at the window's power.", ""]
            + list_table("Energy per conversion",
                         ["Corner", "n = 16 time (µs)", "n = 1024 time (µs)", "Analog, n = 16 (nJ)",
                          "Analog in the window (µW)", "Control (µW)", "n = 16 (nJ)", "n = 1024 (nJ)"], rows))


def write_figures(inputs, run_name, path):
    text = [".. Generated by doc/plots.py from the signoff run; do not edit.", ""]
    text += section_marker("figures-electrical-characteristics") + characteristics_text(inputs, run_name)
    text += section_marker("figures-accuracy") + accuracy_text(inputs)
    text += section_marker("figures-vref") + vref_text(inputs)
    text += section_marker("figures-energy") + energy_text(inputs)
    text += section_marker("figures-supply-current") + supply_text(inputs)
    text += section_marker("figures-rings") + rings_text(inputs)
    text += section_marker("figures-model") + model_text(inputs)
    text += section_marker("figures-areas") + areas_text(inputs)
    text += section_marker("figures-end")
    Path(path).write_text("\n".join(text).rstrip() + "\n")
    return path


# MAIN
PLOTS = (
    ("datasheet_transfer.png", ("records",), lambda inputs, args: plot_transfer(inputs, args.records, args.out)),
    ("datasheet_trimmed_error.png", ("records", "trim", "sources"),
     lambda inputs, args: plot_trimmed_error(inputs, args.records, args.out)),
    ("datasheet_mismatch.png", ("mismatch", "trim", "sources"), lambda inputs, args: plot_mismatch(inputs, args.out)),
    ("datasheet_regulator_ac.png", ("regulator_ac", "sources"), lambda inputs, args: plot_regulator(inputs, args.out)),
    ("datasheet_startup.png", ("startup", "sources"), lambda inputs, args: plot_startup(inputs, args.out)),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and figure tables from a signoff run.")
    parser.add_argument("--run", default="build/signoff", help="folder of the signoff run")
    parser.add_argument("--records", default="doc/model_records.csv", help="the model's records")
    parser.add_argument("--out", default="doc", help="folder for the PNGs and datasheet_figures.rst")
    parser.add_argument("--config", default=str(ROOT / "signoff"), help="folder of the configurations")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn cells' GDS")
    parser.add_argument("--klayout", default="klayout")
    parser.add_argument("--allow-missing", action="store_true",
                        help="development only: skip what a missing file feeds, and say so")
    args = parser.parse_args(argv)
    started = time.monotonic()
    args.out = Path(args.out)

    inputs = gather(args)
    fatal = [problem for problem in inputs.problems if not (problem[2] and args.allow_missing)]
    for key, message, _ in inputs.problems:
        print(f"plots.py: {key}: {message}", file=sys.stderr)
    if fatal:
        print(f"plots.py: {len(fatal)} inputs missing or unreadable, nothing written", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    written, skipped = [], []
    for name, needs, draw in PLOTS:
        if inputs.has(*needs):
            written.append(draw(inputs, args))
        else:
            skipped.append(name)
    written.append(write_figures(inputs, args.run, args.out / "datasheet_figures.rst"))

    for path in written:
        print(f"wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)")
    for name in skipped:
        print(f"skipped {name}: its input is missing")
    print(f"plots.py took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
