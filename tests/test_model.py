import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from harness import raises, run  # noqa: E402
from model import core, equations, spice, trim, waveform  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# WAVEFORMS
def test_ramp_slope():
    table = waveform.read_table(CASES / "ramp_step.txt", ["v(ramp)"])
    slope = waveform.slope(table["time"], table["v(ramp)"], 0.5e-9, 1.5e-9)
    assert abs(slope - 0.05e9) < 1e3, slope


def test_step_time_and_edge():
    table = waveform.read_table(CASES / "ramp_step.txt", ["v(step)"])
    moment = waveform.crossing(table["time"], table["v(step)"], 0.5, "rise")
    assert 1.19e-9 < moment < 1.2e-9, moment
    raises(waveform.WaveformError, waveform.crossing, table["time"], table["v(step)"], 0.5, "fall")


def test_value_at_and_bounds():
    table = waveform.read_table(CASES / "ramp_step.txt")
    assert abs(waveform.value_at(table["time"], table["v(ramp)"], 1e-9) - 0.05) < 1e-9
    raises(waveform.WaveformError, waveform.value_at, table["time"], table["v(ramp)"], 3e-9)


def test_worst_error_either_order():
    assert abs(waveform.worst_error_pct([40, 30], [35, 35]) - 100 * 5 / 35) < 1e-9
    assert abs(waveform.worst_error_pct([30, 40], [35, 35]) - 100 * 5 / 35) < 1e-9
    assert abs(waveform.worst_error_pct([36, 40], [40, 36]) - 100 * 4 / 36) < 1e-9
    assert abs(waveform.worst_error_pct([40, 36], [36, 40]) - 100 * 4 / 36) < 1e-9


def test_missing_and_garbled_files_fail(tmp_path):
    raises(waveform.WaveformError, waveform.read_table, tmp_path / "absent.txt")
    raises(waveform.WaveformError, waveform.read_table, CASES / "garbled.txt")
    raises(waveform.WaveformError, waveform.read_table, CASES / "no_names.txt")
    raises(waveform.WaveformError, waveform.read_table, CASES / "ramp_step.txt", ["v(other)"])


# EQUATIONS
def constant_access(current):
    return lambda level, drain, bitline: equations.np.where(equations.np.asarray(drain) > bitline, current, 0.0)


def no_pull_up(supply, gate, node):
    return 0.0


def test_bitline_of_a_constant_current():
    # 1 uA into 25 fF rises 40 mV a ns; the low node at ground gives the reference nothing
    times, differential = equations.cell_read(constant_access(1e-6), no_pull_up, lambda moment: 0.5,
                                              lambda moment: 1.2, lambda moment: 1.2, lambda moment: 0.0,
                                              4e-15, 25e-15, 2e-9)
    assert abs(differential[-1] - 0.08) < 1e-4, differential[-1]
    assert abs(times[-1] - 2e-9) < 1e-15


def test_lifted_low_node_feeds_the_reference():
    # a low node lifted to 0.1 V on 5 fF gives at most 0.5 fC, 20 mV on 25 fF, against the sensed side
    times, differential = equations.cell_read(constant_access(1e-6), no_pull_up, lambda moment: 0.5,
                                              lambda moment: 1.2, lambda moment: 1.2, lambda moment: 0.1,
                                              5e-15, 25e-15, 2e-9)
    assert abs(differential[-1] - (0.08 - 0.0167)) < 2e-3, differential[-1]
    # the bitlines' start sets the sign of the differential before the wordline acts
    times, differential = equations.cell_read(constant_access(0.0), no_pull_up, lambda moment: 0.5,
                                              lambda moment: 1.2, lambda moment: 1.2, lambda moment: 0.0,
                                              5e-15, 25e-15, 1e-9, start=(-0.03, -0.02))
    assert abs(differential[-1] + 0.01) < 1e-9, differential[-1]


def test_hold_node_with_the_kit_conductance():
    # no channel leakage: the two 1e-15 S terms split VRET in half
    low = [0.002 * index for index in range(401)]
    vret = 0.8
    pull_up = [equations.KIT_CONDUCTANCE * (vret - volt) for volt in low]
    access = [equations.KIT_CONDUCTANCE * volt for volt in low]
    voltage, up, down = equations.hold_low_node(low, pull_up, access, vret)
    assert abs(voltage - 0.4) < 1e-3, voltage
    # 0.1 fA more on the access side pulls the node down by 0.1 fA over 2 fS
    access = [equations.KIT_CONDUCTANCE * volt + 1e-16 for volt in low]
    voltage, _, down = equations.hold_low_node(low, pull_up, access, vret)
    assert abs(voltage - 0.35) < 1e-3, voltage
    assert abs(down - 1e-16) < 1e-20, down


def test_disturb_boundary_and_sign():
    assert abs(equations.disturb_boundary([0.4, 0.5, 0.6], [0.2, 0.1, -0.1]) - 0.55) < 1e-9
    assert equations.disturb_boundary([0.4, 0.5], [0.2, 0.1]) is None
    assert equations.flip_probability(0.2, 0.04) < 1e-6 < equations.flip_probability(-0.01, 0.04)


def test_read_fail_against_the_offset():
    # A read whose differential does not depend on the cell misses as often as the offset passes it.
    fixed = lambda shifts: equations.np.full(len(shifts), 0.03)
    assert abs(equations.read_fail_probability(fixed, 0.01, 0.01) - equations.normal_tail(3.0)) < 1e-12
    # A mean offset counts against the read, whichever its sign.
    for mean in (0.005, -0.005):
        assert abs(equations.read_fail_probability(fixed, 0.01, 0.01, mean) - equations.normal_tail(2.5)) < 1e-12


# TRIM
def rows(fast, intact):
    table = []
    for code in range(16):
        table.append({"code": code, "t_access_ns": 4.0 if code >= fast else 7.0, "read_yield": 1.0,
                      "flip_per_bit": 0.0 if code <= intact else 1e-3, "die_yield": 1.0})
    return table


def test_window_midpoint_and_crossing():
    assert core.window(rows(4, 10)) == (4, 10, 7)
    assert core.window(rows(10, 4)) == (10, 4, 10)


def test_die_codes_and_garbled_trim_file(tmp_path):
    assert core.die_codes(CASES / "trim_code_sample.inc") == {0: 6, 1: 7, 2: 5, 3: 8, 4: 4}
    broken = tmp_path / "trim_code.inc"
    broken.write_text(".param die_code = {proc == 0 ? 6 : 7}\n")
    raises(spice.SimulationError, core.die_codes, broken)
    raises(spice.SimulationError, core.die_codes, tmp_path / "absent.inc")


def test_trim_stops_on_a_missing_run_and_writes_nothing(tmp_path):
    before = (ROOT / "benches" / "trim_code.inc").read_text()
    raises(spice.SimulationError, trim.write, tmp_path)
    assert (ROOT / "benches" / "trim_code.inc").read_text() == before


def test_generated_file_rewritten_only_on_change(tmp_path):
    path = tmp_path / "trim_code.inc"
    trim.replace_if_changed(path, "one\n")
    stamp = path.stat().st_mtime_ns
    trim.replace_if_changed(path, "one\n")
    assert path.stat().st_mtime_ns == stamp and path.read_text() == "one\n"
    trim.replace_if_changed(path, "two\n")
    assert path.read_text() == "two\n" and not (tmp_path / "trim_code.inc.new").exists()


def test_trim_window_margin_to_the_nearer_edge():
    asked = []

    def reads(code):
        asked.append(code)
        return 4 <= code

    def keeps(code):
        return code <= 10

    assert trim.code_margin(6, reads, keeps) == 2
    assert trim.code_margin(9, reads, keeps) == 1
    assert trim.code_margin(5, reads, keeps) == 1
    asked.clear()
    assert trim.code_margin(8, reads, keeps) == 2 and min(asked) == 6
    assert trim.code_margin(2, reads, keeps) == -2
    assert trim.code_margin(13, reads, keeps) == -3
    assert trim.code_margin(0, lambda code: True, keeps) == 0
    assert trim.code_margin(15, reads, lambda code: True) == 0
    assert trim.code_margin(3, lambda code: False, keeps) == -13


def test_trim_rejects_a_garbled_table(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("code,vwl_mv\n0,400\n")
    raises(spice.SimulationError, trim.read_codes, table)


if __name__ == "__main__":
    run(globals())
