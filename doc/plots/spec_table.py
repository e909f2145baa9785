#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIGURATIONS = (("modulator", "signoff/modulator.toml", "Modulator"),
                  ("dac_array", "signoff/dac_array.toml", "Drawn DAC array"))
DEFAULT_OUT = os.path.join(ROOT, "doc", "plots", "spec_table.rst")
HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figure does not come from a SPICE netlist
SOURCE_BY_BENCH = {"model": "model", "logic": "RTL", "flow": "routed layout",
                   "agreement": "model and schematic, extracted array"}
# The flow runs at signoff's tt alone and times its own library corners, which its log names
FLOW_SLACKS = {"flow.setup_slack_ns": "setup", "flow.hold_slack_ns": "hold"}
EXTRACTED_MARK = "extracted by Magic"


class TableError(Exception):
    pass


# CONFIGURATION
def load_configuration(path):
    """Corners and [[spec]] rows of a configuration and the files it includes, in the order read."""
    if not os.path.isfile(path):
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from error
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_configuration(os.path.join(ROOT, name))
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise TableError(f"{path}: a row lacks its name, figure or limit")
    return corners, rows


# VALUES
def read_values(run):
    """Entries of a run's spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    entries = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise TableError(f"{path}:{number}: unreadable entry {fields}")
            entries.setdefault(row, []).append((where, value, unit, netlist))
    if not entries:
        raise TableError(f"{path}: no entries")
    return entries


def gather(runs, rows):
    """Entries of every row from the first run that holds it, with that run; unknown rows are an error."""
    names = {row["name"] for row in rows}
    found = {}
    for run in runs:
        entries = read_values(run)
        unknown = sorted(set(entries) - names)
        if unknown:
            raise TableError(f"{run}: rows {', '.join(unknown)} are not in the configuration")
        for name, values in entries.items():
            found.setdefault(name, (run, values))
    return found


# STATUS FROM SIGNOFF
def read_statuses(run):
    """Each row's status as signoff's report.json of the run gives it: items of the spec check, and the
    notes that it writes for stretch rows."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise TableError(f"no report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check with items and notes ({error})") from None
    statuses = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise TableError(f"{path}: unreadable spec item {item!r}")
        status = item["status"]
        if "pending" in item:
            status = "open"
        elif status == "pass":
            status = "met"
        elif status == "fail":
            status = "missed"
        statuses[item["name"]] = status
    for note in notes:
        stretch = re.match(r"stretch row (\S+), (met|missed)( on the \w+)?:", note)
        if stretch:
            statuses[stretch.group(1)] = f"{stretch.group(2)} (stretch)"
    return statuses


# WORST ENTRY
def margin(row, value):
    """Distance inside the limit; negative outside. It picks the worst entry, never a status."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, entries):
    """The entry with the least margin to the row's limit."""
    if not entries:
        raise TableError(f"row {row['name']} has no entries")
    index = int(np.argmin([margin(row, value) for _, value, _, _ in entries]))
    return entries[index]


def source(row, run, netlist):
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_BY_BENCH:
        return SOURCE_BY_BENCH[bench]
    if netlist == "layout":
        return "layout"
    if netlist == "schematic":
        for folder in sorted(os.listdir(os.path.join(run, "spec", bench))) \
                if os.path.isdir(os.path.join(run, "spec", bench)) else []:
            path = os.path.join(run, "spec", bench, folder, "cells.spice")
            if os.path.isfile(path):
                with open(path) as handle:
                    if EXTRACTED_MARK in handle.read():
                        return "schematic, extracted array"
                break
    return netlist


def flow_corner(run, row, value):
    """The flow's library corner whose slack is the row's worst, from the flow's own log."""
    path = os.path.join(run, "spec", "flow", "tt", "command.log")
    if not os.path.isfile(path):
        raise TableError(f"no flow log {path}")
    with open(path) as handle:
        slacks = re.findall(rf"(?m)^{FLOW_SLACKS[row['figure']]}_slack_(\w+)_ns = (-?[0-9.]+)\s*$", handle.read())
    corners = [corner for corner, slack in slacks if abs(float(slack) - value) < 5e-5]
    if not corners:
        raise TableError(f"{path}: no library corner with the slack {value} of row {row['name']}")
    return " and ".join(corners) + " library corner"


def summarize(row, found, statuses):
    """One table line: figure, where and source of a row, and signoff's status from the same run."""
    if row["name"] not in found:
        status = next((each[row["name"]] for each in statuses.values() if row["name"] in each), "not measured")
        return {"figure": "", "where": "", "source": "", "status": status, "run": None}
    run, entries = found[row["name"]]
    where, value, unit, netlist = worst(row, entries)
    if row.get("unit", "") != unit:
        raise TableError(f"row {row['name']}: unit {unit!r} in {run}, {row.get('unit', '')!r} in the limits")
    status = statuses[run].get(row["name"])
    if status is None:
        raise TableError(f"{run}: signoff's report gives no status for row {row['name']}")
    if row["figure"] in FLOW_SLACKS:
        where = flow_corner(run, row, value)
    return {"figure": number(value), "where": tidy_where(where), "source": source(row, run, netlist),
            "status": status, "run": run}


# FORMAT
def number(value):
    return f"{value:.4g}"


def tidy_where(where):
    return re.sub(r" temp=(-?[0-9.]+)", r", \1 C", where)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    prefix = f"{row['statistic']} " if row.get("statistic") else ""
    return prefix + " and ".join(parts)


def shown_path(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def table(title, rows, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 14 34 14 8 14 12 12", ""]
    heads = ["Row", "Requirement", "Limit", "Worst", "At", "Source", "Status"]
    for cells in [heads] + [[row["name"], row.get("about", ""), limit_text(row), line["figure"],
                             line["where"], line["source"], line["status"]] for row, line in zip(rows, lines)]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return text


def render(configurations):
    """configurations: [(title, config path, runs, rows, lines)] -> RST text."""
    sources = "; ".join(f"{os.path.basename(path)} from {', '.join(shown_path(run) for run in runs)}"
                        for _, path, runs, _, _ in configurations)
    text = [f".. Generated by doc/plots/spec_table.py from the run folders below ({sources}). "
            "Edit the generator or rerun it, not this file.", ""]
    for title, path, runs, rows, lines in configurations:
        text += table(f"{title} ({os.path.relpath(path, ROOT)})", rows, lines)
        text.append("")
        for run in runs:
            names = [row["name"] for row, line in zip(rows, lines) if line["run"] == run]
            text.append(f"- {shown_path(run)}: {', '.join(names) if names else 'no rows'}")
        text.append("")
    return "\n".join(text)


def build(runs_by_configuration, configurations=CONFIGURATIONS):
    collected = []
    for key, path, title in configurations:
        path = os.path.join(ROOT, path) if not os.path.isabs(path) else path
        rows = load_configuration(path)[1]
        runs = runs_by_configuration[key]
        found = gather(runs, rows)
        statuses = {run: read_statuses(run) for run in runs}
        lines = [summarize(row, found, statuses) for row in rows]
        collected.append((title, path, runs, rows, lines))
    return render(collected)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Specification table of the datasheet from signoff runs.")
    parser.add_argument("--modulator", nargs="+", required=True, metavar="RUN",
                        help="run folders of signoff/modulator.toml, searched in order for each row")
    parser.add_argument("--dac-array", nargs="+", required=True, metavar="RUN",
                        help="run folders of signoff/dac_array.toml")
    parser.add_argument("--out", default=DEFAULT_OUT)
    options = parser.parse_args(arguments)
    try:
        text = build({"modulator": options.modulator, "dac_array": options.dac_array})
    except TableError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
