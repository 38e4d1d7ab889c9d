#!/usr/bin/env python3
"""Write the datasheet's table of electrical characteristics from finished `signoff` runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import beside_supply, bench_source, config_paths, config_rows, write_between  # noqa: E402

START = ".. begin characteristics"
END = ".. end characteristics"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


def read_values(path):
    """Records of signoff's spec/values.csv, each with a finite value."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SystemExit(f"{path}: header is {header}, expected {COLUMNS}")
        records = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
                raise SystemExit(f"{path}:{number}: cannot read {fields}")
            try:
                value = float(fields[2])
            except ValueError:
                raise SystemExit(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise SystemExit(f"{path}:{number}: {fields[0]} is {value}")
            records.append({"row": fields[0], "where": fields[1], "value": value, "netlist": fields[4]})
    return records


def is_typical(where):
    return where == TYPICAL


def corners_and_samples(wheres):
    """Words for where a figure was taken: its corners, then its samples by corner."""
    corners, samples = [], {}
    for where in wheres:
        corner = where.split()[0].rstrip(",")
        if "sample" in where:
            samples[corner] = samples.get(corner, 0) + 1
        elif where not in corners:
            corners.append(where)
    words = ", ".join(corners)
    for corner, count in samples.items():
        words += ("; " if words else "") + f"{count} samples at {corner}"
    return words


def spread(values):
    """Least, typical and greatest value of a figure; the typical is every value at tt."""
    if not values:
        return None
    numbers = [value for _, value in values]
    typical = sorted({value for where, value in values if is_typical(where)})
    return min(numbers), typical, max(numbers)


def number(value):
    return f"{value:.5g}"


def typical_words(typical):
    if not typical:
        return ""
    if len(typical) == 1:
        return number(typical[0])
    return f"{number(typical[0])} to {number(typical[-1])}"


def limit_words(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"{low:g} to {high:g}"
    elif low is not None:
        words = f"at least {low:g}"
    elif high is not None:
        words = f"at most {high:g}"
    else:
        words = "none"
    return words + " (stretch)" * bool(row.get("stretch"))


def parameter_words(about):
    """A row's description without its closing words in parentheses, which the source column gives."""
    return re.sub(r"\s*\([^()]*\)$", "", about)


def run_folder(argument):
    """A run folder, named by its configuration, or FOLDER=NAME where the folder is named otherwise."""
    path, _, name = argument.partition("=")
    return Path(path), name or Path(path).name


def figure_rows(folder, name):
    """One line of the table for each figure of a configuration, over all of its rows."""
    rows = config_rows(config_paths(name))
    records = read_values(folder / "spec" / "values.csv")
    names = {row["name"] for row in rows}
    unknown = sorted({record["row"] for record in records} - names)
    if unknown:
        raise SystemExit(f"{folder}: values.csv has rows that the configuration lacks: {unknown}")
    groups = {}
    for row in rows:
        groups.setdefault(row["figure"], []).append(row)
    lines = []
    for figure, group in groups.items():
        # the row over every corner names the figure best
        first = next((row for row in group if not row.get("samples") and not row.get("corners")),
                     next((row for row in group if not row.get("samples")), group[0]))
        # a row with corners of its own counts only there, though a run may have taken it at more
        allowed = {row["name"]: row.get("corners") for row in group}
        chosen = [record for record in records if record["row"] in allowed
                  and (not allowed[record["row"]] or record["where"].split()[0] in allowed[record["row"]])]
        # each corner and sample once, though two rows of one figure may share a run
        values = list(dict.fromkeys((record["where"], record["value"]) for record in chosen))
        bench = figure.split(".")[0]
        source = bench_source(folder, bench, {record["netlist"] for record in chosen}) if chosen else "not measured"
        lines.append({
            "about": first.get("about", first["name"]),
            "parameter": parameter_words(first.get("about", first["name"])),
            "where": corners_and_samples([where for where, _ in values]),
            "spread": spread(values),
            "unit": first.get("unit", ""),
            "limit": limit_words(first),
            "source": source,
            "run": name,
        })
    return beside_supply(lines)


def render(run_folders, run_name):
    lines = [
        f"Generated by ``scripts/datasheet_table.py`` from {run_name}. Minimum and maximum are taken over "
        "every corner and mismatch sample that the row names, and typical is the value at tt, or the range "
        "of the values at tt where the bench prints several.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Parameter", "Taken at", "Min", "Typ", "Max", "Unit", "Limit", "From", "Run"]
    table = [header]
    for folder, name in run_folders:
        for line in figure_rows(folder, name):
            if line["spread"] is None:
                low, typical, high = "not measured", "", ""
            else:
                low, typical, high = number(line["spread"][0]), typical_words(line["spread"][1]), number(line["spread"][2])
            table.append([line["parameter"], line["where"], low, typical, high, line["unit"], line["limit"],
                          line["source"], line["run"]])
    for cells in table:
        lines.append("   * - " + (cells[0] or "-"))
        lines += [f"     - {cell or '-'}" for cell in cells[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folders", type=run_folder, nargs="+",
                        help="build/signoff/NAME of each configuration of the run, or FOLDER=NAME")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    arguments = parser.parse_args()
    write_between(arguments.datasheet, START, END, render(arguments.run_folders, arguments.run), gap="\n\n")


if __name__ == "__main__":
    main()
