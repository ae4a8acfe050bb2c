"""Isotrim trimmed as production does, on transistors."""
import sys

import numpy as np

from isotrim import continuation, fixture, measure, trim

READING_VDD = 3.3
READING_TEMP = 27.0
TEMPS = (-40, 125, 5)
NAMES = ["vref", "vtap", "va", "vb", "mp1a", "mp1b", "mp1c", "mp2"]
PROBES = ["v(vref)", "v(xi.vtap)", "v(xi.va)", "v(xi.vb)", *fixture.MP1, fixture.MP2]
# probes of a code sweep
SWEEP_PROBES = ["v(vref)", fixture.MP2]


class Part:
    """A part trimmed at 27 C: its reading, code, trimmed curve and local step."""

    def __init__(self, **fields):
        self.__dict__.update(fields)

    def judged(self, target):
        """Judge the trimmed curve as landed and at either side of the rounding.

        Returns the deviations in %, the residue once its line is removed in mV and the
        worst box TC in ppm/C."""
        half_steps = measure.rounding_curves(self.temps, self.vref, self.vref27, trim.part_aim(self.vref16),
                                             self.step)
        curves = [self.vref, *half_steps]
        return {"vref_dev_actual_pct": measure.deviation_pct(self.vref, target),
                "vref_dev_half_step_pct": measure.worst_deviation_pct(half_steps, target),
                "vref_dev_pct": measure.worst_deviation_pct(curves, target),
                "curvature_mv": measure.curvature_v(self.temps, self.vref) * 1e3,
                "tc_box_ppm": max(measure.box_tc_ppm(self.temps, curve) for curve in curves)}


def columns(values):
    """Return probe values, one row a point, as named columns, with MP1's units summed."""
    table = np.array(values, dtype=float)
    named = dict(zip(NAMES, table.T))
    named["mp1"] = named["mp1a"] + named["mp1b"] + named["mp1c"]
    return named


def started(current, where, bench):
    """Stop the bench if the core current shows the zero-current state anywhere."""
    if np.min(current) < fixture.STARTED_A:
        sys.exit(f"{bench}: the core did not start in {where}: branch current {np.min(current):.3g} A")


def trim_part(macro, vdd, bench):
    """Read the part at code 16, trim it, and sweep its trimmed output over temperature.

    Raises continuation.SolveError where ngspice fails."""
    low, high, _ = TEMPS

    # Read at code 16, 27 C and 3.3 V, as production does
    print(f"{bench}: reading at code 16", flush=True)
    seed, values = macro.first("reading", READING_TEMP,
                               fixture.supply_and_code(trim.NOMINAL_CODE, READING_VDD),
                               fixture.power_up(trim.NOMINAL_CODE, READING_VDD))
    reading = columns([values])
    started(reading["mp2"], "the reading", bench)
    vref16 = float(reading["vref"][0])

    # Walk the supply from the reading's to the corner's at 27 C
    supply_seed = macro.walk("supply", READING_TEMP,
                             lambda supply: fixture.supply_and_code(trim.NOMINAL_CODE, supply),
                             READING_VDD, vdd, seed)

    # Untrimmed core over temperature at the corner supply, for V0
    print(f"{bench}: code 16 sweep", flush=True)
    temps, values, _ = macro.sweep("core", low, high, READING_TEMP,
                                   fixture.supply_and_code(trim.NOMINAL_CODE, vdd), supply_seed)
    core = columns(values)
    started(core["mp2"], "the code 16 sweep", bench)
    zero_tc = measure.zero_tc_voltage(np.array(temps), core["va"], core["vtap"] - core["va"])

    # Trim as production does
    code = trim.trim_code(vref16)
    print(f"{bench}: reading {vref16:.6f} V at code 16 gives code {code}", flush=True)

    # The reading again, from its own run, must repeat to the microvolt
    _, values = macro.solve("check", READING_TEMP, fixture.supply_and_code(trim.NOMINAL_CODE, READING_VDD),
                            seed=seed)
    if abs(values[0] - vref16) > 1e-6:
        sys.exit(f"{bench}: the check run reads {values[0]:.6f} V at code 16, not {vref16:.6f} V,"
                 " so its mismatch draw differs")

    # Trimmed curve at the corner supply
    print(f"{bench}: code {code} sweep", flush=True)
    temps, values, trimmed27 = macro.sweep("trimmed", low, high, READING_TEMP,
                                           fixture.supply_and_code(code, vdd),
                                           continuation.without(supply_seed, fixture.CODE_NODES))
    curve = columns(values)
    started(curve["mp2"], "the trimmed sweep", bench)
    temps = np.array(temps)
    vref27 = float(np.interp(READING_TEMP, temps, curve["vref"]))

    # Local step at 27 C
    steps = []
    for neighbour in (code - 1, code + 1):
        if neighbour in trim.CODES:
            _, values = macro.solve(f"step{neighbour}", READING_TEMP,
                                    fixture.supply_and_code(neighbour, vdd),
                                    seed=continuation.without(trimmed27, fixture.CODE_NODES))
            steps.append(abs(values[0] - vref27))

    return Part(reading=reading, reading_seed=seed, vref16=vref16, code=code, zero_tc=zero_tc,
                temps=temps, curve=curve, vref=curve["vref"], vref27=vref27, step=max(steps))


def code_sweep(macro, vdd, temp, target, bench):
    """Solve all 32 codes at one temperature and return vref by code, with the step figures.

    The walk goes from code 16 up to 31 and down to 0, each code seeded by its neighbour
    without the code nodes, because a dc sweep of the code restarts Newton where switches
    flip. macro's probes are SWEEP_PROBES. Raises
    continuation.SolveError where ngspice fails."""
    seed, values = macro.first(f"code{trim.NOMINAL_CODE:02d}", temp,
                               fixture.supply_and_code(trim.NOMINAL_CODE, vdd),
                               fixture.power_up(trim.NOMINAL_CODE, vdd))
    solutions = {trim.NOMINAL_CODE: (seed, values)}
    for walk in (range(trim.NOMINAL_CODE + 1, len(trim.CODES)), range(trim.NOMINAL_CODE - 1, -1, -1)):
        previous = trim.NOMINAL_CODE
        for code in walk:
            solutions[code] = macro.solve(f"code{code:02d}", temp, fixture.supply_and_code(code, vdd),
                                          seed=continuation.without(solutions[previous][0], fixture.CODE_NODES))
            previous = code

    vref = {}
    for code, (_, values) in sorted(solutions.items()):
        started(values[1], f"code {code}", bench)
        vref[code] = values[0]
    codes = np.array(sorted(vref))
    return vref, measure.code_steps(codes, np.array([vref[code] for code in codes]), target)
