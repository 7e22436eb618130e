import os
import re
import sys

from rubtsense import logic_current, sim
from rubtsense.benches import conversion

IDLE_S = 2e-6
LOGIC_IDLE_S = 400e-9   # the control's operating point takes most of its run
RESET_RELEASE_S = 20e-9
OUTPUTS = ["reg_en", "ptat_run", "comp_run", "done", "err"] + [f"code{bit}" for bit in range(16)]


def mean_current(source, stop):
    return (f"meas tran {source}_mean avg i({source}) from={stop / 2:g} to={stop:g}\n"
            f"let {source}_ua = -{source}_mean * 1e6")


def analog_deck():
    """The conversion deck with START held low, so REG_EN never rises."""
    lines = []
    for line in conversion.body().splitlines():
        if line.strip().lower() == ".control":
            break
        if re.match(r"(?i)^vstart\s", line):
            line = "vstart start_source 0 0"
        elif re.match(r"(?i)^\.tran\s", line):
            line = f".tran 1n {IDLE_S:g}"
        lines.append(line)
    lines += [
        ".control",
        "set xtrtol=7",
        "run",
        mean_current("vdda", IDLE_S),
        mean_current("vddd", IDLE_S),
        'echo "vdda_ua = $&vdda_ua"',
        'echo "vddd_ua = $&vddd_ua"',
        ".endc",
    ]
    return "\n".join(lines)


def logic_deck(vddd, netlist=logic_current.NETLIST):
    """The routed control alone, reset and then idle with every clock stopped low.

    d_cosim draws nothing, so the control's leakage comes from its own transistor run. RST_N
    is low at the operating point, which gives every flip-flop its reset state.
    """
    if not os.path.exists(netlist):
        raise sim.SimulationError(f"no routed netlist {netlist}; run make flow")
    inputs = ["clk", "start", "nsel", "ptat_clk", "comp_clk"]
    return "\n".join([
        f".include {os.path.expandvars(logic_current.STDCELLS)}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        f"vlogic vdd_logic 0 {vddd}",
        f"vdrivers vdd_drivers 0 {vddd}",
        "",
        "* CONTROLS",
        *(f"v{name} {name}_source 0 0" for name in inputs),
        f"vrst_n rst_n_source 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + 1e-9:g} {vddd})",
        *(f"xdrive_{name} {name} {name}_source vdd_drivers 0 sg13g2_buf_2" for name in inputs + ["rst_n"]),
        "",
        "* DEVICE UNDER TEST",
        f"xlogic clk rst_n start nsel ptat_clk comp_clk {' '.join(OUTPUTS)}",
        "+ vdd_logic vdd_logic vdd_logic vdd_logic 0 rubtsense_ctrl_domains",
        *(f"xload_{name} {name} 0 cparasitic c={logic_current.OUTPUT_LOAD}" for name in OUTPUTS),
        "",
        ".options method=gear klu",
        f".tran 10n {LOGIC_IDLE_S:g}",
        "",
        ".control",
        "run",
        mean_current("vlogic", LOGIC_IDLE_S),
        'echo "logic_ua = $&vlogic_ua"',
        ".endc",
    ])


def main():
    try:
        context = sim.Context.from_env()
        analog = context.run("power_down", analog_deck(), ("vdda_ua", "vddd_ua"))
        logic = context.run("power_down_logic", logic_deck(context.vddd), ("logic_ua",))
    except (sim.SimulationError, ValueError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    sim.report({
        "vdda_ua": analog["vdda_ua"],
        "vddd_ua": analog["vddd_ua"],
        "logic_ua": logic["logic_ua"],
        "power_down_ua": analog["vdda_ua"] + analog["vddd_ua"] + logic["logic_ua"],
    })
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
