#!/usr/bin/env python3
"""Isotrim array layout."""
import os
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import array_plan as plan  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
OUT = pathlib.Path("build/gds/isotrim_array.gds")

# Layers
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
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Pitches
PITCH = 2.2
ROW_GAP = 1.6
LADDER_GAP = 5.0
# Cells overlap so that their collector taps merge
PNP_PITCH = 3.72
HEAD = 2.08
TRACK = 0.3


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=texttype[0], texttype=texttype[1]))


def unit_cell(name, length):
    """One res_high_po unit, w 1.41, body centred on the origin, heads up and down."""
    cell = gdstk.Cell(name)
    half = length / 2
    rect(cell, POLY, -0.705, -half - HEAD, 0.705, half + HEAD)
    rect(cell, POLYRES, -0.705, -half, 0.705, half)
    rect(cell, PSDM, -0.815, -half - HEAD - 0.11, 0.815, half + HEAD + 0.11)
    rect(cell, NPC, -0.8, -half - HEAD - 0.095, 0.8, half + HEAD + 0.095)
    for side in (1, -1):
        # Head contacts: two 0.19 by 2.0 slots, as Magic extracts a sized res_high_po
        for x in (-0.45, 0.26):
            rect(cell, LICON, x, side * half, x + 0.19, side * (half + 2.0))
        rect(cell, LI, -0.705, side * (half - 0.08), 0.705, side * (half + HEAD))
        for row in range(6):
            y = half + 0.01 + 0.36 * row
            for x in (-0.625, -0.265, 0.095, 0.455):
                rect(cell, MCON, x, side * y, x + 0.17, side * (y + 0.17))
        rect(cell, MET1, -0.655, side * (half - 0.055), 0.655, side * (half + 2.05))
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

    def __init__(self, rows, length, x0, y0):
        self.rows = rows
        self.length = length
        self.half = length / 2
        self.pitch_y = length + 2 * HEAD + ROW_GAP
        self.x0, self.y0 = x0, y0

    def x(self, column):
        return self.x0 + column * PITCH

    def y(self, row):
        return self.y0 + row * self.pitch_y

    def head(self, row, side, depth):
        """y at `depth` into the head of `side` (+1 top, -1 bottom), 0 at the body's end."""
        return self.y(row) + side * (self.half + depth)

    def top(self):
        return self.y(len(self.rows) - 1) + self.half + HEAD

    def bottom(self):
        return self.y0 - self.half - HEAD

    def place(self, cell, unit):
        for row, slots in enumerate(self.rows):
            for column, _ in enumerate(slots):
                cell.add(gdstk.Reference(unit, (self.x(column), self.y(row))))
        # One implant and marker region over the whole block
        rect(cell, RPM, self.x(0) - 0.905, self.bottom() - 0.2,
             self.x(len(self.rows[0]) - 1) + 0.905, self.top() + 0.2)


INNER = 0.45
OUTER = 1.6


def join(cell, field, row, column, other, side, junction, taps):
    """Join the heads of two units of one row on `side`; adjacent heads on metal 1,
    others on metal 2 over the units between."""
    y_inner = field.head(row, side, INNER)
    y_outer = field.head(row, side, OUTER)
    left, right = sorted((column, other))
    if right - left == 1:
        rect(cell, MET1, field.x(left), field.head(row, side, 0.2),
             field.x(right), field.head(row, side, 1.0))
        tap_y = y_inner
    else:
        via_stack(cell, field.x(left), y_outer, 2)
        via_stack(cell, field.x(right), y_outer, 2)
        rect(cell, MET2, field.x(left), y_outer - 0.16, field.x(right), y_outer + 0.16)
        tap_y = y_outer
    if junction in taps:
        taps[junction] = (field.x(left) + PITCH / 2, tap_y)


def climb(cell, field, row, column, other):
    """Join the top head of (row, column) to the bottom head of (row + 1, other) on metal 1."""
    y_start = field.head(row, 1, 0.5)
    y_end = field.head(row + 1, -1, 0.5)
    y_mid = (y_start + y_end) / 2
    wire(cell, MET1, [(field.x(column), y_start), (field.x(column), y_mid),
                      (field.x(other), y_mid), (field.x(other), y_end)], TRACK)
    return field.x(column), y_mid


def descend(cell, field, row, column):
    """Join the bottom head of (row, column) to the top head of (row - 1, column)."""
    wire(cell, MET1, [(field.x(column), field.head(row, -1, 0.5)),
                      (field.x(column), field.head(row - 1, 1, 0.5))], TRACK)


def string(cell, field, positions, nets, taps):
    """Wire a series string; returns (first unit, its free side), (last unit, its free side)."""
    # Each unit enters on one side and leaves on the other
    entry = {}
    row0 = positions[0][0]
    going_up = len(positions) > 1 and positions[1][0] > row0
    same_row = len(positions) > 1 and positions[1][0] == row0
    entry[0] = -1 if (going_up or same_row) else 1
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
    """Short every dummy, join each to its neighbours towards the row ends, and run
    metal 1 strips over the given columns, as (column, y from, y to), to the ring."""
    width = len(field.rows[0])
    for row, slots in enumerate(field.rows):
        for column, (name, _) in enumerate(slots):
            if name != "dummy":
                continue
            rect(cell, MET1, field.x(column) - 0.3, field.head(row, -1, 0.5),
                 field.x(column) + 0.3, field.head(row, 1, 0.5))
            outward = -1 if column < width / 2 else 1
            neighbour = column + outward
            if 0 <= neighbour < width and slots[neighbour][0] == "dummy":
                for side in (1, -1):
                    rect(cell, MET1, field.x(column), field.head(row, side, 0.2),
                         field.x(neighbour), field.head(row, side, 1.0))
    for column, y_from, y_to in strips:
        rect(cell, MET1, field.x(column) - 0.3, y_from, field.x(column) + 0.3, y_to)


def stub(cell, field, end, reach, top):
    """Carry a string's free end on metal 1 out of the field to a via stack at `reach` (y)."""
    (row, column), side = end
    x = field.x(column)
    wire(cell, MET1, [(x, field.head(row, side, 0.5)), (x, reach)], TRACK)
    via_stack(cell, x, reach, top)
    return x, reach


def pnp_block(cell, pnp, x0, y0):
    """Nine PNP units at one pitch; returns each emitter's exit track end, by name."""
    grid = plan.pnp_grid()
    exits = {}
    top = y0 + 3 * PNP_PITCH + 1.0
    for row in range(3):
        for column in range(3):
            name = grid[row][column]
            cx = x0 + column * PNP_PITCH
            cy = y0 + row * PNP_PITCH
            cell.add(gdstk.Reference(pnp, (cx, cy)))
            # Base ring to collector ring; both are vssa
            rect(cell, LI, cx + 1.8, cy + 0.6, cx + 2.2, cy + 0.98)
            # Emitter leaves on its own track: left, centre or right by row
            ex, ey = cx + 1.99, cy + 1.99
            track = ex + (row - 1) * 0.9
            rect(cell, MET1, min(ex, track) - 0.16, ey - 0.16, max(ex, track) + 0.16, ey + 0.16)
            via_stack(cell, track, ey, 2)
            rect(cell, MET2, track - 0.1, ey, track + 0.1, top + (1.5 if name == "q1" else 0.0))
            exits[name] = (track, top + (1.5 if name == "q1" else 0.0))
    # Collector rings to metal 1 at the block's corners
    for cx, cy in ((x0 + 0.2, y0 + 0.2), (x0 + 3 * PNP_PITCH - 0.6, y0 + 0.2)):
        rect(cell, MCON, cx + 0.05, cy + 0.05, cx + 0.22, cy + 0.22)
        rect(cell, MET1, cx - 0.01, cy - 0.01, cx + 0.28, cy + 0.28)
    return exits


def tap_ring(cell, x0, y0, x1, y1):
    """Substrate tap ring on vssa, with contacts all round."""
    width = 0.6
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for a, b, c, d in sides:
        rect(cell, TAP, a, b, c, d)
        rect(cell, PSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(cell, LI, a, b, c, d)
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
            rect(cell, MCON, px, py, px + 0.17, py + 0.17)


def layout():
    # Take the PNP cell as stored, so that its records outside gdstk's reach stay intact
    cells = gdstk.read_rawcells(KIT_GDS)
    if PNP_CELL not in cells:
        raise plan.PlanError(f"{KIT_GDS} holds no {PNP_CELL}")
    pnp = cells[PNP_CELL]
    top = gdstk.Cell("isotrim_array")
    short = unit_cell("isotrim_array_unit", plan.UNIT_L)
    step = unit_cell("isotrim_array_ladder_unit", plan.LADDER_L)
    long = unit_cell("isotrim_array_long_unit", plan.LONG_L)

    # Floor plan, bottom up: PNPs, R1', the short units
    rows = plan.short_rows()
    prime = [plan.long_row()]
    x0 = 4.0
    pnp_y = 4.0
    prime_field = Field(prime, plan.LONG_L, x0, pnp_y + 3 * PNP_PITCH + 12.0 + plan.LONG_L / 2 + HEAD)
    short_field = Field(rows, plan.UNIT_L, x0, prime_field.top() + 12.0 + plan.UNIT_L / 2 + HEAD)
    # The ladder's row sits above, its first unit over R1's last
    r1 = positions_of(rows, "r1")
    ladder = [plan.ladder_row()]
    ladder_units = positions_of(ladder, "ladder")
    ladder_x0 = short_field.x(r1[-1][1]) - ladder_units[0][1] * PITCH
    ladder_field = Field(ladder, plan.LADDER_L, ladder_x0,
                         short_field.top() + LADDER_GAP + plan.LADDER_L / 2 + HEAD)
    short_field.place(top, short)
    ladder_field.place(top, step)
    prime_field.place(top, long)

    # R1 below the ladder
    taps = {f"t{k}": None for k in range(plan.LADDER_UNITS)}
    r1_nets = [plan.r1_top_net(k) for k in range(len(r1))]
    r1_first, r1_end = string(top, short_field, r1, r1_nets, taps)

    # Up into the ladder at t0, then along it; taps leave through the top edge
    (row, column), side = r1_end
    if side != 1:
        raise plan.PlanError("R1 below the ladder must leave on its top heads")
    x = short_field.x(column)
    y_from = short_field.head(row, 1, 0.5)
    y_to = ladder_field.head(0, -1, 0.5)
    wire(top, MET1, [(x, y_from), (x, y_to)], TRACK)
    taps["t0"] = (x, y_to - 1.6)
    ladder_nets = [plan.r1_top_net(plan.R1_BASE_UNITS + k) for k in range(plan.LADDER_UNITS)]
    _, r1_last = string(top, ladder_field, ladder_units, ladder_nets, taps)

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
    above = short_field.top() + 1.2
    below = short_field.bottom() - 1.2
    for (_, exit_end), (entry_end, _) in zip(ends, ends[1:]):
        (row_a, column_a), side_a = exit_end
        (row_b, column_b), side_b = entry_end
        reach = above if side_a == 1 else below
        wire(top, MET1, [(short_field.x(column_a), short_field.head(row_a, side_a, 0.5)),
                         (short_field.x(column_a), reach), (short_field.x(column_b), reach),
                         (short_field.x(column_b), short_field.head(row_b, side_b, 0.5))], TRACK)
    r2_first, r2_last = ends[0][0], ends[-1][1]

    # R1' in its own row
    r1p = positions_of(prime, "r1p")
    r1p_nets = [plan.r1p_top_net(k) for k in range(len(r1p))]
    r1p_first, r1p_last = string(top, prime_field, r1p, r1p_nets, {})

    # Ladder taps and vt1 on metal 3, up to the top edge
    edge = ladder_field.top() + 4.0
    (row, column), side = r1_last
    previous_row, previous_column = ladder_units[-2]
    away = -1 if previous_row == row and previous_column > column else 1
    x_end = ladder_field.x(column) + 0.4 * away
    taps["vt1"] = (x_end, ladder_field.head(row, side, INNER))
    for name, place in taps.items():
        if place is None:
            raise plan.PlanError(f"tap {name} was not placed")
        x, y = place
        via_stack(top, x, y, 3)
        rect(top, MET3, x - 0.15, y, x + 0.15, edge)
        label(top, MET3, name, x, edge - 0.3)

    # PNPs and their emitter tracks
    exits = pnp_block(top, pnp, x0, pnp_y)
    bus_y = pnp_y + 3 * PNP_PITCH + 1.0
    q2 = [exits[f"q2_{k}"] for k in range(plan.Q2_UNITS)]
    for x, y in q2:
        via_up(top, x, y, 3)
    rect(top, MET3, min(x for x, _ in q2) - 0.25, bus_y - 0.25, max(x for x, _ in q2) + 0.25, bus_y + 0.25)
    q1x, q1y = exits["q1"]
    via_up(top, q1x, q1y, 4)
    e2x = max(x for x, _ in q2) + 1.0
    rect(top, MET3, e2x - 1.25, bus_y - 0.25, e2x + 0.25, bus_y + 0.25)
    rect(top, VIA3, e2x - 0.1, bus_y - 0.1, e2x + 0.1, bus_y + 0.1)
    rect(top, MET4, e2x - 0.25, bus_y - 0.25, e2x + 0.25, bus_y + 0.25)

    # Long wires on metal 4 in the channel left of the blocks
    va = stub(top, short_field, r1_first, below - 1.5, 4)
    vb = stub(top, short_field, r2_first, below - 3.0, 4)
    e2_right = short_field.x(len(rows[0]) - 1) + 3.0
    if r2_last[1] == 1:
        # Out between R1 and the ladder on metal 2, past the dummy strip
        (row, column), _ = r2_last
        x_e2 = short_field.x(column)
        y_e2 = above + 1.2
        wire(top, MET1, [(x_e2, short_field.head(row, 1, 0.5)), (x_e2, y_e2)], TRACK)
        via_stack(top, x_e2, y_e2, 2)
        rect(top, MET2, x_e2, y_e2 - 0.2, e2_right, y_e2 + 0.2)
        via_stack(top, e2_right, y_e2, 4)
        e2 = (e2_right, y_e2)
    else:
        e2 = stub(top, short_field, r2_last, below - 4.5, 4)
    vb_prime = stub(top, prime_field, r1p_last, prime_field.bottom() - 2.0, 4)
    vt2 = stub(top, prime_field, r1p_first, prime_field.bottom() - 2.0, 4)
    channel = short_field.x(0) - 3.0
    wire(top, MET4, [va, (channel, va[1]), (channel, q1y), (q1x, q1y)], 0.4)
    wire(top, MET4, [vb, (vb[0], vb_prime[1] - 1.0), (vb_prime[0], vb_prime[1] - 1.0), vb_prime], 0.4)
    wire(top, MET4, [e2, (e2_right, e2[1]), (e2_right, bus_y), (e2x, bus_y)], 0.4)

    # Ring and ports
    ring = (channel - 3.0, 0.0, e2_right + 2.0, edge + 1.5)
    tap_ring(top, *ring)
    last = len(rows[0]) - 1
    tie_dummies(top, short_field, [(0, ring[1], ring[3]), (last, ring[1], ring[3])])
    tie_dummies(top, ladder_field, [(0, ladder_field.bottom() - 1.0, ring[3])])
    tie_dummies(top, prime_field, [(len(prime[0]) - 1, ring[1], prime_field.top())])
    label(top, MET4, "va", channel, (va[1] + q1y) / 2)
    label(top, MET4, "vb", vb[0], vb[1])
    label(top, MET4, "vt2", vt2[0], vt2[1])
    label(top, MET1, "vssa", ring[0] + 0.3, ring[1] + 5.0)
    return top, [short, step, long, pnp]


def main():
    top, cells = layout()
    library = gdstk.Library("isotrim_array", unit=1e-6, precision=1e-9)
    library.add(top, *cells)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    print(f"array_layout: wrote {OUT}")


if __name__ == "__main__":
    main()
