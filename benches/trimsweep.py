#!/usr/bin/env python3
"""Isotrim trim sweep."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from isotrim import continuation, fixture, transistors  # noqa: E402


def main():
    env = fixture.environment("trimsweep")
    macro = continuation.Macro(env["SIGNOFF_DIR"], fixture.deck("Isotrim trim sweep", env), transistors.SWEEP_PROBES)
    try:
        vref, steps = transistors.code_sweep(macro, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                                             float(env["SIGNOFF_VTARGET"]), "trimsweep")
    except continuation.SolveError as error:
        sys.exit(f"trimsweep: {error}")
    for code, volt in vref.items():
        print(f"trimsweep: code {code:2d} vref {volt:.6f} V")
    for name in ("span_pct", "step_min_pct", "step_max_pct"):
        print(f"{name} = {steps[name]:.5f}")


if __name__ == "__main__":
    main()
