"""Isotrim bench measurements."""
import math
import pathlib

import numpy as np

ZERO_C_IN_K = 273.15
TRIM_CODES = np.arange(32)


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    pass


def _scalar(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label} {value!r} is not finite")
    return number


def _nonzero(value, label):
    number = _scalar(value, label)
    if number == 0.0:
        raise MeasureError(f"{label} is zero")
    return number


def _result(value, label):
    if not math.isfinite(value):
        raise MeasureError(f"{label} comes out as {value}")
    return float(value)


def _curve(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} is not a numeric array") from None
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{label} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{label}[{bad[0]}] is {array[bad[0]]}, not finite")
    return array


def _curves(*pairs):
    arrays = [_curve(values, label) for values, label in pairs]
    lengths = {array.size for array in arrays}
    if len(lengths) > 1:
        detail = ", ".join(f"{label} {array.size}" for array, (_, label) in zip(arrays, pairs))
        raise MeasureError(f"lengths differ: {detail}")
    return arrays


def _spread(temps, label):
    span = temps.max() - temps.min()
    if span <= 0.0:
        raise MeasureError(f"{label} holds a single temperature ({temps[0]} C)")
    return span


def read_table(path, names):
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or "sweep" in names:
        raise MeasureError(f"{path}: vector names {names} repeat or use 'sweep'")

    # Read the rows
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Fix the layout on the first row
        if width is None:
            width = len(fields)
            if width not in (1 + len(names), 2 * len(names)):
                raise MeasureError(
                    f"{path}:{number}: {width} fields fit neither {1 + len(names)} "
                    f"(single scale) nor {2 * len(names)} (paired) for {len(names)} vectors"
                )
        elif len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")

        # Parse the fields
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append((number, row))

    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # Split the columns
    table = np.array([row for _, row in rows])
    sweep = table[:, 0]
    if width == 1 + len(names):
        columns = table[:, 1:]
    else:
        scales = table[:, 0::2]
        columns = table[:, 1::2]

        # Check every copy of the sweep
        # A copy that differs from the first means the vectors came from different plots.
        for index, (number, _) in enumerate(rows):
            if np.any(scales[index] != sweep[index]):
                raise MeasureError(f"{path}:{number}: the sweep columns of the paired layout differ")

    result = {name: columns[:, index].copy() for index, name in enumerate(names)}
    result["sweep"] = sweep.copy()
    return result


def error_pct(value_v, target_v):
    value = _scalar(value_v, "value")
    target = _nonzero(target_v, "target")
    return _result((value - target) / target * 100.0, "error")


def deviation_pct(volts, target_v):
    volts = _curve(volts, "volts")
    target = _nonzero(target_v, "target")
    return _result(np.max(np.abs(volts - target)) / abs(target) * 100.0, "deviation")


def box_tc_ppm(temps_c, volts):
    temps, volts = _curves((temps_c, "temps_c"), (volts, "volts"))
    span = _spread(temps, "temps_c")
    mean = np.mean(volts)
    if mean == 0.0:
        raise MeasureError("volts average to zero")
    return _result((volts.max() - volts.min()) / (abs(mean) * span) * 1e6, "box TC")


def curvature_v(temps_c, volts):
    """Peak-to-peak residue of a curve once its least-squares straight line is removed."""
    temps, volts = _curves((temps_c, "temps_c"), (volts, "volts"))
    if temps.size < 3:
        raise MeasureError(f"{temps.size} points leave no curvature to measure")
    if np.unique(temps).size != temps.size:
        raise MeasureError("temps_c repeats a temperature")
    _spread(temps, "temps_c")

    # Remove the straight line
    slope, offset = np.polyfit(temps - temps.mean(), volts, 1)
    residue = volts - (offset + slope * (temps - temps.mean()))
    return _result(residue.max() - residue.min(), "curvature")


def settling_time_us(times_s, volts, start_s, final_v, tolerance=1e-3):
    times, volts = _curves((times_s, "times_s"), (volts, "volts"))
    start = _scalar(start_s, "start_s")
    final = _nonzero(final_v, "final_v")
    tolerance = _scalar(tolerance, "tolerance")
    if tolerance <= 0.0:
        raise MeasureError(f"tolerance {tolerance} must be positive")
    if times.size < 2:
        raise MeasureError("times_s needs at least two samples")
    steps = np.diff(times)
    if np.any(steps <= 0.0):
        index = int(np.flatnonzero(steps <= 0.0)[0]) + 1
        raise MeasureError(f"times_s does not increase at sample {index} ({times[index]} s)")
    if not times[0] <= start <= times[-1]:
        raise MeasureError(f"start_s {start} lies outside the record {times[0]} to {times[-1]} s")

    # Find the last sample outside the band
    band = tolerance * abs(final)
    outside = np.abs(volts - final) > band
    if outside[-1]:
        raise NotSettled(
            f"last value {volts[-1]:.6g} V at {times[-1]:.6g} s lies outside the band "
            f"{final:.6g} V +- {band:.3g} V"
        )
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])

    # Interpolate the entry across the band edge
    edge = final + math.copysign(band, volts[last] - final)
    fraction = (edge - volts[last]) / (volts[last + 1] - volts[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return max(0.0, entry - start) * 1e6


def peak_value(values):
    values = _curve(values, "values")
    return float(values.max())


def code_steps(codes, volts, target_v):
    codes, volts = _curves((codes, "codes"), (volts, "volts"))
    target = _nonzero(target_v, "target")

    # Check the code set
    if np.any(codes != np.round(codes)):
        raise MeasureError(f"codes {codes[codes != np.round(codes)].tolist()} are not integers")
    order = np.argsort(codes, kind="stable")
    codes = codes[order].astype(int)
    if codes.size != TRIM_CODES.size or np.any(codes != TRIM_CODES):
        present, counts = np.unique(codes, return_counts=True)
        missing = np.setdiff1d(TRIM_CODES, present).tolist()
        repeated = present[counts > 1].tolist()
        outside = np.setdiff1d(present, TRIM_CODES).tolist()
        raise MeasureError(
            f"codes must be 0 to 31 once each: missing {missing}, repeated {repeated}, outside {outside}"
        )

    # Measure span and steps
    volts = volts[order]
    steps = np.diff(volts) / target * 100.0
    return {
        "span_pct": _result((volts[-1] - volts[0]) / target * 100.0, "span"),
        "step_min_pct": _result(steps.min(), "smallest step"),
        "step_max_pct": _result(steps.max(), "largest step"),
    }


def zero_tc_voltage(temps_c, vbe_v, ptat_v, reference_c=27.0):
    temps, vbe, ptat = _curves((temps_c, "temps_c"), (vbe_v, "vbe_v"), (ptat_v, "ptat_v"))
    reference = _scalar(reference_c, "reference_c")

    # Sort by temperature
    order = np.argsort(temps, kind="stable")
    temps, vbe, ptat = temps[order], vbe[order], ptat[order]
    if np.any(np.diff(temps) == 0.0):
        raise MeasureError("temps_c repeats a temperature")
    _spread(temps, "temps_c")
    if not temps[0] <= reference <= temps[-1]:
        raise MeasureError(f"reference_c {reference} lies outside {temps[0]} to {temps[-1]} C")

    # Level the ends
    rise = ptat[-1] - ptat[0]
    if rise == 0.0:
        raise MeasureError("ptat_v does not change between the end temperatures")
    scale = -(vbe[-1] - vbe[0]) / rise
    if not math.isfinite(scale):
        raise MeasureError(f"ptat_v change {rise} gives a non-finite scale")
    core = vbe + scale * ptat

    # Read the bow at the reference
    v0 = _result(np.interp(reference, temps, core), "zero-TC voltage")
    ends = 0.5 * (core[0] + core[-1])
    return {"v0_v": v0, "scale": float(scale), "bow_v": _result(v0 - ends, "bow")}


def rounding_curves(temps_c, vref_v, vref_ref_v, vaim_v, step_v, reference_c=27.0):
    temps, vref = _curves((temps_c, "temps_c"), (vref_v, "vref_v"))
    vref_ref = _scalar(vref_ref_v, "vref_ref_v")
    aim = _scalar(vaim_v, "vaim_v")
    step = _scalar(step_v, "step_v")
    reference = _scalar(reference_c, "reference_c")
    if step <= 0.0:
        raise MeasureError(f"step_v {step} must be positive")
    if temps.min() <= -ZERO_C_IN_K or reference <= -ZERO_C_IN_K:
        raise MeasureError("temperatures must lie above absolute zero")

    # Scale the residue as PTAT
    # The trim scales the PTAT term, so an error left at the reference grows
    # with absolute temperature rather than staying constant.
    ptat = (temps + ZERO_C_IN_K) / (reference + ZERO_C_IN_K)
    centre = vref - (vref_ref - aim) * ptat
    half = 0.5 * step * ptat
    low, high = centre - half, centre + half
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("rounding curves come out non-finite")
    return low, high


def worst_deviation_pct(curves, target_v):
    curves = list(curves)
    if not curves:
        raise MeasureError("no curves given")
    worst = []
    for index, curve in enumerate(curves):
        try:
            worst.append(deviation_pct(curve, target_v))
        except MeasureError as error:
            raise MeasureError(f"curve {index}: {error}") from None
    return max(worst)


def time_average(times_s, values, start_s):
    times, values = _curves((times_s, "times_s"), (values, "values"))
    start = _scalar(start_s, "start_s")
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError("times_s does not increase")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start_s {start} leaves no window in the record {times[0]} to {times[-1]} s")

    # Weight each sample by its time step, from start_s to the end of the record
    window = np.append(start, times[times > start])
    inside = np.append(np.interp(start, times, values), values[times > start])
    area = np.sum((inside[1:] + inside[:-1]) * np.diff(window)) / 2.0
    return _result(area / (times[-1] - start), "time average")


def rising_crossing_s(times_s, values, level):
    times, values = _curves((times_s, "times_s"), (values, "values"))
    level = _scalar(level, "level")
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError("times_s does not increase")
    if values[0] >= level:
        raise MeasureError(f"the record starts at {values[0]:.6g}, already at or above {level:.6g}")
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise MeasureError(f"the record never reaches {level:.6g} (largest {values.max():.6g})")

    # Interpolate between the last sample below and the first at or above the level
    k = int(above[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))


def last_fall_s(times_s, values, levels):
    """Time at which values falls below levels for the last time.

    levels is one number, or a curve on the same times such as half the supply."""
    times, values = _curves((times_s, "times_s"), (values, "values"))
    if np.ndim(levels) == 0:
        levels = np.full(times.size, _scalar(levels, "level"))
    else:
        levels = _curves((levels, "levels"), (times, "times_s"))[0]
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError("times_s does not increase")
    above = np.flatnonzero(values > levels)
    if above.size == 0:
        raise MeasureError("the record never rises above its level")
    k = int(above[-1])
    if k == times.size - 1:
        raise MeasureError(f"the record ends above its level ({values[-1]:.6g} against {levels[-1]:.6g})")

    # Interpolate the crossing of the difference between the two samples around it
    first, last = values[k] - levels[k], values[k + 1] - levels[k + 1]
    fraction = first / (first - last)
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def falling_crossing_s(times_s, values, level):
    times, values = _curves((times_s, "times_s"), (values, "values"))
    level = _scalar(level, "level")
    if np.any(np.diff(times) <= 0.0):
        raise MeasureError("times_s does not increase")
    if values[0] < level:
        raise MeasureError(f"the record starts at {values[0]:.6g}, already below {level:.6g}")
    below = np.flatnonzero(values < level)
    if below.size == 0:
        raise MeasureError(f"the record never falls below {level:.6g} (smallest {values.min():.6g})")

    # Interpolate between the last sample at or above the level and the first below it
    k = int(below[0])
    fraction = (values[k - 1] - level) / (values[k - 1] - values[k])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))
