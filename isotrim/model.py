"""Isotrim error model."""
import collections

import numpy as np

from isotrim import trim

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_C_IN_K = 273.15
Q2_UNITS = 8
LADDER_UNITS = 31
TAPS = LADDER_UNITS + 1
# PNP parameters that mismatch moves, and how a unit's draw is counted: IS, BF and ISE by
# the log of their ratio to nominal, since VBE follows ln IS; XTI by its plain change,
# since ln IS(T) is linear in XTI
PNP_TERMS = ("is", "xti", "bf", "ise")
LOG_TERMS = ("is", "bf", "ise")
# resistor kinds of the core: R2 and R1's poly units, R1's diffusion units, the ladder's
# poly units, the n+ string across the ladder (the shunt), the buffer divider
KINDS = ("core", "diffusion", "ladder", "shunt", "divider")
# a part's own draws besides its units: amplifier offsets in V, the mirror's threshold
# mismatch in V and its degeneration's resistor error as a fraction
OFFSETS = ("vos_ea", "vos_buf", "mirror_vth", "mirror_resistors")
# branch current search
CURRENT_RANGE_A = (0.05e-6, 20e-6)
ITERATIONS = 40
CURRENT_TOLERANCE = 1e-12
# The diffusion junctions leak a few nanoamperes at 125 C. The first pass solves without
# them and the second takes them at the first pass's node levels, which is exact to well
# under a microvolt because the leakage hardly moves with the level.
LEAK_PASSES = 2


class ModelError(ValueError):
    pass


def _array(values, label, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{label} is not numeric") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{label} has shape {array.shape}, expected {shape}")
    if array.size == 0 and shape is None:
        raise ModelError(f"{label} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ModelError(f"{label} holds a value that is not finite ({array.flat[bad[0]]})")
    return array


def thermal_voltage(temps_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temps_c, dtype=float) + ZERO_C_IN_K)


class Pnp:
    """VBE of the Q1 unit and of the eight-unit Q2 group against emitter current and temperature.

    From the array's PNPs simulated alone with forced emitter currents. The base current
    leaves through vssa, so the forced emitter current is the branch current that the
    resistors carry. Collector and base both sit at vssa, so VAF never acts; the VBE/VAR
    term of the card is inside the tables. sensitivity[term] is one unit's change of VBE per
    unit draw of the term (per ln of the ratio for IS, BF and ISE)."""

    def __init__(self, temps_c, currents_a, vbe1, vbe2, sensitivity, nominal):
        self.temps_c = _array(temps_c, "PNP temperatures")
        self.currents_a = _array(currents_a, "PNP currents")
        shape = (self.temps_c.size, self.currents_a.size)
        if np.any(self.currents_a <= 0) or np.any(np.diff(self.currents_a) <= 0):
            raise ModelError("PNP currents must be positive and rising")
        self.vbe1 = _array(vbe1, "VBE1 table", shape)
        self.vbe2 = _array(vbe2, "VBE2 table", shape)
        missing = [term for term in PNP_TERMS if term not in sensitivity or term not in nominal]
        if missing:
            raise ModelError(f"PNP sensitivity or nominal value missing for {missing}")
        self.sensitivity = {term: _array(sensitivity[term], f"VBE sensitivity to {term}", shape)
                            for term in PNP_TERMS}
        self.nominal = {term: float(_array(nominal[term], f"nominal {term}")) for term in PNP_TERMS}
        self.log_currents = np.log(self.currents_a)

    def index(self, temp):
        """Return the table row of one temperature, which the tables must hold exactly."""
        rows = np.flatnonzero(np.isclose(self.temps_c, temp, rtol=0, atol=1e-9))
        if rows.size != 1:
            raise ModelError(f"the PNP tables hold no row at {temp} C")
        return int(rows[0])

    def _at(self, table, index, current):
        # VBE is close to linear in ln I, so interpolate there
        current = np.asarray(current, dtype=float)
        if np.any(current < self.currents_a[0]) or np.any(current > self.currents_a[-1]):
            raise ModelError(f"emitter current {np.min(current):.3g} to {np.max(current):.3g} A lies outside"
                             f" the PNP tables, {self.currents_a[0]:.3g} to {self.currents_a[-1]:.3g} A")
        return np.interp(np.log(current), self.log_currents, table[index])

    def draws(self, unit):
        """Return a unit's draw of each term from its parameters as a run reads them.

        Values may be arrays, one entry a part."""
        draws = {}
        for term in PNP_TERMS:
            if term not in unit:
                raise ModelError(f"PNP unit lacks {term}")
            value = _array(unit[term], f"PNP unit {term}")
            if term in LOG_TERMS:
                if np.any(value <= 0):
                    raise ModelError(f"PNP unit {term} {value.min()} is not positive")
                draws[term] = np.log(value / self.nominal[term])
            else:
                draws[term] = value / self.nominal[term] - 1.0
        return draws

    def shift(self, index, current, draws):
        """Change of one unit's VBE at a current for its draws (arrays over parts)."""
        return sum(self._at(self.sensitivity[term], index, current) * draws[term] for term in PNP_TERMS)

    def vbe_q1(self, index, current, draws):
        return self._at(self.vbe1, index, current) + self.shift(index, current, draws)

    def vbe_q2(self, index, current, draws):
        # Eight units in parallel share one VBE, so each unit's shift counts an eighth,
        # taken at its share of the current
        if len(draws) != Q2_UNITS:
            raise ModelError(f"Q2 has {len(draws)} units read, not {Q2_UNITS}")
        share = np.asarray(current, dtype=float) / Q2_UNITS
        mean = {term: sum(unit[term] for unit in draws) / Q2_UNITS for term in PNP_TERMS}
        return self._at(self.vbe2, index, current) + self.shift(index, share, mean)


class Unit:
    """A res_high_po unit's head and body resistance against temperature (ohm)."""

    def __init__(self, head, body):
        self.head = _array(head, "unit head resistance")
        self.body = _array(body, "unit body resistance", self.head.shape)
        if np.any(self.head <= 0) or np.any(self.body <= 0):
            raise ModelError("unit resistance must be positive")

    def string(self, sums, index):
        """Resistance of strings of units from the sums of their (head, body) ratios to nominal."""
        return sums[..., 0] * self.head[index] + sums[..., 1] * self.body[index]


class Diffusion:
    """An n+ diffusion unit: its resistance against temperature (ohm), and leak[t, v], the
    current (A) that its two junctions draw to the body with both ends at volts[v]."""

    def __init__(self, body, volts, leak):
        self.body = _array(body, "diffusion unit resistance")
        self.volts = _array(volts, "diffusion leakage levels")
        self.leak = _array(leak, "diffusion leakage", (self.body.size, self.volts.size))
        if np.any(self.body <= 0):
            raise ModelError("diffusion unit resistance must be positive")
        if self.volts.ndim != 1 or self.volts.size < 2 or np.any(np.diff(self.volts) <= 0):
            raise ModelError("diffusion leakage levels must rise")

    def string(self, sums, index):
        """Resistance of strings of units from the sums of their ratios to nominal."""
        return np.asarray(sums) * self.body[index]

    def leakage(self, index, volts):
        volts = np.asarray(volts, dtype=float)
        if np.any(volts < self.volts[0]) or np.any(volts > self.volts[-1]):
            raise ModelError(f"diffusion level {np.min(volts):.3g} to {np.max(volts):.3g} V lies outside the"
                             f" leakage table, {self.volts[0]:g} to {self.volts[-1]:g} V")
        return np.interp(volts, self.volts, self.leak[index])


class Loop:
    """The amplifiers, the mirror and the selector at the core's operating point, against temperature.

    vos_ea is v(va) - v(vb) that the error amplifier needs to hold the mirror gate,
    mirror_error is I(MP1) / (n I(MP2)) - 1, vos_buf is vref / G - vtap, and leak_a[t, k] is
    the current that the selector draws from tap k (tap 31 is vt1): the drain junctions
    and the off switches, which only count near 125 C.

    A mirror unit's current moves by mirror_weight times its degeneration's resistor error
    (with the opposite sign) and by mirror_gm_id times its threshold mismatch, both of which
    follow the degeneration: mirror_weight is gR / (1 + gR) and mirror_gm_id is
    gm / (1 + gR) / ID, with g = gm + gmbs because the sources sit below the bulk."""

    def __init__(self, temps_c, vos_ea, mirror_error, vos_buf, leak_a, mirror_weight, mirror_gm_id):
        self.temps_c = _array(temps_c, "loop temperatures")
        count = self.temps_c.size
        self.vos_ea = _array(vos_ea, "ea offset", (count,))
        self.mirror_error = _array(mirror_error, "mirror error", (count,))
        self.vos_buf = _array(vos_buf, "buffer offset", (count,))
        self.leak_a = _array(leak_a, "selector leakage", (count, TAPS))
        self.mirror_weight = _array(mirror_weight, "mirror resistor weight", (count,))
        self.mirror_gm_id = _array(mirror_gm_id, "mirror gm/ID", (count,))

    def mirror(self, row, offsets):
        """The mirror's ratio error at one row with a part's own draws."""
        return (self.mirror_error[row] - self.mirror_weight[row] * offsets.get("mirror_resistors", 0.0)
                + self.mirror_gm_id[row] * offsets.get("mirror_vth", 0.0))


def ratio_sums(ratios, label):
    """Sum a string's (head, body) ratios to nominal over its units: (..., units, 2) to (..., 2)."""
    ratios = _array(ratios, label)
    if ratios.ndim < 2 or ratios.shape[-1] != 2:
        raise ModelError(f"{label} must hold (head, body) pairs, got shape {ratios.shape}")
    return ratios.sum(axis=-2)


def mirror_resistors(mp1_legs, mp2_leg):
    """The degeneration's share of the ratio error before weighting: the mean resistor error
    of MP1's legs less MP2's, each leg given as its resistance over the nominal leg's."""
    mp1 = _array(mp1_legs, "MP1 leg ratios")
    mp2 = _array(mp2_leg, "MP2 leg ratio")
    if np.any(mp1 <= 0) or np.any(mp2 <= 0):
        raise ModelError("leg ratios must be positive")
    return np.mean(mp1 - 1.0, axis=-1) - (mp2 - 1.0)


class Part:
    """The draws of one part or of many (arrays over parts).

    q1 maps each PNP term to its draw and q2 holds eight such maps. r2, r1 (R1's poly
    units), top and bottom hold the sums of their units' (head, body) ratios to nominal,
    ladder one such sum a step. diffusion holds the ratio of each of R1's diffusion units,
    va first, shunt the sum of the ratios of the n+ string across the ladder and
    shunt_units its count of units, which its junction leakage scales with."""

    def __init__(self, q1, q2, r2, r1, diffusion, ladder, shunt, shunt_units, top, bottom):
        self.q1 = q1
        self.q2 = list(q2)
        self.r2 = _array(r2, "R2 ratio sums")
        self.r1 = _array(r1, "R1 ratio sums")
        self.diffusion = _array(diffusion, "diffusion ratios")
        self.ladder = _array(ladder, "ladder ratio sums")
        self.shunt = _array(shunt, "shunt ratio sums")
        self.top = _array(top, "divider top ratio sums")
        self.bottom = _array(bottom, "divider bottom ratio sums")
        if self.ladder.shape[-2:] != (LADDER_UNITS, 2):
            raise ModelError(f"ladder sums have shape {self.ladder.shape}, expected (..., {LADDER_UNITS}, 2)")
        if np.any(self.shunt <= 0):
            raise ModelError(f"the shunt's ratio sum {np.min(self.shunt):g} is not positive")
        if isinstance(shunt_units, bool) or not isinstance(shunt_units, (int, np.integer)) or shunt_units < 1:
            raise ModelError(f"the shunt holds {shunt_units!r} units, not a whole number from 1")
        self.shunt_units = int(shunt_units)
        if len(self.q2) != Q2_UNITS:
            raise ModelError(f"Q2 has {len(self.q2)} units, not {Q2_UNITS}")

    @classmethod
    def read(cls, pnp, q1, q2, r2, r1, diffusion, ladder, shunt, top, bottom):
        """Build one part from the parameters that its own run prints: PNP parameters as
        values, poly strings as lists of (head, body) ratios to nominal and diffusion
        strings as lists of ratios."""
        if len(ladder) != LADDER_UNITS:
            raise ModelError(f"the ladder holds {len(ladder)} steps, not {LADDER_UNITS}")
        shunt = _array(shunt, "shunt ratios")
        if shunt.ndim != 1 or shunt.size == 0:
            raise ModelError(f"the shunt's ratios must be one a unit, got shape {shunt.shape}")
        return cls(pnp.draws(q1), [pnp.draws(unit) for unit in q2], ratio_sums(r2, "R2 ratios"),
                   ratio_sums(r1, "R1 ratios"), _array(diffusion, "diffusion ratios", (len(diffusion),)),
                   [ratio_sums(segment, f"ladder step {index} ratios") for index, segment in enumerate(ladder)],
                   float(shunt.sum()), shunt.size, ratio_sums(top, "divider top ratios"),
                   ratio_sums(bottom, "divider bottom ratios"))


def unit_counts(array, divider):
    """Unit counts of every string, as nominal_part takes them, from the netlists: ladder
    counts the poly units of one step, shunt those of the n+ string."""
    return {"r2": len(array.r2), "r1": len(array.r1_poly), "diffusion": len(array.diffusion),
            "ladder": len(array.ladder[0]), "shunt": len(array.shunt), "top": len(divider.top),
            "bottom": len(divider.bottom)}


def nominal_part(pnp, counts):
    """Return a part with every unit at nominal, for a corner without mismatch."""
    missing = [key for key in ("r2", "r1", "diffusion", "ladder", "shunt", "top", "bottom") if key not in counts]
    if missing:
        raise ModelError(f"unit counts lack {missing}")
    unit = dict(pnp.nominal)
    pairs = lambda count: np.ones((count, 2))  # noqa: E731
    return Part.read(pnp, unit, [unit] * Q2_UNITS, pairs(counts["r2"]), pairs(counts["r1"]),
                     np.ones(counts["diffusion"]), [pairs(counts["ladder"]) for _ in range(LADDER_UNITS)],
                     np.ones(counts["shunt"]), pairs(counts["top"]), pairs(counts["bottom"]))


class Core:
    """The core's equations at one corner.

        I2    = (VBE1(I1 - L, T) - VBE2(I2, T) - Vos_ea(T)) / R2(T),    I1 = n (1 + e_m(T)) I2
        v(t0) = VBE1(I1 - L, T) + sum over R1's units of R_u (I1 - L + L_u)
        J     = sum_j R_j (I1 - S_j) / (R_s + sum_j R_j),    S_j = sum_(i > j) L_i
        v(tk) = v(t0) + sum_(j < k) R_j (I1 - J - S_j)
        vref  = G (v(t_code) + Vos_buf(T))

    I1 enters the ladder at vt1 (tap 31) and divides between the poly chain, whose unit j
    (R_j) joins tap j to tap j + 1, and the shunt, the n+ string of R_s from vt1 to t0,
    which carries J. L_i leaves at tap i: the selector's leakage, and at t0 and vt1 half
    the shunt's junction leakage each, taken at the mean of the two levels. R1's diffusion
    units leak half at either end at their own mid level, and L_u is what leaks below
    unit u. L is the sum of every leakage, which Q1 does not receive. Every quantity may
    be an array over parts."""

    def __init__(self, pnp, units, ratio):
        missing = [kind for kind in KINDS if kind not in units]
        if missing:
            raise ModelError(f"no unit tables for {missing}")
        if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
            raise ModelError(f"mirror ratio {ratio!r} is not a whole number of units")
        self.pnp = pnp
        self.units = units
        self.ratio = int(ratio)
        count = pnp.temps_c.size
        for kind in KINDS:
            if units[kind].body.shape != (count,):
                raise ModelError(f"the {kind} unit tables and the PNP tables hold different temperatures")
        for kind in ("diffusion", "shunt"):
            if not isinstance(units[kind], Diffusion):
                raise ModelError(f"the {kind} unit is not a diffusion unit")

    def _branch(self, index, part, share, vos_ea, r2, leak):
        """I2 by chord iteration on VBE1 - VBE2 - Vos_ea - I2 R2 = 0, which falls as I2 rises."""
        def left(current2):
            return (self.pnp.vbe_q1(index, share * current2 - leak, part.q1)
                    - self.pnp.vbe_q2(index, current2, part.q2) - vos_ea - current2 * r2)

        # Bracket: Q1's and each Q2 unit's current must stay inside the tables
        shape = np.broadcast(r2, share, vos_ea, leak).shape
        currents = self.pnp.currents_a
        low = np.maximum(max(currents[0] * Q2_UNITS, CURRENT_RANGE_A[0]), (currents[0] + leak) / share) * 1.001
        high = np.minimum(CURRENT_RANGE_A[1], currents[-1] * 0.999 / np.maximum(share, 1.0))
        low, high = np.broadcast_to(low, shape), np.broadcast_to(high, shape)
        if not np.all(low < high):
            raise ModelError(f"the PNP tables leave no room for the branch current at {self.pnp.temps_c[index]} C")
        for edge, sign, label in ((low, 1, "lowest"), (high, -1, "highest")):
            wrong = np.flatnonzero(~(sign * left(edge) > 0))
            if wrong.size:
                raise ModelError(f"no branch current between {low.min():.3g} and {high.max():.3g} A at"
                                 f" {self.pnp.temps_c[index]} C: the {label} gives"
                                 f" {np.ravel(left(edge))[wrong[0]] * 1e3:+.4g} mV")

        # Start from the ideal pair and keep the first slope
        thermal = float(thermal_voltage(self.pnp.temps_c[index]))
        current = np.clip(thermal * np.log(Q2_UNITS * share) / r2, low, high)
        nudge = current * 1e-4
        slope = (left(current + nudge) - left(current - nudge)) / (2 * nudge)
        for _ in range(ITERATIONS):
            step = left(current) / slope
            current = np.clip(current - step, low, high)
            if np.all(np.abs(step) <= CURRENT_TOLERANCE * current):
                return current
        raise ModelError(f"the branch current did not settle at {self.pnp.temps_c[index]} C")

    def solve(self, index, code, part, vos_ea, mirror_error, vos_buf, leak_a):
        """Return the operating point at one row of the tables as a dict of arrays over parts."""
        code = np.asarray(code)
        if code.dtype == object or np.any(~np.isin(code, trim.CODES)):
            raise ModelError(f"code {code} lies outside 0 to 31")
        leak_a = _array(leak_a, "selector leakage")
        if leak_a.shape[-1] != TAPS:
            raise ModelError(f"selector leakage holds {leak_a.shape[-1]} taps, not {TAPS}")
        share = self.ratio * (1.0 + np.asarray(mirror_error, dtype=float))
        vos_ea = np.asarray(vos_ea, dtype=float)
        r2 = self.units["core"].string(part.r2, index)
        r1 = self.units["core"].string(part.r1, index)
        diffusion = self.units["diffusion"].string(part.diffusion, index)
        steps = self.units["ladder"].string(part.ladder, index)
        shunt = self.units["shunt"].string(part.shunt, index)
        chain = steps.sum(axis=-1)
        gain = 1.0 + self.units["divider"].string(part.top, index) / self.units["divider"].string(part.bottom, index)
        edges = np.zeros(TAPS)
        edges[[0, -1]] = 0.5

        unit_leak = np.zeros(diffusion.shape)
        shunt_leak = np.zeros(np.shape(shunt))
        for _ in range(LEAK_PASSES):
            # Leakage at each node: half of a diffusion unit at either end, half the shunt's at t0 and vt1
            ends = 0.5 * (np.concatenate([unit_leak, np.zeros(unit_leak.shape[:-1] + (1,))], axis=-1)
                          + np.concatenate([np.zeros(unit_leak.shape[:-1] + (1,)), unit_leak], axis=-1))
            at_taps = leak_a + np.asarray(shunt_leak)[..., None] * edges
            total = ends.sum(axis=-1) + at_taps.sum(axis=-1)

            # Branch currents
            current2 = self._branch(index, part, share, vos_ea, r2, total)
            current1 = share * current2
            current_q1 = current1 - total

            # Levels up R1, each resistor carrying Q1's current and what leaks below it
            vbe1 = self.pnp.vbe_q1(index, current_q1, part.q1)
            below = np.cumsum(ends, axis=-1)
            drops = (current_q1[..., None] + below[..., :-1]) * diffusion
            nodes = vbe1[..., None] + np.concatenate([np.zeros(drops.shape[:-1] + (1,)), np.cumsum(drops, axis=-1)],
                                                     axis=-1)
            base = nodes[..., -1] + (current_q1 + below[..., -1]) * r1

            # Split I1 between the chain and the shunt, so that both drop the same from vt1 to t0
            above = np.cumsum(at_taps[..., ::-1], axis=-1)[..., ::-1][..., 1:]
            carried = current1[..., None] - above
            through = np.sum(steps * carried, axis=-1) / (shunt + chain)
            step_drops = steps * (carried - through[..., None])
            taps = base[..., None] + np.concatenate([np.zeros(step_drops.shape[:-1] + (1,)),
                                                     np.cumsum(step_drops, axis=-1)], axis=-1)

            # Diffusion leakage at these levels, for the next pass
            unit_leak = self.units["diffusion"].leakage(index, 0.5 * (nodes[..., :-1] + nodes[..., 1:]))
            shunt_leak = part.shunt_units * self.units["shunt"].leakage(index, 0.5 * (taps[..., 0] + taps[..., -1]))

        picked = np.broadcast_to(code, taps.shape[:-1])[..., None]
        vtap = np.take_along_axis(taps, picked, axis=-1)[..., 0]
        vref = gain * (vtap + vos_buf)

        # Take the resistance from vt1's current to the tap, leakage aside
        reach = np.concatenate([np.zeros(np.shape(chain) + (1,)), np.cumsum(steps, axis=-1)], axis=-1)
        reach = np.take_along_axis(np.broadcast_to(reach, taps.shape), picked, axis=-1)[..., 0]
        section = diffusion.sum(axis=-1)
        return {"i1": current1, "i2": current2, "va": vbe1, "vb": vbe1 - vos_ea,
                "vbe2": self.pnp.vbe_q2(index, current2, part.q2), "vtap": vtap, "taps": taps,
                "vt1": taps[..., -1], "vref": vref, "gain": gain, "r2": r2, "r1": r1, "diffusion": section,
                "rtap": r1 + section + shunt * reach / (shunt + chain), "steps": steps, "shunt": shunt,
                "chain": chain, "ladder": chain * shunt / (chain + shunt), "shunt_share": chain / (chain + shunt),
                "shunt_current": through, "leak": total}

    def curve(self, code, part, loop, offsets=None):
        """Return the operating points over the loop's temperatures at one code, as a dict
        of arrays (temperature first). offsets holds a part's own draws (OFFSETS)."""
        offsets = offsets or {}
        unknown = sorted(set(offsets) - set(OFFSETS))
        if unknown:
            raise ModelError(f"unknown offsets {unknown}")
        points = [self.solve(self.pnp.index(temp), code, part,
                             loop.vos_ea[row] + offsets.get("vos_ea", 0.0), loop.mirror(row, offsets),
                             loop.vos_buf[row] + offsets.get("vos_buf", 0.0),
                             loop.leak_a[row]) for row, temp in enumerate(loop.temps_c)]
        return {key: np.array([point[key] for point in points]) for key in points[0]}


def max_error_mv(model_vref, transistor_vref):
    """Largest difference between two curves over the same temperatures, in mV."""
    model = _array(model_vref, "model curve")
    transistors = _array(transistor_vref, "transistor curve")
    if model.shape != transistors.shape or model.ndim != 1:
        raise ModelError(f"curves of shapes {model.shape} and {transistors.shape} do not pair")
    return float(np.max(np.abs(model - transistors)) * 1e3)


# Tables of one corner
Tables = collections.namedtuple("Tables", "pnp units loop reading ratio")
LOOP_FIELDS = ("temps_c", "vos_ea", "mirror_error", "vos_buf", "leak_a", "mirror_weight", "mirror_gm_id")


def save(path, tables):
    """Write a corner's tables, as the model bench used them, into one .npz file."""
    pnp = tables.pnp
    arrays = {"temps_c": pnp.temps_c, "currents_a": pnp.currents_a, "vbe1": pnp.vbe1, "vbe2": pnp.vbe2,
              "ratio": np.array(tables.ratio)}
    for term in PNP_TERMS:
        arrays[f"sensitivity_{term}"] = pnp.sensitivity[term]
        arrays[f"nominal_{term}"] = np.array(pnp.nominal[term])
    for kind, unit in tables.units.items():
        if isinstance(unit, Diffusion):
            arrays[f"diffusion_{kind}_body"] = unit.body
            arrays[f"diffusion_{kind}_volts"] = unit.volts
            arrays[f"diffusion_{kind}_leak"] = unit.leak
        else:
            arrays[f"unit_{kind}_head"] = unit.head
            arrays[f"unit_{kind}_body"] = unit.body
    for name, item in (("loop", tables.loop), ("reading", tables.reading)):
        for field in LOOP_FIELDS:
            arrays[f"{name}_{field}"] = getattr(item, field)
    np.savez(path, **arrays)


def load(path):
    """Read a corner's tables as save wrote them."""
    try:
        data = np.load(path)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the tables ({error})") from None
    try:
        pnp = Pnp(data["temps_c"], data["currents_a"], data["vbe1"], data["vbe2"],
                  {term: data[f"sensitivity_{term}"] for term in PNP_TERMS},
                  {term: data[f"nominal_{term}"] for term in PNP_TERMS})
        units = {}
        for key in data.files:
            kind = key.split("_")[1] if key.startswith(("unit_", "diffusion_")) else None
            if kind is None or kind in units:
                continue
            if key.startswith("unit_"):
                units[kind] = Unit(data[f"unit_{kind}_head"], data[f"unit_{kind}_body"])
            else:
                units[kind] = Diffusion(data[f"diffusion_{kind}_body"], data[f"diffusion_{kind}_volts"],
                                        data[f"diffusion_{kind}_leak"])
        loops = [Loop(*(data[f"{name}_{field}"] for field in LOOP_FIELDS)) for name in ("loop", "reading")]
        ratio = int(data["ratio"])
    except KeyError as error:
        raise ModelError(f"{path}: the tables lack {error}") from None
    return Tables(pnp, units, loops[0], loops[1], ratio)
