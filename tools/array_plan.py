"""Isotrim array plan."""

# Units
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT_W = 1.41
# 1.66 kohm at 27 C
UNIT_L = 6.0
# 7.4 kohm
LONG_L = 31.0
# n+ diffusion, 4.78 kohm at 27 C. It rises three times as fast as res_high_po, which gives K
# its TC. Narrow units leak least for their resistance at 125 C.
DIFFUSION = "sky130_fd_pr__res_generic_nd"
DIFFUSION_W = 0.5
DIFFUSION_L = 20.6
# Each ladder step is an n+ unit of 255 ohm under a wide res_high_po unit of 129 ohm, 385 ohm
# in all. Its TC, 1.06e-3, stays near that of R1 below the ladder, 1.14e-3, so a code moves
# K's TC with K and leaves V0 in place. A step of res_high_po alone moved V0 by 0.9 mV a code.
LADDER_DIFFUSION_L = 1.1
LADDER_W = 5.73
LADDER_L = 1.0

# Counts
# 20 units set I2 = dVBE / R2 near 2.5 uA, and I1 = 3 I2 near 7.5 uA. At a third of this
# current the diffusion's leakage at 125 C bent the curve by 2 mV.
R2_UNITS = 20
# The diffusion section is about 60% of R1 at code 16, and 68% with the ladder's share
DIFFUSION_UNITS = 7
R1_POLY_UNITS = 9
R1_BASE_UNITS = DIFFUSION_UNITS + R1_POLY_UNITS
LADDER_UNITS = 31
# 24 long units hold vt2 near vt1 at a third of the current
R1_PRIME_UNITS = 24
Q2_UNITS = 8

# Placement
# R2 stands in four columns through the five rows of R1, so the two share a centroid
R2_COLUMNS = 4
ROWS = R2_UNITS // R2_COLUMNS


class PlanError(ValueError):
    pass


def r1_row_counts():
    """Split R1's poly units below the ladder into rows with an odd count each, so every row
    enters at its bottom heads and leaves at its top heads. The last row may be even."""
    total = R1_POLY_UNITS
    if R2_UNITS % R2_COLUMNS:
        raise PlanError(f"{R2_UNITS} R2 units do not fill {R2_COLUMNS} columns")
    base = total // ROWS
    if base % 2 == 0:
        base -= 1
    counts = [base] * ROWS
    spare = total - base * ROWS
    row = 0
    while spare >= 2 and row < ROWS - 1:
        counts[row] += 2
        spare -= 2
        row += 1
    counts[-1] += spare
    if sum(counts) != total or min(counts) < 1:
        raise PlanError(f"cannot split {total} R1 units into {ROWS} rows")
    return counts


def short_rows():
    """Return the rows of short units, bottom row first, as lists of slots.
    A slot is ('r1', chain index), ('r2', chain index) or ('dummy', None). R1's chain
    counts the diffusion section first."""
    counts = r1_row_counts()
    inner = max(counts) + R2_COLUMNS
    width = inner + 2
    r2_columns = [1 + round((k + 0.5) * inner / R2_COLUMNS - 0.5) for k in range(R2_COLUMNS)]

    rows = []
    chain = 0
    for row, count in enumerate(counts):
        slots = [("dummy", None)] * width
        for column in r2_columns:
            slots[column] = ("r2", None)

        # Pad a short row with dummies at both ends, then fill it in serpentine order
        pad = max(counts) - count
        free = [column for column in range(1 + pad // 2, width - 1 - (pad - pad // 2))
                if column not in r2_columns]
        if row % 2:
            free.reverse()
        for column in free[:count]:
            slots[column] = ("r1", DIFFUSION_UNITS + chain)
            chain += 1
        rows.append(slots)

    # R2 climbs the first column and comes down the next, and so on
    index = 0
    for position, column in enumerate(r2_columns):
        order = range(ROWS) if position % 2 == 0 else range(ROWS - 1, -1, -1)
        for row in order:
            rows[row][column] = ("r2", index)
            index += 1
    return rows


def diffusion_row():
    """Return the diffusion section as one row of its own units: a dummy, the section from va
    upwards, a dummy."""
    return [("dummy", None)] + [("r1", k) for k in range(DIFFUSION_UNITS)] + [("dummy", None)]


def ladder_row():
    """Return the ladder as one row of its own units, t0 at the right: a dummy, the
    ladder from its top unit down to its first, a dummy."""
    return [("dummy", None)] + [("ladder", k) for k in reversed(range(LADDER_UNITS))] + [("dummy", None)]


def ladder_diffusion_row():
    """Return the ladder's n+ units as one row, in the order of ladder_row()."""
    return [("dummy", None)] + [("ladder_diffusion", k) for k in reversed(range(LADDER_UNITS))] + [("dummy", None)]


def ladder_mid_net(index):
    """Net between ladder step `index`'s n+ unit and its res_high_po unit."""
    return f"tm{index}"


def long_row():
    """Return R1' as one row: a dummy, the string in order, a dummy."""
    return [("dummy", None)] + [("r1p", k) for k in range(R1_PRIME_UNITS)] + [("dummy", None)]


def pnp_grid():
    """Return the 3 by 3 grid of PNP units, row by row, Q1 at the centre."""
    names = iter(f"q2_{k}" for k in range(Q2_UNITS))
    return [["q1" if (row, column) == (1, 1) else next(names) for column in range(3)]
            for row in range(3)]


def r1_net(index):
    """Net below R1 chain unit `index`: va, an inner node, or a tap."""
    if index == 0:
        return "va"
    if index >= R1_BASE_UNITS:
        return f"t{index - R1_BASE_UNITS}"
    return f"r1n{index}"


def r1_top_net(index):
    """Net above R1 chain unit `index`; the ladder's units follow R1's in the chain."""
    if index == R1_BASE_UNITS + LADDER_UNITS - 1:
        return "vt1"
    return r1_net(index + 1)


def r2_net(index):
    if index == 0:
        return "vb"
    return f"r2n{index}"


def r2_top_net(index):
    if index == R2_UNITS - 1:
        return "e2"
    return r2_net(index + 1)


def r1p_net(index):
    return "vt2" if index == 0 else f"r1pn{index}"


def r1p_top_net(index):
    return "vb" if index == R1_PRIME_UNITS - 1 else r1p_net(index + 1)
