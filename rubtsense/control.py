import re
from pathlib import Path

from rubtsense.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rubtsense_ctrl.sv"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# The first rising CLK edge that sees START loads the synchroniser, the second accepts it and
# the third starts the settle count, which raises SETTLED SETTLE_CYCLES edges later.
EDGES_TO_COUNT = 2
# START closer than this to a CLK edge could be taken at either edge.
EDGE_MARGIN_S = 5e-9


def parameter(name, text=None):
    """An integer localparam of the control's RTL, given as a plain number."""
    text = RTL.read_text() if text is None else text
    found = re.findall(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise SimulationError(f"no single integer localparam {name} in the control's RTL")
    return int(found[0])


def settle_cycles(text=None):
    return parameter("SETTLE_CYCLES", text)


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def source(deck_text, name, kind):
    """The arguments of a named pulse or pwl source of a deck."""
    found = re.findall(rf"(?im)^{name}\s+\S+\s+0\s+{kind}\s*\(([^)]*)\)", deck_text)
    if len(found) != 1:
        raise SimulationError(f"no single {kind} source {name} in the deck")
    return found[0].split()


def settled_time(deck_text, cycles):
    """When SETTLED rises in a deck, from its CLK pulse, its START step and the settle count."""
    delay, rise, period = (number(source(deck_text, "vclk", "pulse")[index]) for index in (2, 3, 6))
    points = source(deck_text, "vstart", "pwl")
    if len(points) % 2:
        raise SimulationError("the START source has an odd number of values")
    times, levels = points[0::2], points[1::2]
    rising = next((index for index, level in enumerate(levels) if level != "0"), None)
    if rising is None or rising == 0:
        raise SimulationError("START does not start low and rise in the deck")
    start = (number(times[rising - 1]) + number(times[rising])) / 2
    first_edge = delay + rise / 2
    edges_before = max(0, int((start - first_edge) // period) + 1)
    taken = first_edge + edges_before * period
    if taken - start < EDGE_MARGIN_S or (edges_before and start - (taken - period) < EDGE_MARGIN_S):
        raise SimulationError(f"START at {start * 1e9:.1f} ns lies within {EDGE_MARGIN_S * 1e9:.0f} ns of a CLK edge")
    return taken + (EDGES_TO_COUNT + cycles) * period
