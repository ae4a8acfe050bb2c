#!/usr/bin/env python3
"""Isotrim start-up and settling figures."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from isotrim import measure  # noqa: E402

START_V = 3.0
IDLE_WINDOW_S = 10e-6
# The DC solution must be a started core. The bench runs at code 16 at the corner's own
# temperature, where the untrimmed output reaches 1.258 V (ff_hot, 125 C), and an unstarted
# core reads near 0 V.
DC_WINDOW = (1.10, 1.32)
# the bypass step is read this long before and after the gate falls; the filter then
# takes it back with its own 260 us time constant
STEP_BEFORE_S = 1e-6
STEP_AFTER_S = 5e-6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Check the final value
    point = measure.read_table(folder / "settle_dc.dat", ["vref", "vtap", "vfilt"])
    final = float(point["vref"][0])
    print(f"vref_final_v = {final:.6f}")
    if not DC_WINDOW[0] < final < DC_WINDOW[1]:
        sys.exit(f"settle: the DC solution at full supply reads {final:.4f} V, not a started core")

    # Weigh the leakage into the filter's resistor, the only DC error it can make
    print(f"filter_offset_pct = {measure.error_pct(point['vfilt'][0], point['vtap'][0]):.6f}")

    # Find where the supply passes 3.0 V
    trace = measure.read_table(folder / "settle.dat", ["vdda", "vref", "bypass", "idd", "injector"])
    time = trace["sweep"]
    start = measure.rising_crossing_s(time, trace["vdda"], START_V)

    print(f"settle: supply at {START_V} V at {start * 1e6:.3f} us, DC final {final:.6f} V, "
          f"transient end {trace['vref'][-1]:.6f} V")
    print(f"end_error_pct = {abs(measure.error_pct(trace['vref'][-1], final)):.5f}")

    # Find where the filter's bypass opens for good, its gate falling through half the supply
    try:
        opened = measure.last_fall_s(time, trace["bypass"], 0.5 * trace["vdda"])
    except measure.MeasureError as error:
        sys.exit(f"settle: the filter's bypass gate: {error}")
    print(f"bypass_open_us = {(opened - start) * 1e6:.4f}")

    # Weigh the charge that the opening switch leaves on the filter
    if opened + STEP_AFTER_S > time[-1]:
        sys.exit(f"settle: the bypass opens {(time[-1] - opened) * 1e6:.2f} us before the end of the run,"
                 f" too late to read its step")
    before, after = np.interp([opened - STEP_BEFORE_S, opened + STEP_AFTER_S], time, trace["vref"])
    print(f"bypass_step_pct = {abs(measure.error_pct(after, before)):.6f}")

    # Report the overshoot over the whole power-up
    print(f"peak_v = {measure.peak_value(trace['vref']):.5f}")

    # Settle against the DC solution; a trace that ends outside the band stops here
    try:
        settle = measure.settling_time_us(time, trace["vref"], start, final, 1e-3)
    except measure.NotSettled as error:
        sys.exit(f"settle: not settled: {error}")
    print(f"settle_us = {settle:.4f}")

    # Take idle currents from the end of the run
    idle_start = time[-1] - IDLE_WINDOW_S
    idd = -measure.time_average(time, trace["idd"], idle_start)
    injected = measure.time_average(time, trace["injector"], idle_start)
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"startup_na = {abs(injected) * 1e9:.5f}")


if __name__ == "__main__":
    main()
