import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rnm  # noqa: E402

SCRIPT = Path(rnm.__file__)
SWEEP = np.linspace(0.0, 1.2, 601)


def inverter(x, threshold, high=1.2, width=0.02):
    return 0.5 * high * (1 - np.tanh((x - threshold) / width))


def inverse(y, threshold, high=1.2, width=0.02):
    y = np.clip(y, 1e-12, high - 1e-12)
    return threshold + width * np.arctanh(1 - 2 * y / high)


def brute_force(left_threshold, right_threshold):
    """Largest square per lobe by direct search: a square fits in the upper-left lobe when its lower-left
    corner lies right of the mirrored curve and its upper-right corner lies below the other curve."""
    def lobe(upper, lower_inverse):
        best = 0.0
        for y0 in np.linspace(0.0, 1.2, 1201):
            x0 = lower_inverse(y0)
            sides = np.linspace(0.0, 1.2, 12001)
            fits = y0 + sides <= upper(x0 + sides)
            if fits[0]:
                best = max(best, sides[np.argmin(fits) - 1] if not fits.all() else sides[-1])
        return best

    upper_left = lobe(lambda x: inverter(x, left_threshold), lambda y: inverter(y, right_threshold))
    lower_right = lobe(lambda x: inverter(x, right_threshold), lambda y: inverter(y, left_threshold))
    return upper_left, lower_right


def curves(left_threshold, right_threshold):
    return SWEEP, inverter(SWEEP, left_threshold), inverter(SWEEP, right_threshold)


def write_file(folder, columns, header=True):
    lines = [" v(sweep) v(out_left) v(out_right)"] if header else []
    lines += [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack(columns)]
    (folder / rnm.DATA_FILE).write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS
def test_symmetric_sharp_butterfly_is_half_the_swing():
    sweep = SWEEP
    sharp = inverter(sweep, 0.6, width=0.002)
    margin = rnm.read_noise_margin(sweep, sharp, sharp)
    assert abs(margin - 0.6) < 0.02


def test_lobes_match_direct_search():
    for left, right in ((0.5, 0.7), (0.7, 0.5), (0.45, 0.6)):
        upper, lower = rnm.lobe_squares(*curves(left, right))
        expected_upper, expected_lower = brute_force(left, right)
        assert abs(upper - expected_upper) < 0.005, (left, right, upper, expected_upper)
        assert abs(lower - expected_lower) < 0.005, (left, right, lower, expected_lower)


def test_smaller_lobe_is_taken_in_both_orders():
    first = rnm.read_noise_margin(*curves(0.5, 0.7))
    second = rnm.read_noise_margin(*curves(0.7, 0.5))
    upper, lower = rnm.lobe_squares(*curves(0.5, 0.7))
    assert upper != lower
    assert abs(first - min(upper, lower)) < 1e-12
    assert abs(first - second) < 0.005
    assert first < 0.55


def test_monostable_cell_is_negative():
    sweep = SWEEP
    held = 0.8 * inverter(sweep, 0.6)
    assert rnm.read_noise_margin(sweep, inverter(sweep, 0.6), held) > 0.15
    disturbed = 0.4 * inverter(sweep, 0.6)
    upper, lower = rnm.lobe_squares(sweep, inverter(sweep, 0.6), disturbed)
    assert upper > 0.3
    assert lower < -0.05
    assert rnm.read_noise_margin(sweep, inverter(sweep, 0.6), disturbed) == lower


# SCRIPT
def test_script_prints_margin(tmp_path):
    write_file(tmp_path, curves(0.5, 0.7))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "rnm_mv"
    assert abs(float(value) - 1000 * rnm.read_noise_margin(*curves(0.5, 0.7))) < 0.01


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_file(tmp_path, curves(0.6, 0.6))
    path = tmp_path / rnm.DATA_FILE
    path.write_text(path.read_text().replace("e-01", "e-0x", 3))
    assert run_script(tmp_path).returncode != 0
    path.write_text("")
    assert run_script(tmp_path).returncode != 0
    write_file(tmp_path, (SWEEP, inverter(SWEEP, 0.6)))
    assert run_script(tmp_path).returncode != 0


def test_missing_folder_variable_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import harness

    harness.run(globals())
