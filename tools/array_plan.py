"""Isotrim array plan."""

# Units
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT_W = 1.41
# 1.66 kohm at 27 C
UNIT_L = 6.0
# 7.4 kohm
LONG_L = 31.0
# n+ diffusion at 0.5 um, 232 ohm a micrometre at 27 C. It rises three times as fast as
# res_high_po, which gives K its TC. Narrow bodies leak least for their resistance at 125 C:
# at a fixed resistance the junction area grows as the square of the width.
DIFFUSION = "sky130_fd_pr__res_generic_nd"
DIFFUSION_W = 0.5
# R1's section is two long units of 16.6 kohm (143 um in all, as seven short units were), so
# that only four ends carry licons
DIFFUSION_L = 71.51
# The trim ladder: its taps lie along a chain of res_high_po units, 1.34 kohm each, and one
# long n+ unit of 17.8 kohm lies in parallel across it from t0 to vt1. The unit carries 70%
# of the ladder current, which gives the ladder R1's TC below it, 1.14e-3 (card, 27 C,
# -40 to 125 C), so a code moves K's TC with K and leaves V0 in place. The taps stay evenly
# spaced whatever the n+ unit holds, and its contacts only scale the whole ladder. The
# ladder holds 12.45 kohm, as before, for a step of 0.26% of vref at tt.
LADDER_W = 1.41
LADDER_L = 4.59
SHUNT_UNITS = 1
SHUNT_L = 76.68

# n+ heads: widened to 2.0 um over 1.0 um beyond the body, with licons in rows of five at
# 0.34 um, three rows deep. The kit's res_generic_nd holds no contacts, so their resistance
# is the contacts bench's alone (sw_rcn a licon, 182 ohm at tt)
HEAD_W = 2.0
HEAD_L = 1.0
HEAD_COLUMNS = 5
HEAD_ROWS = 3
LICON_PITCH = 0.34
# n+ sheet of the head, ohm a square (232 ohm/um at 0.5 um, card, 27 C)
HEAD_SHEET = 116.0
# The step from the 0.5 um body to the 2.0 um head adds 0.327 squares of spreading
# (tools/head_spreading.py 0.5 2.0), which the extracted body leaves out
HEAD_SPREAD_SQUARES = 0.327

# Counts
# 20 units set I2 = dVBE / R2 near 2.5 uA, and I1 = 3 I2 near 7.5 uA. At a third of this
# current the diffusion's leakage at 125 C bent the curve by 2 mV.
R2_UNITS = 20
# The diffusion section is about 60% of R1 at code 16, and 68.7% with the ladder's share
DIFFUSION_UNITS = 2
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


def shunt_rows():
    """Return the ladder's n+ string and its dummies as rows laid end to end, bottom first:
    a dummy row, the string from t0 at the left to vt1, a dummy row."""
    dummies = [("dummy", None)] * SHUNT_UNITS
    return [dummies, [("shunt", k) for k in range(SHUNT_UNITS)], dummies]


def shunt_net(index):
    """Net below unit `index` of the ladder's n+ string."""
    return "t0" if index == 0 else f"sn{index}"


def shunt_top_net(index):
    return "vt1" if index == SHUNT_UNITS - 1 else shunt_net(index + 1)


def head_resistance(licon_ohm):
    """Resistance of one n+ head from the body's end into its licons (ohm).

    The licons stand in HEAD_ROWS rows of HEAD_COLUMNS across the head, and each row lies
    LICON_PITCH further from the body through the head's sheet. From the last row forward:

        R_last = rc / C,    R_j = (rc / C) || (r_sheet + R_(j+1)),    r_sheet = rsh p / W_head
    """
    if not licon_ohm > 0:
        raise PlanError(f"licon resistance {licon_ohm!r} must be positive")
    row = licon_ohm / HEAD_COLUMNS
    sheet = HEAD_SHEET * LICON_PITCH / HEAD_W
    total = row
    for _ in range(HEAD_ROWS - 1):
        behind = sheet + total
        total = row * behind / (row + behind)
    return total


# Licon resistance on n+ at tt (the kit's sw_rcn)
LICON_OHM = 182.0


def effective_contacts():
    """Licons that one n+ head is worth at the kit's nominal licon resistance: the rows behind
    the first reach the body through the head's sheet, so the fifteen count as about nine."""
    return LICON_OHM / head_resistance(LICON_OHM)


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
