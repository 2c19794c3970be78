"""The function pattern on the whole macro: benches/pattern.sp on both halves of the words, side by side.

signoff runs this once for each corner and sample, with its header and netlist. Each half is one ngspice
run on one thread of the whole macro, and the figure is the sum of the two halves' wrong bits.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

HALVES = (0, 1)
STOPS = ("Timestep too small", "timestep too small", "doAnalyses", "simulation(s) aborted")


def deck(setting, half):
    """One half's deck under signoff's header and netlist, which holds the logic's standard cells too."""
    body = spice.strip_includes((ROOT / "benches" / "pattern.sp").read_text())
    lines = [f"hakea pattern, half {half}",
             f".include {setting.header}",
             f".include {setting.netlist}",
             f".include {ROOT / 'cells' / 'hakea.spice'}",
             f".include {ROOT / 'benches' / 'trim_code.inc'}",
             f".include {ROOT / 'benches' / 'macro.inc'}",
             body,
             # the last definition of a parameter wins
             f".param half={half}",
             ".end"]
    path = setting.folder / f"pattern_half{half}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def errors(log, half):
    """Wrong bits of one half, or None where some sample was not measured."""
    text = log.read_text()
    for trouble in STOPS:
        if trouble in text:
            raise spice.SimulationError(f"half {half}: '{trouble}' in {log}")
    figures = spice.figures_in(text)
    if "unmeasured" in figures:
        print(f"unmeasured_half{half} = {figures['unmeasured']:.0f}")
        return None
    return spice.need(figures, ["bit_errors"], log.name)[0]


def main():
    try:
        setting = spice.Setting()
        runs = {}
        for half in HALVES:
            path = deck(setting, half)
            log = path.with_suffix(".log")
            with open(log, "w") as handle:
                runs[half] = (subprocess.Popen(["ngspice", "-b", path.name], cwd=setting.folder, stdout=handle,
                                               stderr=subprocess.STDOUT), log)
        codes = {half: process.wait() for half, (process, _) in runs.items()}
        for half, code in codes.items():
            if code != 0:
                raise spice.SimulationError(f"ngspice stopped on half {half} (exit {code}), see {runs[half][1]}")
        counts = {half: errors(log, half) for half, (_, log) in runs.items()}
    except (spice.SimulationError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for half, count in counts.items():
        if count is not None:
            print(f"bit_errors_half{half} = {count:.0f}")
    if any(count is None for count in counts.values()):
        print("some samples failed and the figures are withheld")
        return 1
    print(f"bit_errors = {sum(counts.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
