"""Isotrim production trim."""
import argparse
import math
import numbers
import sys

# Trim aim
TARGET_V = 1.200
# A typical reading aims at the target itself, because the corrected curve bows by
# well under a millivolt and either way (trim bench, schematic)
VAIM_V = TARGET_V
# The corners move V0 against the reading: a part reading high at code 16 has a high K and a
# low V0, so its trimmed curve rises towards 125 C, where the rounding residue also grows
# most. The aim falls by 30 uV for each mV that the reading lies above it, which balances
# the two ends of the trimmed curve at ss_cold and ff_hot (trim bench, extracted array:
# worst half-step deviation 0.273 to 0.217% at ss_cold and 0.391 to 0.271% at ff_hot
# against no slope).
AIM_SLOPE = 0.03

# Step scaling
# The ladder is built like R1 below it, so a step is a fixed share of the PTAT part of
# vref, and a part whose PTAT part reads high has larger steps. BASE_V is the rest of vref,
# G times VBE1 at 27 C on the typical part (trim bench, tt, extracted array: 0.7688 V). Across the corners
# the step moves from -7 to +10%, which placed a fast part 1.2 codes off with a fixed step.
BASE_V = 0.769

# Switch tree
# The step measured at 27 C on the typical part (trim bench, tt, extracted array: 3.182 mV).
# A step 2% off places a part 15 codes from the centre 0.9 mV off at 27 C.
STEP_V = 3.182e-3
NOMINAL_CODE = 16
CODES = range(32)

# Snap the quotient to nine decimals before rounding, so that a reading typed
# exactly half a step off is not tipped the other way by binary round-off.
SNAP_DIGITS = 9


class TrimError(ValueError):
    pass


def _volts(value, label):
    if isinstance(value, str):
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"{label} {value!r} is not a number") from None
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        number = float(value)
    else:
        raise TrimError(f"{label} {value!r} is not a number")

    if not math.isfinite(number):
        raise TrimError(f"{label} {value!r} is not a finite voltage")
    return number


def _round_half_away(quotient):
    quotient = round(quotient, SNAP_DIGITS)
    return int(math.copysign(math.floor(abs(quotient) + 0.5), quotient))


def part_aim(reading_v, vaim_v=VAIM_V):
    """Aim for a part that reads reading_v at code 16."""
    reading = _volts(reading_v, "reading")
    aim = _volts(vaim_v, "aim")
    return aim - AIM_SLOPE * (reading - aim)


def trim_code(reading_v, vaim_v=VAIM_V, step_v=STEP_V, base_v=BASE_V):
    # Check the inputs
    reading = _volts(reading_v, "reading")
    aim = _volts(vaim_v, "aim")
    step = _volts(step_v, "step")
    base = _volts(base_v, "base")
    if step <= 0.0:
        raise TrimError(f"step {step_v!r} must be a positive voltage")
    if not reading > base < aim:
        raise TrimError(f"reading {reading_v!r} V and aim {aim:g} V must both lie above the base {base:g} V")

    # Scale the step to the part's PTAT part
    part_step = step * (reading - base) / (aim - base)

    # Pick the code towards the part's own aim
    quotient = (part_aim(reading, aim) - reading) / part_step
    if not math.isfinite(quotient):
        raise TrimError(f"reading {reading_v!r} V is out of any code's reach")
    code = NOMINAL_CODE + _round_half_away(quotient)
    if code not in CODES:
        raise TrimError(
            f"reading {reading_v!r} V needs code {code}, outside "
            f"{CODES[0]} to {CODES[-1]} (aim {aim:g} V, step {step:g} V)"
        )
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m isotrim.trim",
        description="Trim code from one vref reading at code 16, 27 C and 3.3 V.",
    )
    parser.add_argument("reading", help="vref reading in volts")
    parser.add_argument("--vaim", default=VAIM_V, help=f"aim in volts (default {VAIM_V})")
    parser.add_argument("--step", default=STEP_V, help=f"code step in volts (default {STEP_V})")
    parser.add_argument("--base", default=BASE_V, help=f"non-PTAT part of vref in volts (default {BASE_V})")
    arguments = parser.parse_args(argv)

    try:
        code = trim_code(arguments.reading, arguments.vaim, arguments.step, arguments.base)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
