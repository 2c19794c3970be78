#!/usr/bin/env python3
"""Read noise margin at each of the 16 codes from the butterflies that the window_margin deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rnm import load_curves, read_noise_margin  # noqa: E402

CODES = 16


def margins(folder):
    """Margin in volts for every code, in code order. A missing or unreadable butterfly stops it."""
    values = []
    for code in range(CODES):
        values.append(read_noise_margin(*load_curves(Path(folder) / f"butterfly_{code}.txt")))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("window_rnm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = margins(folder)
    except (OSError, ValueError) as error:
        print(f"window_rnm.py: {error}", file=sys.stderr)
        return 1
    for code, value in enumerate(values):
        print(f"rnm_code{code}_mv = {1000 * value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
