import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import pattern  # noqa: E402
from harness import raises, run  # noqa: E402
from model import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pattern"


# ONE HALF'S LOG
def test_wrong_bits_of_a_half():
    assert pattern.errors(CASES / "clean.log", 0) == 0
    assert pattern.errors(CASES / "two_wrong.log", 1) == 2


def test_unmeasured_samples_give_no_count():
    assert pattern.errors(CASES / "unmeasured.log", 0) is None


def test_stopped_garbled_or_missing_log_fails():
    raises(spice.SimulationError, pattern.errors, CASES / "stopped.log", 1)
    raises(spice.SimulationError, pattern.errors, CASES / "garbled.log", 0)
    raises(OSError, pattern.errors, CASES / "absent.log", 0)


# RUN OUTSIDE SIGNOFF
def test_outside_signoff_fails():
    saved = {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
    for name in saved:
        del os.environ[name]
    try:
        assert pattern.main() == 1
    finally:
        os.environ.update(saved)


if __name__ == "__main__":
    run(globals())
