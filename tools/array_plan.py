"""Isotrim array plan."""

# Units
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT_W = 1.41
# 1.66 kohm at 27 C
UNIT_L = 6.0
# 7.4 kohm
LONG_L = 31.0
# n+ diffusion, 4.74 kohm at 27 C. It rises three times as fast as res_high_po, which gives K
# its TC. Narrow units leak least for their resistance at 125 C.
DIFFUSION = "sky130_fd_pr__res_generic_nd"
DIFFUSION_W = 0.5
DIFFUSION_L = 20.43
# Each ladder step is an n+ unit of 269 ohm under a wide res_high_po unit of 132 ohm, 401 ohm
# in all. Its TC, 1.06e-3, stays near that of R1 below the ladder, 1.14e-3, so a code moves
# K's TC with K and leaves V0 in place. A step of res_high_po alone moved V0 by 0.74 mV a code.
# The step, 0.26% of vref at tt, keeps the span over 7.5% at ss_cold, where K is lowest.
LADDER_DIFFUSION_L = 1.16
LADDER_W = 5.73
LADDER_L = 1.05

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
    """Split R1's poly units below the ladder into rows: the bottom and top rows full, one unit
    in each row between. Every count is odd, so each row enters at its bottom heads and leaves
    at its top heads."""
    total = R1_POLY_UNITS
    if R2_UNITS % R2_COLUMNS:
        raise PlanError(f"{R2_UNITS} R2 units do not fill {R2_COLUMNS} columns")
    full = (total - (ROWS - 2)) // 2
    counts = [full] + [1] * (ROWS - 2) + [full]
    if sum(counts) != total or full < 1 or full % 2 == 0:
        raise PlanError(f"cannot split {total} R1 units into {ROWS} rows")
    return counts


def r2_columns():
    """Columns of R2 in the short rows, spread evenly between R1's."""
    inner = max(r1_row_counts()) + R2_COLUMNS
    return [1 + round((k + 0.5) * inner / R2_COLUMNS - 0.5) for k in range(R2_COLUMNS)]


def short_rows():
    """Return the rows of short units, bottom row first, as lists of slots.
    A slot is ('r1', chain index), ('r2', chain index) or ('dummy', None). R1's chain
    counts the diffusion section first."""
    counts = r1_row_counts()
    columns = r2_columns()
    width = max(counts) + R2_COLUMNS + 2
    free = [column for column in range(1, width - 1) if column not in columns]
    rows = [[("dummy", None)] * width for _ in range(ROWS)]
    for row in rows:
        for column in columns:
            row[column] = ("r2", None)

    # R1 crosses the bottom row, climbs diagonally back through the middle rows, one unit a
    # row, and crosses the top row, so its centroid falls on the field's centre
    places = [(0, column) for column in free]
    middle = ROWS - 2
    for row in range(1, ROWS - 1):
        share = (middle - row) / (middle - 1) if middle > 1 else 0.5
        places.append((row, free[round((len(free) - 1) * share)]))
    places += [(ROWS - 1, column) for column in free]
    centre = ((ROWS - 1) / 2, (width - 1) / 2)
    mean = tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))
    if max(abs(mean[axis] - centre[axis]) for axis in (0, 1)) > 1e-9:
        raise PlanError(f"R1's centroid {mean} is off the field's centre {centre}")
    for chain, (row, column) in enumerate(places):
        rows[row][column] = ("r1", DIFFUSION_UNITS + chain)

    # R2 climbs its right-hand column first, comes down the next, and so on, so that it
    # starts beside R1' and ends beside the PNPs
    index = 0
    for position, column in enumerate(reversed(columns)):
        order = range(ROWS) if position % 2 == 0 else range(ROWS - 1, -1, -1)
        for row in order:
            rows[row][column] = ("r2", index)
            index += 1
    return rows


def diffusion_row():
    """Return the diffusion section as one row of its own units: a dummy, the section from va
    onwards, a dummy."""
    return [("dummy", None)] + [("r1", k) for k in range(DIFFUSION_UNITS)] + [("dummy", None)]


def ladder_row():
    """Return the ladder's res_high_po units as one row, t0 at the left: a dummy, the ladder
    from its first step to its top, a dummy."""
    return [("dummy", None)] + [("ladder", k) for k in range(LADDER_UNITS)] + [("dummy", None)]


def ladder_diffusion_row():
    """Return the ladder's n+ units as one row, in the order of ladder_row()."""
    return [("dummy", None)] + [("ladder_diffusion", k) for k in range(LADDER_UNITS)] + [("dummy", None)]


def ladder_mid_net(index):
    """Net between ladder step `index`'s n+ unit and its res_high_po unit."""
    return f"tm{index}"


def long_row():
    """Return R1' as one row, vb at the left next to R2: a dummy, the string from its last
    unit back to vt2, a dummy."""
    return [("dummy", None)] + [("r1p", k) for k in reversed(range(R1_PRIME_UNITS))] + [("dummy", None)]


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
