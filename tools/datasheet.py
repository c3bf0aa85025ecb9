#!/usr/bin/env python3
"""Notavo's datasheet: writes doc/datasheet.md and draws the plots in doc/plots/.

    datasheet.py table NOTAVO_REPORT EA_REPORT OUT.md [--run CI]     (make datasheet)
    datasheet.py plots RUNS PLOTS                                     (make datasheet-plots)

table writes doc/datasheet.md from a template in this file and from the reports of the two sign-off
runs, `signoff run signoff/notavo.toml` and `signoff run signoff/ea.toml` (build/signoff/notavo and
build/signoff/ea, as CI leaves them), each with the spec/values.csv that the run writes beside its
report.json. It simulates nothing. The limits, units and corners are the configurations' (signoff/*.toml
and the specification's locked signoff/notavo.limits.toml), the ports README.md's table.

plots draws doc/plots/*.png from the runs that make datasheet-plots leaves in RUNS/BENCH, each one
`signoff sim signoff/notavo.toml BENCH --corner tt --out RUNS/BENCH`: load_step, loop, psrr, dropout and
enable, at the typical corner with the extracted ea and the other cells from their schematics. It reads
the waveforms that the benches write with wrdata and the figures that they print, and checks the two
against each other. Only this part needs numpy and matplotlib, which it imports when it runs.
"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The picture of ea's layout (make layout-picture) and the folder of the plots, from the root
LAYOUT_PICTURE = "doc/ea_layout.png"
PLOTS = "doc/plots"
MODEL_SOURCE = "src/notavo_model.sv"
# The reports that the datasheet names, as make datasheet passes them
NOTAVO_REPORT = "build/signoff/notavo/report.json"
EA_REPORT = "build/signoff/ea/report.json"
# The layout that both runs read, named by its digest in each report's inputs
LAYOUT_INPUT = "build/layout/ea.gds"
# A figure that the benches of a model print, not the transistors
MODEL_BENCH = "model"
# The worst figure of a row is one of its values: relative slack for their rounding in values.csv
WORST_TOLERANCE = 1e-4
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}


class DatasheetError(Exception):
    pass


# REPORTS
def read_report(path, name):
    """One sign-off run's report.json, checked for the parts that the datasheet reads."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r} in the report")
    if report["name"] != name:
        raise DatasheetError(f"{path}: the report of {report['name']!r}, not of {name!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items in the report")
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise DatasheetError(f"{path}: a spec item without name, status and text")
        if item["status"] not in STATUS:
            raise DatasheetError(f"{path}: spec item {item['name']} has status {item['status']!r}")
    return report


def values_beside(report_path):
    """The run's spec/values.csv, which signoff writes beside its report.json."""
    return Path(report_path).parent / "spec" / "values.csv"


def read_values(path):
    """Every value of every row, from a run's values.csv: row -> [(where, value, unit)]."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not: {','.join(VALUES_HEADER)}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(row)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(row[2])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a value that is not a number")
        values.setdefault(row[0], []).append((row[1], value, row[3]))
    return values


def read_config(path):
    """A sign-off configuration with its included files: spec rows by name, corners, cells, library."""
    path = Path(path)
    root = path.parent.parent

    def load(file):
        try:
            return tomllib.loads(file.read_text())
        except OSError as error:
            raise DatasheetError(f"{file}: cannot read ({error.strerror})")
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: not TOML ({error})")

    top = load(path)
    parts = [top]
    included = top.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts.append(load(root / name))
    config = {"specs": {}, "corners": [], "cells": {}, "library": top.get("library", {})}
    for part in parts:
        for spec in part.get("spec", []):
            config["specs"][spec["name"]] = spec
        config["corners"] += part.get("corner", [])
        for cell in part.get("cell", []):
            config["cells"][cell["name"]] = cell
    if not config["specs"]:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if not config["corners"]:
        raise DatasheetError(f"{path}: no [[corner]] in it or its included files")
    return config


# WORDS
def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def meets(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def first_clause(text):
    """The reason up to its first comma, semicolon or colon outside parentheses."""
    depth = 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(0, depth - 1)
        elif character in ",;:" and depth == 0:
            return text[:index].strip()
    return text.strip()


def cell_text(text):
    """Text for a table cell: pipes escaped, on one line."""
    return " ".join(str(text).split()).replace("|", "\\|")


def sources(config, report):
    """The netlists that a run simulated: laid-out cells whose layout is among the run's inputs."""
    inputs = report["inputs"]
    drawn = []
    for name, cell in config["cells"].items():
        netlist = cell.get("extracted") or cell.get("layout")
        if netlist and netlist in inputs:
            drawn.append(name)
    cells = config["library"].get("cells", [])
    schematic = [cell for cell in cells if cell not in drawn]
    return drawn, schematic


def row_source(spec, drawn):
    bench = spec["figure"].split(".", 1)[0]
    if bench == MODEL_BENCH:
        return "model"
    if spec["figure"].endswith(("area_um2", "width_um", "height_um")):
        return "drawn layout"
    if drawn:
        return "extracted " + ", ".join(drawn)
    return "schematic"


STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|not measured)\b[^:]*: (.*)$")
NOTE_STATUS = {"met": "pass", "missed": "fail", "not measured": "error"}


def row_items(config, report):
    """The report's items of the configuration's rows, in the report's order; a stretch row, which gates
    nothing, stands in the spec check's notes instead. A row that the report lacks fails."""
    spec_check = report["checks"]["spec"]
    items = [item for item in spec_check["items"] if item["name"] in config["specs"]]
    named = {item["name"] for item in items}
    for note in spec_check.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) in config["specs"] and match.group(1) not in named:
            items.append({"name": match.group(1), "status": NOTE_STATUS[match.group(2)], "text": match.group(3)})
            named.add(match.group(1))
    missing = [name for name in config["specs"] if name not in named]
    if missing:
        raise DatasheetError(f"report of {report['name']}: no result for rows {', '.join(missing)}")
    return items


# TABLES
def row_status(spec, item):
    status = STATUS[item["status"]]
    if spec.get("stretch"):
        status = f"stretch, {status}"
    if item.get("pending"):
        status = f"{status}; open: {first_clause(item['pending'])}"
    return status


WORST_AT = re.compile(r"\) at (.+?)(;|$)")


def worst_where(item, worst, row_values):
    """Where the row's worst figure stands: the place that the report's text names, which must hold that
    figure among the run's values."""
    match = WORST_AT.search(item["text"])
    if not match:
        raise DatasheetError(f"row {item['name']}: the report's text names no place for its figure {worst}")
    where = match.group(1)
    held = [value for place, value, _ in row_values if place == where]
    if not held or abs(held[0] - worst) > WORST_TOLERANCE * max(abs(worst), 1e-30):
        raise DatasheetError(f"row {item['name']}: the worst figure {worst} at {where} is not among its values")
    return where


def summary_lines(config, report, values, run):
    """One line a row: what it is, its limit, its worst figure and where, its status."""
    lines = [
        "| Row | What | Limit | Worst | Where | Status | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in row_items(config, report):
        spec = config["specs"][item["name"]]
        worst = report["figures"].get(f"spec.{item['name']}")
        where = ""
        if worst is None:
            shown = "no figure: " + first_clause(item["text"])
        else:
            where = worst_where(item, worst, values.get(item["name"], []))
            shown = f"{number(worst)} {spec.get('unit', '')}".strip()
        lines.append("| " + " | ".join(cell_text(part) for part in (
            item["name"], spec.get("about", ""), limit_text(spec), shown, where, row_status(spec, item), run,
        )) + " |")
    return lines


def corner_lines(config, report, values, run):
    """One line for every value of every row, at every corner and load it was run at."""
    drawn, _ = sources(config, report)
    lines = [
        "| Row | Where | Figure | Limit | Status | Source | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in row_items(config, report):
        spec = config["specs"][item["name"]]
        source = row_source(spec, drawn)
        limit = limit_text(spec)
        open_mark = f"; open: {first_clause(item['pending'])}" if item.get("pending") else ""
        stretch = "stretch, " if spec.get("stretch") else ""
        row_values = values.get(item["name"], [])
        if not row_values:
            reason = first_clause(item["text"])
            lines.append("| " + " | ".join(cell_text(part) for part in (
                item["name"], "", f"no figure: {reason}", limit, f"{stretch}{STATUS[item['status']]}{open_mark}",
                source, run,
            )) + " |")
            continue
        for where, value, unit in row_values:
            if spec.get("unit") and unit != spec["unit"]:
                raise DatasheetError(f"row {item['name']} at {where}: unit {unit!r}, not {spec['unit']!r}")
            state = "met" if meets(spec, value) else "missed"
            lines.append("| " + " | ".join(cell_text(part) for part in (
                item["name"], where, f"{number(value)} {unit}".strip(), limit,
                f"{stretch}{state}{open_mark if state == 'missed' else ''}", source, run,
            )) + " |")
    return lines


def read_ports(readme):
    """README's table of ports, as it stands."""
    try:
        lines = Path(readme).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{readme}: cannot read ({error.strerror})")
    for index, line in enumerate(lines):
        if line.startswith("| Port |"):
            table = [line]
            for other in lines[index + 1:]:
                if not other.startswith("|"):
                    break
                table.append(other)
            if len(table) < 3:
                raise DatasheetError(f"{readme}: the table of ports has no rows")
            return table
    raise DatasheetError(f"{readme}: no table of ports (a line starting '| Port |')")


def corner_table(config):
    lines = ["| Corner | Process | VIN | Temperature | Resistors, capacitors, HBT |", "|---|---|---|---|---|"]
    for corner in config["corners"]:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} V | "
                     f"{number(corner['temp'])} C | {passives} |")
    return lines


# Each plot: file, what it shows, the bench and its loads; the same list draws them
PLOTS_LIST = [
    ("load_step.png", "Load step, 0.1 to 20 mA in 1 us and back, into 100 pF: VOUT and GATE", "load_step"),
    ("loop.png", "Loop gain and phase at 0, 1 and 20 mA, 100 pF (Tian's two injections)", "loop"),
    ("psrr.png", "Supply rejection against frequency at 10 mA into 100 pF, VIN 1.8 and 3.3 V", "psrr"),
    ("dropout.png", "VOUT against VIN near dropout at 0, 10 and 20 mA, 100 pF", "dropout"),
    ("enable.png", "Start-up: VIN ramp, then enable; VOUT and SS at 10 mA into 100 pF", "enable"),
]


def datasheet(notavo_path, ea_path, root=ROOT, run="CI", values=None):
    """The text of doc/datasheet.md. values: the two runs' values.csv, by default beside their reports."""
    root = Path(root)
    notavo = read_report(notavo_path, "notavo")
    ea = read_report(ea_path, "ea")
    notavo_csv, ea_csv = values or (values_beside(notavo_path), values_beside(ea_path))
    notavo_values = read_values(notavo_csv)
    ea_values = read_values(ea_csv)
    notavo_config = read_config(root / "signoff" / "notavo.toml")
    ea_config = read_config(root / "signoff" / "ea.toml")
    ports = read_ports(root / "README.md")
    area = ea["figures"].get("ea.area_um2")
    if area is None:
        raise DatasheetError(f"{ea_path}: no figure ea.area_um2")
    drawn, schematic = sources(notavo_config, notavo)
    notavo_run = f"notavo ({run})"
    ea_run = f"ea ({run})"
    version = notavo.get("version", "unknown")
    layout_checks = []
    for check in ("drc", "lvs", "pex"):
        found = ea["checks"].get(check)
        if found is None:
            raise DatasheetError(f"{ea_path}: no {check} check in the report")
        for item in found.get("items", []):
            layout_checks.append(f"| {check} | {cell_text(item['name'])} | {STATUS.get(item['status'], item['status'])} "
                                 f"| {cell_text(item['text'])} |")

    out = []
    add = out.append
    add("# Notavo datasheet")
    add("")
    add(f"Generated by tools/datasheet.py (`make datasheet`); do not edit. Every figure is from the reports of "
        f"`signoff run signoff/notavo.toml` and `signoff run signoff/ea.toml` as {run} ran them "
        f"({NOTAVO_REPORT} and {EA_REPORT}, signoff {version}), the curves from `make datasheet-plots`.")
    add("")
    def layout_digest(report):
        digest = report["inputs"].get(LAYOUT_INPUT)
        return digest[:12] if isinstance(digest, str) else "not an input"

    add(f"| Run | Command | Report | Verdict | {LAYOUT_INPUT}, sha256 |")
    add("|---|---|---|---|---|")
    add(f"| {notavo_run} | signoff run signoff/notavo.toml | {NOTAVO_REPORT} | {notavo['verdict']} | "
        f"{layout_digest(notavo)} |")
    add(f"| {ea_run} | signoff run signoff/ea.toml | {EA_REPORT} | {ea['verdict']} | {layout_digest(ea)} |")
    add("")
    unsigned = [f"the {label} run ended {report['verdict']}" for label, report in (("notavo", notavo), ("ea", ea))
                if report["verdict"] != "PASS"]
    if unsigned:
        add(f"Only SIGNOFF PASS signs a design off, and {' and '.join(unsigned)}: the rows left open stand in "
            "signoff/pending, and each carries below the first clause of its reason there, as the run read it.")
        add("")
    add("## Description")
    add("")
    add("Notavo is a capacitor-less low-dropout regulator on IHP SG13G2. It takes a battery rail of 1.5 to "
        "3.3 V down to 1.2 V at up to 20 mA, with only the load's on-chip decoupling of 0 to 100 pF at its "
        "output, from -40 to 105 C. The loop is three-stage with negative active-feedback frequency "
        "compensation; the blocks and their sizes are in README.md and doc/design.md.")
    add("")
    add("## Ports")
    add("")
    out.extend(ports)
    add("")
    add("## Operating conditions")
    add("")
    add("| Quantity | Range |")
    add("|---|---|")
    add("| Input VIN | 1.5 to 3.3 V |")
    add("| Source of VIN | 1 Ohm, as every bench feeds it; the loop's figures are measured with that source. From a "
        "stiffer one the phase margin at 3.3 V, 20 mA and no load capacitance falls below 45 deg at tt "
        "(also from 0.5 Ohm) and at ss, -40 C |")
    add("| Rate of change of VIN | no faster than the benches' 1 ms power-up ramp (0 to VIN in 1 ms). "
        "Faster changes within the range, a few hundred millivolts in 1 us or a 10 us power-up, drive VOUT "
        "towards VIN on a rise and towards 0 V on a fall |")
    add("| Output VOUT | 1.2 V, sensed at VSNS through the divider |")
    add("| Reference VREF | 0.6 V, through 10 kOhm and 10 pF in the benches |")
    add("| Load current | 0 to 20 mA |")
    add("| Load capacitance | 0 to 100 pF on chip, beside the cell's own 150 pF |")
    add("| Temperature | -40 to 105 C |")
    add("")
    add("Corners of the specification (signoff/notavo.limits.toml), at which every row holds unless it names "
        "fewer:")
    add("")
    out.extend(corner_table(notavo_config))
    add("")
    add("## Electrical characteristics")
    add("")
    source = "extracted " + ", ".join(drawn) if drawn else "schematic"
    add(f"Source: *{source}* is the regulator with "
        + (", ".join(drawn) + " simulated from its extracted layout (capacitance only) and " if drawn else "")
        + ("the other cells, " + ", ".join(schematic) + ", from their schematics" if schematic else "")
        + "; *model* is a figure of the real-number model; *drawn layout* is measured on the layout itself. "
        "Status is the run's: met, missed, or not measured where some of the row's runs gave no value "
        "(the report then holds no figure of the row). Open rows are in signoff/pending.")
    add("")
    add("### Rows")
    add("")
    out.extend(summary_lines(notavo_config, notavo, notavo_values, notavo_run))
    out.extend(summary_lines(ea_config, ea, ea_values, ea_run)[2:])
    add("")
    add("### Every corner")
    add("")
    add("Where names the corner and the parameters of the run (vdd in V, iload in A, cload in F, a "
        "mismatch sample by its seed). A missed value of an open row carries the row's reason.")
    add("")
    out.extend(corner_lines(notavo_config, notavo, notavo_values, notavo_run))
    out.extend(corner_lines(ea_config, ea, ea_values, ea_run)[2:])
    add("")
    add("## Typical curves")
    add("")
    add("Drawn by `make datasheet-plots` (tools/datasheet.py plots) from `signoff sim signoff/notavo.toml BENCH "
        "--corner tt --out build/datasheet/BENCH`, at tt (1.8 V, 27 C) with the extracted ea and the other "
        "cells from their schematics. These are runs of their own, apart from the sign-off run; each plot "
        "prints the figures of its runs, which tools/datasheet.py checks against the waveforms it draws.")
    add("")
    for name, about, bench in PLOTS_LIST:
        add(f"![{about}](plots/{name})")
        add("")
        add(f"*{about}; benches/{bench}.sp at tt.*")
        add("")
    add("## Layout of the error amplifier")
    add("")
    add(f"![ea as drawn by layout/ea.py](ea_layout.png)")
    add("")
    add(f"ea is drawn by layout/ea.py (`make layout`); its area is {area:,.0f} um2 (figure ea.area_um2 of "
        f"{ea_run}). The checks of that run on the layout:")
    add("")
    add("| Check | Cell | Status | Report |")
    add("|---|---|---|---|")
    out.extend(layout_checks)
    add("")
    add("## Real-number model")
    add("")
    add(f"The real-number SystemVerilog model is {MODEL_SOURCE}. Its parameters, what it models and what it "
        "leaves out are in doc/design.md, \"Real-number model\". Its row, model_undershoot, stands above with "
        "the run's status.")
    add("")
    return "\n".join(out)


# PLOTS
# Run folders are named by corner and parameters, as signoff sim writes them: tt_cload_1e-10_iload_0.01
CAPTION_CELLS = "extracted ea, other cells schematic"
# Output at 1.8 V in benches/dropout.sp: the hold's mean and its last sample agree within this when settled
SETTLED_V = 2e-3


def run_folders(runs, bench):
    """The run folders of one bench: {(("cload", 1e-10), ...): folder}, at tt only."""
    base = Path(runs) / bench / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no runs of {bench} (make datasheet-plots runs them)")
    folders = {}
    for folder in sorted(base.iterdir()):
        words = folder.name.split("_")
        if words[0] != "tt" or len(words) % 2 != 1:
            raise DatasheetError(f"{folder}: not a run at tt named by its parameters")
        try:
            params = tuple((words[i], float(words[i + 1])) for i in range(1, len(words), 2))
        except ValueError:
            raise DatasheetError(f"{folder}: a parameter that is not a number")
        folders[params] = folder
    return folders


def find_run(folders, bench, **wanted):
    for params, folder in folders.items():
        given = dict(params)
        if all(key in given and abs(given[key] - value) <= 1e-9 * max(abs(value), 1e-15)
               for key, value in wanted.items()):
            return folder
    raise DatasheetError(f"no run of {bench} at tt with {wanted}")


FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def read_figures(folder, names, logs=("run.log",)):
    """The figures that a run printed as 'name = number'; each of names must be there."""
    figures = {}
    for log in logs:
        path = Path(folder) / log
        try:
            text = path.read_text()
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read ({error.strerror})")
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {match.group(1)} is not a number")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{folder}: the run printed no {', '.join(missing)}")
    return figures


def read_wrdata(path, columns, complex_values=False, minimum_rows=10):
    """A wrdata file with one scale column and named vectors (wr_singlescale, wr_vecnames).

    Returns the scale and each column; complex vectors come as a real and an imaginary column."""
    import numpy as np

    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    names = [name for name in columns for _ in ((0, 1) if complex_values else (0,))]
    if not lines or lines[0][1:] != names:
        raise DatasheetError(f"{path}: header is not: scale {' '.join(names)}")
    rows = lines[1:]
    if len(rows) < minimum_rows:
        raise DatasheetError(f"{path}: {len(rows)} rows, fewer than {minimum_rows}")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise DatasheetError(f"{path}: a field that is not a number, or a short line")
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise DatasheetError(f"{path}: lines of {len(names) + 1} columns expected")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise DatasheetError(f"{path}: the scale falls")
    data = {}
    for index, column in enumerate(columns):
        if complex_values:
            data[column] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
        else:
            data[column] = table[:, 1 + index]
    return scale, data


def psrr_db(vout, vin):
    """Supply rejection in dB: the input's ripple over the output's."""
    import numpy as np

    ratio = np.abs(vout / vin)
    if np.any(ratio <= 0):
        raise DatasheetError("no ripple reaches the output at some frequency")
    return -20 * np.log10(ratio)


def settled_samples(time, vout, vin, first=59.9e-6, hold=10e-6, count=71):
    """VOUT and VIN at the end of each hold of benches/dropout.sp: 1.8 V, then 10 mV steps every 10 us."""
    import numpy as np

    at = first + hold * np.arange(count)
    at = at[at <= time[-1] + 1e-12]
    if len(at) < 2:
        raise DatasheetError("the dropout run ends before its second step")
    return np.interp(at, time, vin), np.interp(at, time, vout)


def dropout_mv(vin, vout, regulated):
    """The bench's measure on its settled samples: VIN minus the threshold where VOUT falls 1% below its
    regulated value at 1.8 V, interpolated between the last sample above and the first below."""
    threshold = 0.99 * regulated
    for index in range(1, len(vout)):
        if vout[index] < threshold:
            fraction = (vout[index - 1] - threshold) / (vout[index - 1] - vout[index])
            crossing = vin[index - 1] + fraction * (vin[index] - vin[index - 1])
            return (crossing - threshold) * 1000
    raise DatasheetError("VOUT never falls 1% below its value at 1.8 V")


def draw(runs, plots):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    sys.path.insert(0, str(ROOT / "tools"))
    import loopgain

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    written = []

    def figure(rows=1):
        fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
        return fig, axes[:, 0]

    def save(fig, name, title, caption):
        fig.suptitle(title, fontsize=9)
        fig.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, linespacing=1.4)
        fig.tight_layout(rect=(0, 0.035 * (caption.count("\n") + 1) + 0.01, 1, 0.97))
        path = plots / name
        fig.savefig(path, dpi=100, metadata={"Software": None})
        plt.close(fig)
        written.append(path)

    # LOAD STEP
    folder = find_run(run_folders(runs, "load_step"), "load_step", cload=1e-10)
    figures = read_figures(folder, ["undershoot_mv", "gate_slew_down_v_us", "gate_slew_up_v_us"])
    time, data = read_wrdata(folder / "load_step_waveforms.txt", ["v(vout)", "v(xdut.gate)", "v(profile)"])
    settled = np.mean(data["v(vout)"][(time >= 28e-6) & (time <= 30e-6)])
    lowest = np.min(data["v(vout)"][(time >= 30e-6) & (time <= 50e-6)])
    if abs((settled - lowest) * 1000 - figures["undershoot_mv"]) > 0.02 * max(figures["undershoot_mv"], 10):
        raise DatasheetError(f"{folder}: the waveform's undershoot is not the printed undershoot_mv")
    window = time >= 25e-6
    fig, (top, bottom) = figure(2)
    top.plot(time[window] * 1e6, data["v(vout)"][window], color="tab:blue", label="VOUT")
    load = top.twinx()
    load.plot(time[window] * 1e6, data["v(profile)"][window] * 1e3, color="tab:gray", linestyle="--", label="load")
    load.set_ylabel("load (mA)")
    top.set_ylabel("VOUT (V)")
    bottom.plot(time[window] * 1e6, data["v(xdut.gate)"][window], color="tab:red")
    bottom.set_ylabel("GATE (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(fig, "load_step.png",
         "benches/load_step.sp at tt: 0.1 to 20 mA in 1 us at 30 us, back at 50 us, into 100 pF",
         f"{CAPTION_CELLS}; undershoot {figures['undershoot_mv']:.0f} mV, GATE slew "
         f"{figures['gate_slew_down_v_us']:.2f} V/us down, {figures['gate_slew_up_v_us']:.2f} V/us up")

    # LOOP
    folders = run_folders(runs, "loop")
    fig, (top, bottom) = figure(2)
    margins = []
    for iload, colour in ((0.0, "tab:blue"), (1e-3, "tab:orange"), (2e-2, "tab:green")):
        folder = find_run(folders, "loop", iload=iload, cload=1e-10)
        figures = read_figures(folder, ["pm_deg", "ugf_hz"], logs=("run.log", "post.log"))
        try:
            voltage_run = loopgain.read_run(folder, loopgain.VOLTAGE_RUN)
            current_run = loopgain.read_run(folder, loopgain.CURRENT_RUN)
            t = loopgain.loop_gain(voltage_run, current_run)
            frequency = voltage_run["frequency"]
            phase_margin = loopgain.margins(frequency, t)[0]
        except loopgain.LoopError as error:
            raise DatasheetError(f"{folder}: {error}")
        if abs(phase_margin - figures["pm_deg"]) > 0.1:
            raise DatasheetError(f"{folder}: the injection files give {phase_margin:.2f} deg, the run printed "
                                 f"{figures['pm_deg']}")
        label = f"{iload * 1e3:g} mA"
        top.semilogx(frequency, 20 * np.log10(np.abs(t)), color=colour, label=label)
        bottom.semilogx(frequency, loopgain.unwrapped_phase_deg(t), color=colour, label=label)
        margins.append(f"{label} {figures['pm_deg']:.0f} deg at {figures['ugf_hz'] / 1e3:.0f} kHz")
    top.axhline(0, color="black", linewidth=0.5)
    bottom.axhline(-180, color="black", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="upper right")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    save(fig, "loop.png", "benches/loop.sp at tt: loop gain T at 0, 1 and 20 mA into 100 pF",
         f"{CAPTION_CELLS}\nphase margin and unity-gain frequency: {', '.join(margins)}")

    # PSRR
    folders = run_folders(runs, "psrr")
    fig, (axis,) = figure(1)
    rejections = []
    for vdd, colour in ((1.8, "tab:blue"), (3.3, "tab:red")):
        folder = find_run(folders, "psrr", vdd=vdd, iload=0.01)
        figures = read_figures(folder, ["psrr_db"])
        frequency, data = read_wrdata(folder / "psrr_sweep.txt", ["v(vout)", "v(vin)"], complex_values=True)
        rejection = psrr_db(data["v(vout)"], data["v(vin)"])
        at_1k = float(np.interp(3.0, np.log10(frequency), rejection))
        if abs(at_1k - figures["psrr_db"]) > 0.2:
            raise DatasheetError(f"{folder}: the sweep gives {at_1k:.2f} dB at 1 kHz, the run printed "
                                 f"{figures['psrr_db']}")
        axis.semilogx(frequency, rejection, color=colour, label=f"VIN {vdd:g} V")
        rejections.append(f"{figures['psrr_db']:.1f} dB at 1 kHz, {vdd:g} V")
    axis.axvline(1e3, color="black", linewidth=0.5, linestyle=":")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, "psrr.png", "benches/psrr.sp at tt: supply rejection at 10 mA into 100 pF",
         f"{CAPTION_CELLS}; {', '.join(rejections)}")

    # DROPOUT
    folders = run_folders(runs, "dropout")
    fig, (axis,) = figure(1)
    dropouts = []
    for iload, colour in ((0.0, "tab:blue"), (0.01, "tab:orange"), (0.02, "tab:green")):
        folder = find_run(folders, "dropout", iload=iload)
        figures = read_figures(folder, ["dropout_mv"])
        time, data = read_wrdata(folder / "dropout_waveforms.txt", ["v(vout)", "v(vin)"])
        vin, vout = settled_samples(time, data["v(vout)"], data["v(vin)"])
        regulated = float(np.mean(data["v(vout)"][(time >= 55.95e-6) & (time <= 59.95e-6)]))
        measured = dropout_mv(vin, vout, regulated)
        if abs(measured - figures["dropout_mv"]) > 2.0:
            raise DatasheetError(f"{folder}: the settled samples give {measured:.1f} mV, the run printed "
                                 f"{figures['dropout_mv']}")
        label = f"{iload * 1e3:g} mA"
        axis.plot(vin, vout, marker=".", markersize=3, color=colour, label=label)
        # The bench reads its threshold from the hold at 1.8 V: an output still moving there is not a
        # regulated level, and the figure then reads that settling, not dropout.
        if abs(vout[0] - regulated) > SETTLED_V:
            dropouts.append(f"{label} not settled at 1.8 V ({regulated:.3f} V, then {vout[0]:.3f} V), "
                            f"its {figures['dropout_mv']:.0f} mV is not dropout")
        else:
            dropouts.append(f"{label} {figures['dropout_mv']:.0f} mV")
    axis.set_xlabel("VIN, settled after each 10 mV step (V)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, "dropout.png", "benches/dropout.sp at tt: VIN stepped down from 1.8 V, into 100 pF",
         f"{CAPTION_CELLS}; dropout, where VOUT falls 1% below its level at 1.8 V:\n{', '.join(dropouts)}")

    # START-UP
    folder = find_run(run_folders(runs, "enable"), "enable", iload=0.01, cload=1e-10)
    figures = read_figures(folder, ["settle_us", "ss_v"])
    time, data = read_wrdata(folder / "enable_waveforms.txt", ["v(vin)", "v(pd)", "v(vout)", "v(xdut.ss)"])
    fig, (top, bottom) = figure(2)
    top.plot(time * 1e6, data["v(vin)"], color="tab:gray", label="VIN")
    top.plot(time * 1e6, data["v(pd)"], color="tab:purple", linestyle="--", label="PD")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(time * 1e6, data["v(vout)"], color="tab:blue", label="VOUT")
    bottom.plot(time * 1e6, data["v(xdut.ss)"], color="tab:green", label="SS")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(fig, "enable.png", "benches/enable.sp at tt: VIN ramped in 10 us, PD falls at 20 us; 10 mA into 100 pF",
         f"{CAPTION_CELLS}; settled within 2% {figures['settle_us']:.1f} us after enable, SS {figures['ss_v']:.2f} V")
    return written


def main():
    parser = argparse.ArgumentParser(description="Notavo's datasheet and its plots")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="doc/datasheet.md from the sign-off reports")
    table.add_argument("notavo_report")
    table.add_argument("ea_report")
    table.add_argument("out")
    table.add_argument("--run", default="CI", help="who ran the sign-off, for the datasheet's words")
    plots = commands.add_parser("plots", help="doc/plots/*.png from the runs of make datasheet-plots")
    plots.add_argument("runs")
    plots.add_argument("plots")
    arguments = parser.parse_args()
    try:
        if arguments.command == "table":
            text = datasheet(arguments.notavo_report, arguments.ea_report, ROOT, arguments.run)
            missing = [name for name, _, _ in PLOTS_LIST if not (ROOT / PLOTS / name).is_file()]
            if not (ROOT / LAYOUT_PICTURE).is_file():
                missing.append(LAYOUT_PICTURE)
            if missing:
                raise DatasheetError(f"pictures missing: {', '.join(missing)} (make datasheet-plots, make layout-picture)")
            Path(arguments.out).write_text(text.rstrip("\n") + "\n")
        else:
            for path in draw(arguments.runs, arguments.plots):
                print(f"datasheet: {path}, {path.stat().st_size // 1024} kB")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
