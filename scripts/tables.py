#!/usr/bin/env python3
"""Device tables that size the hand-written cells: off current, gm/ID, drive delay and mismatch."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"
OUT = ROOT / "tables"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# kit device, polarity, lengths in um, the width used for the per-um tables
DEVICES = {
    "sg13_lv_nmos": ("n", [0.13, 0.18, 0.25, 0.35, 0.5, 1.0], 1.0),
    "sg13_hv_pmos": ("p", [0.45, 0.6, 0.8, 1.0, 2.0], 1.0),
    "sg13_lv_pmos": ("p", [0.13, 0.18, 0.25, 0.35, 0.5, 1.0], 1.0),
}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 85]
OFF_WIDTHS = [0.15, 0.3, 0.6]
OFF_VDS = 0.85
SAMPLES = 200


def junctions(width, fingers=1):
    """Drain and source area and perimeter of a one-finger device with 0.34 um contacted ends."""
    end = 0.34
    return f"as={width * end:.4g}p ad={width * end:.4g}p ps={2 * (width + end):.4g}u pd={2 * (width + end):.4g}u"


def header(corner, temp, mismatch=False):
    section = f"mos_{corner}" + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib {section}",
        f".lib {MODELS}/models/cornerMOShv.lib {section}",
        f".temp {temp}",
    ])


def spiceinit():
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=8"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (BUILD / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, text):
    deck = BUILD / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=BUILD, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(BUILD)}, timeout=600)
    log = done.stdout + done.stderr
    (BUILD / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)", log):
        raise RuntimeError(f"ngspice failed on {deck}; see {name}.log")
    values = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log))
    return {key.lower(): float(value) for key, value in values.items()}


# OFF CURRENT

def off_current_deck(corner, temp):
    lines, names = [header(corner, temp)], []
    for device, (polarity, lengths, _) in DEVICES.items():
        sign = 1 if polarity == "n" else -1
        for width in OFF_WIDTHS:
            for length in lengths:
                name = f"{device}_{width}_{length}".replace(".", "p")
                lines.append(f"vd_{name} d_{name} 0 {sign * OFF_VDS}")
                lines.append(f"x_{name} d_{name} 0 0 0 {device} w={width}u l={length}u {junctions(width)}")
                names.append((device, width, length, name))
    lines.append(".control\nop")
    lines += [f"print {'-' if DEVICES[d][0] == 'n' else ''}i(vd_{n})" for d, _, _, n in names]
    lines.append(".endc")
    return "\n".join(lines), names


def off_currents():
    jobs = {(corner, temp): off_current_deck(corner, temp) for corner in CORNERS for temp in TEMPS}
    with concurrent.futures.ThreadPoolExecutor(os.cpu_count()) as pool:
        list(pool.map(lambda key: simulate(f"off_{key[0]}_{key[1]}", jobs[key][0]), jobs))
    rows = []
    for (corner, temp), (_, names) in jobs.items():
        printed = dict(re.findall(r"i\(vd_(\w+)\) = (\S+)", (BUILD / f"off_{corner}_{temp}.log").read_text()))
        for device, width, length, name in names:
            rows.append((device, width, length, corner, temp, abs(float(printed[name]))))
    return rows


# GM/ID AND CURRENT DENSITY

def gmid_deck(device, length, corner, temp, vds):
    polarity, _, width = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    text = "\n".join([
        header(corner, temp),
        f"vd d 0 {sign * vds}",
        "vg g 0 0",
        f"x1 d g 0 0 {device} w={width}u l={length}u {junctions(width)}",
        ".control",
        f"dc vg 0 {sign * 1.2} {sign * 0.02}",
        "let id = abs(i(vd))",
        "let gm = abs(deriv(id))",
        "wrdata gmid.out id gm",
        "print id gm > table.txt",
        ".endc",
    ])
    return text


def gmid(device, length, corner, temp, vds=0.6):
    polarity, _, width = DEVICES[device]
    name = f"gmid_{device}_{length}_{corner}_{temp}".replace(".", "p").replace("-", "m")
    text = gmid_deck(device, length, corner, temp, vds).replace("gmid.out", f"{name}.out").replace("table.txt", f"{name}.txt")
    simulate(name, text)
    rows = []
    for line in (BUILD / f"{name}.out").read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 4:
            vgs, current, _, conductance = map(float, parts[:4])
            rows.append((abs(vgs), current / width, conductance / current if current > 0 else math.nan))
    return rows


# DRIVE DELAY

def delay(device, corner, temp, vdd):
    """Time for a 1 um device at minimum length to swing 1 fF per um by vdd/2 with a full gate step."""
    polarity, lengths, _ = DEVICES[device]
    length = lengths[0]
    name = f"delay_{device}_{corner}_{temp}".replace("-", "m")
    if polarity == "n":
        body = [f"vs s 0 0", f"vgate g 0 pulse(0 {vdd} 10p 10p 10p 1n 2n)", f"x1 d g s 0 {device} w=1u l={length}u {junctions(1)}",
                f"cl d 0 1f ic={vdd}", f".ic v(d)={vdd}", ".tran 1p 600p uic",
                f".meas tran t_half when v(d)={vdd / 2} fall=1"]
    else:
        body = [f"vs s 0 {vdd}", f"vgate g 0 pulse({vdd} 0 10p 10p 10p 1n 2n)", f"x1 d g s s {device} w=1u l={length}u {junctions(1)}",
                "cl d 0 1f ic=0", ".ic v(d)=0", ".tran 1p 600p uic",
                f".meas tran t_half when v(d)={vdd / 2} rise=1"]
    values = simulate(name, "\n".join([header(corner, temp), *body]))
    return values["t_half"] - 10e-12


# MISMATCH

def mismatch(device, width, length, vgs, vds):
    """Spread of drain current over separate instances, each its own mismatch draw, at typical and 27 C."""
    polarity = DEVICES[device][0]
    sign = 1 if polarity == "n" else -1
    name = f"mm_{device}_{width}_{length}_{vgs}".replace(".", "p")
    lines = [header("tt", 27, True), ".option seed=11", f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}"]
    for index in range(SAMPLES):
        lines += [f"vm{index} d m{index} 0", f"x{index} m{index} g 0 0 {device} w={width}u l={length}u {junctions(width)}"]
    lines += [".control", "op"] + [f"print abs(i(vm{index}))" for index in range(SAMPLES)] + [".endc"]
    simulate(name, "\n".join(lines))
    currents = [float(value) for value in re.findall(r"abs\(i\(vm\d+\)\) = (\S+)", (BUILD / f"{name}.log").read_text())]
    if len(currents) != SAMPLES:
        raise RuntimeError(f"{name}: {len(currents)} of {SAMPLES} samples")
    logs = [math.log(current) for current in currents]
    mean = sum(logs) / len(logs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))
    return math.exp(mean), sigma


def write(name, title, columns, rows):
    text = [f"# {title}", "# generated by scripts/tables.py (make tables); do not edit", "\t".join(columns)]
    text += ["\t".join(value if isinstance(value, str) else f"{value:.4g}" for value in row) for row in rows]
    (OUT / name).write_text("\n".join(text) + "\n")


def main():
    spiceinit()
    OUT.mkdir(exist_ok=True)

    off = off_currents()
    write("off_current.txt", f"off current (A) at VGS 0, |VDS| {OFF_VDS} V, by device, W (um), L (um), corner and temperature (C)",
          ["device", "w_um", "l_um", "corner", "temp_c", "ioff_a"], off)
    access = [row for row in off if row[0] == "sg13_lv_nmos" and row[1] == 0.15 and row[3] == "ff" and row[4] == 85]
    best = min(access, key=lambda row: row[5])

    with concurrent.futures.ThreadPoolExecutor(os.cpu_count()) as pool:
        jobs = {(device, length, corner, temp): pool.submit(gmid, device, length, corner, temp)
                for device in DEVICES for length in DEVICES[device][1][:3]
                for corner, temp in (("tt", 27), ("ss", -40), ("ff", 85))}
        delays = {(device, corner, temp): pool.submit(delay, device, corner, temp, vdd)
                  for device in DEVICES for corner, temp, vdd in (("tt", 27, 1.2), ("ss", -40, 1.08), ("ff", 85, 1.32))}
        spreads = {key: pool.submit(mismatch, *key) for key in [("sg13_lv_nmos", 0.15, 0.13, 0.7, 0.6), ("sg13_lv_nmos", 0.15, 0.13, 0.0, 0.85),
                                                               ("sg13_lv_nmos", 0.3, 0.13, 0.7, 0.6), ("sg13_hv_pmos", 0.3, 0.45, 0.0, 0.85),
                                                               ("sg13_hv_pmos", 0.3, 0.45, 1.2, 0.05), ("sg13_lv_pmos", 2.0, 0.3, 0.6, 0.3)]}
    rows = []
    for (device, length, corner, temp), future in jobs.items():
        for vgs, density, ratio in future.result():
            rows.append((device, length, corner, temp, vgs, density, ratio))
    write("gmid.txt", "drain current per um (A/um) and gm/ID (1/V) against |VGS| (V) at |VDS| 0.6 V, W 1 um",
          ["device", "l_um", "corner", "temp_c", "vgs_v", "id_per_um", "gm_over_id"], rows)
    write("delay.txt", "time (s) for a 1 um device at minimum length to swing 1 fF by VDD/2 from a full gate step",
          ["device", "corner", "temp_c", "t_half_s"], [(*key, future.result()) for key, future in delays.items()])
    write("mismatch.txt", f"drain current over {SAMPLES} instances at tt, 27 C: median (A) and sigma of ln(ID)",
          ["device", "w_um", "l_um", "vgs_v", "vds_v", "id_median_a", "sigma_ln_id"],
          [(*key, *future.result()) for key, future in spreads.items()])

    print(f"access_ioff_ff_85c_pa = {best[5] * 1e12:.1f}  (sg13_lv_nmos W {best[1]} um L {best[2]} um, VGS 0, VDS {OFF_VDS} V)")
    print(f"access_ioff_256_na = {256 * best[5] * 1e9:.1f}")
    for row in sorted(access, key=lambda row: row[2]):
        print(f"  L {row[2]} um: {row[5] * 1e12:.1f} pA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
