import sys

from rubtsense import freerun, sim
from rubtsense.conversion import read_named

DECK = freerun.ROOT / "benches" / "cell_rings.sp"
VECTORS = "v(ptat_clk) v(comp_clk) v(vreg) i(vrail)"
BIAS_LINES = ("v(xdut.xcomp.biasp)", "v(xdut.xcomp.biasn)")

# The run is long enough for the second whole period of a ring at the row's longest period
# (40 ns), with the compensation period after it. A ring slower than that gives no window and
# fails the bench.
LONGEST_PTAT_S = 40e-9
STOP_S = 2.5 * LONGEST_PTAT_S + 10e-9

# The transient takes nearly all of the bench's time, and the period spans a factor of two over
# the corners, so the run pauses every 5 ns from 30 ns on and ends at the first pause that holds
# a whole window.
PAUSES_S = tuple(30e-9 + 5e-9 * step for step in range(16))


def circuit(context):
    return freerun.circuit(context, DECK)


def bias(spice, context):
    """BIASP and BIASN at the operating point with RUN low."""
    spice.command("alterparam run_level = 0", "alterparam hold_level = 0", "reset",
                  f"option temp={context.temp:g}", "op")
    values = spice.values(f"print {' '.join(BIAS_LINES)}")
    missing = [name for name in BIAS_LINES if name not in values]
    if missing:
        raise sim.SimulationError(f"cell_rings: the operating point printed no {', '.join(missing)}")
    return tuple(values[name] for name in BIAS_LINES)


def run(context, name="cell_rings"):
    """Periods and supply current of one timed run, with RUN rising and the bias lines held at first."""
    with freerun.Ngspice(context.folder, name, circuit(context)) as spice:
        spice.command(f"save {VECTORS}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9")
        biasp, biasn = bias(spice, context)
        spice.command(f"alterparam run_level = {context.vddd:g}", "alterparam hold_level = 1",
                      f"alterparam hold_p = {biasp:.7f}", f"alterparam hold_n = {biasn:.7f}",
                      f"alterparam release = {freerun.RELEASE_S:.4e}", "reset", f"option temp={context.temp:g}",
                      f"stop when time > {PAUSES_S[0]:.4e}", f"tran 0.5n {STOP_S:.4e}")
        ahead = [*PAUSES_S[1:], None]
        while True:
            spice.command(f"wrdata {name}.data {VECTORS}")
            data = read_named(context.folder / f"{name}.data")
            try:
                return freerun.analyse(data, context.vddd, supply="i(vrail)")
            except ValueError as error:
                if data["time"][-1] >= STOP_S * (1 - 1e-9):
                    raise sim.SimulationError(f"cell_rings: no whole window in {STOP_S * 1e9:.0f} ns ({error})") from None
                if not ahead:
                    raise sim.SimulationError(f"cell_rings: the run stopped at {data['time'][-1] * 1e9:.1f} ns") from None
            pause = ahead.pop(0)
            spice.command("delete all", *([f"stop when time > {pause:.4e}"] if pause else []), "resume")


def figures(window):
    return {
        "ptat_period_ns": window["ptat_period"] * 1e9,
        "comp_period_ns": window["comp_period"] * 1e9,
        "speed_ratio": window["ptat_period"] / window["comp_period"],
        "supply_ua": window["supply"] * 1e6,
    }


def main():
    try:
        context = sim.Context.from_env()
        results = figures(run(context))
    except sim.SimulationError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    sim.report(results)
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
