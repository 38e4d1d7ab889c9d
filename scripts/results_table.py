#!/usr/bin/env python3
"""Write the README's table of results from a finished `signoff run`."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

START = "<!-- results -->"
END = "<!-- /results -->"

# the kit's standard cells, which have no layout of the project's own
KIT_LOGIC = "sky130_fd_sc_"

# command benches, whose runs leave no deck to read
COMMAND_SOURCES = {
    "model": "model, fed by transistor benches",
    "logic": "logic in Icarus, the search around the model",
    "flow": "routed logic (OpenROAD)",
}


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: cannot read {line!r}")
        rows.append(dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells)))
    return rows


def netlists_by_about(values_path, limits):
    kinds = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            kinds.setdefault(record["row"], set()).add(record["netlist"])
    return {limits[name]: ", ".join(sorted(found)) for name, found in kinds.items() if name in limits}


def config_paths(name):
    """The locked limits of a configuration, where it has any, and its own file."""
    limits = Path(f"signoff/{name}.limits.toml")
    return ([limits] if limits.exists() else []) + [Path(f"signoff/{name}.toml")]


def config_rows(paths):
    import tomllib
    return [row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])]


def row_abouts(paths):
    abouts, benches = {}, {}
    for row in config_rows(paths):
        abouts[row["name"]] = row.get("about", row["name"])
        benches[abouts[row["name"]]] = row["figure"].split(".")[0]
    return abouts, benches


def cells_in_bench(folder, bench):
    """Cells that the bench's decks instantiate, as extracted and as schematic netlists.

    signoff labels every row of a configuration of kind models 'schematic', even where
    a cell with a layout was simulated from its extraction, so the decks are read instead.
    """
    names = [path.name[:-len(".spice")] for path in (folder / "netlists").glob("*.spice")]
    extracted = {name for name in names if not name.endswith(".schematic")}
    schematic = {name[:-len(".schematic")] for name in names if name.endswith(".schematic")} - extracted
    used = set()
    for deck in (folder / "spec" / bench).glob("*/run.sp"):
        for line in deck.read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX":
                used.add(words[-1])
    return sorted(used & extracted), sorted(used & schematic)


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_source(folder, bench, netlists):
    # a command may write decks of its own, so its log decides first
    if list((folder / "spec" / bench).glob("*/command.log")):
        if bench not in COMMAND_SOURCES:
            raise SystemExit(f"{folder}: bench {bench} is a command whose source is not known")
        return COMMAND_SOURCES[bench]
    if list((folder / "spec" / bench).glob("*/run.sp")):
        if netlists == {"layout"}:
            return "extracted"
        drawn, schematic = cells_in_bench(folder, bench)
        own = [name for name in schematic if not name.startswith(KIT_LOGIC)]
        parts = (["schematic " + listing(own)] if own else []) + (["extracted " + listing(drawn)] if drawn else [])
        if len(own) < len(schematic):
            parts.append("the kit's logic cells")
        return ", ".join(parts) if parts else "schematic"
    raise SystemExit(f"{folder}: bench {bench} left no run")


def bench_seconds(spec_folder):
    """Wall time of each bench run: from the deck or command line that signoff wrote to the last log
    line of the run."""
    times = {}
    starts = [*spec_folder.glob("*/*/run.sp"), *spec_folder.glob("*/*/command.log.cmd")]
    for deck in sorted(starts):
        folder = deck.parent
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
        if not logs:
            raise SystemExit(f"{folder}: the run left no log")
        seconds = max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime
        where = "mismatch" if "_sample_" in folder.name else folder.name
        times.setdefault(folder.parent.name, {}).setdefault(where, []).append(seconds)
    if not times:
        raise SystemExit(f"{spec_folder}: no bench runs")
    return times


def render_times(run_folders):
    times = {}
    for folder in run_folders:
        for bench, found in bench_seconds(folder / "spec").items():
            label = bench if folder.name == "snapina" else f"{bench} ({folder.name})"
            times[label] = found
    sign_off = ["tt", "slow_cold", "fast_hot"]
    others = sorted({where for found in times.values() for where in found} - set(sign_off) - {"mismatch"})
    corners = sign_off + others + ["mismatch"]
    lines = [
        "",
        "Wall time of each bench run in seconds, from the deck or command line that `signoff` wrote to the last line of its "
        "logs, with the runs sharing the machine's cores as `signoff run` schedules them; mismatch gives the "
        "least and greatest over its samples. A bench of another configuration than `snapina` names it.",
        "",
        "| Bench | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for bench, found in sorted(times.items()):
        cells = []
        for corner in corners:
            runs = found.get(corner)
            if not runs:
                cells.append("not run")
            elif len(runs) == 1:
                cells.append(f"{runs[0]:.1f}")
            else:
                cells.append(f"{min(runs):.1f} to {max(runs):.1f} ({len(runs)} runs)")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def beside_supply(table):
    """The vref current rows follow the supply row, which counts vdd alone."""
    vref = [row for row in table if row["about"].startswith("Current drawn from vref")]
    rest = [row for row in table if row not in vref]
    for index, row in enumerate(rest):
        if row["about"].startswith("Supply current"):
            return rest[:index + 1] + vref + rest[index + 1:]
    return rest + vref


def render(run_folders, run_name):
    verdicts, rows = [], []
    for folder in run_folders:
        name = folder.name
        report = json.loads((folder / "report.json").read_text())
        verdicts.append(f"`{name}` `SIGNOFF {report['verdict'].upper()}`")
        # a configuration of the project's own, such as crossings, has no locked limits file
        abouts, benches = row_abouts(config_paths(name))
        kinds = netlists_by_about(folder / "spec" / "values.csv", abouts)
        for row in beside_supply(read_table(folder / "spec" / "table.md")):
            kind = kinds.get(row["about"], "not measured")
            if kind != "not measured":
                kind = bench_source(folder, benches[row["about"]], {kind})
            rows.append(f"| {row['about']} | {row['limit']} | {row['worst']} | {row['unit']} | "
                        f"{row['where']} | {row['status']} | {kind} |")
    lines = [
        f"Generated by `scripts/results_table.py` from {run_name}; the verdicts were "
        f"{', '.join(verdicts)}. Rows that fail and stand in `signoff/pending` keep CI green "
        "but are not signed off. The last column says whether a figure comes from the schematic, "
        "an extracted layout, the model or the logic's own runs, and names the drawn cells that a bench "
        "simulated from their extraction. signoff words a row's status as on the schematic where its bench "
        "also simulated a cell with no layout of the project's own, such as the kit's logic cells.",
        "",
        "| Row | Limit | Worst | Unit | Where | Status | From |",
        "|---|---|---|---|---|---|---|",
    ] + rows
    lines += render_times(run_folders)
    return "\n".join(lines)


def write_between(path, start, end, body, gap="\n"):
    """Put body between the two marker lines of a document, in place of what stood there."""
    text = path.read_text()
    if start not in text or end not in text:
        sys.exit(f"{path}: no markers {start!r} and {end!r}")
    text = re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: f"{start}{gap}{body}{gap}{end}", text, flags=re.S)
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folders", type=Path, nargs="+",
                        help="build/signoff/NAME of each configuration of the run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    arguments = parser.parse_args()
    write_between(arguments.readme, START, END, render(arguments.run_folders, arguments.run))


if __name__ == "__main__":
    main()
