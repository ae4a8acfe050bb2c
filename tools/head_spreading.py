#!/usr/bin/env python3
"""Isotrim n+ head spreading."""
import argparse
import sys

import numpy as np

# Lengths of the narrow and the wide strip around the step, in units of the wide width
LEAD = 1.0
TAIL = 1.5
ITERATIONS = 50_000
TOLERANCE = 1e-22


def step_squares(narrow, wide, cell):
    """Resistance of a sheet strip that steps from width `narrow` to `wide`, in squares,
    less that of the two strips counted as uniform: the spreading that the step adds.

    Cell-centred finite volumes of side `cell`, the narrow end held at 1 and the wide end at
    0, solved by conjugate gradients. Both widths must be whole numbers of cells."""
    if not 0 < narrow <= wide or cell <= 0:
        raise ValueError(f"widths {narrow} and {wide} and cell {cell} must be positive, the narrow one first")
    columns, rows = round(narrow / cell), round(wide / cell)
    if abs(columns * cell - narrow) > 1e-9 or abs(rows * cell - wide) > 1e-9 or (rows - columns) % 2:
        raise ValueError(f"widths {narrow} and {wide} must be whole cells of {cell}, centred on each other")
    lead, tail = round(LEAD * wide / cell), round(TAIL * wide / cell)
    inside = np.ones((lead + tail, rows), bool)
    margin = (rows - columns) // 2
    inside[:lead, :margin] = False
    inside[:lead, rows - margin:] = False
    count = int(inside.sum())

    # Apply the conductance matrix: unit conductance between neighbouring cells, two to a held end
    held = np.zeros(inside.shape)
    held[0, :], held[-1, :] = 2.0, 2.0
    def apply(values):
        grid = np.zeros(inside.shape)
        grid[inside] = values
        out = held * grid
        for axis in (0, 1):
            for shift in (1, -1):
                neighbour = np.roll(grid, shift, axis)
                present = np.roll(inside, shift, axis)
                edge = [slice(None)] * 2
                edge[axis] = 0 if shift == 1 else -1
                present[tuple(edge)] = False
                out += np.where(present & inside, grid - neighbour, 0.0)
        return out[inside]

    # Solve with the narrow end at 1
    source = np.zeros(inside.shape)
    source[0, :] = 2.0
    right = source[inside]
    values = np.zeros(count)
    residual = right - apply(values)
    direction = residual.copy()
    size = residual @ residual
    for _ in range(ITERATIONS):
        product = apply(direction)
        scale = size / (direction @ product)
        values += scale * direction
        residual -= scale * product
        new = residual @ residual
        if new < TOLERANCE:
            break
        direction = residual + new / size * direction
        size = new
    else:
        raise RuntimeError("the spreading solution did not converge")

    grid = np.zeros(inside.shape)
    grid[inside] = values
    current = float(np.sum(2.0 * (1.0 - grid[0, :])[inside[0, :]]))
    return 1.0 / current - (lead * cell / narrow + tail * cell / wide)


def main():
    parser = argparse.ArgumentParser(description="Spreading resistance of a step in the width of a sheet.")
    parser.add_argument("narrow", type=float, help="narrow width, um")
    parser.add_argument("wide", type=float, help="wide width, um")
    parser.add_argument("--cell", type=float, default=0.0125, help="cell side, um (default 0.0125)")
    arguments = parser.parse_args()
    try:
        squares = step_squares(arguments.narrow, arguments.wide, arguments.cell)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"head_spreading: {error}")
    print(f"head_spreading: a step from {arguments.narrow:g} to {arguments.wide:g} um adds {squares:.3f} squares")


if __name__ == "__main__":
    main()
