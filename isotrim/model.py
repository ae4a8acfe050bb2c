"""Isotrim error model."""
import math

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
# bisection of the branch current
CURRENT_RANGE_A = (0.05e-6, 20e-6)
BISECTIONS = 60


class ModelError(ValueError):
    pass


def _array(values, label, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{label} is not numeric") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{label} has shape {array.shape}, expected {shape}")
    if array.size == 0:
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


class Loop:
    """The amplifiers, the mirror and the selector at the core's operating point, against temperature.

    vos_ea is v(va) - v(vb) that the error amplifier needs to hold the mirror gate,
    mirror_error is I(MP1) / I(MP2) - 1, vos_buf is vref / G - vtap, and leak_a[t, k] is
    the current that the selector draws from tap k (tap 31 is vt1): the drain junctions
    and the off switches, which only count near 125 C."""

    def __init__(self, temps_c, vos_ea, mirror_error, vos_buf, leak_a, mirror_scale=None):
        self.temps_c = _array(temps_c, "loop temperatures")
        count = self.temps_c.size
        self.vos_ea = _array(vos_ea, "ea offset", (count,))
        self.mirror_error = _array(mirror_error, "mirror error", (count,))
        self.vos_buf = _array(vos_buf, "buffer offset", (count,))
        self.leak_a = _array(leak_a, "selector leakage", (count, TAPS))
        # A threshold mismatch between MP1 and MP2 gives a ratio error of gm/ID times the
        # mismatch, and gm/ID near weak inversion goes as 1/T, so a part's own mirror
        # error drawn at 27 C is scaled by the mirror's gm/ID against its 27 C value
        scale = np.ones(count) if mirror_scale is None else mirror_scale
        self.mirror_scale = _array(scale, "mirror gm/ID scale", (count,))


def ratio_sums(ratios, label):
    """Sum a string's (head, body) ratios to nominal over its units: (..., units, 2) to (..., 2)."""
    ratios = _array(ratios, label)
    if ratios.ndim < 2 or ratios.shape[-1] != 2:
        raise ModelError(f"{label} must hold (head, body) pairs, got shape {ratios.shape}")
    return ratios.sum(axis=-2)


class Part:
    """The draws of one part or of many (arrays over parts): PNP terms and resistor ratio sums.

    q1 maps each PNP term to its draw, q2 holds eight such maps, and r2, r1, top and bottom
    hold the sums of their units' (head, body) ratios to nominal, ladder one such sum a segment."""

    def __init__(self, q1, q2, r2, r1, ladder, top, bottom):
        self.q1 = q1
        self.q2 = list(q2)
        self.r2 = _array(r2, "R2 ratio sums")
        self.r1 = _array(r1, "R1 ratio sums")
        self.ladder = _array(ladder, "ladder ratio sums")
        self.top = _array(top, "divider top ratio sums")
        self.bottom = _array(bottom, "divider bottom ratio sums")
        if self.ladder.shape[-2:] != (LADDER_UNITS, 2):
            raise ModelError(f"ladder sums have shape {self.ladder.shape}, expected (..., {LADDER_UNITS}, 2)")
        if len(self.q2) != Q2_UNITS:
            raise ModelError(f"Q2 has {len(self.q2)} units, not {Q2_UNITS}")

    @classmethod
    def read(cls, pnp, q1, q2, r2, r1, ladder, top, bottom):
        """Build one part from the parameters that its own run prints: PNP parameters as
        values and resistor strings as lists of (head, body) ratios to nominal."""
        return cls(pnp.draws(q1), [pnp.draws(unit) for unit in q2], ratio_sums(r2, "R2 ratios"),
                   ratio_sums(r1, "R1 ratios"),
                   [ratio_sums(segment, f"ladder segment {index} ratios") for index, segment in enumerate(ladder)],
                   ratio_sums(top, "divider top ratios"), ratio_sums(bottom, "divider bottom ratios"))


class Core:
    """The core's equations at one corner.

        I2   = (VBE1(I1, T) - VBE2(I2, T) - Vos_ea(T)) / R2(T),    I1 = (1 + e_m) I2
        vtap = VBE1(I1, T) + I1 Rtap(n, T)
        vref = G (vtap + Vos_buf(T))

    with the selector's leakage taken out of the ladder on its way down to Q1. Every
    quantity may be an array over parts."""

    def __init__(self, pnp, core_unit, ladder_unit, divider_unit):
        self.pnp = pnp
        self.core_unit = core_unit
        self.ladder_unit = ladder_unit
        self.divider_unit = divider_unit
        count = pnp.temps_c.size
        for unit in (core_unit, ladder_unit, divider_unit):
            if unit.head.shape != (count,):
                raise ModelError("unit tables and PNP tables hold different temperatures")

    def solve(self, index, code, part, vos_ea, mirror_error, vos_buf, leak_a):
        """Return the operating point at one row of the tables as a dict of arrays over parts."""
        if code is None or np.any(~np.isin(code, trim.CODES)):
            raise ModelError(f"code {code} lies outside 0 to 31")
        leak_a = _array(leak_a, "selector leakage")
        if leak_a.shape[-1] != TAPS:
            raise ModelError(f"selector leakage holds {leak_a.shape[-1]} taps, not {TAPS}")
        mirror_error = np.asarray(mirror_error, dtype=float)
        vos_ea = np.asarray(vos_ea, dtype=float)
        r2 = self.core_unit.string(part.r2, index)
        r1 = self.core_unit.string(part.r1, index)
        ladder = self.ladder_unit.string(part.ladder, index)
        gain = 1.0 + self.divider_unit.string(part.top, index) / self.divider_unit.string(part.bottom, index)
        leak_total = leak_a.sum(axis=-1)

        # Branch current by bisection: the left side falls as I2 rises
        def left(current2):
            current_q1 = (1.0 + mirror_error) * current2 - leak_total
            return (self.pnp.vbe_q1(index, current_q1, part.q1) - self.pnp.vbe_q2(index, current2, part.q2)
                    - vos_ea - current2 * r2)

        shape = np.broadcast(r2, mirror_error, vos_ea, leak_total).shape
        floor = max(self.pnp.currents_a[0] * Q2_UNITS, CURRENT_RANGE_A[0])
        low = np.full(shape, floor) + np.maximum(leak_total, 0.0) * 1.01
        high = np.full(shape, min(CURRENT_RANGE_A[1], self.pnp.currents_a[-1] * 0.97))
        high = high / (1.0 + np.abs(mirror_error))
        if not (np.all(left(low) > 0) and np.all(left(high) < 0)):
            raise ModelError(f"no branch current between {low.min():.3g} and {high.max():.3g} A at"
                             f" {self.pnp.temps_c[index]} C")
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            above = left(middle) > 0
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        current2 = 0.5 * (low + high)
        current1 = (1.0 + mirror_error) * current2
        current_q1 = current1 - leak_total

        # Tap voltage: each segment carries Q1's current plus what leaks below it
        vbe1 = self.pnp.vbe_q1(index, current_q1, part.q1)
        segment_currents = current_q1[..., None] + np.cumsum(leak_a[..., :LADDER_UNITS], axis=-1)
        drops = segment_currents * ladder
        below = (np.arange(LADDER_UNITS) < np.asarray(code)[..., None])
        vtap = vbe1 + current_q1 * r1 + np.sum(drops * below, axis=-1)
        taps = (vbe1 + current_q1 * r1)[..., None] + np.concatenate(
            [np.zeros(drops.shape[:-1] + (1,)), np.cumsum(drops, axis=-1)], axis=-1)
        vref = gain * (vtap + vos_buf)
        return {"i1": current1, "i2": current2, "va": vbe1, "vb": vbe1 - vos_ea,
                "vbe2": self.pnp.vbe_q2(index, current2, part.q2), "vtap": vtap, "taps": taps,
                "vt1": taps[..., -1], "vref": vref, "gain": gain,
                "r2": r2, "r1": r1, "rtap": r1 + np.sum(ladder * below, axis=-1), "ladder": np.sum(ladder, axis=-1)}

    def curve(self, code, part, loop, offsets=None):
        """Return the operating points over the loop's temperatures at one code, as a dict
        of arrays (temperature first). offsets adds a part's own draw of vos_ea,
        mirror_error and vos_buf at 27 C to the loop's."""
        offsets = offsets or {}
        points = [self.solve(self.pnp.index(temp), code, part,
                             loop.vos_ea[row] + offsets.get("vos_ea", 0.0),
                             loop.mirror_error[row] + offsets.get("mirror_error", 0.0) * loop.mirror_scale[row],
                             loop.vos_buf[row] + offsets.get("vos_buf", 0.0),
                             loop.leak_a[row]) for row, temp in enumerate(loop.temps_c)]
        return {key: np.array([point[key] for point in points]) for key in points[0]}


def nominal_part(pnp, r2_units, r1_units, top_units=1, bottom_units=200):
    """Return a part with every unit at nominal, for a corner without mismatch."""
    unit = dict(pnp.nominal)
    pairs = lambda count: np.ones((count, 2))  # noqa: E731
    return Part.read(pnp, unit, [unit] * Q2_UNITS, pairs(r2_units), pairs(r1_units),
                     [pairs(1) for _ in range(LADDER_UNITS)], pairs(top_units), pairs(bottom_units))


def max_error_mv(model_vref, transistor_vref):
    """Largest difference between two curves over the same temperatures, in mV."""
    model = _array(model_vref, "model curve")
    transistors = _array(transistor_vref, "transistor curve")
    if model.shape != transistors.shape or model.ndim != 1:
        raise ModelError(f"curves of shapes {model.shape} and {transistors.shape} do not pair")
    return float(np.max(np.abs(model - transistors)) * 1e3)


def save(path, pnp, units, loop, reading):
    """Write a corner's tables, as the model bench used them, into one .npz file."""
    arrays = {"temps_c": pnp.temps_c, "currents_a": pnp.currents_a, "vbe1": pnp.vbe1, "vbe2": pnp.vbe2}
    for term in PNP_TERMS:
        arrays[f"sensitivity_{term}"] = pnp.sensitivity[term]
        arrays[f"nominal_{term}"] = np.array(pnp.nominal[term])
    for kind, unit in units.items():
        arrays[f"unit_{kind}_head"] = unit.head
        arrays[f"unit_{kind}_body"] = unit.body
    for name, item in (("loop", loop), ("reading", reading)):
        for field in ("temps_c", "vos_ea", "mirror_error", "vos_buf", "leak_a", "mirror_scale"):
            arrays[f"{name}_{field}"] = getattr(item, field)
    np.savez(path, **arrays)


def load(path):
    """Read a corner's tables: returns (Pnp, {kind: Unit}, Loop over temperature, Loop at the reading)."""
    try:
        data = np.load(path)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the tables ({error})") from None
    try:
        pnp = Pnp(data["temps_c"], data["currents_a"], data["vbe1"], data["vbe2"],
                  {term: data[f"sensitivity_{term}"] for term in PNP_TERMS},
                  {term: data[f"nominal_{term}"] for term in PNP_TERMS})
        kinds = sorted({key.split("_")[1] for key in data.files if key.startswith("unit_")})
        units = {kind: Unit(data[f"unit_{kind}_head"], data[f"unit_{kind}_body"]) for kind in kinds}
        loops = [Loop(*(data[f"{name}_{field}"] for field in ("temps_c", "vos_ea", "mirror_error", "vos_buf",
                                                               "leak_a", "mirror_scale")))
                 for name in ("loop", "reading")]
    except KeyError as error:
        raise ModelError(f"{path}: the tables lack {error}") from None
    return pnp, units, loops[0], loops[1]
