import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
TROUBLE = re.compile(r"(?i)^\s*(error\b|.*\btimestep too small\b|.*\bsimulation\(s\) aborted\b|.*\bmeasure.*failed\b|.*\bno such vector\b)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    vddd: float
    vref: float
    process: str = ""          # the corner's device process (tt, ss, ff), where signoff gives one

    @classmethod
    def from_env(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VREF"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        env = os.environ
        return cls(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]),
                   float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VREF"]),
                   env.get("SIGNOFF_PROCESS", ""))

    def wrdata(self, name):
        return self.folder / f"{name}.data"

    def run(self, name, body, figures=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body.strip()}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
        trouble = [line for line in text.splitlines() if TROUBLE.match(line)]
        if trouble:
            raise SimulationError(f"{deck}: {trouble[0].strip()}; see {log}")
        values = parse(text)
        absent = [figure for figure in figures if figure not in values]
        if absent:
            raise SimulationError(f"{deck} printed no {', '.join(absent)}; see {log}")
        return values


def run_parallel(context, decks, figures=()):
    """Several decks at once, one ngspice process each: {name: body} to {name: figures}."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        started = {name: pool.submit(context.run, name, body, figures) for name, body in decks.items()}
        return {name: job.result() for name, job in started.items()}


def report(figures):
    """Print each figure as a `name = value` line, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    """User and system time of this process and of every child that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_cpu():
    """The bench's CPU time with its simulators, for the run-time notes; no row judges it."""
    print(f"cpu_s = {cpu_seconds():.1f}")


def parse(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_wrdata(path, columns=2):
    """Columns of an ngspice wrdata file: time then value for each vector written."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] < 3 or table.shape[1] < columns:
        raise SimulationError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, need {columns}")
    return [table[:, index] for index in range(table.shape[1])]


def expand(path, root, seen=()):
    """A SPICE file with its .include files read in and $ROOT replaced, as signoff reads a deck."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.exists():
        raise SimulationError(f"no SPICE file {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = re.match(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            lines += expand(path.parent / os.path.expandvars(match[1]), root, (*seen, path))
        else:
            lines.append(line)
    return lines
