import os
import sys
from pathlib import Path

from rubtsense import icarus, sim

TESTBENCH = "benches/logic/tb_reset.sv"
RTL = "rtl/rubtsense_ctrl.sv"
NETLIST = "build/logic/rubtsense_ctrl.v"


def builds():
    """Sources and iverilog options of the RTL and of the synthesised netlist on the kit's cell models."""
    if not os.environ.get("PDK_ROOT"):
        raise icarus.BenchError("PDK_ROOT is unset")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    rtl, netlist = icarus.ROOT / RTL, icarus.ROOT / NETLIST
    if netlist.is_file() and rtl.is_file() and netlist.stat().st_mtime < rtl.stat().st_mtime:
        raise icarus.BenchError(f"{NETLIST} is older than {RTL}: run make logic")

    # Icarus cannot take the cells' ifnone edge paths, so their specify blocks are left out.
    return {
        "rtl": ([rtl], ()),
        "netlist": ([netlist, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"], ("-gno-specify",)),
    }


def main():
    figures = {}
    try:
        folder = icarus.folder("reset")
        for build, (sources, flags) in builds().items():
            text = icarus.simulate(folder, f"reset_{build}", [*sources, icarus.ROOT / TESTBENCH], flags)
            counted = icarus.counts(text, ["unknown_outputs", "converted"])
            if counted["converted"] != 1:
                raise icarus.BenchError(f"the {build} build did not convert after reset; see {folder}/reset_{build}.log")
            for line in text.splitlines():
                if line.startswith("unknown "):
                    print(f"{build}: {line}", file=sys.stderr)
            figures[f"{build}_unknown_outputs"] = counted["unknown_outputs"]
    except icarus.BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {sum(figures.values())}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
