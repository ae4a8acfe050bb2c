"""Production trim tests."""
import decimal
import pathlib
import subprocess
import sys

import pytest

from isotrim import trim
from isotrim.trim import (
    AIM_SLOPE,
    BASE_V,
    CODES,
    NOMINAL_CODE,
    STEP_V,
    TARGET_V,
    VAIM_V,
    TrimError,
    part_aim,
    trim_code,
)

PROJECT = pathlib.Path(__file__).resolve().parents[1]


def half_away(value):
    return int(decimal.Decimal(repr(value)).quantize(0, rounding=decimal.ROUND_HALF_UP))


def reading_for(steps, aim=VAIM_V, step=STEP_V, base=BASE_V, slope=AIM_SLOPE):
    """Reading whose quotient is `steps` part steps under the part's own aim."""
    return ((1 + slope) * aim * (aim - base) + steps * step * base) / ((1 + slope) * (aim - base) + steps * step)


# Aim

def test_aim_constants():
    assert TARGET_V == 1.200
    assert STEP_V == 3.182e-3
    assert BASE_V == 0.769
    assert AIM_SLOPE == 0.03
    assert NOMINAL_CODE == 16
    assert list(CODES) == list(range(32))
    assert VAIM_V == TARGET_V


def test_reading_at_aim_keeps_nominal():
    assert trim_code(VAIM_V) == 16


def test_aim_between_codes():
    reading = reading_for(0.75)
    assert trim_code(reading) == 17
    assert trim_code(reading, vaim_v=VAIM_V - 0.5 * STEP_V) == 16


# Part aim

def test_part_aim_known_answer():
    # 37.9 mV above the aim lowers it by 1.137 mV
    assert part_aim(1.2379) == pytest.approx(1.2 - 0.03 * 0.0379, abs=1e-12)
    assert part_aim(1.2379) == pytest.approx(1.198863, abs=1e-7)


def test_part_aim_moves_against_the_reading():
    assert part_aim(VAIM_V) == VAIM_V
    assert part_aim(VAIM_V + 0.02) < VAIM_V < part_aim(VAIM_V - 0.02)
    assert part_aim(VAIM_V + 0.02) - VAIM_V == pytest.approx(VAIM_V - part_aim(VAIM_V - 0.02), rel=1e-9)


def test_part_aim_moves_a_code_boundary(monkeypatch):
    # Just past 10.5 part steps above the part's own aim the code rounds down to 5; a flat aim,
    # 0.5 mV higher there, leaves the reading 10.36 steps above it and code 6
    reading = reading_for(-10.5) + 1e-6
    assert trim_code(reading) == 5
    monkeypatch.setattr(trim, "AIM_SLOPE", 0.0)
    assert trim_code(reading) == 6


@pytest.mark.parametrize("reading", [float("nan"), None, "abc"])
def test_part_aim_bad_reading_raises(reading):
    with pytest.raises(TrimError):
        part_aim(reading)


# Known answers

@pytest.mark.parametrize(
    "reading, code",
    [(1.2379, 5), (1.166, 28), (1.2030, 15), (1.1970, 17), (1.1986, 16), (1.2014, 16)],
)
def test_code_from_reading(reading, code):
    # 1.2379 V reads 37.9 mV high with a PTAT part 8.8% above the typical: 10.95 part steps, code 5,
    # where the typical step alone gives 11.9 and code 4
    assert trim_code(reading) == code


def test_fast_part_uses_its_larger_step():
    assert trim_code(1.2379) == 5
    assert trim_code(1.2379, base_v=-1e6) == 4


def test_slow_part_uses_its_smaller_step():
    assert trim_code(1.166) == 28
    assert trim_code(1.166, base_v=-1e6) == 27


def test_doubled_step_halves_the_move():
    assert trim_code(1.1756) == 24
    assert trim_code(1.1756, step_v=2 * STEP_V) == 20


def test_sign_follows_the_reading():
    assert trim_code(VAIM_V - 0.006) == 18
    assert trim_code(VAIM_V + 0.006) == 14


def test_explicit_aim_step_and_base():
    assert trim_code(1.000, vaim_v=1.100, step_v=0.010, base_v=0.0) == 27
    assert trim_code(1.100, vaim_v=1.000, step_v=0.010, base_v=0.0) == 7
    assert trim_code(1.000, vaim_v=1.100, step_v=0.020, base_v=0.0) == 22


def test_string_reading():
    assert trim_code("1.2379") == 5
    assert trim_code(" 1.201 ", vaim_v="1.201", step_v="0.003", base_v="0.7") == 16


# Rounding

@pytest.mark.parametrize(
    "steps_under_aim, code",
    [(0.5, 17), (-0.5, 15), (1.5, 18), (-1.5, 14), (2.5, 19), (-2.5, 13)],
)
def test_half_step_rounds_away_from_zero(steps_under_aim, code):
    assert trim_code(reading_for(steps_under_aim)) == code


# Range ends

def test_end_codes_pass():
    assert trim_code(reading_for(-16)) == 0
    assert trim_code(reading_for(15)) == 31


@pytest.mark.parametrize("steps_under_aim, code", [(-17, -1), (-16.5, -1), (16, 32), (15.5, 32)])
def test_codes_outside_range_raise(steps_under_aim, code):
    reading = reading_for(steps_under_aim)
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
        (0.769, "0.769"),
        (0.5, "0.5"),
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
    "vaim_v, step_v, base_v",
    [(1.201, 0.0, 0.769), (1.201, -3e-3, 0.769), (1.201, float("nan"), 0.769), (float("nan"), 3e-3, 0.769),
     ("abc", 3e-3, 0.769), (1.201, 3e-3, float("nan")), (1.201, 3e-3, "abc"), (0.7, 3e-3, 0.769)],
)
def test_bad_aim_step_or_base_raises(vaim_v, step_v, base_v):
    with pytest.raises(TrimError):
        trim_code(1.2, vaim_v=vaim_v, step_v=step_v, base_v=base_v)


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
    result = run_trim("1.2379")
    assert result.returncode == 0
    assert result.stdout == "5\n"
    assert result.stderr == ""


def test_command_options():
    result = run_trim("1.1934", "--vaim", "1.200", "--step", "0.003", "--base", "0")
    assert result.returncode == 0
    assert result.stdout.strip() == "18"

    # 6.6 mV low raises the aim to 1.200198 V, 4.56 steps of 1.4918 mV above the reading
    result = run_trim("1.1934", "--vaim", "1.200", "--step", "0.0015", "--base", "0")
    assert result.returncode == 0
    assert result.stdout.strip() == "21"


@pytest.mark.parametrize("reading", ["abc", "nan", "1.300", "1.000", "0.6"])
def test_command_rejects_bad_reading(reading):
    result = run_trim(reading)
    assert result.returncode == 2
    assert result.stdout == ""
    assert reading in result.stderr


def test_command_rejects_bad_step():
    result = run_trim("1.2", "--step", "0")
    assert result.returncode == 2
    assert "step" in result.stderr
