"""Production trim tests."""
import decimal
import pathlib
import subprocess
import sys

import pytest

from isotrim.trim import (
    CODES,
    AIM_OFFSET_V,
    NOMINAL_CODE,
    STEP_V,
    TARGET_V,
    VAIM_V,
    TrimError,
    trim_code,
)

PROJECT = pathlib.Path(__file__).resolve().parents[1]


def half_away(value):
    return int(decimal.Decimal(repr(value)).quantize(0, rounding=decimal.ROUND_HALF_UP))


# Aim

def test_aim_constants():
    assert TARGET_V == 1.200
    assert STEP_V == 3.0e-3
    assert NOMINAL_CODE == 16
    assert list(CODES) == list(range(32))
    assert VAIM_V == TARGET_V + AIM_OFFSET_V


def test_reading_at_aim_keeps_nominal():
    assert trim_code(VAIM_V) == 16


def test_reading_at_target_counts_aim_offset():
    assert trim_code(TARGET_V) == 16 + half_away(AIM_OFFSET_V / STEP_V)


def test_aim_offset_moves_codes():
    # Scan readings a hundredth of a step apart, so a code boundary falls between the two aims
    readings = [TARGET_V + (index - 1500) * STEP_V / 100 for index in range(3001)]
    # Keep readings that both aims can trim
    readings = [reading for reading in readings
                if max(abs(reading - TARGET_V), abs(reading - VAIM_V)) < 15 * STEP_V]
    codes = [trim_code(reading) for reading in readings]
    assert codes == [trim_code(reading, vaim_v=TARGET_V + AIM_OFFSET_V) for reading in readings]
    if AIM_OFFSET_V != 0.0:
        assert codes != [trim_code(reading, vaim_v=TARGET_V) for reading in readings]


def test_aim_between_codes():
    reading = VAIM_V - 0.75 * STEP_V
    assert trim_code(reading) == 17
    assert trim_code(reading, vaim_v=TARGET_V) == 16 + half_away(0.75 - AIM_OFFSET_V / STEP_V)


# Known answers

@pytest.mark.parametrize(
    "offset_v, code",
    [(-4.6e-3, 18), (4.4e-3, 15), (-3.0e-3, 17), (3.0e-3, 15), (-1.4e-3, 16), (1.4e-3, 16)],
)
def test_code_from_offset(offset_v, code):
    assert trim_code(VAIM_V + offset_v) == code


@pytest.mark.parametrize("steps_off, code", [(14.6, 31), (-14.6, 1), (14.4, 30), (-14.4, 2)])
def test_far_reading_uses_measured_step(steps_off, code):
    # 14.6 measured steps under the aim: a step 2% too large gives 14.31 and the wrong code
    reading = VAIM_V - steps_off * STEP_V
    assert trim_code(reading) == code
    if abs(steps_off) > 14.5:
        assert trim_code(reading, step_v=1.02 * STEP_V) != code


def test_explicit_aim_and_step():
    assert trim_code(1.000, vaim_v=1.100, step_v=0.010) == 26
    assert trim_code(1.100, vaim_v=1.000, step_v=0.010) == 6
    assert trim_code(1.000, vaim_v=1.100, step_v=0.020) == 21


def test_string_reading():
    assert trim_code("1.1934") == 16 + half_away((VAIM_V - 1.1934) / STEP_V)
    assert trim_code(" 1.201 ", vaim_v="1.201", step_v="0.003") == 16


# Rounding

@pytest.mark.parametrize(
    "steps_under_aim, code",
    [(0.5, 17), (-0.5, 15), (1.5, 18), (-1.5, 14), (2.5, 19), (-2.5, 13)],
)
def test_half_step_rounds_away_from_zero(steps_under_aim, code):
    assert trim_code(VAIM_V - steps_under_aim * STEP_V) == code


def test_half_step_with_exact_decimals():
    assert trim_code(1.1995, vaim_v=1.201, step_v=0.003) == 17
    assert trim_code(1.2025, vaim_v=1.201, step_v=0.003) == 15


# Range ends

def test_end_codes_pass():
    assert trim_code(VAIM_V + 16 * STEP_V) == 0
    assert trim_code(VAIM_V - 15 * STEP_V) == 31


@pytest.mark.parametrize("steps_over_aim, code", [(17, -1), (16.5, -1), (-16, 32), (-15.5, 32)])
def test_codes_outside_range_raise(steps_over_aim, code):
    reading = VAIM_V + steps_over_aim * STEP_V
    with pytest.raises(TrimError) as error:
        trim_code(reading)
    assert repr(reading) in str(error.value)
    assert f"code {code}" in str(error.value)


# Bad readings

@pytest.mark.parametrize(
    "reading, shown",
    [
        (float("nan"), "nan"),
        (float("inf"), "inf"),
        (float("-inf"), "-inf"),
        (None, "None"),
        ("abc", "abc"),
        ("", "''"),
        ("nan", "nan"),
        (True, "True"),
        ([1.2], "[1.2]"),
    ],
)
def test_bad_reading_raises(reading, shown):
    with pytest.raises(TrimError) as error:
        trim_code(reading)
    assert shown in str(error.value)
    assert "reading" in str(error.value)


def test_overflowing_quotient_raises():
    with pytest.raises(TrimError, match="1e"):
        trim_code(1e308, step_v=1e-300)


def test_trim_error_is_value_error():
    with pytest.raises(ValueError):
        trim_code("abc")


@pytest.mark.parametrize(
    "vaim_v, step_v",
    [(1.201, 0.0), (1.201, -3e-3), (1.201, float("nan")), (float("nan"), 3e-3), ("abc", 3e-3)],
)
def test_bad_aim_or_step_raises(vaim_v, step_v):
    with pytest.raises(TrimError):
        trim_code(1.2, vaim_v=vaim_v, step_v=step_v)


# Command line

def run_trim(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "isotrim.trim", *arguments],
        cwd=PROJECT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_command_prints_code():
    result = run_trim("1.1934")
    assert result.returncode == 0
    assert result.stdout == f"{trim_code(1.1934)}\n"
    assert result.stderr == ""


def test_command_options():
    result = run_trim("1.1934", "--vaim", "1.200", "--step", "0.003")
    assert result.returncode == 0
    assert result.stdout.strip() == "18"

    result = run_trim("1.1934", "--vaim", "1.200", "--step", "0.0015")
    assert result.returncode == 0
    assert result.stdout.strip() == "20"


@pytest.mark.parametrize("reading", ["abc", "nan", "1.300", "1.000"])
def test_command_rejects_bad_reading(reading):
    result = run_trim(reading)
    assert result.returncode == 2
    assert result.stdout == ""
    assert reading in result.stderr


def test_command_rejects_bad_step():
    result = run_trim("1.2", "--step", "0")
    assert result.returncode == 2
    assert "step" in result.stderr
