"""A quiet and a stepped conversion from one run, forked just before the VDDA step.

The stepped conversion is the quiet one up to its step, about 90 % of its run, so one ngspice
in this process runs the shared part and the process forks there. The child steps VDDA and
the parent runs on quietly, and each writes its own waveform file. ngspice is loaded as a
shared library, because a process can only fork itself.
"""
import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

from rubtsense import sim

STEP_EDGE = 1e-9
FORK_BEFORE = 2e-9           # the run halts a step past its stop time, so it stops short of the step
TAIL_AFTER_DONE = 30e-9
CONTROL = re.compile(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$")
VDDA = re.compile(r"(?im)^vdda\s+vdda_source\s+0\s+.*$")
FAR = 1.0                    # a step time beyond any run


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SharedNgspice:
    """ngspice as a library in this process, its printout kept in a log file."""

    def __init__(self, log):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise sim.SimulationError("no libngspice on this machine")
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.log = open(log, "w")
        self.trouble = []
        self.ended = False
        # The callbacks must outlive the library's use of them
        self.callbacks = (PRINT(self.printed), STATUS(lambda *_: 0), EXIT(self.exited))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)

    def initialise(self):
        """The user init file that the ngspice program reads at start, which the library does not."""
        folders = [os.environ.get("SPICE_USERINIT_DIR"), os.getcwd(), os.environ.get("HOME")]
        for folder in filter(None, folders):
            path = Path(folder) / ".spiceinit"
            if path.exists():
                self.command(*joined(path.read_text()))
                return path
        raise sim.SimulationError("no .spiceinit, so the kit's device models would be missing")

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        if sim.TROUBLE.match(line):
            self.trouble.append(line.strip())
        return 0

    def exited(self, status, unload, quit_, ident, user):
        self.ended = True
        return 0

    def relog(self, log):
        self.log.close()
        self.log = open(log, "w")
        self.trouble = []

    def command(self, *lines):
        for line in lines:
            self.log.write(f"* command: {line}\n")
            if self.lib.ngSpice_Command(line.encode()) != 0 or self.ended:
                raise sim.SimulationError(f"ngspice refused '{line}'; see {self.log.name}")
        if self.trouble:
            raise sim.SimulationError(f"{self.trouble[0]}; see {self.log.name}")

    def last(self, vector):
        info = self.lib.ngGet_Vec_Info(vector.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise sim.SimulationError(f"no vector {vector}; see {self.log.name}")
        return info.contents.real[info.contents.length - 1]


def joined(text):
    """Lines of a control block with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def split_deck(text, vdd, step_v):
    """The circuit without its control block, with VDDA stepping at a far time, and the block's
    save and wrdata lines."""
    control = CONTROL.search(text)
    if not control:
        raise sim.SimulationError("the conversion deck has no .control block")
    lines = joined(control[1])
    saves = [line for line in lines if line.startswith("save ")]
    writes = [line for line in lines if line.startswith("wrdata ")]
    if len(saves) != 1 or len(writes) != 1:
        raise sim.SimulationError("the conversion deck's control block must save and write once each")
    circuit = text[:control.start()] + text[control.end():]
    source = f"vdda vdda_source 0 {pulse(vdd, step_v, FAR)}"
    circuit, count = VDDA.subn(source, circuit)
    if count != 1:
        raise sim.SimulationError("no single VDDA source in the conversion deck")
    return circuit, saves[0], writes[0].split()[2:]


def pulse(vdd, step_v, at):
    return f"pulse({vdd:g} {vdd + step_v:g} {at:.6e} {STEP_EDGE:g} {STEP_EDGE:g} 1 2)"


def finish(spice, name, vectors):
    """Run on to DONE and 30 ns past it, and write the waveform file."""
    spice.command("stop when v(done) > 0.6", "resume")
    if spice.last("v(done)") > 0.6:
        spice.command("delete all", f"stop when time > {spice.last('time') + TAIL_AFTER_DONE:.6e}", "resume")
    spice.command("set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  f"wrdata {name}.data {' '.join(vectors)}")


def main(argv):
    deck, vdd, step_v, pause_s = Path(argv[0]), float(argv[1]), float(argv[2]), float(argv[3])
    circuit, save, vectors = split_deck(deck.read_text(), vdd, step_v)
    deck.with_name("forked.sp").write_text(circuit)

    # SHARED PART
    # The run pauses where the step cannot have come yet, and takes the step time from the
    # bench, which finds it in a free-running run meanwhile.
    spice = SharedNgspice(deck.with_name("quiet.log"))
    spice.initialise()
    spice.command("source forked.sp", save, "set xtrtol=7", f"stop when time > {pause_s:.6e}", "run")
    if spice.last("time") < pause_s:
        raise sim.SimulationError(f"the conversion ended at {spice.last('time'):.4g} s, before {pause_s:.4g} s")
    step_at = float(sys.stdin.readline())
    if step_at - FORK_BEFORE <= spice.last("time"):
        raise sim.SimulationError(f"the step at {step_at:.4g} s comes before the pause")
    spice.command("delete all", f"stop when time > {step_at - FORK_BEFORE:.6e}", "resume", "delete all")
    sys.stdout.flush()

    # FORK
    child = os.fork()
    if child == 0:
        status = 1
        try:
            spice.relog(deck.with_name("stepped.log"))
            spice.command(f"alter @vdda[pulse] = [ {pulse(vdd, step_v, step_at)[6:-1]} ]")
            finish(spice, "stepped", vectors)
            status = 0
        except sim.SimulationError as error:
            print(f"stepped: {error}", file=sys.stderr)
        finally:
            spice.log.close()
            sys.stderr.flush()
            os._exit(status)
    try:
        finish(spice, "quiet", vectors)
    finally:
        _, child_status = os.waitpid(child, 0)
    if os.waitstatus_to_exitcode(child_status) != 0:
        raise sim.SimulationError("the stepped conversion failed; see stepped.log")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (sim.SimulationError, ValueError) as error:
        print(f"forked: {error}", file=sys.stderr)
        sys.exit(1)
