import numpy as np

from rubtsense import measure, trim
from rubtsense.sim import SimulationError

CODE_BITS = 16


def read_named(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise SimulationError(f"no waveform file {path}") from None
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if not names or names[0] != "time":
        raise SimulationError(f"{path} has no header of vector names")
    if table.shape[0] < 3 or table.shape[1] != len(names):
        raise SimulationError(f"{path} holds {table.shape[1]} columns of {table.shape[0]} rows for {len(names)} names")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise SimulationError(f"the waveform has no vector {name}") from None


def window(data, gate="v(xdut.gate)", level=None):
    """Opening and closing time of the gate pulse, from the bridged gate net."""
    t, v = column(data, "time"), column(data, gate)
    level = 0.5 * np.max(v) if level is None else level
    rise = measure.edges(t, v, level, rising=True)
    fall = measure.edges(t, v, level, rising=False)
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise SimulationError(f"expected one gate pulse, found {rise.size} rising and {fall.size} falling edges")
    return float(rise[0]), float(fall[0])


def final_code(data, vddd):
    """CODE read from the output nets at the last time point."""
    code = 0
    for bit in range(CODE_BITS):
        level = column(data, f"v(code{bit})")[-1]
        if vddd * 0.1 < level < vddd * 0.9:
            raise SimulationError(f"CODE{bit} ends at {level:.3f} V, neither low nor high")
        code |= int(level > vddd / 2) << bit
    return code


def mean_between(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError("too few points in the counting window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def analyse(data, vddd, periods_in_pulse):
    """Figures of one conversion: code, unquantized ratio, current and VREG in the window."""
    t = column(data, "time")
    done, err = column(data, "v(done)"), column(data, "v(err)")
    if done[-1] < 0.9 * vddd:
        raise SimulationError(f"DONE ends at {done[-1]:.3f} V, the conversion did not finish")
    if err[-1] > 0.1 * vddd:
        raise SimulationError(f"ERR ends at {err[-1]:.3f} V, the conversion timed out or overflowed")
    opening, closing = window(data)

    comp_edges = measure.edges(t, column(data, "v(xdut.comp_clk)"), vddd / 2)
    inside = comp_edges[(comp_edges >= opening) & (comp_edges <= closing)]
    if inside.size < 3:
        raise SimulationError(f"{inside.size} compensation edges in the counting window")
    comp_period = float(np.mean(np.diff(inside)))
    ptat_period = (closing - opening) / periods_in_pulse
    ratio = measure.ratio(closing - opening, comp_period)
    code = final_code(data, vddd)

    # Supply currents flow out of the source's positive terminal, so they read negative
    current = -(column(data, "i(vdda)") + column(data, "i(vddd)"))
    vreg = column(data, "v(vreg)")
    start = measure.edges(t, column(data, "v(start)"), vddd / 2)
    finish = measure.edges(t, done, vddd / 2)
    if start.size == 0 or finish.size == 0 or finish[-1] <= start[0]:
        raise SimulationError("no START edge followed by a DONE edge")
    converting = (t >= start[0]) & (t <= finish[-1])
    inside_window = (t >= opening) & (t <= closing)
    return {
        "code": code,
        "ratio": ratio,
        "code_error": abs(code - ratio),
        "ptat_period_ns": ptat_period * 1e9,
        "comp_period_ns": comp_period * 1e9,
        "supply_ua": mean_between(t, current, opening, closing) * 1e6,
        "vreg_peak_v": float(np.max(vreg[converting])),
        "vreg_window_min_v": float(np.min(vreg[inside_window])),
        "vreg_window_max_v": float(np.max(vreg[inside_window])),
        "vreg_window_mean_v": mean_between(t, vreg, opening, closing),
        "window_start_us": opening * 1e6,
        "window_ns": (closing - opening) * 1e9,
    }


def shift_c(quiet_ratio, stepped_ratio, slope_per_c, periods_in_pulse):
    """The °C equivalent of a change of the conversion ratio, for a slope of the speed ratio per °C.

    The conversion ratio spans n PTAT periods and the speed ratio one, so both are brought
    to one period first.
    """
    if periods_in_pulse <= 0:
        raise ValueError(f"{periods_in_pulse} PTAT periods in the pulse")
    return trim.shift_c(quiet_ratio / periods_in_pulse, stepped_ratio / periods_in_pulse, slope_per_c)


def vreg_before(data, moment, span):
    """Mean VREG over the span that ends at a moment, such as the end of the settle count."""
    t = column(data, "time")
    if not t[0] <= moment - span < moment <= t[-1]:
        raise SimulationError(f"the run holds no VREG from {(moment - span) * 1e6:.4f} to {moment * 1e6:.4f} us")
    return mean_between(t, column(data, "v(vreg)"), moment - span, moment)


def ratio_error_c(whole_ratio, free_ratio, slope_per_c, periods_in_pulse):
    """The °C equivalent of a whole-circuit ratio against n times the free-running speed ratio."""
    return shift_c(periods_in_pulse * free_ratio, whole_ratio, slope_per_c, periods_in_pulse)
