#!/usr/bin/env python3
"""Read noise margin of a cell from the two transfer curves that the read_margin deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

DATA_FILE = "butterfly.txt"


def load_curves(path):
    """Columns: input sweep, left half's output, right half's output (volts)."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if lines and all(not field[0].isdigit() and field[0] not in "+-." for field in lines[0]):
        lines = lines[1:]  # vector names
    rows = []
    for fields in lines:
        line = " ".join(fields)
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"unreadable line in {path}: {line!r}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ValueError(f"expected three finite columns in {path}: {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"too few points in {path}")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def lobe_squares(sweep, out_left, out_right):
    """Largest square in each lobe of the butterfly, as (upper-left lobe, lower-right lobe) in volts.

    The left curve is out_left against the sweep, and the right curve is mirrored about the diagonal.
    Both fall monotonically, so a square between them has its diagonal along (1, 1), and its side is
    half the difference of x + y between the two curves at equal y - x. A missing lobe comes out negative.
    """
    curves = []
    for x, y in ((sweep, out_left), (out_right, sweep)):
        offset = y - x
        order = np.argsort(offset)
        curves.append((offset[order], (x + y)[order]))
    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    if high <= low:
        raise ValueError("the two curves share no range of y - x")
    grid = np.linspace(low, high, 4001)
    left = np.interp(grid, *curves[0])
    right = np.interp(grid, *curves[1])
    gap = (left - right) / 2

    # The lobes lie on either side of the middle crossing, where the cell would be metastable.
    upper = grid > 0
    lower = grid < 0
    upper_lobe = gap[upper].max() if upper.any() else -np.inf
    lower_lobe = (-gap[lower]).max() if lower.any() else -np.inf
    return upper_lobe, lower_lobe


def read_noise_margin(sweep, out_left, out_right):
    return min(lobe_squares(sweep, out_left, out_right))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rnm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        margin = read_noise_margin(*load_curves(Path(folder) / DATA_FILE))
    except (OSError, ValueError) as error:
        print(f"rnm.py: {error}", file=sys.stderr)
        return 1
    print(f"rnm_mv = {1000 * margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
