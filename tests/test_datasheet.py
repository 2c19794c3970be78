#!/usr/bin/env python3
"""Tests of scripts/datasheet.py on the inputs in tests/cases/sheet."""

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import datasheet  # noqa: E402
import harness  # noqa: E402
from test_plots import CASES, CORNERS, edited, signoff_copy  # noqa: E402

SheetError = datasheet.SheetError
PICTURES = ["wordline_level.png", "read_window_typical.png", "read_window_slow.png", "bitline.png",
            "retention_temperature.png", "column_layout.png"]


def trim_text(processes=("tt", "ss"), chosen=None, change=None):
    """A trim table with known figures: the code's yield is code / 20 at tt and code / 40 at ss."""
    chosen = chosen or {"tt": 6, "ss": 9}
    lines = ["process,code,vwl_mv,t_access_ns,read_fail_per_bit,flip_per_bit,die_yield,chosen"]
    for number, process in enumerate(processes):
        for code in range(16):
            yield_ = code / (20 * (number + 1))
            lines.append(f"{process},{code},{400 + 30 * code},{9 - 0.4 * code:.3g},{1e-6 / (code + 1):.3g},{1e-9 * code:.3g},"
                         f"{yield_:.4g},{int(code == chosen[process])}")
    text = "\n".join(lines) + "\n"
    return text.replace(*change) if change else text


def judged(report_changes=None):
    config = datasheet.read_config(CASES / "config.toml")
    values = datasheet.read_values(CASES / "signoff/spec/values.csv")
    report = datasheet.read_report(CASES / "signoff/report.json")
    for name, status in (report_changes or {}).items():
        report["items"][name]["status"] = status
    return {result["row"]["name"]: result for result in datasheet.judge(config, values, report)}


# JUDGING
def test_worst_takes_least_headroom_in_either_order():
    most = {"max": 80}
    least = {"min": 0}
    both = {"min": 20, "max": 40}
    assert datasheet.worst(most, [3.0, 9.0]) == 9.0 and datasheet.worst(most, [9.0, 3.0]) == 9.0
    assert datasheet.worst(least, [3.0, 9.0]) == 3.0 and datasheet.worst(least, [9.0, 3.0]) == 3.0
    assert datasheet.worst(both, [30.5, 23.99]) == 23.99 and datasheet.worst(both, [23.99, 30.5]) == 23.99
    assert datasheet.worst(both, [21.0, 39.5]) == 39.5 and datasheet.worst(both, [39.5, 21.0]) == 39.5
    assert datasheet.worst(most, [-18.9, -4.4]) == -4.4


def test_within_the_limits():
    assert datasheet.within({"max": 5}, 5.0) and not datasheet.within({"max": 5}, 5.01)
    assert datasheet.within({"min": 20, "max": 40}, 20.0) and not datasheet.within({"min": 20, "max": 40}, 19.9)
    assert not datasheet.within({"min": 0}, -0.1)


def test_places_of_figures():
    assert datasheet.parse_where("slow temp=-40", CORNERS) == ("slow", (("temp", "-40"),), None)
    assert datasheet.parse_where("slow sample 60", CORNERS) == ("slow", (), ("sample", 60))
    assert datasheet.parse_where("typical, sigma/mean of 200 samples", CORNERS) == ("typical", (), ("sigma/mean", 200))
    where = datasheet.parse_where("typical temp=85 vdd=1.32 vret=0.75", CORNERS)
    assert where[1] == (("temp", "85"), ("vdd", "1.32"), ("vret", "0.75"))
    assert datasheet.condition_text(where[1], None) == "85 C, VDD 1.32 V, VRET 0.75 V"
    for garbled in ("fast", "slow temp", "slow sample", "slow, mean of samples", ""):
        harness.raises(SheetError, datasheet.parse_where, garbled, CORNERS)


def test_rows_by_corner_with_worst_sample_and_source():
    results = judged()
    hold = results["hold_low_node"]["lines"]
    assert [line["corner"] for line in hold] == ["typical", "slow"]
    assert hold[0]["figure"] == 0.0511 and hold[1]["figure"] == 230.185
    assert hold[1]["condition"] == "worst of 3 samples" and not hold[1]["met"] and hold[0]["met"]
    access = results["read_access"]["lines"]
    assert [(line["condition"], line["figure"], line["met"]) for line in access] == [("-40 C", 6.6598, False), ("85 C", 8.6801, False)]
    assert results["read_margin"]["lines"][0]["condition"] == "sigma/mean of 200 samples"
    step = results["wlgen_step"]
    assert step["met"] and step["lines"][1]["figure"] == 23.9856 and step["lines"][1]["from"] == "extracted layout"
    assert results["decoder_read_level"]["lines"][0]["from"] == "configured netlist"
    assert results["function_corners"]["lines"][0]["from"] == "schematic"
    model = results["model_bitline"]
    assert model["model"] and not model["lines"] and not model["met"]
    assert model["text"] == "there is no [[bench]] named model yet"
    assert not results["retention_leakage_stretch"]["met"] and results["retention_leakage"]["met"]
    assert results["retention_leakage"]["row"]["origin"] == "specification"
    assert results["wlgen_step"]["row"]["origin"] == "design"


def test_judgement_against_signoff_disagreeing_fails():
    harness.raises(SheetError, judged, {"retention_leakage": "fail"})
    harness.raises(SheetError, judged, {"hold_low_node": "pass"})


# INPUTS
def test_garbled_values_fail(tmp_path):
    source = CASES / "signoff/spec/values.csv"
    for index, (old, new) in enumerate([("443.75886719", "443.7.5"), ("row,where,value,unit,netlist", "row,where,value"),
                                        ("23.9856,mV,layout", "23.9856,mV"), ("-4.4157,mV,configured", "-4.4157,mV,drawn"),
                                        ("6.6598", "nan"), ("slow temp=85", "slow temp 85"), (",6.6598,ns,", ",6.6598,mV,")]):
        path = edited(tmp_path, source, f"v{index}.csv", old, new)
        try:
            values = datasheet.read_values(path)
            report = datasheet.read_report(CASES / "signoff/report.json")
            datasheet.judge(datasheet.read_config(CASES / "config.toml"), values, report)
        except SheetError:
            continue
        raise AssertionError(f"values.csv with {new!r} for {old!r} was accepted")
    harness.raises(SheetError, datasheet.read_values, tmp_path / "absent.csv")


def test_values_of_an_unknown_row_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "signoff/spec/values.csv").read_text() + "sense_node_cap,typical,25.03,fF,schematic\n")
    report = datasheet.read_report(CASES / "signoff/report.json")
    harness.raises(SheetError, datasheet.judge, datasheet.read_config(CASES / "config.toml"), datasheet.read_values(path), report)


def test_report_missing_or_garbled_fails(tmp_path):
    harness.raises(SheetError, datasheet.read_report, tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    harness.raises(SheetError, datasheet.read_report, tmp_path / "report.json")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"lock": {}}}))
    harness.raises(SheetError, datasheet.read_report, tmp_path / "report.json")


def test_report_statuses_and_date(tmp_path):
    report = datasheet.read_report(signoff_copy(tmp_path) / "report.json")
    assert report["verdict"] == "OPEN" and report["date"] == "2026-12-25"
    assert report["items"]["read_access"]["status"] == "fail"
    assert report["stretch"] == {"retention_leakage_stretch": False}


def test_pending_reasons_cut_to_the_figure(tmp_path):
    rows = datasheet.read_pending(CASES / "pending")
    assert [key for key, _ in rows] == ["hakea:spec:read_access", "hakea:spec:model_bitline", "corner_crossings"]
    short = [datasheet.short_reason(reason) for _, reason in rows]
    assert short[0] == "6.53 ns at -40 C and 8.44 ns at 85 C at code 7 (critpath bench, schematic; tables/window.txt)"
    assert short[1] == "no model bench yet: the Python model is not built"
    assert short[2] == ("block benches at the crossings of the ranges (make crossings; design notes, Corner crossings): "
                        "hold 179.6 mV at slow_cold_high")
    long = "first " + "word " * 50 + "(inside, a comma) then, a top comma " + "more " * 40 + "end"
    cut = datasheet.short_reason(long)
    assert cut.endswith("then (shortened)") and len(cut) <= datasheet.SHORT_REASON + 12
    (tmp_path / "pending").write_text("hakea:spec:read_access\n")
    harness.raises(SheetError, datasheet.read_pending, tmp_path / "pending")
    harness.raises(SheetError, datasheet.read_pending, tmp_path / "absent")


def test_readme_opening_pins_and_clock(tmp_path):
    readme = datasheet.read_readme(CASES / "README.md")
    assert readme["opening"] == "hakea-retain is a 256-bit semi-static SRAM hard macro. Its main figure is retention leakage per bit."
    assert readme["pins"][0] == ["Pin", "Direction", "Description"]
    assert [row[0] for row in readme["pins"][1:]] == ["CLK", "TRIM[3:0]", "VRET"]
    assert readme["notes"] == ["TRIM must be static while `READY` is high."]
    assert datasheet.clock_mhz(readme["pins"]) == 50.0
    path = edited(tmp_path, CASES / "README.md", "a.md", "## Pins", "## Ports")
    harness.raises(SheetError, datasheet.read_readme, path)
    path = edited(tmp_path, CASES / "README.md", "b.md", "50 MHz", "fifty megahertz")
    harness.raises(SheetError, datasheet.clock_mhz, datasheet.read_readme(path)["pins"])


def test_trim_table_codes_and_yield(tmp_path):
    assert datasheet.read_trim(tmp_path / "trim.csv", ["tt", "ss"]) is None
    (tmp_path / "trim.csv").write_text(trim_text())
    trim = datasheet.read_trim(tmp_path / "trim.csv", ["tt", "ss"])
    assert [code for code, entry in trim["tt"].items() if entry["chosen"]] == [6]
    assert [code for code, entry in trim["ss"].items() if entry["chosen"]] == [9]
    assert trim["tt"][10]["die_yield"] == 0.5 and trim["ss"][10]["die_yield"] == 0.25
    assert trim["ss"][3]["vwl_mv"] == 490.0


def test_garbled_trim_table_fails(tmp_path):
    path = tmp_path / "trim.csv"
    cases = [
        trim_text(processes=("tt",)),
        trim_text(change=("tt,6,580,6.6,1.43e-07,6e-09,0.3,1", "tt,6,580,6.6,1.43e-07,6e-09,0.3,0")),
        trim_text(change=("tt,7,610,6.2,1.25e-07,7e-09,0.35,0", "tt,7,610,6.2,1.25e-07,7e-09,0.35,1")),
        trim_text(change=("tt,7,", "tt,6,")),
        trim_text(change=("ss,15,850,3,6.25e-08,1.5e-08,0.375,0", "ss,15,850,3,6.25e-08,1.5e-08,1.375,0")),
        trim_text(change=("ss,4,520", "ss,4,5x0")),
        trim_text(change=("process,code", "code,process")),
        trim_text(change=("ss,2,", "ff,2,")),
    ]
    for index, text in enumerate(cases):
        path.write_text(text)
        try:
            datasheet.read_trim(path, ["tt", "ss"])
        except SheetError:
            continue
        raise AssertionError(f"garbled trim table {index} was accepted")


# WHOLE SCRIPT
def arguments(tmp_path, signoff, **changes):
    doc = tmp_path / "doc"
    if not doc.exists():
        doc.mkdir()
        for name in PICTURES:
            (doc / name).write_bytes(b"\x89PNG\r\n\x1a\n")
    chosen = {"config": CASES / "config.toml", "signoff": signoff, "pending": CASES / "pending", "readme": CASES / "README.md",
              "trim": tmp_path / "trim.csv", "window": CASES / "window.txt", "retention": CASES / "retention_temperature.txt",
              "doc": doc, "output": doc / "datasheet.rst"} | changes
    return [word for key, value in chosen.items() for word in (f"--{key}", str(value))]


def test_datasheet_from_the_run(tmp_path):
    assert datasheet.main(arguments(tmp_path, signoff_copy(tmp_path))) == 0
    text = (tmp_path / "doc/datasheet.rst").read_text()
    assert text.startswith(".. generated by scripts/datasheet.py")
    for expected in ("signoff run, 2026-12-25", "verdict was OPEN", "**hold_low_node**", "230.2 mV", "worst of 3 samples",
                     "at most 80 mV", "20 to 40 mV", "``hakea:spec:read_access``", "(critpath bench, schematic; tables/window.txt)",
                     "is not yet generated", "typical 5, slow 7", ".. figure:: bitline.png", "VRET 0.85 V",
                     "   * - VDD\n     - 1.08\n     - 1.2\n     - 1.2\n     - V", "     - 50\n",
                     "   * - -40\n     - 22.7\n     - 0.22\n     - 5.59\n"):
        assert expected in text, expected
    assert "Attempts" not in text
    results = text[text.index("Rows of the specification") : text.index("Stretch rows")]
    assert "**wlgen_step**" not in results and "**retention_leakage_stretch**" not in results


def test_datasheet_with_trim_table(tmp_path):
    (tmp_path / "trim.csv").write_text(trim_text())
    assert datasheet.main(arguments(tmp_path, signoff_copy(tmp_path))) == 0
    text = (tmp_path / "doc/datasheet.rst").read_text()
    assert "not yet generated" not in text
    assert "   * - tt\n     - 6\n     - 580.0" in text and "   * - ss\n     - 9\n     - 670.0" in text
    assert "   * - 10\n     - 0.5\n     - 0.25" in text


def test_datasheet_without_bitline_says_so(tmp_path):
    signoff = signoff_copy(tmp_path)
    shutil.rmtree(signoff / "spec/model")
    assert datasheet.main(arguments(tmp_path, signoff)) == 0
    text = (tmp_path / "doc/datasheet.rst").read_text()
    assert "bitline.png" not in text and "is not drawn yet" in text


def test_datasheet_writes_nothing_on_a_bad_input(tmp_path):
    signoff = signoff_copy(tmp_path)
    output = tmp_path / "doc/datasheet.rst"
    (tmp_path / "trim.csv").write_text(trim_text(change=("tt,7,", "tt,6,")))
    assert datasheet.main(arguments(tmp_path, signoff)) == 1
    (tmp_path / "trim.csv").unlink()
    (tmp_path / "doc/column_layout.png").unlink()
    assert datasheet.main(arguments(tmp_path, signoff)) == 1
    (tmp_path / "doc/column_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    (signoff / "report.json").write_text("{")
    assert datasheet.main(arguments(tmp_path, signoff)) == 1
    (signoff / "report.json").unlink()
    assert datasheet.main(arguments(tmp_path, signoff)) == 1
    assert not output.exists()


if __name__ == "__main__":
    harness.run(globals())
