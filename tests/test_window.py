import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import window_map  # noqa: E402
import window_rnm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "window"
MapError = window_map.MapError


def expect_error(function, *args):
    try:
        function(*args)
    except MapError:
        return
    raise AssertionError(f"{function.__name__} accepted {args}")


def access_run(code, temperature, access_ns, errors=0, flips=0):
    return {"code": float(code), "temp": float(temperature)}, {"t_access_ns": access_ns, "read_errors": errors, "bit_flips": flips}


def margin_entry(mean, sigma):
    return {"mean": mean, "sigma": sigma, "samples": 30}


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


# LOGS
def test_figures_take_the_last_value_and_skip_measure_lines():
    figures = window_map.read_figures(CASES / "critpath_run.log")
    assert abs(figures["t_access_ns"] - 4.69573) < 1e-9
    assert figures["bit_flips"] == 1.0
    assert "output1" not in figures
    assert abs(figures["vwl_level"] - 0.5942756) < 1e-12


def test_garbled_figure_is_missing_and_stops_the_map():
    figures = window_map.read_figures(CASES / "critpath_garbled.log")
    assert "t_access_ns" not in figures
    runs = [({"code": 3.0, "temp": -40.0}, figures)]
    expect_error(window_map.access_by_code, runs, [3])


def test_missing_log_fails(tmp_path):
    expect_error(window_map.read_figures, tmp_path / "run.log")


def test_folder_names():
    assert window_map.folder_settings("slow_code_3.0_temp_-40.0", "slow") == {"code": 3.0, "temp": -40.0}
    assert window_map.folder_settings("fs_sample_12", "fs") == {"sample": 12.0}
    expect_error(window_map.folder_settings, "fast_code_3.0", "slow")
    expect_error(window_map.folder_settings, "slow_code_3.0_temp", "slow")
    expect_error(window_map.folder_settings, "slow_code_three", "slow")


def test_empty_or_missing_folder_fails(tmp_path):
    expect_error(window_map.bench_runs, tmp_path / "absent", "slow")
    expect_error(window_map.bench_runs, tmp_path, "slow")


def test_bench_runs_read_every_folder(tmp_path):
    shutil.copy(CASES / "critpath_run.log", tmp_path / "source.log")
    text = (tmp_path / "source.log").read_text()
    write_run(tmp_path, "slow_code_1.0_temp_85.0", text)
    write_run(tmp_path, "slow_code_1.0_temp_-40.0", text.replace("4.6957300000e+00", "5.2000000000e+00"))
    runs = window_map.bench_runs(tmp_path, "slow")
    table = window_map.access_by_code(runs, [1])
    assert table[1]["access"] == {-40: 5.2, 85: 4.69573}
    assert table[1]["bit_flips"] == 2


# ACCESS AND MARGIN TABLES
def test_access_keeps_each_temperature_in_either_order():
    runs = [access_run(2, 85, 4.8), access_run(2, -40, 2.4, flips=1)]
    for order in (runs, runs[::-1]):
        table = window_map.access_by_code(order, [2])
        assert table[2]["access"] == {-40: 2.4, 85: 4.8}
        assert table[2]["bit_flips"] == 1


def test_a_read_that_never_came_is_too_slow_but_a_silent_run_fails():
    slow = ({"code": 1.0, "temp": -40.0}, {"unmeasured": 4.0, "bit_flips": 0.0})
    table = window_map.access_by_code([slow, access_run(1, 85, 3.0)], [1])
    assert table[1]["access"][-40] == float("inf") and table[1]["read_errors"] == 1
    silent = ({"code": 1.0, "temp": -40.0}, {"bit_flips": 0.0})
    expect_error(window_map.access_by_code, [silent, access_run(1, 85, 3.0)], [1])
    no_flips = ({"code": 1.0, "temp": -40.0}, {"unmeasured": 4.0})
    expect_error(window_map.access_by_code, [no_flips, access_run(1, 85, 3.0)], [1])


def test_access_without_a_temperature_end_fails():
    expect_error(window_map.access_by_code, [access_run(2, -40, 2.4)], [2])
    expect_error(window_map.access_by_code, [access_run(2, -40, 2.4), access_run(2, 85, 2.4)], [2, 3])


def test_margin_mean_and_sigma():
    runs = [({"sample": float(index)}, {f"rnm_code{code}_mv": value * (code + 1) for code in range(2)}) for index, value in enumerate((10.0, 20.0, 30.0))]
    table = window_map.margins_by_code(runs, [0, 1])
    assert abs(table[0]["mean"] - 20.0) < 1e-12 and abs(table[0]["sigma"] - 10.0) < 1e-12
    assert abs(table[1]["mean"] - 40.0) < 1e-12 and abs(table[1]["sigma"] - 20.0) < 1e-12
    expect_error(window_map.margins_by_code, runs[:1], [0])
    expect_error(window_map.margins_by_code, runs, [0, 2])


# THE WINDOW
def window_case(access_ns, margins, flips=None):
    flips = flips or {}
    access = {code: {"access": {-40: value, 85: value / 2}, "read_errors": 0, "bit_flips": flips.get(code, 0)} for code, value in access_ns.items()}
    margin = {code: margin_entry(*values) for code, values in margins.items()}
    return access, margin


def test_midpoint_of_the_window_in_either_order():
    access_ns = {2: 10.0, 3: 5.2, 4: 4.9, 5: 2.6, 6: 2.0, 7: 1.8, 8: 1.5}
    margins = {2: (200, 10), 3: (180, 12), 4: (160, 16), 5: (140, 20), 6: (120, 24), 7: (100, 20), 8: (60, 30)}
    forward = window_map.choose_code(*window_case(access_ns, margins))
    backward = window_map.choose_code(*window_case(dict(reversed(access_ns.items())), dict(reversed(margins.items()))))
    assert forward[:3] == (4, 7, 5) and backward[:3] == (4, 7, 5)


def test_hot_access_counts():
    access, margin = window_case({3: 3.0, 4: 2.0}, {3: (100, 5), 4: (90, 5)})
    access[3]["access"][85] = 5.3
    assert window_map.choose_code(access, margin)[0] == 4


def test_flip_removes_a_code_from_both_edges():
    access, margin = window_case({3: 4.0, 4: 3.0, 5: 2.0}, {3: (100, 5), 4: (90, 5), 5: (80, 5)}, flips={5: 1})
    low, high, code, _ = window_map.choose_code(access, margin)
    assert (low, high, code) == (3, 4, 3)


def test_empty_window_keeps_the_margin_where_the_read_completes():
    access, margin = window_case({3: 6.0, 4: 5.5, 5: 4.0}, {3: (100, 10), 4: (50, 11), 5: (30, 12)})
    low, high, code, note = window_map.choose_code(access, margin)
    assert (low, high, code) == (5, 3, 3) and note.startswith("no window")


def test_empty_window_skips_a_stable_code_that_never_reads():
    access, margin = window_case({3: float("inf"), 4: 5.5, 5: 4.0}, {3: (100, 10), 4: (50, 11), 5: (30, 12)})
    access[3]["read_errors"] = 2
    low, high, code, note = window_map.choose_code(access, margin)
    assert (low, high, code) == (5, 3, 4) and "lowest code that reads" in note


def test_no_stable_code_takes_the_lowest_that_reads_in_either_order():
    margins = {3: (40, 10), 4: (60, 13), 5: (-5, 10)}
    for order in (margins, dict(reversed(margins.items()))):
        access, margin = window_case({5: 6.0, 4: 7.0, 3: float("inf")}, order)
        access[3]["read_errors"] = 1
        low, high, code, note = window_map.choose_code(access, margin)
        assert (low, high, code) == (None, None, 4) and "lowest code that reads" in note


def test_no_code_that_reads_stops_the_map():
    access, margin = window_case({3: float("inf"), 4: float("inf")}, {3: (100, 10), 4: (90, 10)})
    expect_error(window_map.choose_code, access, margin)


def test_resume_needs_every_run(tmp_path):
    write_run(tmp_path, "slow_sample_1", "x = 1\n")
    assert window_map.complete(tmp_path, 1)
    assert not window_map.complete(tmp_path, 2)
    assert not window_map.complete(tmp_path / "absent", 1)


# PER-CODE MARGIN SCRIPT
def butterfly(folder, code, shift):
    sweep = np.linspace(0.0, 1.2, 241)
    left = 0.6 * (1 - np.tanh((sweep - 0.6 - shift) / 0.02))
    right = 0.6 * (1 - np.tanh((sweep - 0.6 + shift) / 0.02))
    lines = [" v(sweep) v(out_left) v(out_right)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(sweep, left, right)]
    (folder / f"butterfly_{code}.txt").write_text("\n".join(lines) + "\n")


def run_rnm(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "window_rnm.py")], env=environment, capture_output=True, text=True)


def test_per_code_margins_fall_with_the_skew(tmp_path):
    for code in range(16):
        butterfly(tmp_path, code, 0.02 * code)
    result = run_rnm(tmp_path)
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()]
    assert len(values) == 16
    assert all(later < earlier for earlier, later in zip(values, values[1:]))
    for code, value in enumerate(values):
        expected = window_rnm.read_noise_margin(*window_rnm.load_curves(tmp_path / f"butterfly_{code}.txt"))
        assert abs(value - 1000 * expected) < 1e-3


def test_per_code_margin_with_a_missing_code_fails(tmp_path):
    for code in range(15):
        butterfly(tmp_path, code, 0.0)
    assert run_rnm(tmp_path).returncode != 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import harness

    harness.run(globals())
