import sys

from rubtsense import icarus, sim

SOURCES = ["rtl/rubtsense_ctrl.sv", "model/rubtsense_core.sv", "benches/logic/tb_logic.sv"]


def main():
    try:
        folder = icarus.folder("logic")
        text = icarus.simulate(folder, "tb_logic", [icarus.ROOT / source for source in SOURCES])
        figures = icarus.counts(text, ["checks", "failures", "misses"])
        if figures["checks"] == 0:
            raise icarus.BenchError("the testbench made no checks")
    except icarus.BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("FAIL", "MISS")):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
