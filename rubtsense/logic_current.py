import os
import resource
from collections import defaultdict
from pathlib import Path

import numpy as np

from rubtsense import control, conversion
from rubtsense.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "flow" / "rubtsense_ctrl_domains.spice"   # the routed block (make flow)
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DOMAINS = ("clk", "ptat", "comp", "ripple")
RING_CLOCKS = ("ptat_clk", "comp_clk")
PERIODS_IN_PULSE = 16
CODE_BITS = 16
GATE = "v(xlogic.gate)"
COUNT = "v(xlogic.count_{bit})"   # CODE reads zero until EOC has crossed into CLK

# START STATE
# A transistor run through the settle count would take most of the run time, so the run
# starts three CLK cycles before SETTLED with the CLK domain set by .ic as a conversion
# leaves it there. The ring domains start cleared, since clears held low by .ic are released
# at the first CLK edge, and a real conversion has them at their clear values until SETTLED.
SETTLE_CYCLES = control.settle_cycles()
CYCLES_AT_START = SETTLE_CYCLES - 3
CLK_PERIOD = 100e-9
FIRST_CLK_EDGE_S = 50e-9
SETTLED_S = FIRST_CLK_EDGE_S + 2 * CLK_PERIOD
RING_LEAD_PERIODS = 1.3
# PTAT edge 1 falls just before SETTLED, so SYNC_ENABLE rises at edge 4 and the gate opens at
# edge 5. COMP_CLK reaches nothing but the two clock ANDs before SYNC_ENABLE, so its source
# starts half a PTAT period ahead of it, which saves about a fifth of the run time.
COMP_START_PERIODS = 3.5
TAIL_PERIODS = 21.5   # the gate opens three or four PTAT edges after SETTLED
EDGE_S = 100e-12
OUTPUT_LOAD = "10f"
CODE_TOLERANCE = 2
FLIP_FLOPS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")


def clk_state(cycles=CYCLES_AT_START):
    """Q of every CLK-domain flip-flop after START was accepted and before SETTLED, by net name."""
    state = {
        "start_sync_n_0": 0, "start_sync_n_1": 0, "start_last_n": 0,   # START high
        "nsel_sync_0": 0, "nsel_sync_1": 0,
        "busy": 1, "settled": 0, "DONE": 0, "ERR": 0,
        "eoc_sync_0": 0, "eoc_sync_1": 0,
        "domain_clear_n": 0, "counter_clear_n": 0,
        "long_count": 0, "close_period_4": 0,   # n = 16; Yosys may name the flop after either net
    }
    state.update({f"cycles_{bit}": (cycles >> bit) & 1 for bit in range(11)})
    return state


def initial_conditions(netlist_text, vddd, state, supply="VDD_CLK", instance="xlogic"):
    """.ic lines holding the slave latch of every flip-flop on one supply at its state.

    Each flip-flop starts with its clock low, so only the slave latch (net5 and its
    complement net2 inside the kit cell) holds state; the master follows D. A flip-flop
    behind a port buffer of the flow is known by the port's name.
    """
    rows = [line.split() for line in netlist_text.replace("\n+", " ").splitlines()]
    buffered = defaultdict(list)
    for fields in rows:
        if len(fields) == 6 and fields[-1].startswith("sg13g2_buf_"):
            output, source = fields[1], fields[2]   # the kit's buffers list X before A
            buffered[source].append(output)
    lines, seen = [], set()
    for fields in rows:
        if len(fields) < 3 or supply not in fields:
            continue
        if fields[-1].startswith("sg13g2_df") and fields[-1] not in FLIP_FLOPS:
            raise SimulationError(f"no start state is known for the slave latch of {fields[-1]} ({fields[0]})")
        if fields[-1] not in FLIP_FLOPS:
            continue
        name = fields[0]
        q = next((net for net in [fields[1], *buffered[fields[1]]] if net in state), None)
        if q is None:
            raise SimulationError(f"no start state for the flip-flop {name} on {fields[1]}")
        seen.add(q)
        level = state[q] * vddd
        lines.append(f".ic v({instance}.{name}.net5)={level:g} v({instance}.{name}.net2)={vddd - level:g}")
    if not lines:
        raise SimulationError(f"no flip-flops on {supply} in the netlist")
    return lines


def supplies():
    """Bench source of each supply and its vector, the drivers' own last.

    The ring clocks reach the logic through sg13g2_buf_2 on VDDD, as in the whole circuit,
    and each has an unloaded twin on a supply of its own. The difference of the two supplies
    is the charge of the logic's ring clock inputs and their wires, which the whole-circuit
    run leaves out. The bench clock and controls come through drivers that are not counted.
    """
    names = {domain: f"vdd_{domain}" for domain in DOMAINS}
    names["clock_drivers"] = "vdd_clock_drivers"
    names["clock_twins"] = "vdd_clock_twins"
    names["drivers"] = "vdd_drivers"
    return names


def logic_share(currents):
    """The ring clocks' input load and the logic's whole share, in uA, from supply currents."""
    load = currents["clock_drivers"] - currents["clock_twins"]
    return load, sum(currents[domain] for domain in DOMAINS) + load


def deck(ptat_period, comp_period, vddd, netlist=NETLIST, data="logic_current.data"):
    """Transient deck of the routed logic over one n = 16 counting window."""
    if not (ptat_period > 0 and comp_period > 0):
        raise SimulationError(f"periods must be positive, got {ptat_period} and {comp_period} s")
    if ptat_period < 3 * comp_period:
        raise SimulationError(f"T_ptat {ptat_period * 1e9:.3g} ns is below three T_comp {comp_period * 1e9:.3g} ns")
    if not Path(netlist).exists():
        raise SimulationError(f"no routed netlist {netlist}; run make flow")
    start_state = initial_conditions(Path(netlist).read_text(), vddd, clk_state())
    ring_start = SETTLED_S - RING_LEAD_PERIODS * ptat_period
    stop = SETTLED_S + TAIL_PERIODS * ptat_period
    sources = supplies()
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    saved = " ".join([GATE, "v(done)"] + [COUNT.format(bit=bit) for bit in range(CODE_BITS)]
                     + [f"i(v{name})" for name in sources.values()])

    def clock(name, period, start, edge):
        high = period / 2 - edge
        return f"v{name} {name}_source 0 pulse(0 {vddd} {start:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})"

    lines = [
        f".include {os.path.expandvars(STDCELLS)}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        *(f"v{name} {name} 0 {vddd}" for name in sources.values()),
        "",
        "* CONTROLS AND RING CLOCKS",
        clock("clk", CLK_PERIOD, FIRST_CLK_EDGE_S, EDGE_S),
        f"vrst_n rst_n_source 0 {vddd}",
        f"vstart start_source 0 {vddd}",
        "vnsel nsel_source 0 0",
        clock("ptat_clk", ptat_period, ring_start, EDGE_S),
        clock("comp_clk", comp_period, ring_start + COMP_START_PERIODS * ptat_period, EDGE_S),
        "",
        "* DRIVERS",
        *(f"xdrive_{name} {name} {name}_source vdd_drivers 0 sg13g2_buf_2"
          for name in ("clk", "rst_n", "start", "nsel")),
        *(f"xdrive_{name} {name} {name}_source vdd_clock_drivers 0 sg13g2_buf_2" for name in RING_CLOCKS),
        *(f"xtwin_{name} {name}_twin {name}_source vdd_clock_twins 0 sg13g2_buf_2" for name in RING_CLOCKS),
        "",
        "* DEVICE UNDER TEST",
        f"xlogic clk rst_n start nsel ptat_clk comp_clk reg_en ptat_run comp_run done err {codes}",
        "+ " + " ".join(sources[domain] for domain in DOMAINS) + " 0 rubtsense_ctrl_domains",
        "",
        "* OUTPUT LOADS",
        *(f"xload_{name} {name} 0 cparasitic c={OUTPUT_LOAD}"
          for name in ["reg_en", "ptat_run", "comp_run", "done", "err"] + codes.split()),
        "",
        "* START STATE",
        *start_state,
        "",
        "* Trapezoidal steps need a third fewer points but stopped with 'timestep too small' on",
        "* a CLK edge of the driver.",
        ".options method=gear klu",
        f".tran 100p {stop:.6e} 0 2n",
        "",
        ".control",
        f"save {saved}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data} {saved}",
        ".endc",
    ]
    return "\n".join(lines)


def window_currents(data, columns, gate=GATE):
    """Mean current drawn from each supply while the gate is high, in uA.

    columns maps a label to the vector of its source. ngspice counts the current into the
    source's positive node, so a supply that delivers current reads negative.
    """
    for vector in ["time", gate, *columns.values()]:
        if not np.all(np.isfinite(conversion.column(data, vector))):
            raise SimulationError(f"{vector} holds values that are not numbers")
    opening, closing = conversion.window(data, gate=gate)
    t = conversion.column(data, "time")
    currents = {label: -conversion.mean_between(t, conversion.column(data, vector), opening, closing) * 1e6
                for label, vector in columns.items()}
    return currents, opening, closing


def counted_code(data, vddd):
    """The output counter read at its flip-flops at the last time point."""
    code = 0
    for bit in range(CODE_BITS):
        level = conversion.column(data, COUNT.format(bit=bit))[-1]
        if vddd * 0.1 < level < vddd * 0.9:
            raise SimulationError(f"counter bit {bit} ends at {level:.3f} V, neither low nor high")
        code |= int(level > vddd / 2) << bit
    return code


def domain_currents(context, ptat_period, comp_period, name="logic_current", netlist=NETLIST):
    """Mean VDDD current of each clock domain over one n = 16 counting window, in uA, with
    the code counted by the transistor netlist and the CPU time of its run."""
    sources = supplies()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    context.run(name, deck(ptat_period, comp_period, context.vddd, netlist=netlist, data=f"{name}.data"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = conversion.read_named(context.folder / f"{name}.data")

    currents, opening, closing = window_currents(data, {label: f"i(v{source})" for label, source in sources.items()})
    code = counted_code(data, context.vddd)
    ratio = PERIODS_IN_PULSE * ptat_period / comp_period
    if abs(code - ratio) > CODE_TOLERANCE:
        raise SimulationError(f"the routed logic counted {code} against a ratio of {ratio:.2f}")
    width = (closing - opening) / ptat_period
    if abs(width - PERIODS_IN_PULSE) > 0.1:
        raise SimulationError(f"the gate is {width:.2f} PTAT periods wide")

    figures = {f"{label}_ua": value for label, value in currents.items()}
    figures["clock_load_ua"], figures["logic_ua"] = logic_share(currents)
    figures["code"] = code
    figures["ratio"] = ratio
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures
