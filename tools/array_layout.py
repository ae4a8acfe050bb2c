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
# widened n+ heads 0.4 um apart
DIFFUSION_PITCH = plan.HEAD_W + 0.4
ROW_GAP = 1.6
# Cells overlap so that their collector taps merge
PNP_SIZE = 6.7
PNP_PITCH = 6.44
PNP_EMITTER = 3.35
HEAD = 2.08
DIFFUSION_HEAD = plan.HEAD_L
TRACK = 0.3
GAP = 3.5
# n+ units in series along a row stand apart, so that only metal joins them
SHUNT_GAP = 0.6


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
    The heads widen to HEAD_W, and their licon rows start next to the body, so little
    unmodelled diffusion lies in series with it."""
    cell = gdstk.Cell(name)
    half = length / 2
    edge = plan.DIFFUSION_W / 2
    head = plan.HEAD_W / 2
    rect(cell, DIFF, -edge, -half, edge, half)
    rect(cell, DIFFRES, -edge, -half, edge, half)

    # Licons at the licon pitch, mcons at theirs, both centred across the head
    licons = plan.HEAD_COLUMNS * 0.17 + (plan.HEAD_COLUMNS - 1) * (plan.LICON_PITCH - 0.17)
    mcons = plan.HEAD_COLUMNS * 0.17 + (plan.HEAD_COLUMNS - 1) * 0.19
    for side in (1, -1):
        rect(cell, DIFF, -head, side * half, head, side * (half + plan.HEAD_L))
        for row in range(plan.HEAD_ROWS):
            y = half + 0.06 + plan.LICON_PITCH * row
            for column in range(plan.HEAD_COLUMNS):
                x = -licons / 2 + plan.LICON_PITCH * column
                rect(cell, LICON, x, side * y, x + 0.17, side * (y + 0.17))
        rect(cell, LI, -head, side * half, head, side * (half + plan.HEAD_L))
        for row in range(3):
            y = half + 0.05 + 0.36 * row
            for column in range(plan.HEAD_COLUMNS):
                x = -mcons / 2 + 0.36 * column
                rect(cell, MCON, x, side * y, x + 0.17, side * (y + 0.17))
        rect(cell, MET1, -head, side * (half + 0.02), head, side * (half + plan.HEAD_L - 0.03))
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


def ladder(cell, poly, x0, bottom, taps):
    """The trim ladder's res_high_po chain in one row, t0 at the bottom head of its first
    unit; each join carries its tap up on metal 3. Returns the field."""
    rows = [plan.ladder_row()]
    field = Field(rows, poly, plan.LADDER_L, HEAD, PITCH, x0, bottom)
    field.place(cell, RPM, plan.LADDER_W / 2 + 0.2)
    steps = positions_of(rows, "ladder")
    nets = [plan.r1_top_net(plan.R1_BASE_UNITS + k) for k in range(len(steps))]
    first, last = string(cell, field, steps, nets, taps, enter=-1)
    if first[1] != -1 or last[1] != 1:
        raise plan.PlanError("the ladder must enter at the bottom of its first unit and leave at the top of its last")
    for k in range(1, plan.LADDER_UNITS):
        via_stack(cell, *taps[f"t{k}"], 3)

    # t0 and vt1 at the chain's free heads
    for name, ((row, column), side) in (("t0", first), ("vt1", last)):
        taps[name] = (field.x(column), field.head(row, side, 1.0))
        via_stack(cell, *taps[name], 3)
    return field


def shunt(cell, nplus, x0, y0, dummies_to):
    """The ladder's n+ string laid along x from t0 at x0, between two dummy rows, the rows
    DIFFUSION_PITCH apart from y0 up. Each dummy row is shorted on metal 1 and carried to x
    `dummies_to`. Returns the places of the string's two free heads and the top edge."""
    length = plan.SHUNT_L + 2 * DIFFUSION_HEAD
    pitch = length + SHUNT_GAP
    rows = plan.shunt_rows()
    ends = {}
    for row, slots in enumerate(rows):
        y = y0 + row * DIFFUSION_PITCH
        for column, (name, index) in enumerate(slots):
            x = x0 + length / 2 + column * pitch
            cell.add(gdstk.Reference(nplus, (x, y), rotation=math.pi / 2))
            left = x - length / 2 + DIFFUSION_HEAD / 2
            right = x + length / 2 - DIFFUSION_HEAD / 2
            if name == "dummy":
                continue
            if index == 0:
                ends["t0"] = (left, y)
            if index == plan.SHUNT_UNITS - 1:
                ends["vt1"] = (right, y)
            if index > 0:
                rect(cell, MET1, left - SHUNT_GAP - DIFFUSION_HEAD, y - plan.HEAD_W / 2 + 0.1, left,
                     y + plan.HEAD_W / 2 - 0.1)
        if slots[0][0] == "dummy":
            wire(cell, MET1, [(x0 + DIFFUSION_HEAD / 2, y), (dummies_to, y)], TRACK)
    right_edge = x0 + pitch * len(rows[1]) - SHUNT_GAP
    top = y0 + (len(rows) - 1) * DIFFUSION_PITCH + plan.HEAD_W / 2
    rect(cell, NSDM, x0 - 0.3, y0 - plan.HEAD_W / 2 - 0.3, right_edge + 0.3, top + 0.3)
    return ends, top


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
    shunt_unit = diffusion_cell("isotrim_array_shunt_unit", plan.SHUNT_L)

    # Floor plan, left to right along one bottom line: PNPs, the diffusion section, the short
    # units, R1'; the ladder above the short units and R1', its n+ string above the ladder,
    # the taps towards the top edge
    bottom = 6.0
    pnp_x = 3.0
    rows = plan.short_rows()
    sections = [plan.diffusion_row()]
    prime = [plan.long_row()]
    section_field = Field(sections, diffusion, plan.DIFFUSION_L, DIFFUSION_HEAD, DIFFUSION_PITCH,
                          pnp_x + 2 * PNP_PITCH + PNP_SIZE + GAP, bottom)
    short_field = Field(rows, short, plan.UNIT_L, HEAD, PITCH, section_field.right() + GAP + 0.5, bottom)
    prime_field = Field(prime, long, plan.LONG_L, HEAD, PITCH, short_field.right() + GAP + 0.5, bottom)
    section_field.place(top, NSDM, plan.HEAD_W / 2 + 0.3)
    short_field.place(top, RPM, plan.UNIT_W / 2 + 0.2)
    prime_field.place(top, RPM, plan.UNIT_W / 2 + 0.2)

    # Channels below and above the fields
    turn_below = bottom - 1.2
    y_va = bottom - 1.8
    y_join = bottom - 2.4
    bus_y = bottom - 3.6
    turn_above = short_field.top() + 1.2
    y_t0 = short_field.top() + 2.6

    # The diffusion section from va at its bottom, leaving at its bottom into R1's poly units
    sections_r1 = positions_of(sections, "r1")
    section_nets = [plan.r1_top_net(k) for k in range(len(sections_r1))]
    section_first, section_last = string(top, section_field, sections_r1, section_nets, {}, enter=-1)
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

    # va from Q1's track down and across on metal 3 to the diffusion section's first unit
    q1x, q1y = exits["q1"]
    (row, column), side = section_first
    x_va = section_field.x(column)
    via_up(top, q1x, q1y, 3)
    rect(top, MET3, q1x - 0.25, y_va - 0.25, x_va + 0.25, y_va + 0.25)
    via_stack(top, x_va, y_va, 3)
    wire(top, MET1, [(x_va, y_va), (x_va, section_field.head(row, side, 0.5))], TRACK)

    # The ladder above, its first unit over R1's last poly unit, which brings t0 straight up
    (row, column), side = r1_end
    if side != 1:
        raise plan.PlanError("R1 below the ladder must leave on its top heads")
    x_r1 = short_field.x(column)
    taps = {f"t{k}": None for k in range(plan.LADDER_UNITS)}
    ladder_field = ladder(top, step, x_r1 - PITCH, y_t0 + 0.6, taps)
    via_stack(top, x_r1, short_field.head(row, 1, 1.0), 2)
    wire(top, MET2, [(x_r1, short_field.head(row, 1, 1.0)), taps["t0"]], TRACK)

    # The ladder's n+ string above it, from beside its left end to beyond its right end
    x_string = ladder_field.x(0) - 1.8 - DIFFUSION_HEAD / 2
    y_string = max(ladder_field.top(), section_field.top()) + plan.HEAD_W / 2 + 1.0
    ring_right = max(prime_field.right() + plan.UNIT_W / 2 + 2.5,
                     x_string + (plan.SHUNT_L + 2 * DIFFUSION_HEAD + SHUNT_GAP) * plan.SHUNT_UNITS + 2.5)
    string_ends, string_top = shunt(top, shunt_unit, x_string, y_string, ring_right - 0.3)
    edge = string_top + 4.0

    # t0 down the left of the ladder to the channel below it; vt1 over the ladder's top
    x, y = string_ends["t0"]
    via_stack(top, x, y, 2)
    wire(top, MET2, [(x, y), (x, y_t0), (x_r1, y_t0)], TRACK)
    x, y = string_ends["vt1"]
    via_stack(top, x, y, 2)
    x_vt1, y_vt1 = taps["vt1"]
    y_over = ladder_field.top() + 0.8
    wire(top, MET2, [(x_vt1, y_vt1), (x_vt1, y_over), (x, y_over), (x, y)], TRACK)

    # Ladder taps and vt1 on metal 3, up to the top edge
    for name, place in taps.items():
        if place is None:
            raise plan.PlanError(f"tap {name} was not placed")
        x, y = place
        rect(top, MET3, x - 0.15, y, x + 0.15, edge)
        label(top, MET3, name, x, edge - 0.3)

    # Ring, dummies and ports
    ring = (0.0, bus_y - 2.0, ring_right, edge + 1.5)
    tap_ring(top, *ring)
    tie_dummies(top, section_field, [(0, ring[1], section_field.top()),
                                     (len(sections[0]) - 1, ring[1], section_field.top())])
    tie_dummies(top, short_field, [(0, ring[1], short_field.top()),
                                   (len(rows[0]) - 1, ring[1], short_field.top())])
    tie_dummies(top, prime_field, [(0, ring[1], prime_field.top()),
                                   (len(prime[0]) - 1, ring[1], prime_field.top())])
    tie_dummies(top, ladder_field, [(0, ladder_field.bottom(), ring[3]),
                                    (len(ladder_field.rows[0]) - 1, ladder_field.bottom(), ring[3])])
    label(top, MET3, "va", (q1x + x_va) / 2, y_va)
    label(top, MET2, "vb", (vb_from + vb_to) / 2, y_join)
    label(top, MET3, "vt2", vt2[0], vt2[1])
    label(top, MET1, "vssa", ring[0] + 0.3, ring[1] + 5.0)
    return top, [short, long, step, diffusion, shunt_unit, pnp]


def main():
    top, cells = layout()
    library = gdstk.Library("isotrim_array", unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    print(f"array_layout: wrote {OUT}")


if __name__ == "__main__":
    main()
