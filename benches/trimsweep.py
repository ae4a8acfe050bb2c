#!/usr/bin/env python3
"""Isotrim trim sweep."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from isotrim import continuation, fixture, measure, trim  # noqa: E402

PROBES = ["v(vref)", fixture.MP2]


def main():
    env = fixture.environment("trimsweep")
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    target = float(env["SIGNOFF_VTARGET"])
    macro = continuation.Macro(env["SIGNOFF_DIR"], fixture.deck("Isotrim trim sweep", env), PROBES)

    # Walk from code 16 up to 31 and down to 0, each code seeded by its neighbour without
    # the code nodes, because a dc sweep of the code restarts Newton where switches flip
    vref = {}
    try:
        seed, values = macro.first(f"code{trim.NOMINAL_CODE:02d}", temp,
                                   fixture.supply_and_code(trim.NOMINAL_CODE, vdd),
                                   fixture.power_up(trim.NOMINAL_CODE, vdd))
        solutions = {trim.NOMINAL_CODE: (seed, values)}
        for walk in (range(trim.NOMINAL_CODE + 1, len(trim.CODES)), range(trim.NOMINAL_CODE - 1, -1, -1)):
            previous = trim.NOMINAL_CODE
            for code in walk:
                solutions[code] = macro.solve(f"code{code:02d}", temp, fixture.supply_and_code(code, vdd),
                                              seed=continuation.without(solutions[previous][0],
                                                                        fixture.CODE_NODES))
                previous = code
    except continuation.SolveError as error:
        sys.exit(f"trimsweep: {error}")
    for code, (_, values) in sorted(solutions.items()):
        if values[1] < fixture.STARTED_A:
            sys.exit(f"trimsweep: the core did not start at code {code}: branch current {values[1]:.3g} A")
        vref[code] = values[0]

    codes = np.array(sorted(vref))
    volts = np.array([vref[code] for code in codes])
    steps = measure.code_steps(codes, volts, target)
    for code, volt in zip(codes, volts):
        print(f"trimsweep: code {code:2d} vref {volt:.6f} V")
    for name in ("span_pct", "step_min_pct", "step_max_pct"):
        print(f"{name} = {steps[name]:.5f}")


if __name__ == "__main__":
    main()
