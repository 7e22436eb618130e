import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

TRIM_TEMPS_C = (-40.0, 80.0)
CODE_BITS = 16
COUNTS = (16, 1024)


def _check_code(code, n):
    if n not in COUNTS:
        raise ValueError(f"n must be one of {COUNTS}, not {n!r}")
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"a code is a whole number, not {code!r}")
    if not 0 < code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} lies outside 1 to {2 ** CODE_BITS - 1}; zero or a full count comes with ERR")


def _check_temp(temp):
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"a trim temperature is a finite number of °C, not {temp!r}")


def _reading(point):
    try:
        temp, code = point
    except (TypeError, ValueError):
        raise ValueError(f"a trim reading is a (temperature, code) pair, not {point!r}") from None
    _check_temp(temp)
    return temp, code


@dataclass(frozen=True)
class Trim:
    """Two-point trim of the ratio R = CODE / n, linear in temperature: R = offset + slope T."""

    slope: float    # ratio per °C
    offset: float   # ratio at 0 °C

    @classmethod
    def from_codes(cls, first, second, n=1024):
        """Trim from two (temperature in °C, code) readings taken at one n, in either order."""
        points = []
        for point in (first, second):
            temp, code = _reading(point)
            _check_code(code, n)
            points.append((float(temp), code / n))
        (low_temp, low_ratio), (high_temp, high_ratio) = sorted(points)
        if high_temp - low_temp < 1.0:
            raise ValueError(f"trim temperatures {low_temp} and {high_temp} °C lie too close")
        slope = (high_ratio - low_ratio) / (high_temp - low_temp)
        if slope <= 0:
            raise ValueError("the code must rise with temperature between the trim points")
        return cls(slope, low_ratio - slope * low_temp)

    def celsius(self, code, n=1024):
        """Temperature in °C of a code read at n."""
        _check_code(code, n)
        return (code / n - self.offset) / self.slope

    def code(self, temp, n=1024):
        """The code expected at a temperature, unrounded."""
        _check_temp(temp)
        if n not in COUNTS:
            raise ValueError(f"n must be one of {COUNTS}, not {n!r}")
        return n * (self.offset + self.slope * temp)

    def resolution(self, n=1024):
        """Degrees per code at n."""
        if n not in COUNTS:
            raise ValueError(f"n must be one of {COUNTS}, not {n!r}")
        return 1.0 / (n * self.slope)


# TRIMS FROM THE PROCESS SPREAD
CONSTANTS_FILE = Path(__file__).resolve().parent / "trim_constants.json"


def _check_reading(code, n):
    """A code read at n, or an averaged or unrounded one, as a ratio."""
    if n not in COUNTS:
        raise ValueError(f"n must be one of {COUNTS}, not {n!r}")
    if isinstance(code, bool) or not isinstance(code, numbers.Real) or not math.isfinite(code):
        raise ValueError(f"a code is a finite number, not {code!r}")
    if not 0 < code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} lies outside 1 to {2 ** CODE_BITS - 1}; zero or a full count comes with ERR")
    return float(code) / n


def _number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def _table(record, key, where, columns):
    rows = record.get(key) if isinstance(record, dict) else None
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{where}: {key} is not a list of rows")
    table = []
    for row in rows:
        if not isinstance(row, list) or len(row) != columns:
            raise ValueError(f"{where}: every row of {key} holds {columns} numbers")
        table.append(tuple(_number({key: value}, key, where) for value in row))
    return tuple(table)


def load_constants(path=None):
    """The fitted constants of the one-point and corrected trims, checked."""
    path = Path(path) if path is not None else CONSTANTS_FILE
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"can't read the trim constants in {path}: {error}") from None
    one = record.get("one_point") if isinstance(record, dict) else None
    two = record.get("corrected") if isinstance(record, dict) else None
    if not isinstance(one, dict) or not isinstance(two, dict):
        raise ValueError(f"{path} holds no one_point and corrected constants")
    temps = two.get("temps_c")
    if not isinstance(temps, list) or len(temps) != 2:
        raise ValueError(f"{path}: corrected temps_c is not a pair")
    return {
        "one_point": {
            "temp_c": _number(one, "temp_c", path),
            "ratio": _number(one, "ratio", path),
            "scale": _number(one, "scale", path),
            "coefficients": _table(one, "coefficients", path, 2),
        },
        "corrected": {
            "temps_c": tuple(_number({"temps_c": temp}, "temps_c", path) for temp in temps),
            "span": _number(two, "span", path),
            "ratio": _number(two, "ratio", path),
            "coefficients": _table(two, "coefficients", path, 3),
        },
    }


@dataclass(frozen=True)
class OnePointTrim:
    """One-point trim at 27 °C: the reading is a polynomial in y = R / R27 - 1 whose coefficients
    follow R27 linearly, as fitted on the process and mismatch spread."""

    ratio: float                # R at the trim temperature
    temp: float                 # trim temperature in °C
    coefficients: tuple         # of y, y^2, ... in °C per scale^k

    scale: float = 0.1

    @classmethod
    def from_code(cls, code, n=1024, temp=27.0, constants=None):
        """Trim from one code read at n at the trim temperature of the constants (27 °C)."""
        fit = (constants or load_constants())["one_point"]
        _check_temp(temp)
        if abs(temp - fit["temp_c"]) > 1e-9:
            raise ValueError(f"the one-point trim is fitted at {fit['temp_c']} °C, not {temp} °C")
        ratio = _check_reading(code, n)
        offset = ratio - fit["ratio"]
        return cls(ratio, fit["temp_c"], tuple(base + change * offset for base, change in fit["coefficients"]),
                   fit["scale"])

    def celsius(self, code, n=1024):
        """Temperature in °C of a code read at n."""
        y = (_check_reading(code, n) / self.ratio - 1.0) / self.scale
        return self.temp + sum(weight * y ** (power + 1) for power, weight in enumerate(self.coefficients))


@dataclass(frozen=True)
class CorrectedTrim:
    """Two-point trim at -40 and 80 °C with the curvature that the line leaves predicted from the
    two codes: span R80 / R-40 and R-40, as fitted on the process and mismatch spread."""

    line: Trim
    temps: tuple                # trim temperatures in °C
    coefficients: tuple         # curvature terms in °C, constant first

    @classmethod
    def from_codes(cls, first, second, n=1024, constants=None):
        """Trim from the (temperature, code) readings at -40 and 80 °C taken at one n, in either order."""
        fit = (constants or load_constants())["corrected"]
        points = {}
        for point in (first, second):
            temp, code = _reading(point)
            match = [known for known in fit["temps_c"] if abs(temp - known) <= 1e-9]
            if not match or match[0] in points:
                raise ValueError(f"the corrected trim needs one reading at each of {fit['temps_c']} °C, not {temp} °C")
            points[match[0]] = _check_reading(code, n)
        low_temp, high_temp = sorted(points)
        low, high = points[low_temp], points[high_temp]
        if high <= low:
            raise ValueError("the code must rise with temperature between the trim points")
        slope = (high - low) / (high_temp - low_temp)
        features = (1.0, high / low - fit["span"], low - fit["ratio"])
        terms = tuple(sum(weight * feature for weight, feature in zip(row, features)) for row in fit["coefficients"])
        return cls(Trim(slope, low - slope * low_temp), (low_temp, high_temp), terms)

    def celsius(self, code, n=1024):
        """Temperature in °C of a code read at n."""
        ratio = _check_reading(code, n)
        reading = (ratio - self.line.offset) / self.line.slope
        return reading + curvature(reading, self.temps, self.coefficients)


def curvature(reading, temps, terms):
    """Correction in °C at a line's reading: zero at both trim points, a polynomial between them."""
    low, high = temps
    middle, half = (low + high) / 2, (high - low) / 2
    shape = (reading - low) * (reading - high) / half ** 2
    v = (reading - middle) / half
    return shape * sum(term * v ** power for power, term in enumerate(terms))
