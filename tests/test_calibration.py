import json
import math

import pytest

from rubtsense.calibration import CorrectedTrim, OnePointTrim, Trim, load_constants

# Ratios of the trim bench at tt (CI run of d28e114): -40, 27, 80 and 120 °C
RATIOS = {-40.0: 5.8171, 27.0: 6.8259, 80.0: 7.6172, 120.0: 8.2032}


def codes(n=1024):
    return {temp: round(n * ratio) for temp, ratio in RATIOS.items()}


# KNOWN ANSWERS
def test_trim_points_read_back_exactly():
    code = codes()
    trim = Trim.from_codes((-40.0, code[-40.0]), (80.0, code[80.0]))
    assert trim.celsius(code[-40.0]) == pytest.approx(-40.0, abs=1e-9)
    assert trim.celsius(code[80.0]) == pytest.approx(80.0, abs=1e-9)


def test_line_through_two_codes():
    trim = Trim.from_codes((-40, 6000), (80, 7200), n=1024)
    assert trim.slope == pytest.approx(1200 / 1024 / 120)
    assert trim.celsius(6600) == pytest.approx(20.0)
    assert trim.code(20.0) == pytest.approx(6600.0)
    assert trim.resolution() == pytest.approx(0.1)


def test_codes_at_either_count_agree():
    trim = Trim.from_codes((-40, 6000), (80, 7200), n=1024)
    assert trim.celsius(6600 // 64, n=16) == pytest.approx(trim.celsius(6592), abs=1e-9)


def test_bench_ratios_give_the_trim_residual():
    code = codes()
    trim = Trim.from_codes((-40.0, code[-40.0]), (80.0, code[80.0]))
    # The trim bench's residuals at 27 and 120 °C were 0.247 and -0.938 °C
    assert trim.celsius(code[27.0]) - 27.0 == pytest.approx(0.247, abs=0.05)
    assert trim.celsius(code[120.0]) - 120.0 == pytest.approx(-0.938, abs=0.05)


# WORST CASES IN BOTH ORDERS
@pytest.mark.parametrize("order", [1, -1])
def test_order_of_the_readings_does_not_matter(order):
    code = codes()
    readings = [(-40.0, code[-40.0]), (80.0, code[80.0])][::order]
    trim = Trim.from_codes(*readings)
    assert trim == Trim.from_codes((-40.0, code[-40.0]), (80.0, code[80.0]))


@pytest.mark.parametrize("low_step, high_step", [(1, -1), (-1, 1)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_rounding_of_both_trim_codes(low_step, high_step, order):
    # One count of rounding at each trim point, in opposite senses, tilts the line the most.
    # The error it leaves grows linearly away from the trim points.
    n = 16
    exact = {temp: n * ratio for temp, ratio in RATIOS.items()}
    low = round(exact[-40.0]) + low_step
    high = round(exact[80.0]) + high_step
    trim = Trim.from_codes(*[(-40.0, low), (80.0, high)][::order], n=n)
    slope = (exact[80.0] - exact[-40.0]) / 120.0
    for temp in (-40.0, 27.0, 80.0, 120.0):
        curvature = (exact[temp] - exact[-40.0]) / slope - 40.0 - temp
        weight = (temp + 40.0) / 120.0
        bound = (0.5 + 1.5 * abs(1.0 - weight) + 1.5 * abs(weight)) / slope
        error = trim.celsius(round(exact[temp]), n=n) - temp
        assert abs(error - curvature) <= bound


# BAD INPUT
@pytest.mark.parametrize("reading", [
    (-40.0, 0),             # a zero code comes with ERR
    (-40.0, 65536),         # beyond sixteen bits
    (-40.0, 6000.5),        # not a whole code
    (-40.0, True),
    (math.nan, 6000),
    (math.inf, 6000),
    ("cold", 6000),
    (-40.0,),
    None,
])
def test_bad_reading_is_refused(reading):
    with pytest.raises(ValueError):
        Trim.from_codes(reading, (80.0, 7800))


def test_equal_temperatures_are_refused():
    with pytest.raises(ValueError):
        Trim.from_codes((27.0, 6990), (27.5, 6995))


def test_falling_code_is_refused():
    with pytest.raises(ValueError):
        Trim.from_codes((-40.0, 7800), (80.0, 5957))


@pytest.mark.parametrize("n", [0, 15, 64, 1023])
def test_unknown_count_is_refused(n):
    with pytest.raises(ValueError):
        Trim.from_codes((-40.0, 90), (80.0, 120), n=n)


def test_bad_code_to_convert_is_refused():
    trim = Trim.from_codes((-40, 6000), (80, 7200))
    for code in (0, -5, 70000, 12.0):
        with pytest.raises(ValueError):
            trim.celsius(code)


# ONE-POINT AND CORRECTED TRIMS
# Constants of a known form, so that every reading can be worked out by hand.
KNOWN = {
    "one_point": {"temp_c": 27.0, "ratio": 6.8, "scale": 0.1,
                  "coefficients": [[40.0, 10.0], [-2.0, 0.0], [0.5, 0.0]]},
    "corrected": {"temps_c": [-40.0, 80.0], "span": 1.3, "ratio": 5.8,
                  "coefficients": [[1.0, 20.0, -2.0], [0.5, 0.0, 0.0]]},
}


@pytest.fixture
def known(tmp_path):
    path = tmp_path / "constants.json"
    path.write_text(json.dumps(KNOWN))
    return load_constants(path)


def test_committed_constants_load():
    constants = load_constants()
    assert constants["one_point"]["temp_c"] == 27.0
    assert constants["corrected"]["temps_c"] == (-40.0, 80.0)


def test_one_point_reads_its_own_code_back(known):
    trim = OnePointTrim.from_code(6963.2, constants=known)
    assert trim.celsius(6963.2) == pytest.approx(27.0, abs=1e-12)


def test_one_point_polynomial(known):
    # R27 = 6.9 moves the first coefficient to 40 + 10 * 0.1 = 41
    trim = OnePointTrim.from_code(6.9 * 1024, constants=known)
    y = 1.0   # R / R27 = 1.1
    assert trim.celsius(6.9 * 1.1 * 1024) == pytest.approx(27.0 + 41.0 * y - 2.0 * y ** 2 + 0.5 * y ** 3)
    assert trim.celsius(6.9 * 0.95 * 16, n=16) == pytest.approx(27.0 - 41.0 * 0.5 - 2.0 * 0.25 - 0.5 * 0.125)


def test_corrected_is_exact_at_the_trim_points(known):
    trim = CorrectedTrim.from_codes((-40.0, 5939.2), (80.0, 7720.96), constants=known)
    assert trim.celsius(5939.2) == pytest.approx(-40.0, abs=1e-9)
    assert trim.celsius(7720.96) == pytest.approx(80.0, abs=1e-9)


def test_corrected_adds_the_predicted_curvature(known):
    # R-40 = 5.8 and R80 = 7.54, span 1.3: the terms are 1.0 and 0.5
    low, high = 5.8 * 1024, 7.54 * 1024
    trim = CorrectedTrim.from_codes((-40.0, low), (80.0, high), constants=known)
    assert trim.coefficients == pytest.approx((1.0, 0.5))
    # The line reads 20 °C halfway, where the shape is -1 and v = 0
    assert trim.celsius((low + high) / 2) == pytest.approx(19.0)
    # At 120 °C on the line, shape (160 * 40) / 3600 and v = 5 / 3
    line = low + (high - low) * 160 / 120
    assert trim.celsius(line) == pytest.approx(120.0 + 6400 / 3600 * (1.0 + 0.5 * 5 / 3))


def test_corrected_terms_follow_the_codes(known):
    low, high = 6.0 * 1024, 6.0 * 1.31 * 1024
    trim = CorrectedTrim.from_codes((-40.0, low), (80.0, high), constants=known)
    assert trim.coefficients == pytest.approx((1.0 + 20.0 * 0.01 - 2.0 * 0.2, 0.5))


# WORST CASES OF THE NEW TRIMS
@pytest.mark.parametrize("order", [1, -1])
def test_corrected_readings_in_either_order(order, known):
    readings = [(-40.0, 5950), (80.0, 7800)][::order]
    assert CorrectedTrim.from_codes(*readings, constants=known) == \
        CorrectedTrim.from_codes((-40.0, 5950), (80.0, 7800), constants=known)


@pytest.mark.parametrize("low_step, high_step", [(1, -1), (-1, 1)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_rounding_of_the_corrected_codes(low_step, high_step, order):
    # One count at each trim point in opposite senses tilts the line the most; the curvature
    # terms hardly move with one count.
    n = 16
    exact = {temp: n * ratio for temp, ratio in RATIOS.items()}
    trim = CorrectedTrim.from_codes((-40.0, exact[-40.0]), (80.0, exact[80.0]), n=n)
    readings = [(-40.0, round(exact[-40.0]) + low_step), (80.0, round(exact[80.0]) + high_step)][::order]
    rounded = CorrectedTrim.from_codes(*readings, n=n)
    slope = (exact[80.0] - exact[-40.0]) / 120.0
    for temp in (-40.0, 27.0, 80.0, 120.0):
        weight = (temp + 40.0) / 120.0
        bound = 1.2 * (0.5 + 1.5 * abs(1.0 - weight) + 1.5 * abs(weight)) / slope
        assert abs(rounded.celsius(round(exact[temp]), n=n) - trim.celsius(exact[temp], n=n)) <= bound


@pytest.mark.parametrize("step", [1, -1])
def test_worst_rounding_of_the_one_point_code(step):
    # A count off at 27 °C shifts every reading by about a count's worth of degrees, and
    # scales the slope by a part in R27 n.
    n = 16
    exact = {temp: n * ratio for temp, ratio in RATIOS.items()}
    trim = OnePointTrim.from_code(exact[27.0], n=n)
    rounded = OnePointTrim.from_code(round(exact[27.0]) + step, n=n)
    slope = (exact[80.0] - exact[-40.0]) / 120.0
    for temp in (-40.0, 27.0, 80.0, 120.0):
        bound = 1.5 * 1.5 / slope * (1.0 + abs(temp - 27.0) / 100.0)
        assert abs(rounded.celsius(round(exact[temp]), n=n) - trim.celsius(exact[temp], n=n)) <= bound


# BAD INPUT TO THE NEW TRIMS
@pytest.mark.parametrize("code", [0, -1.0, 65536, 70000.5, math.nan, math.inf, True, "6990", None])
def test_one_point_refuses_a_bad_code(code, known):
    with pytest.raises(ValueError):
        OnePointTrim.from_code(code, constants=known)


@pytest.mark.parametrize("temp", [25.0, -40.0, math.nan, "room"])
def test_one_point_refuses_another_temperature(temp, known):
    with pytest.raises(ValueError):
        OnePointTrim.from_code(6990, temp=temp, constants=known)


def test_one_point_refuses_an_unknown_count(known):
    with pytest.raises(ValueError):
        OnePointTrim.from_code(6990, n=512, constants=known)


@pytest.mark.parametrize("first, second", [
    ((-40.0, 7800), (80.0, 5950)),          # falling codes
    ((-40.0, 5950), (-40.0, 7800)),         # one temperature twice
    ((-40.0, 5950), (100.0, 7800)),         # not a trim temperature
    ((27.0, 6990), (80.0, 7800)),
    ((-40.0, 0), (80.0, 7800)),             # outside the code range
    ((-40.0, 5950), (80.0, 65536)),
    ((-40.0, math.nan), (80.0, 7800)),
    ((math.inf, 5950), (80.0, 7800)),
    ((-40.0,), (80.0, 7800)),
    (None, (80.0, 7800)),
])
def test_corrected_refuses_bad_readings(first, second, known):
    with pytest.raises(ValueError):
        CorrectedTrim.from_codes(first, second, constants=known)


def test_new_trims_refuse_a_bad_code_to_convert(known):
    one = OnePointTrim.from_code(6990, constants=known)
    two = CorrectedTrim.from_codes((-40.0, 5950), (80.0, 7800), constants=known)
    for code in (0, -5, 70000, math.nan):
        for trim in (one, two):
            with pytest.raises(ValueError):
                trim.celsius(code)


def broken(tmp_path, change):
    record = json.loads(json.dumps(KNOWN))
    change(record)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change", [
    lambda record: record["one_point"].pop("ratio"),
    lambda record: record["corrected"].pop("span"),
    lambda record: record.pop("corrected"),
    lambda record: record["one_point"].update(scale=math.nan),
    lambda record: record["corrected"].update(ratio=math.inf),
    lambda record: record["one_point"]["coefficients"][1].__setitem__(0, math.nan),
    lambda record: record["corrected"]["coefficients"][0].pop(),
    lambda record: record["one_point"].update(coefficients=[]),
    lambda record: record["corrected"].update(temps_c=[-40.0]),
    lambda record: record["one_point"].update(temp_c="27"),
])
def test_bad_constants_file_is_refused(change, tmp_path):
    path = broken(tmp_path, change)
    with pytest.raises(ValueError):
        load_constants(path)


def test_missing_constants_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        load_constants(tmp_path / "absent.json")
