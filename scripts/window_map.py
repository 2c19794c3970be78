#!/usr/bin/env python3
"""Map the read window at each process corner on transistors, and write tables/window.txt."""

import argparse
import math
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.spice import figures_in  # noqa: E402
CONFIG = "signoff/hakea.toml"
PROCESS_NUMBER = {"typical": 0, "slow": 1, "fast": 2, "sf": 3, "fs": 4}  # the corners' proc parameter
CODES = range(16)
TEMPERATURES = (-40, 85)
ACCESS_LIMIT_NS = 5.0  # the specification's read access
MARGIN_LIMIT = 0.2  # the specification's sigma over mean of the read noise margin
ACCESS_FIGURES = ("t_access_ns", "read_errors", "bit_flips")


class MapError(Exception):
    pass


# READING RUNS
def read_figures(log):
    """Every 'name = number' line of an ngspice log; the last one printed under a name wins."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise MapError(f"cannot read {log}: {error}")
    return figures_in(text)


def folder_settings(name, corner):
    """The swept settings in a run folder's name, for example slow_code_3.0_temp_-40.0 or slow_sample_12."""
    if not name.startswith(corner + "_"):
        raise MapError(f"run folder {name} is not of corner {corner}")
    fields = name[len(corner) + 1 :].split("_")
    if len(fields) % 2:
        raise MapError(f"cannot read the settings of run folder {name}")
    settings = {}
    for key, value in zip(fields[::2], fields[1::2]):
        try:
            settings[key] = float(value)
        except ValueError:
            raise MapError(f"cannot read {key} in run folder {name}")
    return settings


def bench_runs(folder, corner):
    """(settings, figures) of every run of one bench at one corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MapError(f"no runs in {folder}")
    runs = []
    for run in sorted(folder.iterdir()):
        if run.is_dir():
            figures = read_figures(run / "run.log")
            if (run / "post.log").exists():
                figures.update(read_figures(run / "post.log"))  # a bench's post script writes there
            runs.append((folder_settings(run.name, corner), figures))
    if not runs:
        raise MapError(f"no runs in {folder}")
    return runs


def access_by_code(runs, codes):
    """Per code: access time at each temperature end, and read errors and flips summed over both."""
    table = {}
    for settings, figures in runs:
        if "code" not in settings or "temp" not in settings:
            raise MapError(f"an access run lacks its code or temperature: {settings}")
        if "bit_flips" not in figures:
            raise MapError(f"the access run at {settings} printed no bit_flips")
        if "t_access_ns" not in figures and figures.get("unmeasured", 0) > 0:
            # sae or the output never came within the cycle: the code is too slow, not a broken run
            figures = dict(figures, t_access_ns=math.inf, read_errors=1.0)
        missing = [name for name in ACCESS_FIGURES if name not in figures]
        if missing:
            raise MapError(f"the access run at {settings} printed no {', '.join(missing)}")
        entry = table.setdefault(int(settings["code"]), {"access": {}, "read_errors": 0, "bit_flips": 0})
        entry["access"][int(settings["temp"])] = figures["t_access_ns"]
        entry["read_errors"] += int(figures["read_errors"])
        entry["bit_flips"] += int(figures["bit_flips"])
    for code in codes:
        if code not in table or sorted(table[code]["access"]) != sorted(TEMPERATURES):
            raise MapError(f"code {code} lacks an access run at {TEMPERATURES} C")
    return table


def margins_by_code(runs, codes):
    """Per code: mean and sigma (mV) of the read noise margin over the samples."""
    samples = {code: [] for code in codes}
    for settings, figures in runs:
        for code in codes:
            name = f"rnm_code{code}_mv"
            if name not in figures:
                raise MapError(f"the margin run at {settings} printed no {name}")
            samples[code].append(figures[name])
    table = {}
    for code, values in samples.items():
        if len(values) < 2:
            raise MapError(f"code {code} has {len(values)} margin samples, at least 2 are needed")
        table[code] = {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "samples": len(values)}
    return table


# THE WINDOW
def margin_passes(entry):
    return entry["mean"] > 0 and entry["sigma"] / entry["mean"] <= MARGIN_LIMIT


def access_passes(entry):
    worst = max(entry["access"].values())
    return worst <= ACCESS_LIMIT_NS and entry["read_errors"] == 0 and entry["bit_flips"] == 0


def reads(entry):
    """The read completes within the clock's high phase with the right data and no flip, at both ends."""
    return all(math.isfinite(value) for value in entry["access"].values()) and entry["read_errors"] == 0 and entry["bit_flips"] == 0


def choose_code(access, margin):
    """(lowest code meeting access, highest code meeting the margin, chosen code, note).

    The code is midway between the two edges, rounded down. Where the window is empty, the code must still
    read: the highest code that reads and keeps the margin is taken, and failing that the lowest code that
    reads, which has the most margin of those that do.
    """
    fast_enough = [code for code in access if access_passes(access[code])]
    stable = [code for code in margin if margin_passes(margin[code]) and access[code]["bit_flips"] == 0]
    low = min(fast_enough) if fast_enough else None
    high = max(stable) if stable else None
    if low is not None and high is not None and low <= high:
        return low, high, (low + high) // 2, "midpoint of the window"
    reading = [code for code in access if reads(access[code])]
    reading_stable = [code for code in reading if code in stable]
    if reading_stable:
        return low, high, max(reading_stable), "no window: the highest code that reads and keeps the read margin"
    if reading:
        return low, high, min(reading), "no window and no code that both reads and keeps the margin: the lowest code that reads"
    raise MapError("no code reads within the cycle")


# OUTPUT
def table_text(results, command):
    lines = [
        f"# generated by scripts/window_map.py ({command}); do not edit",
        "# Read window of each process corner on the schematic. Access from the critpath bench at -40 and 85 C;",
        "# read noise margin from the window_margin bench at the corner's temperature over the samples listed;",
        "# flips are reads that changed the cell in the critpath bench at either temperature.",
        f"# A code is fast enough when access is at most {ACCESS_LIMIT_NS} ns at both ends with no error, and stable",
        f"# when the margin's mean is positive, sigma over mean is at most {MARGIN_LIMIT} and no read flipped the cell.",
        "# The chosen code is midway between the lowest fast code and the highest stable one. Where no window is",
        "# left, it is the highest code that reads (within the clock's high phase, right data, no flip) and is",
        "# stable, and failing that the lowest code that reads. inf: sae or the output never came in the cycle.",
        "",
    ]
    for corner, result in results.items():
        lines.append(f"corner {corner} (proc {PROCESS_NUMBER[corner]})")
        lines.append("code  access_-40_ns  access_85_ns  errors  flips  rnm_mean_mv  rnm_sigma_mv  sigma/mean  samples  fast  stable")
        for code in sorted(result["access"]):
            access, margin = result["access"][code], result["margin"][code]
            ratio = margin["sigma"] / margin["mean"] if margin["mean"] > 0 else math.inf
            lines.append(
                f"{code:4d}  {access['access'][-40]:13.3f}  {access['access'][85]:12.3f}  {access['read_errors']:6d}  "
                f"{access['bit_flips']:5d}  {margin['mean']:11.1f}  {margin['sigma']:12.1f}  {ratio:10.3f}  "
                f"{margin['samples']:7d}  {'yes' if access_passes(access) else 'no':>4}  "
                f"{'yes' if margin_passes(margin) and access['bit_flips'] == 0 else 'no':>6}"
            )
        low, high, code, note = result["choice"]
        lines.append(f"lowest fast code {low}, highest stable code {high}, chosen code {code} ({note})")
        final = result.get("final")
        if final:
            lines.append(
                f"at the chosen code, read_margin bench, {final['samples']} samples: mean {final['mean']:.1f} mV, "
                f"sigma {final['sigma']:.1f} mV, sigma/mean {final['sigma'] / final['mean'] if final['mean'] > 0 else math.inf:.3f}"
            )
        lines.append("")
    return "\n".join(lines)


# RUNS
def complete(folder, count):
    """The bench's runs are all there from an earlier map, each with its log."""
    folder = Path(folder)
    if not folder.is_dir():
        return False
    runs = [run for run in folder.iterdir() if run.is_dir() and (run / "run.log").exists()]
    return len(runs) == count


def signoff(bench, corner, out, extra, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(out)] + extra
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, check=False)
    return out / "spec" / bench


def final_margins(folder, corner):
    values = []
    for settings, figures in bench_runs(folder, corner):
        if "rnm_mv" not in figures:
            raise MapError(f"the read_margin run at {settings} printed no rnm_mv")
        values.append(figures["rnm_mv"])
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "samples": len(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(PROCESS_NUMBER))
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples a corner for the map")
    parser.add_argument("--final-samples", type=int, default=200, help="read_margin samples at the chosen code")
    parser.add_argument("--every", type=int, default=1, help="map every Nth code")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="build/window")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out, and run none")
    parser.add_argument("--resume", action="store_true", help="run only what an earlier map in --out left undone")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in PROCESS_NUMBER]
    if unknown:
        print(f"window_map.py: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    codes = list(CODES)[:: args.every]
    out = ROOT / args.out
    results = {}
    try:
        for corner in corners:
            access_out, margin_out = out / corner / "access", out / corner / "margin"
            if not args.reuse:
                code_list = ",".join(str(code) for code in codes)
                if not (args.resume and complete(access_out / "spec" / "critpath", 2 * len(codes))):
                    signoff("critpath", corner, access_out, ["--at", f"code={code_list}", "--at", "temp=-40,85"], args.cores)
                if not (args.resume and complete(margin_out / "spec" / "window_margin", args.samples)):
                    signoff("window_margin", corner, margin_out, ["--samples", str(args.samples)], args.cores)
            access = access_by_code(bench_runs(access_out / "spec" / "critpath", corner), codes)
            margin = margins_by_code(bench_runs(margin_out / "spec" / "window_margin", corner), codes)
            results[corner] = {"access": access, "margin": margin, "choice": choose_code(access, margin)}

        # the die's codes are the model's (make trim); the map's own choice gets its margin run here
        for corner in corners:
            chosen = results[corner]["choice"][2]
            final_out = out / corner / "final"
            if not args.reuse and not (args.resume and complete(final_out / "spec" / "read_margin", args.final_samples)):
                signoff("read_margin", corner, final_out, ["--samples", str(args.final_samples), "--at", f"code={chosen}"],
                        args.cores)
            results[corner]["final"] = final_margins(final_out / "spec" / "read_margin", corner)
    except MapError as error:
        print(f"window_map.py: {error}", file=sys.stderr)
        return 1

    command = f"--samples {args.samples} --final-samples {args.final_samples} --every {args.every}"
    (ROOT / "tables" / "window.txt").write_text(table_text(results, command))
    for corner in corners:
        print(corner, results[corner]["choice"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
