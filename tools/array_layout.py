#!/usr/bin/env python3
"""Isotrim array layout."""
import math
import os
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import array_plan as plan  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
OUT = pathlib.Path("build/gds/isotrim_array.gds")

# Layers
DIFF = (65, 20)
DIFFRES = (65, 13)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Pitches
PITCH = 2.2
DIFFUSION_PITCH = 1.2
LADDER_PITCH = 6.52
ROW_GAP = 1.6
# Cells overlap so that their collector taps merge
PNP_SIZE = 6.7
PNP_PITCH = 6.44
PNP_EMITTER = 3.35
HEAD = 2.08
DIFFUSION_HEAD = 1.0
TRACK = 0.3
GAP = 3.5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=texttype[0], texttype=texttype[1]))


def unit_cell(name, length, width):
    """One res_high_po unit, body centred on the origin, heads up and down."""
    cell = gdstk.Cell(name)
    half = length / 2
    edge = width / 2
    rect(cell, POLY, -edge, -half - HEAD, edge, half + HEAD)
    rect(cell, POLYRES, -edge, -half, edge, half)
    rect(cell, PSDM, -edge - 0.11, -half - HEAD - 0.11, edge + 0.11, half + HEAD + 0.11)
    rect(cell, NPC, -edge - 0.095, -half - HEAD - 0.095, edge + 0.095, half + HEAD + 0.095)

    # Head contacts: 0.19 by 2.0 slots 0.52 apart, as many as Magic draws for the width
    slots = math.floor((width - 0.32 + 0.52) / 0.71 + 1e-9)
    first_slot = -(slots * 0.19 + (slots - 1) * 0.52) / 2
    columns = math.floor((width - 0.16 + 0.19) / 0.36 + 1e-9)
    first_column = -((columns - 1) * 0.36 + 0.17) / 2
    for side in (1, -1):
        for slot in range(slots):
            x = first_slot + 0.71 * slot
            rect(cell, LICON, x, side * half, x + 0.19, side * (half + 2.0))
        rect(cell, LI, -edge, side * (half - 0.08), edge, side * (half + HEAD))
        for row in range(6):
            y = half + 0.01 + 0.36 * row
            for column in range(columns):
                x = first_column + 0.36 * column
                rect(cell, MCON, x, side * y, x + 0.17, side * (y + 0.17))
        rect(cell, MET1, -edge + 0.05, side * (half - 0.055), edge - 0.05, side * (half + 2.05))
    return cell


def diffusion_cell(name, length):
    """One n+ diffusion unit on the substrate, body centred on the origin, heads up and down.
    The contacts sit next to the body, so little unmodelled diffusion lies in series with it."""
    cell = gdstk.Cell(name)
    half = length / 2
    edge = plan.DIFFUSION_W / 2
    rect(cell, DIFF, -edge, -half - DIFFUSION_HEAD, edge, half + DIFFUSION_HEAD)
    rect(cell, DIFFRES, -edge, -half, edge, half)
    for side in (1, -1):
        for row in range(3):
            y = half + 0.06 + 0.34 * row
            rect(cell, LICON, -0.085, side * y, 0.085, side * (y + 0.17))
        rect(cell, LI, -edge, side * half, edge, side * (half + DIFFUSION_HEAD))
        for row in range(3):
            y = half + 0.05 + 0.36 * row
            rect(cell, MCON, -0.085, side * y, 0.085, side * (y + 0.17))
        rect(cell, MET1, -edge, side * (half + 0.02), edge, side * (half + 0.97))
    return cell


def via_stack(cell, x, y, top):
    """Vias from metal 1 up to metal `top` (2 to 4), centred on (x, y)."""
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if top >= 3:
        via_up(cell, x, y, top)


def via_up(cell, x, y, top):
    """Vias from metal 2 up to metal `top` (3 or 4), centred on (x, y)."""
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top >= 4:
        rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(cell, layer, points, width):
    """A Manhattan wire through the points."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


class Field:
    """A block of unit rows: slot (row, column) holds a unit centred at its place."""

    def __init__(self, rows, unit, length, head, pitch, x0, bottom):
        self.rows = rows
        self.unit = unit
        self.length = length
        self.half = length / 2
        self.head_length = head
        self.pitch = pitch
        self.pitch_y = length + 2 * head + ROW_GAP
        # Depths into a head: the join bar, the inner and outer tap places
        if head > 1.5:
            self.bar, self.inner, self.outer = (0.2, 1.0), 0.45, 1.6
        else:
            self.bar, self.inner, self.outer = (0.15, 0.85), 0.5, 0.5
        self.x0 = x0
        self.y0 = bottom + head + self.half

    def x(self, column):
        return self.x0 + column * self.pitch

    def y(self, row):
        return self.y0 + row * self.pitch_y

    def head(self, row, side, depth):
        """y at `depth` into the head of `side` (+1 top, -1 bottom), 0 at the body's end."""
        return self.y(row) + side * (self.half + depth)

    def top(self):
        return self.y(len(self.rows) - 1) + self.half + self.head_length

    def bottom(self):
        return self.y0 - self.half - self.head_length

    def right(self):
        return self.x(len(self.rows[0]) - 1)

    def place(self, cell, marker, margin):
        for row, slots in enumerate(self.rows):
            for column, _ in enumerate(slots):
                cell.add(gdstk.Reference(self.unit, (self.x(column), self.y(row))))
        # One implant or marker region over the whole block
        rect(cell, marker, self.x(0) - margin, self.bottom() - 0.2,
             self.right() + margin, self.top() + 0.2)


def join(cell, field, row, column, other, side, junction, taps):
    """Join the heads of two units of one row on `side`; adjacent heads on metal 1,
    others on metal 2 over the units between."""
    y_inner = field.head(row, side, field.inner)
    y_outer = field.head(row, side, field.outer)
    left, right = sorted((column, other))
    if right - left == 1:
        rect(cell, MET1, field.x(left), field.head(row, side, field.bar[0]),
             field.x(right), field.head(row, side, field.bar[1]))
        tap_y = y_inner
    else:
        via_stack(cell, field.x(left), y_outer, 2)
        via_stack(cell, field.x(right), y_outer, 2)
        rect(cell, MET2, field.x(left), y_outer - 0.16, field.x(right), y_outer + 0.16)
        tap_y = y_outer
    if junction in taps:
        taps[junction] = (field.x(left) + field.pitch / 2, tap_y)


def climb(cell, field, row, column, other):
    """Join the top head of (row, column) to the bottom head of (row + 1, other): straight up
    on metal 1, or across the gap on metal 2 over the columns between."""
    y_start = field.head(row, 1, 0.5)
    y_end = field.head(row + 1, -1, 0.5)
    y_mid = (y_start + y_end) / 2
    if column == other:
        wire(cell, MET1, [(field.x(column), y_start), (field.x(column), y_end)], TRACK)
        return field.x(column), y_mid
    wire(cell, MET1, [(field.x(column), y_start), (field.x(column), y_mid)], TRACK)
    wire(cell, MET1, [(field.x(other), y_mid), (field.x(other), y_end)], TRACK)
    via_stack(cell, field.x(column), y_mid, 2)
    via_stack(cell, field.x(other), y_mid, 2)
    rect(cell, MET2, field.x(column), y_mid - 0.16, field.x(other), y_mid + 0.16)
    return field.x(column), y_mid


def descend(cell, field, row, column):
    """Join the bottom head of (row, column) to the top head of (row - 1, column)."""
    wire(cell, MET1, [(field.x(column), field.head(row, -1, 0.5)),
                      (field.x(column), field.head(row - 1, 1, 0.5))], TRACK)


def string(cell, field, positions, nets, taps, enter=None):
    """Wire a series string; returns (first unit, its free side), (last unit, its free side).
    The first unit enters on `enter` (+1 top, -1 bottom), or where the string's course needs."""
    entry = {}
    row0 = positions[0][0]
    going_up = len(positions) > 1 and positions[1][0] > row0
    same_row = len(positions) > 1 and positions[1][0] == row0
    entry[0] = enter if enter else (-1 if (going_up or same_row) else 1)
    for k in range(len(positions) - 1):
        (row, column), (next_row, next_column) = positions[k], positions[k + 1]
        leave = -entry[k]
        junction = nets[k]
        if next_row == row:
            join(cell, field, row, column, next_column, leave, junction, taps)
            entry[k + 1] = leave
        elif next_row == row + 1:
            if leave != 1:
                raise plan.PlanError(f"unit {k} at row {row} leaves on its bottom head but the next climbs")
            x, y = climb(cell, field, row, column, next_column)
            if junction in taps:
                taps[junction] = (x, y)
            entry[k + 1] = -1
        elif next_row == row - 1:
            if leave != -1 or next_column != column:
                raise plan.PlanError(f"unit {k} at row {row} cannot step down")
            descend(cell, field, row, column)
            entry[k + 1] = 1
        else:
            raise plan.PlanError(f"units {k} and {k + 1} are not neighbours")
    last = len(positions) - 1
    return (positions[0], entry[0]), (positions[last], -entry[last])


def positions_of(rows, kind):
    found = {}
    for row, slots in enumerate(rows):
        for column, (name, index) in enumerate(slots):
            if name == kind:
                found[index] = (row, column)
    return [found[index] for index in sorted(found)]


def tie_dummies(cell, field, strips):
    """Short every dummy and join it to the others of its row on a metal 2 bar across the
    bodies, then run metal 1 strips over the given columns, as (column, y from, y to), to
    the ring."""
    width = 0.6 if field.head_length > 1.5 else TRACK
    for row, slots in enumerate(field.rows):
        dummies = [column for column, (name, _) in enumerate(slots) if name == "dummy"]
        for column in dummies:
            rect(cell, MET1, field.x(column) - width / 2, field.head(row, -1, 0.5),
                 field.x(column) + width / 2, field.head(row, 1, 0.5))
        inner = [column for column in dummies if 0 < column < len(slots) - 1]
        if inner:
            y = field.y(row)
            for column in dummies:
                via_stack(cell, field.x(column), y, 2)
            rect(cell, MET2, field.x(dummies[0]), y - 0.16, field.x(dummies[-1]), y + 0.16)
    for column, y_from, y_to in strips:
        rect(cell, MET1, field.x(column) - width / 2, y_from, field.x(column) + width / 2, y_to)


def stub(cell, field, end, reach, top):
    """Carry a string's free end on metal 1 out of the field to a via stack at `reach` (y)."""
    (row, column), side = end
    x = field.x(column)
    wire(cell, MET1, [(x, field.head(row, side, 0.5)), (x, reach)], TRACK)
    via_stack(cell, x, reach, top)
    return x, reach


def pnp_block(cell, pnp, x0, y0, bus_y, top_y):
    """Nine PNP units at one pitch. Each emitter leaves on its own metal 2 track, Q1's up to
    `top_y` and Q2's down to `bus_y`; returns each track's far end, by name."""
    grid = plan.pnp_grid()
    exits = {}
    for row in range(3):
        for column in range(3):
            name = grid[row][column]
            cx = x0 + column * PNP_PITCH
            cy = y0 + row * PNP_PITCH
            cell.add(gdstk.Reference(pnp, (cx, cy)))

            # Base ring to collector ring; both are vssa
            rect(cell, LI, cx + 3.1, cy + 0.55, cx + 3.6, cy + 1.0)

            # Emitter track: left, centre or right of the emitter by row
            track = cx + PNP_EMITTER + (row - 1) * 1.0
            ey = cy + PNP_EMITTER
            via_stack(cell, track, ey, 2)
            end = top_y if name == "q1" else bus_y
            rect(cell, MET2, track - 0.15, min(ey, end), track + 0.15, max(ey, end))
            exits[name] = (track, end)
    return exits


def tap_ring(cell, x0, y0, x1, y1):
    """Substrate tap ring on vssa, with contacts all round."""
    width = 0.6
    tap_strips(cell, [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                      (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)])


def tap_strips(cell, sides, metal=True):
    """Substrate tap strips with contacts along their length, joined on li and, where
    `metal` is set, on metal 1."""
    for a, b, c, d in sides:
        rect(cell, TAP, a, b, c, d)
        rect(cell, PSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(cell, LI, a, b, c, d)
        if metal:
            rect(cell, MET1, a, b, c, d)
        horizontal = (c - a) > (d - b)
        length = (c - a) if horizontal else (d - b)
        count = int((length - 2.0) / 0.5)
        for k in range(count):
            if horizontal:
                px, py = a + 1.0 + 0.5 * k, b + 0.215
            else:
                px, py = a + 0.215, b + 1.0 + 0.5 * k
            rect(cell, LICON, px, py, px + 0.17, py + 0.17)
            if metal:
                rect(cell, MCON, px, py, px + 0.17, py + 0.17)


def ladder(cell, nplus, poly, x0, y_low, taps):
    """The trim ladder: each step's n+ unit under its res_high_po unit, step by step from left
    to right. A step's top returns on metal 2 down the gap to the next step's n+ unit. Returns
    the fields and the top edge, where the taps end."""
    nplus_row = [plan.ladder_diffusion_row()]
    poly_row = [plan.ladder_row()]
    if [index for _, index in nplus_row[0]] != [index for _, index in poly_row[0]]:
        raise plan.PlanError("the ladder's n+ and res_high_po rows do not pair up")
    nplus_field = Field(nplus_row, nplus, plan.LADDER_DIFFUSION_L, DIFFUSION_HEAD, LADDER_PITCH,
                        x0, y_low + 1.2)
    # The n+ units lie too far from the ring for latch-up, so a tap strip runs above them
    poly_field = Field(poly_row, poly, plan.LADDER_L, HEAD, LADDER_PITCH, x0, nplus_field.top() + 3.0)
    nplus_field.place(cell, NSDM, plan.DIFFUSION_W / 2 + 0.3)
    poly_field.place(cell, RPM, plan.LADDER_W / 2 + 0.2)
    edge = poly_field.top() + 4.0

    steps = positions_of(poly_row, "ladder")
    y_head = poly_field.head(0, 1, 1.0)
    for k, (_, column) in enumerate(steps):
        x = poly_field.x(column)

        # n+ unit up into its res_high_po unit
        wire(cell, MET1, [(x, nplus_field.head(0, 1, 0.5)), (x, poly_field.head(0, -1, 1.0))], TRACK)

        # Up the top of the step to its tap, and back down to the next step's n+ unit
        tap = plan.r1_top_net(plan.R1_BASE_UNITS + k)
        via_stack(cell, x + 2.0, y_head, 3)
        taps[tap] = (x + 2.0, y_head)
        if k + 1 < len(steps):
            x_next = poly_field.x(steps[k + 1][1])
            gap = x + LADDER_PITCH / 2
            wire(cell, MET2, [(x + 2.0, y_head), (gap, y_head), (gap, y_low), (x_next, y_low)], TRACK)
            via_stack(cell, x_next, y_low, 2)
            wire(cell, MET1, [(x_next, y_low), (x_next, nplus_field.head(0, -1, 0.5))], TRACK)

    # Dummies, shorted and tied up to the ring
    for column, (name, _) in enumerate(poly_row[0]):
        if name != "dummy":
            continue
        x = poly_field.x(column)
        rect(cell, MET1, x - TRACK / 2, nplus_field.head(0, -1, 0.5), x + TRACK / 2, nplus_field.head(0, 1, 0.5))
        rect(cell, MET1, x - 0.3, poly_field.head(0, -1, 0.5), x + 0.3, poly_field.head(0, 1, 0.5))
        wire(cell, MET1, [(x, nplus_field.head(0, 1, 0.5)), (x, edge + 1.5)], TRACK)
    return nplus_field, poly_field, edge


def layout():
    # Take the PNP cell as stored, so that its records outside gdstk's reach stay intact
    cells = gdstk.read_rawcells(KIT_GDS)
    if PNP_CELL not in cells:
        raise plan.PlanError(f"{KIT_GDS} holds no {PNP_CELL}")
    pnp = cells[PNP_CELL]
    top = gdstk.Cell("isotrim_array")
    short = unit_cell("isotrim_array_unit", plan.UNIT_L, plan.UNIT_W)
    long = unit_cell("isotrim_array_long_unit", plan.LONG_L, plan.UNIT_W)
    step = unit_cell("isotrim_array_ladder_unit", plan.LADDER_L, plan.LADDER_W)
    diffusion = diffusion_cell("isotrim_array_diffusion_unit", plan.DIFFUSION_L)
    step_diffusion = diffusion_cell("isotrim_array_ladder_diffusion_unit", plan.LADDER_DIFFUSION_L)

    # Floor plan, left to right along one bottom line: PNPs, the diffusion section, the short
    # units, R1'; the ladder above them all, its taps towards the top edge
    bottom = 6.0
    pnp_x = 3.0
    rows = plan.short_rows()
    sections = [plan.diffusion_row()]
    prime = [plan.long_row()]
    section_field = Field(sections, diffusion, plan.DIFFUSION_L, DIFFUSION_HEAD, DIFFUSION_PITCH,
                          pnp_x + 2 * PNP_PITCH + PNP_SIZE + GAP, bottom)
    short_field = Field(rows, short, plan.UNIT_L, HEAD, PITCH, section_field.right() + GAP + 0.5, bottom)
    prime_field = Field(prime, long, plan.LONG_L, HEAD, PITCH, short_field.right() + GAP + 0.5, bottom)
    section_field.place(top, NSDM, plan.DIFFUSION_W / 2 + 0.3)
    short_field.place(top, RPM, plan.UNIT_W / 2 + 0.2)
    prime_field.place(top, RPM, plan.UNIT_W / 2 + 0.2)

    # Channels below and above the fields
    turn_below = bottom - 1.2
    y_join = bottom - 2.4
    bus_y = bottom - 3.6
    turn_above = short_field.top() + 1.2
    y_va = section_field.top() + 1.0
    y_t0 = short_field.top() + 2.6
    y_low = y_t0 + 1.4

    # The diffusion section from va at its top, leaving at its bottom into R1's poly units
    sections_r1 = positions_of(sections, "r1")
    section_nets = [plan.r1_top_net(k) for k in range(len(sections_r1))]
    section_first, section_last = string(top, section_field, sections_r1, section_nets, {}, enter=1)
    r1 = positions_of(rows, "r1")
    r1_nets = [plan.r1_top_net(plan.DIFFUSION_UNITS + k) for k in range(len(r1))]
    r1_first, r1_end = string(top, short_field, r1, r1_nets, {})
    if section_last[1] != -1 or r1_first[1] != -1:
        raise plan.PlanError("the diffusion section must leave, and R1's poly units enter, at the bottom")
    x_from, _ = stub(top, section_field, section_last, y_join, 2)
    x_to, _ = stub(top, short_field, r1_first, y_join, 2)
    wire(top, MET2, [(x_from, y_join), (x_to, y_join)], TRACK)

    # R2 up and down its columns; the column turns run outside the field on metal 1
    r2 = positions_of(rows, "r2")
    segments = []
    start = 0
    for k in range(1, len(r2) + 1):
        if k == len(r2) or r2[k][1] != r2[k - 1][1]:
            segments.append(list(range(start, k)))
            start = k
    ends = []
    for segment in segments:
        nets = [plan.r2_top_net(k) for k in segment]
        ends.append(string(top, short_field, [r2[k] for k in segment], nets, {}))
    for (_, exit_end), (entry_end, _) in zip(ends, ends[1:]):
        (row_a, column_a), side_a = exit_end
        (row_b, column_b), side_b = entry_end
        reach = turn_above if side_a == 1 else turn_below
        wire(top, MET1, [(short_field.x(column_a), short_field.head(row_a, side_a, 0.5)),
                         (short_field.x(column_a), reach), (short_field.x(column_b), reach),
                         (short_field.x(column_b), short_field.head(row_b, side_b, 0.5))], TRACK)
    r2_first, r2_last = ends[0][0], ends[-1][1]
    if r2_first[1] != -1 or r2_last[1] != -1:
        raise plan.PlanError("R2 must start and end at the bottom of the field")

    # R1' in its own row; vb joins R2's first unit below the fields
    r1p = positions_of(prime, "r1p")
    r1p_nets = [plan.r1p_top_net(k) for k in range(len(r1p))]
    r1p_first, r1p_last = string(top, prime_field, r1p, r1p_nets, {})
    vb_from, _ = stub(top, short_field, r2_first, y_join, 2)
    vb_to, _ = stub(top, prime_field, r1p_last, y_join, 2)
    wire(top, MET2, [(vb_from, y_join), (vb_to, y_join)], TRACK)
    vt2 = stub(top, prime_field, r1p_first, y_join, 3)

    # PNPs; Q2's tracks meet on a metal 3 bus below, which takes e2 from R2's last unit
    exits = pnp_block(top, pnp, pnp_x, bottom, bus_y, y_va)
    q2 = [exits[f"q2_{k}"] for k in range(plan.Q2_UNITS)]
    for x, y in q2:
        via_up(top, x, y, 3)
    e2_x, _ = stub(top, short_field, r2_last, bus_y, 3)
    rect(top, MET3, min(x for x, _ in q2) - 0.25, bus_y - 0.25, e2_x + 0.25, bus_y + 0.25)

    # va from Q1's track over to the diffusion section's first unit
    q1x, q1y = exits["q1"]
    (row, column), side = section_first
    x_va = section_field.x(column)
    wire(top, MET2, [(q1x, q1y), (x_va, y_va)], TRACK)
    via_stack(top, x_va, y_va, 2)
    wire(top, MET1, [(x_va, y_va), (x_va, section_field.head(row, side, 0.5))], TRACK)

    # The ladder above, t0 joined from R1's last poly unit
    (row, column), side = r1_end
    if side != 1:
        raise plan.PlanError("R1 below the ladder must leave on its top heads")
    x_r1 = short_field.x(column)
    y_r1 = short_field.head(row, 1, 1.0)
    via_stack(top, x_r1, y_r1, 2)
    taps = {f"t{k}": None for k in range(plan.LADDER_UNITS)}
    nplus_field, poly_field, edge = ladder(top, step_diffusion, step, 5.0, y_low, taps)
    x_t0 = nplus_field.x(positions_of([plan.ladder_diffusion_row()], "ladder_diffusion")[0][1])
    wire(top, MET2, [(x_r1, y_r1), (x_r1, y_t0), (x_t0, y_t0)], TRACK)
    via_stack(top, x_t0, y_t0, 3)
    wire(top, MET1, [(x_t0, y_t0), (x_t0, nplus_field.head(0, -1, 0.5))], TRACK)
    taps["t0"] = (x_t0, y_t0)

    # Ladder taps and vt1 on metal 3, up to the top edge
    for name, place in taps.items():
        if place is None:
            raise plan.PlanError(f"tap {name} was not placed")
        x, y = place
        rect(top, MET3, x - 0.15, y, x + 0.15, edge)
        label(top, MET3, name, x, edge - 0.3)

    # Ring, dummies and ports
    ring = (0.0, bus_y - 2.0, poly_field.right() + plan.LADDER_W / 2 + 2.5, edge + 1.5)
    tap_ring(top, *ring)
    strip_y = nplus_field.top() + 1.0
    # The strip meets the ring on li, under the ladder's metal 1
    tap_strips(top, [(ring[0], strip_y, ring[2], strip_y + 0.6)], metal=False)
    tie_dummies(top, section_field, [(0, ring[1], section_field.top()),
                                     (len(sections[0]) - 1, ring[1], section_field.top())])
    tie_dummies(top, short_field, [(0, ring[1], short_field.top()),
                                   (len(rows[0]) - 1, ring[1], short_field.top())])
    tie_dummies(top, prime_field, [(0, ring[1], prime_field.top()),
                                   (len(prime[0]) - 1, ring[1], prime_field.top())])
    label(top, MET2, "va", (q1x + x_va) / 2, y_va)
    label(top, MET2, "vb", (vb_from + vb_to) / 2, y_join)
    label(top, MET3, "vt2", vt2[0], vt2[1])
    label(top, MET1, "vssa", ring[0] + 0.3, ring[1] + 5.0)
    return top, [short, long, step, diffusion, step_diffusion, pnp]


def main():
    top, cells = layout()
    library = gdstk.Library("isotrim_array", unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    print(f"array_layout: wrote {OUT}")


if __name__ == "__main__":
    main()
