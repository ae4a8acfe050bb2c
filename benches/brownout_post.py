#!/usr/bin/env python3
"""Isotrim brown-out and restart figures."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from isotrim import measure  # noqa: E402

START_V = 3.0
TOLERANCE = 1e-3
# The DC solution must be a started core. The bench runs at code 16 at the corner's own
# temperature, where the untrimmed output reaches 1.258 V (ff_hot, 125 C), and an unstarted
# core reads near 0 V.
DC_WINDOW = (1.10, 1.32)


class BrownoutError(Exception):
    pass


def first_index_from(times, moment, side="left"):
    return int(np.searchsorted(times, moment, side=side))


def figures(folder):
    # Check the final value
    dc = measure.read_table(folder / "brownout_dc.dat", ["vref"])["vref"]
    if dc.size != 1:
        raise BrownoutError(f"brownout_dc.dat holds {dc.size} rows, expected the one DC solution")
    final = float(dc[0])
    if not DC_WINDOW[0] < final < DC_WINDOW[1]:
        raise BrownoutError(f"the DC solution at full supply reads {final:.4f} V, not a started core")

    # Find the power-up, the dip and the return through 3.0 V
    # The kick and the overshoot are read from the bottom of the dip on, so the first
    # power-up cannot stand in for the restart.
    trace = measure.read_table(folder / "brownout.dat", ["vdda", "vref", "bypass", "kick"])
    time, vdda = trace["sweep"], trace["vdda"]
    try:
        powered = measure.rising_crossing_s(time, vdda, START_V)
    except measure.MeasureError as error:
        raise BrownoutError(f"the supply never powers up through {START_V} V: {error}") from None
    up = first_index_from(time, powered)
    try:
        dropped = measure.falling_crossing_s(time[up:], vdda[up:], START_V)
    except measure.MeasureError as error:
        raise BrownoutError(f"the supply never dips below {START_V} V after power-up: {error}") from None
    # At a 3.0 V corner the plateau sits exactly on the level, so the dip starts at the last
    # plateau sample itself, and the search for the return begins after it.
    down = first_index_from(time, dropped, side="right")
    try:
        returned = measure.rising_crossing_s(time[down:], vdda[down:], START_V)
    except measure.MeasureError as error:
        raise BrownoutError(f"the supply never returns through {START_V} V after the dip: {error}") from None
    back = first_index_from(time, returned)
    bottom = down + int(np.argmin(vdda[down:back]))

    # Check that the bypass had opened before the dip
    half = 0.5 * vdda
    try:
        opened = measure.last_fall_s(time[:down], trace["bypass"][:down], half[:down])
    except measure.MeasureError as error:
        raise BrownoutError(f"the bypass had not opened before the dip: {error}") from None

    # Time the bypass gate from the return to its last fall
    # The gate is judged only from the return on, because near the bottom of the dip the
    # sequencer has too little supply to hold its outputs at any defined level.
    try:
        reopened = measure.last_fall_s(time[back:], trace["bypass"][back:], half[back:])
    except measure.MeasureError as error:
        raise BrownoutError(f"the bypass did not close and open again after the return: {error}") from None

    # Check that the dip pulled vref out of the band
    # A core that rides through the dip would read as recovered at once, and test nothing.
    band = TOLERANCE * abs(final)
    if not np.any(np.abs(trace["vref"][down:back] - final) > band):
        raise BrownoutError(f"vref stays within {band * 1e3:.3f} mV of {final:.6f} V through the dip, "
                            "so the dip did not disturb the core")

    # Settle against the DC solution from the return
    try:
        recovery = measure.settling_time_us(time, trace["vref"], returned, final, TOLERANCE)
    except measure.NotSettled as error:
        raise BrownoutError(f"vref does not settle after the return: {error}") from None

    print(f"brownout: supply at {START_V} V at {powered * 1e6:.3f} us, below it at {dropped * 1e6:.3f} us, "
          f"back at {returned * 1e6:.3f} us, lowest {vdda[bottom]:.4f} V")
    print(f"brownout: bypass opened {(opened - powered) * 1e6:.3f} us after power-up, "
          f"DC final {final:.6f} V, transient end {trace['vref'][-1]:.6f} V")
    return {
        "recovery_us": f"{recovery:.4f}",
        "bypass_closed_us": f"{(reopened - returned) * 1e6:.4f}",
        "kick_v": f"{measure.peak_value(trace['kick'][bottom:]):.5f}",
        "peak_v": f"{measure.peak_value(trace['vref'][bottom:]):.5f}",
        "end_error_pct": f"{abs(measure.error_pct(trace['vref'][-1], final)):.5f}",
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("brownout: SIGNOFF_DIR is not set")
    try:
        result = figures(pathlib.Path(folder))
    except (BrownoutError, measure.MeasureError) as error:
        sys.exit(f"brownout: {error}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
