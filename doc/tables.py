#!/usr/bin/env python3
# ==============================================================================
# tables.py  Results and yield tables of a sign-off run
# ==============================================================================
"""Print the datasheet's yield table, or with --results its results table, from a sign-off run."""

import argparse
import collections
import csv
import json
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

SAMPLED_ROWS = (
    "offset_calibrated", "offset_pretrim", "trim_in_range", "offset_calibrated_1v5",
    "trimmed_resolve", "trimmed_resolve_wrong",
    "enob", "enob_stretch", "enob_cold", "monotonic", "model_agreement",
)
CALIBRATION_ROWS = ("offset_calibrated", "trim_in_range", "offset_calibrated_1v5")
PRETRIM_ROW = "offset_pretrim"
CALIBRATED_ROWS = ("offset_calibrated", "offset_calibrated_1v5")
WIDTH = 110

# netlist behind each bench's figures
SOURCES = {
    "adc":      "transistors, extracted blocks, range timing from kit cells",
    "cal":      "extracted blocks",
    "trim":     "extracted blocks",
    "resolve":  "extracted comparator, array and drivers",
    "sequence": "extracted blocks",
    "noise":    "extracted comparator, array and drivers, estimate",
    "track":    "extracted blocks, range timing from kit cells",
    "edges":    "extracted blocks, range timing from kit cells",
    "settle":   "extracted blocks",
    "model":    "model",
    "logic":    "RTL in Icarus",
    "flow":     "OpenROAD flow",
}
WHERE = re.compile(r"^(?P<corner>\S+)(?P<settings>(?:\s+\w+=\S+)*)(?:\s+sample\s+(?P<sample>\d+))?$")

Condition = collections.namedtuple("Condition", "corner temp vdd")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def configuration(path):
    """Specification rows and corners of a configuration and the files it includes."""
    specs, corners = {}, {}
    pending = [path]
    while pending:
        current = pending.pop()
        if not current.is_file():
            raise TableError(f"no configuration {current}")
        data = tomllib.loads(current.read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        specs.update({spec["name"]: spec for spec in data.get("spec", [])})
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return specs, corners


def reasons(report):
    """Sign-off's words on each row, from the run's report.json if it is there."""
    if not report.is_file():
        return {}
    spec = json.loads(report.read_text()).get("checks", {}).get("spec", {})
    found = {item["name"]: item.get("text", "") for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        match = re.match(r"^stretch row (\w+), (.*)$", note)
        if match:
            found[match.group(1)] = match.group(2)
    return found


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
def read_values(path):
    if not path.is_file():
        raise TableError(f"no values table {path}")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        values = collections.defaultdict(list)
        for entry in reader:
            try:
                number = float(entry["value"])
            except ValueError:
                raise TableError(f"{path}: row {entry['row']} at {entry['where']}: "
                                 f"value '{entry['value']}'") from None
            values[entry["row"]].append((entry["where"], number, entry["unit"]))
    return values


def condition(where, corners):
    match = WHERE.match(where.strip())
    if match is None or match.group("corner") not in corners:
        raise TableError(f"condition '{where}' is not a corner with settings")
    corner = corners[match.group("corner")]
    settings = dict(item.split("=", 1) for item in match.group("settings").split())
    return Condition(corner["name"], float(settings.get("temp", corner["temp"])),
                     float(settings.get("vdd", corner["vdd"])))


def by_condition(entries, corners):
    grouped = collections.defaultdict(list)
    for where, value, _ in entries:
        grouped[condition(where, corners)].append(value)
    return dict(sorted(grouped.items()))


# ------------------------------------------------------------------------------
# Limits and formats
# ------------------------------------------------------------------------------
def meets(value, spec):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def margin(value, spec):
    return min(value - spec.get("min", -float("inf")), spec.get("max", float("inf")) - value)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"is held within {spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"is held to at most {spec['max']:g}{unit}"
    if "min" in spec:
        return f"is held to at least {spec['min']:g}{unit}"
    return "is reported with no limit"


def number(value):
    return f"{value:.0f}" if value == round(value) else f"{value:.2f}"


def span(values):
    if not values:
        return "not in this run"
    low, high = min(values), max(values)
    if all(value == round(value) for value in values):
        return f"{low:.0f} to {high:.0f}"
    form = "+.2f" if low < 0 else ".2f"
    return f"{low:{form}} to {high:{form}}"


def condition_text(key):
    return f"{key.corner}, {key.vdd:g} V, {key.temp:g} C"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def row_table(name, spec, values, corners):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    grouped = by_condition(values[name], corners)
    limited = "min" in spec or "max" in spec
    pretrim = by_condition(values.get(PRETRIM_ROW, []), corners)
    calibrated = {}
    for row in CALIBRATED_ROWS:
        calibrated.update(by_condition(values.get(row, []), corners))

    header = ["Condition", "Samples met" if limited else "Samples", "Worst" if limited else "Range"]
    if name in CALIBRATION_ROWS:
        header += ["Offset before trim (LSB)", "Offset after trim (LSB)"]
    rows, short = [], []
    for key, samples in grouped.items():
        if limited:
            met = sum(meets(value, spec) for value in samples)
            line = [condition_text(key), f"{met} of {len(samples)}",
                    f"{number(min(samples, key=lambda v: margin(v, spec)))}{unit}"]
        else:
            line = [condition_text(key), f"{len(samples)}", f"{span(samples)}{unit}"]
        if name in CALIBRATION_ROWS:
            line += [span(pretrim.get(key, [])), span(calibrated.get(key, []))]
        rows.append(line)
        if "samples" in spec and len(samples) != spec["samples"]:
            short.append(f"At {condition_text(key)}, {len(samples)} of the {spec['samples']} "
                         f"configured samples gave a value.")
    return list_table(header, rows), short


def yield_table(specs, values, corners, said):
    """One table of every sampled row, and the sentences on rows that are short or absent."""
    header = ["Row", "Condition", "Samples met", "Worst", "Offset before trim (LSB)", "Offset after trim (LSB)"]
    rows, notes = [], []
    pretrim = by_condition(values.get(PRETRIM_ROW, []), corners)
    calibrated = {}
    for row in CALIBRATED_ROWS:
        calibrated.update(by_condition(values.get(row, []), corners))
    for name in SAMPLED_ROWS:
        spec = specs.get(name)
        if spec is None:
            raise TableError(f"the configuration has no row {name}")
        if not values.get(name):
            reason = f" (sign-off: ``{said[name]}``)" if name in said else ""
            notes.append(f"{name} gave no value in this run{reason}.")
            continue
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        limited = "min" in spec or "max" in spec
        label = name if not spec.get("stretch") else f"{name} ({'stretch' if limited else 'reported'})"
        for key, samples in by_condition(values[name], corners).items():
            if limited:
                met = f"{sum(meets(value, spec) for value in samples)} of {len(samples)}"
                worst = f"{number(min(samples, key=lambda v: margin(v, spec)))}{unit}"
            else:
                met, worst = f"{len(samples)} run", f"{span(samples)}{unit}"
            extra = ([span(pretrim.get(key, [])), span(calibrated.get(key, []))]
                     if name in CALIBRATION_ROWS else ["", ""])
            rows.append([label, condition_text(key), met, worst] + extra)
            if "samples" in spec and len(samples) != spec["samples"]:
                notes.append(f"{name} at {condition_text(key)}: {len(samples)} of the {spec['samples']} "
                             f"configured samples gave a value.")
    return list_table(header, rows), [textwrap.fill(note, WIDTH) for note in notes]


def results_table(table_md, specs, markdown=False):
    """Sign-off's table.md as a list-table, or a Markdown table by row name, with the netlist behind each row."""
    if not table_md.is_file():
        raise TableError(f"no results table {table_md}")
    lines = [line for line in table_md.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise TableError(f"{table_md} is not sign-off's results table")
    by_about = {spec.get("about"): spec for spec in specs.values()}
    rows = []
    for line in lines[2:]:
        # an escaped bar inside a cell stays escaped, as reStructuredText needs it too
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise TableError(f"{table_md}: row with {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        spec = by_about.get(about.replace(r"\|", "|"))
        if spec is None:
            raise TableError(f"{table_md}: no row of the configuration reads '{about}'")
        bench = spec["figure"].split(".")[0]
        source = SOURCES.get(bench, "drawn cell")
        figure = f"{worst} {unit}".strip() if worst else "none"
        name = spec["name"] if markdown else f"{spec['name']}: {about}"
        rows.append([name, limit, figure, where or "-", status, source])
    header = ["Row", "Limit", "Worst", "Where", "Status", "Source"]
    if markdown:
        return "\n".join("| " + " | ".join(cells) + " |" for cells in [header, ["---"] * len(header)] + rows)
    return list_table(header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", type=pathlib.Path,
                        default=ROOT / "build/signoff/pamsac/spec/values.csv",
                        help="values.csv of a sign-off run; table.md beside it")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff/pamsac.toml")
    parser.add_argument("--results", action="store_true", help="print the results table instead")
    parser.add_argument("--markdown", action="store_true", help="with --results, a Markdown table by row name")
    arguments = parser.parse_args()
    try:
        specs, corners = configuration(arguments.config)
        if arguments.results:
            print(results_table(arguments.values.parent / "table.md", specs, arguments.markdown))
            return 0
        values = read_values(arguments.values)
        said = reasons(arguments.values.parent.parent / "report.json")
        table, notes = yield_table(specs, values, corners, said)
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    print("\n\n".join([table] + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
