#!/usr/bin/env python3
"""Isotrim trim bench."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isotrim import continuation, fixture, measure, transistors  # noqa: E402


def main():
    env = fixture.environment("trim")
    vdd = float(env["SIGNOFF_VDD"])
    target = float(env["SIGNOFF_VTARGET"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    macro = continuation.Macro(folder, fixture.deck("Isotrim trim bench", env), transistors.PROBES)
    try:
        part = transistors.trim_part(macro, vdd, "trim")
    except continuation.SolveError as error:
        sys.exit(f"trim: {error}")
    temps, vref, step, code = part.temps, part.vref, part.step, part.code
    reading, zero_tc, vref16, vref27 = part.reading, part.zero_tc, part.vref16, part.vref27
    mirror_error = (reading["mp1"][0] / (fixture.MIRROR_RATIO * reading["mp2"][0]) - 1.0) * 100.0

    judged = part.judged(target)
    print(f"code = {code}")
    print(f"vref16_v = {vref16:.6f}")
    print(f"v0_v = {zero_tc['v0_v']:.6f}")
    print(f"bow_mv = {zero_tc['bow_v'] * 1e3:.4f}")
    print(f"gain = {vref16 / reading['vtap'][0]:.6f}")
    print(f"vbe1_v = {reading['va'][0]:.6f}")
    print(f"mirror_error_pct = {mirror_error:.5f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"error_27c_pct = {measure.error_pct(vref27, target):.5f}")
    for name in ("vref_dev_actual_pct", "vref_dev_half_step_pct", "vref_dev_pct"):
        print(f"{name} = {judged[name]:.5f}")
    print(f"curvature_mv = {judged['curvature_mv']:.4f}")
    print(f"tc_box_ppm = {judged['tc_box_ppm']:.4f}")
    np.savetxt(folder / "curve.csv", np.column_stack([temps, vref]), delimiter=",",
               header="temp_c,vref_v", comments="", fmt="%.6f")


if __name__ == "__main__":
    main()
