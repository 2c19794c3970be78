#!/usr/bin/env python3
"""Write doc/datasheet.rst from the last signoff run of signoff/hakea.toml and the committed tables."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TRIM_COLUMNS = ["process", "code", "vwl_mv", "t_access_ns", "read_fail_per_bit", "flip_per_bit", "die_yield", "chosen"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
MODEL_FIGURES = ("model.", "trim.")
CONDITION_WORDS = {"temp": ("", " C"), "vdd": ("VDD ", " V"), "vret": ("VRET ", " V")}
SHORT_REASON = 300  # characters of a pending reason kept in the datasheet


class SheetError(Exception):
    pass


# SIGNOFF RESULTS
def read_report(path):
    """Verdict, row statuses and run date of a signoff report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SheetError(f"cannot read the signoff report {path}: {error}")
    try:
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = [str(note) for note in spec.get("notes", [])]
    except (KeyError, TypeError) as error:
        raise SheetError(f"{path} is not a signoff report: no {error}")
    stretch = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if match:
            stretch[match.group(1)] = match.group(2) == "met"
    try:
        date = plots.run_date(path.parent)
    except plots.PlotError as error:
        raise SheetError(str(error))
    return {"verdict": verdict, "items": items, "stretch": stretch, "date": date}


def read_values(path):
    """Rows of spec/values.csv, with each value as a number."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise SheetError(f"cannot read {path}: {error}")
    if not table or table[0] != VALUE_COLUMNS:
        raise SheetError(f"{path}: the header must be {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise SheetError(f"{path}:{number}: {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
        entry = dict(zip(VALUE_COLUMNS, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise SheetError(f"{path}:{number}: the value {entry['value']!r} is not a number")
        if not math.isfinite(entry["value"]):
            raise SheetError(f"{path}:{number}: the value is not finite")
        if entry["netlist"] not in NETLISTS:
            raise SheetError(f"{path}:{number}: unknown netlist {entry['netlist']!r}")
        values.append(entry)
    return values


def parse_where(where, corners):
    """(corner, conditions, detail) of a values.csv place, for example 'slow temp=-40' or 'sf sample 60'."""
    match = re.fullmatch(r"(\S+)((?: [A-Za-z_]\w*=\S+)*)(?: sample (\d+)|, ([\w/]+) of (\d+) samples)?", where)
    if not match or match.group(1) not in corners:
        raise SheetError(f"cannot read the place {where!r} of a figure")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in match.group(2).split())
    if match.group(3):
        detail = ("sample", int(match.group(3)))
    elif match.group(4):
        detail = (match.group(4), int(match.group(5)))
    else:
        detail = None
    return match.group(1), conditions, detail


# CONFIGURATION AND OPEN ITEMS
def read_config(path):
    """Corners and [[spec]] rows of the configuration, each row with its limit."""
    try:
        config = plots.read_config(path)
    except plots.PlotError as error:
        raise SheetError(str(error))
    for row in config["rows"]:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise SheetError(f"{path}: a [[spec]] row lacks its name, figure or limit: {row.get('name', row)}")
    return config


def read_pending(path):
    """(key, reason) of each row of signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise SheetError(f"{path}:{number}: a pending row needs a key and a reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def short_reason(reason):
    """The first clause of a pending reason, cut at a sentence end or semicolon outside parentheses, and where
    it is still long, at a comma or else a space outside parentheses."""
    depth, cuts = 0, {",": [], " ": []}
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in ".;" and reason[index + 1 : index + 2] in (" ", ""):
            reason = reason[:index]
            break
        if depth == 0 and character in cuts and index < SHORT_REASON:
            cuts[character].append(index)
    reason = reason.strip().rstrip(".;:")
    if len(reason) > SHORT_REASON:
        cut = (cuts[","] or cuts[" "] or [SHORT_REASON])[-1]
        reason = reason[:cut].rstrip(",;: ") + " (shortened)"
    return reason


# README
def read_readme(path):
    """The opening paragraph, the pin table and the notes under it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error}")
    opening, index = [], 0
    while index < len(lines) and not lines[index].startswith("# "):
        index += 1
    index += 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    while index < len(lines) and lines[index].strip() and not lines[index].startswith("#"):
        opening.append(lines[index].strip())
        index += 1
    if not opening:
        raise SheetError(f"{path} has no opening paragraph under its title")
    try:
        start = lines.index("## Pins") + 1
    except ValueError:
        raise SheetError(f"{path} has no '## Pins' section")
    section = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        section.append(line)
    table = [line for line in section if line.startswith("|")]
    if len(table) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].replace(" ", "")):
        raise SheetError(f"{path}: the Pins section has no table")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in table]
    if any(len(row) != len(cells[0]) for row in cells):
        raise SheetError(f"{path}: the pin table's rows differ in length")
    after = "\n".join(line for line in section if not line.startswith("|")).strip()
    notes = [" ".join(paragraph.split()) for paragraph in re.split(r"\n\s*\n", after) if paragraph.strip()]
    return {"opening": " ".join(opening), "pins": [cells[0]] + cells[2:], "notes": notes}


def clock_mhz(pins):
    for row in pins[1:]:
        if row[0] == "CLK":
            match = re.search(r"(\d+(?:\.\d+)?) MHz", " ".join(row))
            if match:
                return float(match.group(1))
    raise SheetError("the pin table gives no clock frequency for CLK")


# TRIM
def read_trim(path, processes):
    """Rows of tables/trim.csv by process, or None when make trim has not written it."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        with open(path, newline="") as stream:
            table = [fields for fields in csv.reader(stream) if fields]
    except (OSError, csv.Error) as error:
        raise SheetError(f"cannot read {path}: {error}")
    if not table or [field.strip() for field in table[0]] != TRIM_COLUMNS:
        raise SheetError(f"{path}: the header must be {','.join(TRIM_COLUMNS)}")
    trim = {process: {} for process in processes}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(TRIM_COLUMNS):
            raise SheetError(f"{path}:{number}: {len(fields)} fields, {len(TRIM_COLUMNS)} expected")
        entry = dict(zip(TRIM_COLUMNS, (field.strip() for field in fields)))
        if entry["process"] not in trim:
            raise SheetError(f"{path}:{number}: unknown process {entry['process']!r}")
        try:
            code, chosen = int(entry["code"]), int(entry["chosen"])
            numbers = {name: float(entry[name]) for name in TRIM_COLUMNS[2:7]}
        except ValueError:
            raise SheetError(f"{path}:{number}: cannot read {','.join(fields)}")
        if code not in plots.CODES or chosen not in (0, 1):
            raise SheetError(f"{path}:{number}: code {code} or chosen {chosen} out of range")
        if any(math.isnan(value) for value in numbers.values()) or not math.isfinite(numbers["vwl_mv"]):
            raise SheetError(f"{path}:{number}: a figure is not a number")
        rates = (numbers["read_fail_per_bit"], numbers["flip_per_bit"])
        if not 0 <= numbers["die_yield"] <= 1 or not all(0 <= rate <= 1 for rate in rates):
            raise SheetError(f"{path}:{number}: a yield or a rate outside 0 to 1")
        if code in trim[entry["process"]]:
            raise SheetError(f"{path}:{number}: code {code} of {entry['process']} appears twice")
        trim[entry["process"]][code] = dict(numbers, chosen=chosen)
    for process, codes in trim.items():
        if sorted(codes) != list(plots.CODES):
            raise SheetError(f"{path}: process {process} does not have every code from 0 to 15")
        if sum(entry["chosen"] for entry in codes.values()) != 1:
            raise SheetError(f"{path}: process {process} needs exactly one chosen code")
    return trim


# JUDGING
def limit_text(row, unit):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def headroom(row, value):
    """Distance to the nearer limit, negative outside; the worst value has the least."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room)


def worst(row, values):
    return min(values, key=lambda value: headroom(row, value))


def figure_text(value):
    return "0" if value == 0 else f"{value:.4g}"


def condition_text(conditions, detail):
    words = []
    for name, value in conditions:
        before, after = CONDITION_WORDS.get(name.lower(), (f"{name} ", ""))
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        words.append(f"{before}{value}{after}")
    if detail and detail[0] != "sample":
        words.append(f"{detail[0]} of {detail[1]} samples")
    return ", ".join(words)


def judge(config, values, report):
    """Per row: its place groups with worst figure, met and source, checked against signoff's own verdict."""
    corners = [corner["name"] for corner in config["corners"]]
    rows = {row["name"]: row for row in config["rows"]}
    unknown = sorted({entry["row"] for entry in values} - set(rows))
    if unknown:
        raise SheetError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")
    results = []
    for row in config["rows"]:
        unit = row.get("unit", "")
        groups = {}
        for entry in (entry for entry in values if entry["row"] == row["name"]):
            if entry["unit"] != unit:
                raise SheetError(f"values.csv gives {row['name']} in {entry['unit']!r}, the configuration in {unit!r}")
            corner, conditions, detail = parse_where(entry["where"], corners)
            key = (corner, conditions, None if detail is None or detail[0] == "sample" else detail)
            group = groups.setdefault(key, {"values": [], "samples": set(), "netlists": set()})
            group["values"].append(entry["value"])
            group["netlists"].add(entry["netlist"])
            if detail and detail[0] == "sample":
                group["samples"].add(detail[1])
        model = row["figure"].startswith(MODEL_FIGURES)
        lines = []
        for (corner, conditions, detail), group in sorted(groups.items(), key=lambda item: corners.index(item[0][0])):
            condition = condition_text(conditions, detail)
            if group["samples"]:
                condition = ", ".join(filter(None, [condition, f"worst of {len(group['samples'])} samples"]))
            figure = worst(row, group["values"])
            source = "model" if model else ", ".join(NETLISTS[name] for name in sorted(group["netlists"]))
            lines.append({"corner": corner, "condition": condition, "figure": figure, "met": within(row, figure), "from": source})
        met = bool(lines) and all(line["met"] for line in lines)
        item = report["items"].get(row["name"])
        said = report["stretch"].get(row["name"]) if row.get("stretch") else None
        if item and item.get("status") in ("pass", "fail") and lines:
            said = item["status"] == "pass"
        if said is not None and said != met:
            raise SheetError(f"row {row['name']}: the figures say {'met' if met else 'missed'}, signoff's report the opposite")
        results.append({"row": row, "unit": unit, "lines": lines, "met": met, "model": model,
                        "text": (item or {}).get("text", "not in the last signoff run")})
    return results


# RESTRUCTUREDTEXT
def literal(text):
    return re.sub(r"`([^`]+)`", r"``\1``", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else ""))
    return [line.rstrip() for line in lines] + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def results_table(results):
    rows = []
    for result in results:
        row = result["row"]
        name = f"**{row['name']}**: {row.get('about', '')}".rstrip(": ")
        limit = limit_text(row, result["unit"])
        if not result["lines"]:
            rows.append([name, "", "not measured", limit, result["text"], "no", "model" if result["model"] else ""])
            continue
        for index, line in enumerate(result["lines"]):
            figure = f"{figure_text(line['figure'])} {result['unit']}".strip()
            rows.append([name if index == 0 else "", line["corner"], line["condition"], limit if index == 0 else "",
                         figure, "yes" if line["met"] else "no", line["from"]])
    return list_table(["Row", "Corner", "Condition", "Limit", "Figure", "Met", "From"], rows, [34, 8, 16, 12, 10, 5, 15])


def conditions_section(config, readme):
    corners = config["corners"]

    def spread(values):
        return f"{min(values):g}", f"{max(values):g}"

    typical = next((corner for corner in corners if corner.get("process") == "tt"), None)
    if typical is None:
        raise SheetError("the configuration has no typical (tt) corner")
    try:
        vdd = [float(corner["vdd"]) for corner in corners]
        vret = [float(corner["params"]["vret"]) for corner in corners]
        temp = [float(corner["temp"]) for corner in corners]
    except (KeyError, TypeError, ValueError) as error:
        raise SheetError(f"a [[corner]] lacks vdd, temp or params.vret: {error}")
    rows = [
        ["VDD", spread(vdd)[0], f"{typical['vdd']:g}", spread(vdd)[1], "V"],
        ["VRET", spread(vret)[0], f"{typical['params']['vret']:g}", spread(vret)[1], "V"],
        ["Temperature", spread(temp)[0], f"{typical['temp']:g}", spread(temp)[1], "C"],
        ["CLK frequency", "", f"{clock_mhz(readme['pins']):g}", "", "MHz"],
    ]
    lines = heading("Operating conditions", "-")
    lines += paragraph("VDD stays up in retention, while the periphery is gated off and every cell holds its data at "
                       "VRET. The ranges below are those of the specification, and its corners reach both ends of each.")
    lines += list_table(["Parameter", "Min", "Typical", "Max", "Unit"], rows)
    corner_rows = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['params']['vret']:g}",
                    f"{corner['temp']:g}", corner.get("res", "typical"), f"{corner['params'].get('proc', '')}"]
                   for corner in corners]
    lines += paragraph("Every figure below is taken at one of these corners, with the changes that its condition names:")
    lines += list_table(["Corner", "Process", "VDD (V)", "VRET (V)", "Temperature (C)", "Passives", "proc"], corner_rows)
    return lines


def trim_section(trim, window, config):
    lines = heading("Trim", "-")
    processes = {corner["name"]: corner.get("process", "") for corner in config["corners"]}
    if trim is None:
        chosen = ", ".join(f"{corner} {entry['chosen']}" for corner, entry in window["corners"].items() if corner in processes)
        lines += paragraph("The trim table (``tables/trim.csv``) is not yet generated, because ``make trim`` has not "
                           "been run, so the model's code and yield per process are not given here. Until it is, the "
                           f"die's code of each process is the one that ``make window`` chose on transistors "
                           f"(``tables/window.txt``): {chosen}.")
        return lines
    lines += paragraph("The die's code of each process is the one that ``make trim`` chose on the model "
                       "(``tables/trim.csv``), midway between the lowest code that meets access and the highest that "
                       "leaves every cell intact, or the lowest code that meets access where those two cross "
                       "(``benches/trim_code.inc`` names each process's window).")
    rows = []
    for process, codes in trim.items():
        code, entry = next((code, entry) for code, entry in codes.items() if entry["chosen"])
        rows.append([process, code, f"{entry['vwl_mv']:.1f}", f"{entry['t_access_ns']:.3g}", f"{entry['read_fail_per_bit']:.3g}",
                     f"{entry['flip_per_bit']:.3g}", f"{entry['die_yield']:.4g}"])
    lines += list_table(["Process", "Code", "VWL (mV)", "Access (ns)", "Read fails a bit", "Flips a bit", "Die yield"], rows)
    lines += paragraph("The model's die yield at each code (``tables/trim.csv``):")
    rows = [[code] + [f"{trim[process][code]['die_yield']:.4g}" for process in trim] for code in plots.CODES]
    lines += list_table(["Code"] + list(trim), rows)
    return lines


def figure_block(name, caption, width=None):
    lines = [f".. figure:: {name}"]
    if width:
        lines.append(f"   :width: {width}")
    return lines + ["", f"   {caption}", ""]


def plots_section(doc, report, window, bitlines, retention, corners):
    run = f"signoff run, {report['date']}"
    pictures = [("wordline_level.png", f"Wordline level against TRIM code at each corner (wlrange bench, schematic; {run}).", None)]
    for corner in corners:
        pictures.append((f"read_window_{corner}.png", f"Read window at the {corner} corner: access at -40 and 85 C, and "
                         f"the read noise margin's mean and sigma, against code (``make window``, ``{window['command']}``, "
                         f"``tables/window.txt``, schematic).", None))
    if bitlines:
        pictures.append(("bitline.png", f"Bitline differential against time, model and transistors (model bench, "
                         f"{', '.join(bitlines)}; {run}).", None))
    pictures.append(("retention_temperature.png", f"Retention current per bit against temperature "
                     f"(``tables/retention_temperature.txt``: {retention['run']}).", None))
    pictures.append(("column_layout.png", "The drawn column periphery, hakea_column: the column slice above the sense "
                     "amplifier (``make picture`` from the layout that ``layout/draw_column.py`` draws).", "180px"))
    missing = [name for name, _, _ in pictures if not (Path(doc) / name).exists()]
    if missing:
        raise SheetError(f"{doc} lacks {', '.join(missing)}; run make plots (and make picture for the layout)")
    lines = heading("Plots", "-")
    if not bitlines:
        lines += paragraph("The model bench wrote no ``bitline.csv`` in the last signoff run, so the plot of bitline "
                           "differential against time, model against transistors, is not drawn yet.")
    for name, caption, width in pictures:
        lines += figure_block(name, caption, width)
    return lines


def datasheet(config, report, values, pending, readme, trim, window, bitlines, retention, doc):
    corners = [corner["name"] for corner in config["corners"]]
    results = judge(config, values, report)
    run = f"signoff run, {report['date']}"
    lines = [".. generated by scripts/datasheet.py (make datasheet) from the last signoff run and the committed "
             "tables; do not edit", ""]
    lines += heading("hakea-retain datasheet", "=")
    lines += paragraph(literal(readme["opening"]))

    lines += heading("Pins", "-")
    lines += list_table(readme["pins"][0], [[literal(cell) for cell in row] for row in readme["pins"][1:]])
    for note in readme["notes"]:
        lines += paragraph(literal(note))
    lines += conditions_section(config, readme)

    lines += heading("Results", "-")
    lines += paragraph(f"Every figure in this section is from the last signoff run of ``signoff/hakea.toml`` ({run}), "
                       f"whose verdict was {report['verdict']}. A row must hold at every corner listed. Where a row "
                       "has mismatch samples, the figure is the worst sample or the row's statistic over the samples.")
    lines += paragraph("The last column says whether the figure comes from the model, the schematic or the extracted "
                       "layout, as signoff recorded it. Note that signoff records a figure as schematic when any block "
                       "of its bench is simulated from its schematic. The whole-macro benches carry the drawn column "
                       "slice and sense amplifier as extracted layouts and the other blocks as schematics.")
    groups = [("Rows of the specification", [r for r in results if r["row"]["origin"] == "specification" and not r["row"].get("stretch")]),
              ("Stretch rows", [r for r in results if r["row"].get("stretch")]),
              ("Rows of the design", [r for r in results if r["row"]["origin"] == "design" and not r["row"].get("stretch")])]
    for title, chosen in groups:
        if chosen:
            lines += heading(title, "~")
            lines += results_table(chosen)

    lines += heading("Retention current against temperature", "-")
    lines += paragraph(f"From ``tables/retention_temperature.txt``: {retention['run']}.")
    lines += list_table(["Temperature (C)", "VRET plus VDD a bit (pA)", "VRET (nA)", "VDD (nA)"],
                        [[f"{row['temp_c']:g}", f"{row['i_per_bit_pa']:.1f}", f"{row['i_vret_na']:.2f}", f"{row['i_vdd_na']:.2f}"]
                         for row in retention["rows"]])

    lines += heading("Open items", "-")
    lines += paragraph("These items stand in ``signoff/pending``, with each reason cut to its figure or state. "
                       "No release is cut while a binding row stands here.")
    lines += list_table(["Item", "Figure or state"], [[f"``{key}``", literal(short_reason(reason))] for key, reason in pending],
                        [30, 70])
    lines += trim_section(trim, window, config)
    lines += plots_section(doc, report, window, bitlines, retention, corners)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff/hakea.toml"))
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/hakea"), help="folder of the last signoff run")
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--trim", default=str(ROOT / "tables/trim.csv"))
    parser.add_argument("--window", default=str(ROOT / "tables/window.txt"))
    parser.add_argument("--retention", default=str(ROOT / "tables/retention_temperature.txt"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the plots")
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet.rst"))
    args = parser.parse_args(argv)

    signoff = Path(args.signoff)
    try:
        report = read_report(signoff / "report.json")
        config = read_config(args.config)
        corners = [corner.get("name") for corner in config["corners"]]
        processes = [corner.get("process") for corner in config["corners"]]
        values = read_values(signoff / "spec" / "values.csv")
        text = datasheet(config, report, values, read_pending(args.pending), read_readme(args.readme),
                         read_trim(args.trim, processes), plots.read_window(args.window, corners),
                         plots.read_bitlines(signoff / "spec", corners), plots.read_retention_table(args.retention), args.doc)
    except (SheetError, plots.PlotError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    if not Path(args.trim).exists():
        print(f"datasheet.py: {args.trim} is not yet generated (make trim), and the datasheet says so")
    return 0


if __name__ == "__main__":
    sys.exit(main())
