import numpy as np

KELVIN = 273.15


def two_point(temps_c, ratios, at=(-40.0, 80.0)):
    """Line through the ratios at the two trim temperatures, and each point's residual in °C.

    Returns (slope per °C, offset, residuals) with reading = (ratio - offset) / slope.
    """
    temps = np.asarray(temps_c, dtype=float)
    values = np.asarray(ratios, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise ValueError("temperatures and ratios must be two lists of one length")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ValueError("a temperature or ratio is not a finite number")
    low, high = at
    if low == high:
        raise ValueError("the two trim points must differ")
    try:
        first = values[np.flatnonzero(temps == low)[0]]
        second = values[np.flatnonzero(temps == high)[0]]
    except IndexError:
        raise ValueError(f"no ratio at the trim temperatures {low} and {high} °C") from None
    slope = (second - first) / (high - low)
    if slope == 0:
        raise ValueError("the ratio does not change between the trim points")
    offset = first - slope * low
    reading = (values - offset) / slope
    return slope, offset, reading - temps


def worst(residuals):
    """The residual of largest magnitude, as a positive number."""
    values = np.asarray(residuals, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite residuals to judge")
    return float(np.max(np.abs(values)))


def shift_c(ratio_a, ratio_b, slope):
    """The °C equivalent of a change of ratio from a to b, for a slope in ratio per °C."""
    if slope == 0 or not np.isfinite(slope):
        raise ValueError(f"slope {slope} can't convert a ratio to degrees")
    return (ratio_b - ratio_a) / slope


def nominal_slope(ratio, temp_c):
    """Slope of a ratio proportional to absolute temperature, R / T."""
    return ratio / (temp_c + KELVIN)
