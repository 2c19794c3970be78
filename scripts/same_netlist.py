#!/usr/bin/env python3
"""Exit non-zero unless the SPICE netlist holds hakea_ctrl with the same standard cells as the mapped Verilog."""

import re
import sys
from collections import Counter
from pathlib import Path


def verilog_cells(path):
    return Counter(re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\S+\s*\(", Path(path).read_text()))


def spice_cells(path):
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+hakea_ctrl\b(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"{path}: no subcircuit hakea_ctrl")
    return Counter(re.findall(r"(?m)^x\S*\s.*?\s(sg13g2_\w+)\s*$", body[1], re.I))


def main(verilog, spice):
    expected, found = verilog_cells(verilog), spice_cells(spice)
    if not expected or expected != found:
        raise SystemExit(f"netlists differ: {verilog} has {sum(expected.values())} cells, {spice} has {sum(found.values())}")
    print(f"hakea_ctrl: {sum(found.values())} standard cells, same in both netlists")


if __name__ == "__main__":
    main(*sys.argv[1:])
