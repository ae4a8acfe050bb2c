"""Bench measurement tests."""
import math
import pathlib

import numpy as np
import pytest

from isotrim.measure import (
    MeasureError,
    NotSettled,
    box_tc_ppm,
    code_steps,
    deviation_pct,
    error_pct,
    falling_crossing_s,
    peak_value,
    read_table,
    rounding_curves,
    last_fall_s,
    rising_crossing_s,
    settling_time_us,
    time_average,
    worst_deviation_pct,
    zero_tc_voltage,
    curvature_v,
)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAN = float("nan")
TEMPS_C = np.array([-40.0, 27.0, 80.0, 125.0])
VREF_V = np.array([1.1991, 1.2010, 1.2008, 1.1987])
VTAP_V = np.array([0.4512, 0.5521, 0.6320, 0.6998])


# Table reader

@pytest.mark.parametrize("name", ["wrdata_single.txt", "wrdata_paired.txt"])
def test_read_table_layouts(name):
    table = read_table(CASES / name, ["vref", "vtap"])
    assert sorted(table) == ["sweep", "vref", "vtap"]
    np.testing.assert_array_equal(table["sweep"], TEMPS_C)
    np.testing.assert_array_equal(table["vref"], VREF_V)
    np.testing.assert_array_equal(table["vtap"], VTAP_V)


def test_read_table_too_few_names():
    path = CASES / "wrdata_paired.txt"
    with pytest.raises(MeasureError, match="fit neither"):
        read_table(path, ["vref"])


@pytest.mark.parametrize(
    "name, where",
    [
        ("wrdata_short_line.txt", "wrdata_short_line.txt:3"),
        ("wrdata_text.txt", "wrdata_text.txt:2"),
        ("wrdata_nan.txt", "wrdata_nan.txt:4"),
        ("wrdata_paired_skew.txt", "wrdata_paired_skew.txt:3"),
        ("wrdata_empty.txt", "wrdata_empty.txt"),
        ("wrdata_absent.txt", "wrdata_absent.txt"),
    ],
)
def test_read_table_bad_file_raises(name, where):
    with pytest.raises(MeasureError) as error:
        read_table(CASES / name, ["vref", "vtap"])
    assert where in str(error.value)


def test_read_table_wrong_vector_count():
    with pytest.raises(MeasureError, match=r"wrdata_single.txt:1"):
        read_table(CASES / "wrdata_single.txt", ["vref", "vtap", "vbe"])


@pytest.mark.parametrize("names", [[], ["vref", "vref"], ["sweep", "vtap"]])
def test_read_table_bad_names(names):
    with pytest.raises(MeasureError):
        read_table(CASES / "wrdata_single.txt", names)


# Error and deviation

def test_error_pct_sign():
    assert error_pct(1.206, 1.2) == pytest.approx(0.5)
    assert error_pct(1.194, 1.2) == pytest.approx(-0.5)


@pytest.mark.parametrize(
    "value, target",
    [(NAN, 1.2), (1.2, NAN), (1.2, 0.0), (None, 1.2), ("abc", 1.2), (1e308, 1e-308)],
)
def test_error_pct_bad_input(value, target):
    with pytest.raises(MeasureError):
        error_pct(value, target)


@pytest.mark.parametrize(
    "volts, expected",
    [
        ([1.1934, 1.2, 1.203], 0.55),
        ([1.203, 1.2, 1.1934], 0.55),
        ([1.2066, 1.2, 1.197], 0.55),
        ([1.197, 1.2, 1.2066], 0.55),
        ([1.2012], 0.1),
    ],
)
def test_deviation_pct_picks_worst(volts, expected):
    assert deviation_pct(volts, 1.2) == pytest.approx(expected)


@pytest.mark.parametrize("volts, target", [([], 1.2), ([1.2, NAN], 1.2), ([1.2], 0.0), ([[1.2, 1.2]], 1.2)])
def test_deviation_pct_bad_input(volts, target):
    with pytest.raises(MeasureError):
        deviation_pct(volts, target)


# Box TC

def test_box_tc_of_line():
    temps = np.linspace(-40.0, 125.0, 34)
    rising = 1.2 * (1.0 + 5e-6 * (temps - 42.5))
    assert box_tc_ppm(temps, rising) == pytest.approx(5.0, rel=1e-9)
    assert box_tc_ppm(temps, rising[::-1]) == pytest.approx(5.0, rel=1e-9)
    assert box_tc_ppm(temps[::-1], rising[::-1]) == pytest.approx(5.0, rel=1e-9)


def test_box_tc_of_bow():
    temps = [-40.0, 42.5, 125.0]
    expected = 0.003 / (1.201 * 165.0) * 1e6
    assert box_tc_ppm(temps, [1.200, 1.203, 1.200]) == pytest.approx(expected)
    assert box_tc_ppm(temps, [1.203, 1.200, 1.200]) == pytest.approx(expected)
    assert box_tc_ppm(temps, [1.200, 1.200, 1.203]) == pytest.approx(expected)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([], []),
        ([27.0, 27.0], [1.2, 1.201]),
        ([-40.0, 125.0], [1.2]),
        ([-40.0, NAN], [1.2, 1.201]),
        ([-40.0, 125.0], [1.2, NAN]),
        ([-40.0, 125.0], [0.001, -0.001]),
    ],
)
def test_box_tc_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# Settling

TAU_S = 2e-6
START_S = 10e-6


def exponential(final_v, sign):
    times = np.linspace(0.0, 60e-6, 6001)
    volts = np.where(
        times < START_S,
        final_v * (1.0 - sign),
        final_v * (1.0 - sign * np.exp(-(times - START_S) / TAU_S)),
    )
    return times, volts


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_exponential(sign):
    times, volts = exponential(1.2, sign)
    expected = TAU_S * math.log(1000.0) * 1e6
    assert settling_time_us(times, volts, START_S, 1.2) == pytest.approx(expected, rel=1e-4)
    assert settling_time_us(times, volts, START_S - 4e-6, 1.2) == pytest.approx(expected + 4.0, rel=1e-4)
    assert settling_time_us(times, volts, START_S, 1.2, 1e-2) == pytest.approx(
        TAU_S * math.log(100.0) * 1e6, rel=1e-4
    )


def test_settling_takes_last_entry():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-6

    # Overshoot, then fall out below the band
    volts = [0.0, 1.2, 1.1, 1.2, 1.2, 1.2]
    assert settling_time_us(times, volts, 0.0, 1.2) == pytest.approx(2.988)

    # Undershoot, then rise out above the band
    volts = [0.0, 1.2, 1.25, 1.2, 1.2, 1.2]
    assert settling_time_us(times, volts, 0.0, 1.2) == pytest.approx(2.976)

    # Ring out on both sides
    volts = [0.0, 1.3, 1.1, 1.25, 1.2, 1.2]
    assert settling_time_us(times, volts, 1e-6, 1.2) == pytest.approx(3.0 - 1.0 + 0.976)


def test_settling_inside_from_start():
    times = np.linspace(0.0, 10e-6, 11)
    assert settling_time_us(times, np.full(11, 1.2005), 0.0, 1.2) == 0.0

    volts = np.where(times < 3e-6, 0.0, 1.2)
    assert settling_time_us(times, volts, 5e-6, 1.2) == 0.0
    assert settling_time_us(times, volts, 0.0, 1.2) == pytest.approx(2.999)


def test_settling_trace_ends_outside_band():
    times, volts = exponential(1.2, 1.0)
    volts[-1] = 1.2015
    with pytest.raises(NotSettled) as error:
        settling_time_us(times, volts, START_S, 1.2)
    assert "1.2015" in str(error.value)
    assert isinstance(error.value, MeasureError)


@pytest.mark.parametrize(
    "times, volts, start, final",
    [
        ([], [], 0.0, 1.2),
        ([0.0], [1.2], 0.0, 1.2),
        ([0.0, 1e-6], [1.2], 0.0, 1.2),
        ([0.0, 1e-6, 2e-6], [1.2, NAN, 1.2], 0.0, 1.2),
        ([0.0, 1e-6, 2e-6], [1.2, 1.2, 1.2], 3e-6, 1.2),
        ([0.0, 1e-6, 2e-6], [1.2, 1.2, 1.2], -1e-6, 1.2),
        ([0.0, 2e-6, 1e-6], [1.2, 1.2, 1.2], 0.0, 1.2),
        ([0.0, 1e-6, 1e-6], [1.2, 1.2, 1.2], 0.0, 1.2),
        ([0.0, 1e-6, 2e-6], [1.2, 1.2, 1.2], 0.0, NAN),
        ([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], 0.0, 0.0),
    ],
)
def test_settling_bad_input(times, volts, start, final):
    with pytest.raises(MeasureError):
        settling_time_us(times, volts, start, final)


def test_settling_bad_tolerance():
    with pytest.raises(MeasureError):
        settling_time_us([0.0, 1e-6], [1.2, 1.2], 0.0, 1.2, 0.0)


# Trim code steps

def code_sweep(steps_pct, seed):
    volts = 1.2 * (1.0 - 0.04 + np.concatenate([[0.0], np.cumsum(steps_pct)]) / 100.0)
    order = np.random.default_rng(seed).permutation(32)
    return np.arange(32)[order].astype(float), volts[order]


@pytest.mark.parametrize("first, last", [(0.30, 0.20), (0.20, 0.30)])
def test_code_steps_both_orders(first, last):
    steps = np.full(31, 0.25)
    steps[0], steps[30] = first, last
    codes, volts = code_sweep(steps, seed=7)
    result = code_steps(codes, volts, 1.2)
    assert result["span_pct"] == pytest.approx(steps.sum())
    assert result["step_min_pct"] == pytest.approx(0.20)
    assert result["step_max_pct"] == pytest.approx(0.30)


def test_code_steps_falling_step():
    steps = np.full(31, 0.25)
    steps[10] = -0.05
    codes, volts = code_sweep(steps, seed=11)
    result = code_steps(codes, volts, 1.2)
    assert result["step_min_pct"] == pytest.approx(-0.05)
    assert result["step_max_pct"] == pytest.approx(0.25)
    assert result["span_pct"] == pytest.approx(30 * 0.25 - 0.05)


def test_code_steps_falling_span():
    codes, volts = code_sweep(np.full(31, -0.25), seed=3)
    result = code_steps(codes, volts, 1.2)
    assert result["span_pct"] == pytest.approx(-7.75)


@pytest.mark.parametrize(
    "codes",
    [
        list(range(31)),
        list(range(31)) + [30],
        list(range(1, 33)),
        list(range(31)) + [31.5],
        list(range(32)) + [5],
    ],
)
def test_code_steps_bad_codes(codes):
    volts = 1.2 + 0.003 * (np.asarray(codes, dtype=float) - 16)
    with pytest.raises(MeasureError):
        code_steps(codes, volts, 1.2)


def test_code_steps_bad_volts():
    codes = np.arange(32)
    volts = 1.2 + 0.003 * (codes - 16.0)
    with pytest.raises(MeasureError):
        code_steps(codes, volts[:-1], 1.2)
    volts[4] = NAN
    with pytest.raises(MeasureError):
        code_steps(codes, volts, 1.2)


# Zero-TC voltage

def core_sweep():
    temps = np.arange(-40.0, 126.0, 1.0)
    vbe = 0.65 - 0.002 * temps - 2e-6 * (temps + 40.0) * (temps - 125.0)
    ptat = 1e-4 * (temps + 273.15)
    return temps, vbe, ptat


def test_zero_tc_known_bow():
    temps, vbe, ptat = core_sweep()
    result = zero_tc_voltage(temps, vbe, ptat)
    assert result["scale"] == pytest.approx(20.0)
    assert result["v0_v"] == pytest.approx(1.1963 + 2e-6 * 67.0 * 98.0)
    assert result["bow_v"] == pytest.approx(2e-6 * 67.0 * 98.0)


def test_zero_tc_interpolates_and_sorts():
    temps, vbe, ptat = core_sweep()
    order = np.random.default_rng(5).permutation(temps.size)
    result = zero_tc_voltage(temps[order], vbe[order], ptat[order], reference_c=27.5)
    bow = 2e-6 * 0.5 * (67.0 * 98.0 + 68.0 * 97.0)
    assert result["v0_v"] == pytest.approx(1.1963 + bow)
    assert result["bow_v"] == pytest.approx(bow)


@pytest.mark.parametrize(
    "temps, vbe, ptat, reference",
    [
        ([], [], [], 27.0),
        ([-40.0, 125.0], [0.8, 0.5], [0.02, 0.02], 27.0),
        ([-40.0, 125.0], [0.8, 0.5], [0.02], 27.0),
        ([-40.0, 125.0], [0.8, NAN], [0.02, 0.03], 27.0),
        ([-40.0, 125.0], [0.8, 0.5], [0.02, 0.03], 130.0),
        ([-40.0, -40.0, 125.0], [0.8, 0.8, 0.5], [0.02, 0.02, 0.03], 27.0),
    ],
)
def test_zero_tc_bad_input(temps, vbe, ptat, reference):
    with pytest.raises(MeasureError):
        zero_tc_voltage(temps, vbe, ptat, reference)


# Rounding curves

def test_rounding_curves_known_values():
    temps = np.array([-40.0, 27.0, 125.0])
    low, high = rounding_curves(temps, np.full(3, 1.2), 1.2015, 1.201, 0.003)
    np.testing.assert_allclose(low[1], 1.198, atol=1e-12)
    np.testing.assert_allclose(high[1], 1.201, atol=1e-12)

    scale = (temps + 273.15) / 300.15
    np.testing.assert_allclose(low, 1.2 - 0.0005 * scale - 0.0015 * scale, atol=1e-12)
    np.testing.assert_allclose(high, 1.2 - 0.0005 * scale + 0.0015 * scale, atol=1e-12)


def test_rounding_curves_negative_residue():
    temps = np.array([-40.0, 27.0, 125.0])
    low, high = rounding_curves(temps, [1.199, 1.2, 1.199], 1.2, 1.201, 0.003, reference_c=27.0)
    scale = (temps + 273.15) / 300.15
    np.testing.assert_allclose(low, [1.199, 1.2, 1.199] + 0.001 * scale - 0.0015 * scale, atol=1e-12)
    np.testing.assert_allclose(high, [1.199, 1.2, 1.199] + 0.001 * scale + 0.0015 * scale, atol=1e-12)
    assert np.all(low < high)


@pytest.mark.parametrize(
    "temps, vref, vref_ref, vaim, step",
    [
        ([], [], 1.2, 1.201, 0.003),
        ([27.0, 125.0], [1.2], 1.2, 1.201, 0.003),
        ([27.0, 125.0], [1.2, NAN], 1.2, 1.201, 0.003),
        ([27.0, 125.0], [1.2, 1.2], NAN, 1.201, 0.003),
        ([27.0, 125.0], [1.2, 1.2], 1.2, 1.201, 0.0),
        ([27.0, 125.0], [1.2, 1.2], 1.2, 1.201, -0.003),
        ([-300.0, 125.0], [1.2, 1.2], 1.2, 1.201, 0.003),
    ],
)
def test_rounding_curves_bad_input(temps, vref, vref_ref, vaim, step):
    with pytest.raises(MeasureError):
        rounding_curves(temps, vref, vref_ref, vaim, step)


# Worst deviation

def test_worst_deviation_both_orders():
    mild = [1.2, 1.203]
    worst = [1.2, 1.1934]
    assert worst_deviation_pct([mild, worst], 1.2) == pytest.approx(0.55)
    assert worst_deviation_pct([worst, mild], 1.2) == pytest.approx(0.55)


def test_worst_deviation_of_rounding_curves():
    temps = np.array([-40.0, 27.0, 125.0])
    curves = rounding_curves(temps, np.full(3, 1.2), 1.2, 1.2, 0.003)
    expected = 0.0015 * (398.15 / 300.15) / 1.2 * 100.0
    assert worst_deviation_pct(curves, 1.2) == pytest.approx(expected)


@pytest.mark.parametrize("curves", [[], [[1.2, 1.2], []], [[1.2, 1.2], [1.2, NAN]]])
def test_worst_deviation_bad_input(curves):
    with pytest.raises(MeasureError):
        worst_deviation_pct(curves, 1.2)


def test_time_average_of_ramp_with_uneven_steps():
    times = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * times
    assert time_average(times, values, 0.0) == pytest.approx(10.0)
    assert time_average(times, values, 4.0) == pytest.approx(14.0)
    assert time_average(times, values, 2.0) == pytest.approx(12.0)


def test_time_average_weights_by_time_not_by_sample():
    times = np.array([0.0, 0.1, 0.2, 0.3, 10.0])
    values = np.array([5.0, 5.0, 5.0, 1.0, 1.0])
    assert time_average(times, values, 0.0) == pytest.approx((1.0 + 0.3 + 9.7) / 10.0)


@pytest.mark.parametrize("times, values, start", [
    ([], [], 0.0),
    ([0.0, 1.0], [1.0], 0.0),
    ([0.0, 1.0], [1.0, float("nan")], 0.0),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], 0.0),
    ([0.0, 1.0], [1.0, 2.0], 1.0),
    ([0.0, 1.0], [1.0, 2.0], -0.5),
])
def test_time_average_refuses_bad_input(times, values, start):
    with pytest.raises(MeasureError):
        time_average(times, values, start)


def test_rising_crossing_of_supply_ramp():
    times = np.array([0.0, 2e-6, 5e-6, 10e-6, 20e-6])
    ramp = np.minimum(times / 10e-6, 1.0) * 3.3
    assert rising_crossing_s(times, ramp, 3.0) == pytest.approx(3.0 / 3.3 * 10e-6)
    assert rising_crossing_s(times, ramp, 1.1) == pytest.approx(1.1 / 3.3 * 10e-6)


def test_rising_crossing_takes_the_first():
    times = np.arange(6.0)
    values = np.array([0.0, 2.0, 4.0, 1.0, 4.0, 4.0])
    assert rising_crossing_s(times, values, 3.0) == pytest.approx(1.5)


@pytest.mark.parametrize("times, values, level", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.9], 3.0),
    ([0.0, 1.0, 2.0], [3.1, 3.2, 3.3], 3.0),
    ([0.0, 1.0], [0.0, float("inf")], 3.0),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 3.3], 3.0),
    ([], [], 3.0),
])
def test_rising_crossing_refuses_bad_input(times, values, level):
    with pytest.raises(MeasureError):
        rising_crossing_s(times, values, level)


# Falling crossing

def test_falling_crossing_of_supply_dip():
    times = np.array([0.0, 150e-6, 152e-6, 192e-6, 202e-6])
    supply = np.array([3.3, 3.3, 0.0, 0.0, 3.3])
    assert falling_crossing_s(times, supply, 3.0) == pytest.approx(150e-6 + 2e-6 * 0.3 / 3.3)
    assert falling_crossing_s(times, supply, 1.1) == pytest.approx(150e-6 + 2e-6 * 2.2 / 3.3)


def test_falling_crossing_takes_the_first():
    times = np.arange(6.0)
    values = np.array([4.0, 4.0, 2.0, 4.0, 1.0, 1.0])
    assert falling_crossing_s(times, values, 3.0) == pytest.approx(1.5)


def test_falling_crossing_from_a_plateau_on_the_level():
    # A 3.0 V corner sits exactly on the level, so the dip starts at the last plateau sample
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([3.0, 3.0, 1.0, 0.0])
    assert falling_crossing_s(times, values, 3.0) == pytest.approx(1.0)


@pytest.mark.parametrize("times, values, level", [
    ([0.0, 1.0, 2.0], [2.9, 3.3, 0.0], 3.0),
    ([0.0, 1.0, 2.0], [3.3, 3.2, 3.0], 3.0),
    ([0.0, 1.0, 2.0], [3.3, NAN, 0.0], 3.0),
    ([0.0, 0.0, 1.0], [3.3, 3.3, 0.0], 3.0),
    ([0.0, 1.0, 2.0], [3.3, 0.0], 3.0),
    ([0.0, 1.0], ["3.3", "0.0x"], 3.0),
    ([0.0, 1.0], [3.3, 0.0], "level"),
    ([], [], 3.0),
])
def test_falling_crossing_refuses_bad_input(times, values, level):
    with pytest.raises(MeasureError):
        falling_crossing_s(times, values, level)


# Last fall below a level

def test_last_fall_of_a_gate():
    times = np.arange(0.0, 11.0) * 1e-6
    gate = [0.0, 3.0, 3.0, 3.0, 3.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert last_fall_s(times, gate, 1.5) == pytest.approx(4.75e-6)
    assert last_fall_s(times, gate, np.full(11, 2.5)) == pytest.approx(4.25e-6)


def test_last_fall_takes_the_later_of_two_pulses():
    times = np.arange(0.0, 11.0) * 1e-6
    low_first = [0.0, 2.0, 0.0, 0.0, 0.0, 3.0, 3.0, 0.0, 0.0, 0.0, 0.0]
    high_first = [0.0, 3.0, 3.0, 0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert last_fall_s(times, low_first, 1.0) == pytest.approx(6.0e-6 + 2.0 / 3.0 * 1e-6)
    assert last_fall_s(times, high_first, 1.0) == pytest.approx(5.5e-6)


def test_last_fall_against_half_a_rising_supply():
    # The gate follows the supply up to 3 V, so it stays above half of it until it falls
    times = np.arange(0.0, 8.0) * 1e-6
    supply = np.minimum(times * 1e6, 3.0)
    gate = np.array([0.0, 1.0, 2.0, 3.0, 3.0, 0.0, 0.0, 0.0])
    assert last_fall_s(times, gate, 0.5 * supply) == pytest.approx(4.5e-6)


@pytest.mark.parametrize("times, values, levels", [
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 2.0),
    ([0.0, 1.0, 2.0], [3.0, 3.0, 3.0], 1.5),
    ([0.0, 2.0, 1.0], [3.0, 0.0, 0.0], 1.5),
    ([0.0, 1.0, 2.0], [3.0, NAN, 0.0], 1.5),
    ([0.0, 1.0, 2.0], [3.0, 0.0], 1.5),
    ([0.0, 1.0, 2.0], [3.0, 0.0, 0.0], [1.5, 1.5]),
    ([0.0, 1.0, 2.0], [3.0, 0.0, 0.0], "half"),
])
def test_last_fall_refuses_bad_input(times, values, levels):
    with pytest.raises(MeasureError):
        last_fall_s(times, values, levels)


# Peak

def test_peak_value_of_overshoot():
    times, volts = exponential(1.2, -1.0)
    assert peak_value(volts) == pytest.approx(2.4, rel=1e-9)
    assert peak_value(volts[::-1]) == pytest.approx(2.4, rel=1e-9)
    assert peak_value([-0.3, -0.1, -0.2]) == pytest.approx(-0.1)


@pytest.mark.parametrize("values", [[], [1.2, NAN], [[1.2, 2.3]], ["2.3x", 1.2]])
def test_peak_value_bad_input(values):
    with pytest.raises(MeasureError):
        peak_value(values)


# Curvature

CURVE_TEMPS = np.arange(-40.0, 126.0, 5.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_curvature_of_parabola(sign):
    # A parabola centred on the range leaves a flat line; its residue spans a (82.5^2 - 2.5^2),
    # since the grid holds no point at the centre
    volts = 1.2 + sign * 1e-6 * (CURVE_TEMPS - 42.5) ** 2
    assert curvature_v(CURVE_TEMPS, volts) == pytest.approx(6.8e-3, rel=1e-9)


def test_curvature_ignores_the_line():
    bowed = 1.2 + 1e-6 * (CURVE_TEMPS - 42.5) ** 2
    tilted = bowed + 20e-6 * CURVE_TEMPS
    assert curvature_v(CURVE_TEMPS, tilted) == pytest.approx(curvature_v(CURVE_TEMPS, bowed), rel=1e-9)
    assert curvature_v(CURVE_TEMPS, 1.2 + 20e-6 * CURVE_TEMPS) == pytest.approx(0.0, abs=1e-12)


def test_curvature_of_single_kink_both_orders():
    volts = np.full(CURVE_TEMPS.size, 1.2)
    volts[-1] = 1.201
    forward = curvature_v(CURVE_TEMPS, volts)
    backward = curvature_v(CURVE_TEMPS[::-1], volts[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 0.5e-3 < forward < 1.0e-3
    volts[0], volts[-1] = 1.201, 1.2
    assert curvature_v(CURVE_TEMPS, volts) == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([0.0, 50.0], [1.2, 1.2]),
        ([0.0, 50.0, 100.0], [1.2, float("nan"), 1.2]),
        ([0.0, 50.0, 100.0], [1.2, 1.2]),
        ([0.0, 0.0, 100.0], [1.2, 1.2, 1.2]),
        ([], []),
        (["a", "b", "c"], [1.2, 1.2, 1.2]),
    ],
)
def test_curvature_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        curvature_v(temps, volts)
