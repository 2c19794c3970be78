#!/usr/bin/env python3
"""Tests of scripts/kit_rules.py on tiny layouts drawn here."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "kit_rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def layout(folder, name, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tie(x, y):
    return [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)]


def pair(layer, width, space, run_length, vertical=False, wide_first=True):
    """A wide line and a 0.3 um neighbour, side by side over run_length."""
    wide = (0.0, 0.0, width, run_length)
    narrow = (width + space, 0.0, width + space + 0.3, run_length)
    if not wide_first:
        wide, narrow = (0.3 + space, 0.0, 0.3 + space + width, run_length), (0.0, 0.0, 0.3, run_length)
    if vertical:
        wide, narrow = (wide[1], wide[0], wide[3], wide[2]), (narrow[1], narrow[0], narrow[3], narrow[2])
    return [(layer, *wide), (layer, *narrow)]


class LatchUp(unittest.TestCase):
    def test_near_tie_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(layout(folder, "near", [(ACTIV, 0, 0, 1, 1)] + tie(15, 0)))
            self.assertEqual(code, 0, text)

    def test_far_tie_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(layout(folder, "far", [(ACTIV, 0, 0, 1, 1)] + tie(25, 0)))
            self.assertEqual(code, 1, text)
            self.assertIn("LU.b", text)

    def test_far_end_of_a_long_strip_fails(self):
        # Only the part past 20 um is out of reach, from either side.
        with tempfile.TemporaryDirectory() as folder:
            for name, tie_x in (("left", -1.0), ("right", 30.5)):
                code, text = run(layout(folder, name, [(ACTIV, 0, 0, 30, 0.5)] + tie(tie_x, 0)))
                self.assertEqual(code, 1, f"{name}: {text}")

    def test_no_tie_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(layout(folder, "none", [(ACTIV, 0, 0, 1, 1)]))
            self.assertEqual(code, 1, text)

    def test_n_plus_in_a_well_and_p_plus_are_exempt(self):
        with tempfile.TemporaryDirectory() as folder:
            boxes = [(NWELL, -1, -1, 3, 3), (ACTIV, 0, 0, 1, 1), (ACTIV, 40, 0, 41, 1), (PSD, 39.8, -0.2, 41.2, 1.2)]
            code, text = run(layout(folder, "exempt", boxes))
            self.assertEqual(code, 0, text)

    def test_tie_inside_a_well_does_not_count(self):
        with tempfile.TemporaryDirectory() as folder:
            boxes = [(ACTIV, 0, 0, 1, 1), (NWELL, 4, -1, 7, 2)] + tie(5, 0)
            code, text = run(layout(folder, "welltie", boxes))
            self.assertEqual(code, 1, text)


class WideMetal(unittest.TestCase):
    def check(self, boxes, expected, rule=None):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(layout(folder, "metal", boxes))
            self.assertEqual(code, 1 if expected else 0, text)
            if rule:
                self.assertIn(rule, text)

    def test_metal1(self):
        self.check(pair(METAL1, 0.4, 0.22, 2.0), False)
        self.check(pair(METAL1, 0.4, 0.21, 2.0), True, "M1.e")
        self.check(pair(METAL1, 0.4, 0.21, 2.0, wide_first=False), True, "M1.e")
        self.check(pair(METAL1, 0.4, 0.21, 2.0, vertical=True), True, "M1.e")
        self.check(pair(METAL1, 0.4, 0.21, 2.0, vertical=True, wide_first=False), True, "M1.e")

    def test_metal1_narrow_or_short_is_exempt(self):
        self.check(pair(METAL1, 0.3, 0.18, 2.0), False)
        self.check(pair(METAL1, 0.4, 0.18, 1.0), False)
        self.check(pair(METAL1, 0.4, 0.18, 1.05), True, "M1.e")

    def test_metal2_to_metal5(self):
        for layer in (METAL2, METAL3, METAL5):
            self.check(pair(layer, 0.4, 0.24, 2.0), False)
            self.check(pair(layer, 0.4, 0.23, 2.0), True, "Mn.e")
            self.check(pair(layer, 0.39, 0.21, 2.0), False)

    def test_ten_micron_lines(self):
        self.check(pair(METAL3, 10.5, 0.6, 11.0), False)
        self.check(pair(METAL3, 10.5, 0.55, 11.0), True, "Mn.f")
        self.check(pair(METAL3, 10.5, 0.55, 11.0, vertical=True, wide_first=False), True, "Mn.f")
        self.check(pair(METAL3, 10.5, 0.55, 9.0), False)
        self.check(pair(METAL1, 10.5, 0.55, 11.0), True, "M1.f")

    def test_top_metal2(self):
        self.check(pair(TOPMETAL2, 6.0, 5.0, 60.0), False)
        self.check(pair(TOPMETAL2, 6.0, 4.9, 60.0), True, "TM2.bR")
        self.check(pair(TOPMETAL2, 6.0, 4.9, 40.0), False)
        self.check(pair(TOPMETAL2, 4.9, 4.9, 60.0), False)

    def test_notch_of_one_shape(self):
        # A U whose wide arm faces its other arm across a narrow slot.
        boxes = [(METAL2, 0, 0, 2.0, 0.5), (METAL2, 0, 0, 0.5, 3.0), (METAL2, 0.72, 0, 2.0, 3.0)]
        self.check(boxes, True, "Mn.e")


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, text = run(Path(folder) / "absent.gds")
            self.assertEqual(code, 2, text)
            self.assertIn("no such file", text)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
            code, text = run(path)
            self.assertEqual(code, 2, text)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "empty.gds"
            path.write_bytes(b"")
            code, text = run(path)
            self.assertEqual(code, 2, text)

    def test_no_argument_fails(self):
        code, text = run()
        self.assertEqual(code, 2, text)


if __name__ == "__main__":
    unittest.main()
