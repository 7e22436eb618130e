import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value columns differ in shape: {t.shape} and {v.shape}")
    if t.size < 3:
        raise ValueError(f"waveform has {t.size} points, too short to measure")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase monotonically")
    return t, v


def edges(t, v, level, rising=True):
    """Interpolated times at which v crosses level in the given direction."""
    t, v = _checked(t, v)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(t, v, level, count=None, rising=True):
    """The last `count` periods between like edges (all of them when count is None)."""
    times = edges(t, v, level, rising)
    needed = 2 if count is None else count + 1
    if times.size < needed:
        raise ValueError(f"found {times.size} edges at {level}, need at least {needed}")
    spans = np.diff(times)
    return spans if count is None else spans[-count:]


def mean_period(t, v, level, count=None, rising=True):
    """Mean period over the last `count` cycles, checked for a steady oscillation."""
    spans = periods(t, v, level, count, rising)
    mean = float(np.mean(spans))
    # A missed or doubled edge moves one span by a large fraction, so refuse it
    if np.max(np.abs(spans - mean)) > 0.2 * mean:
        raise ValueError(f"periods spread from {spans.min():.4g} to {spans.max():.4g}, not a steady oscillation")
    return mean


def pulse_width(t, v, level):
    """Width of the first whole high pulse."""
    rise = edges(t, v, level, rising=True)
    fall = edges(t, v, level, rising=False)
    if rise.size == 0:
        raise ValueError("the pulse never rises")
    later = fall[fall > rise[0]]
    if later.size == 0:
        raise ValueError("the pulse never falls after it rises")
    return float(later[0] - rise[0])


def ratio(pulse, comp_period):
    """Unquantized count: pulse width over the compensation period."""
    if comp_period <= 0 or pulse <= 0:
        raise ValueError(f"pulse {pulse} and period {comp_period} must both be positive")
    return pulse / comp_period
