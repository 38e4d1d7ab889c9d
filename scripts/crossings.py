"""Run each block's shortest bench once at the crossings and write doc/crossings.rst."""
import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
DOCUMENT = Path("doc/crossings.rst")
OUT = Path("build/crossings")

PASSIVES = ["slow_rc_low_1v62", "slow_rc_low_1v98", "fast_rc_high_1v62", "fast_rc_high_1v98"]
SKEWED = ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]
PVT = ["fast_hot_low", "slow_hot", "fast_cold"]

# crossings of each bench
BENCHES = {
    "gain": ["fast_hot_low"] + PASSIVES,
    "stability": PVT + PASSIVES,
    "offset": ["fast_hot_low"],
    "ladder": ["fast_hot_low"] + PASSIVES + SKEWED,
    "startup": PVT + SKEWED,
    "latch": PVT + SKEWED,
    "cmrr": PASSIVES + ["slow_cold_code0", "slow_cold_code255"],
    "noise": PASSIVES,
}


class CrossingError(Exception):
    pass


def load_config(path):
    """Rows and corners of a configuration, with its includes."""
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        inner_rows, inner_corners = load_config(Path(name))
        rows = inner_rows + rows
        corners = inner_corners + corners
    return rows, corners


def bench_rows(rows, bench):
    """Rows judged on one run of a bench: its figures, mismatch rows left out."""
    return [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]


def read_table(path):
    """Rows of signoff's spec/table.md, keyed by their description."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CrossingError(f"{path} has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingError(f"{path}: unparsed line {line!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def run_one(bench, crossing, cores):
    folder = OUT / bench / crossing
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", crossing,
               "--samples", "0", "-j", str(cores), "--out", str(folder / "run")]
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)


def collect(rows, bench, crossing):
    """One line of the document for each row of the bench at this crossing."""
    folder = OUT / bench / crossing
    expected = bench_rows(rows, bench)
    if not expected:
        raise CrossingError(f"no row of {CONFIG} judges bench {bench}")

    # signoff sim exits non-zero on a missed row too, so the table decides
    failed = False
    try:
        table = read_table(folder / "run" / "spec" / "table.md")
    except CrossingError:
        table = {}
        failed = True
    lines = []
    for row in expected:
        found = table.get(row["about"])
        if found is None or not found.get("Worst"):
            failed = True
            found = {"Limit": "", "Worst": "", "Status": f"no figure, see {folder / 'sim.log'}"}
        unit = found.get("Unit", row.get("unit", ""))
        limit = f"{found['Limit']} {unit}".strip()
        if found["Limit"] == "no limit" or not found["Limit"]:
            limit = found["Limit"] or "none"
        lines.append({
            "bench": bench,
            "figure": row["figure"].split(".", 1)[1],
            "limit": limit,
            "crossing": crossing,
            "worst": found["Worst"],
            "status": found["Status"],
        })
    return lines, failed


def corner_text(corner):
    passives = "typical"
    if corner.get("res"):
        passives = f"res {corner['res']}, cap {corner['cap']}"
    held = ""
    if corner.get("params", {}).get("trim_hold") is not None:
        held = f", trim held at code {corner['params']['trim_hold']}"
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives}{held}"


def rst_table(header, body):
    widths = [max(len(str(line[index])) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def format_line(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule] + [format_line(line) for line in body] + [rule])


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def write_document(corners, lines, commit, date, failures):
    used = {line["crossing"] for line in lines}
    corner_lines = [[f"``{corner['name']}``", corner_text(corner)] for corner in corners if corner["name"] in used]
    result_lines = [[line["bench"], f"``{line['figure']}``", line["limit"], f"``{line['crossing']}``",
                     line["worst"], line["status"]] for line in lines]
    parts = [
        "Crossing runs",
        "=============",
        "",
        "Each block's shortest bench is run once at the crossings of process, supply, temperature and"
        " passives that lie beyond the three sign-off corners. The crossings are defined in"
        " ``crossings/crossings.toml``, which includes the sign-off configuration, so every figure is"
        " judged against the same rows as there. Mismatch is not run.",
        "",
        f"This file was written by ``scripts/crossings.py`` (``make crossings``) from the runs of commit"
        f" {commit} on {date}, one ``signoff sim`` run for each bench and crossing. The worst value is"
        " the worst of every figure that the bench printed there, and the status is signoff's. Every"
        " drawn cell was simulated from its extraction in every bench that uses it, and signoff words a"
        " status as on the schematic where the bench also simulates the kit's logic cells (``startup``"
        " and ``latch``).",
        "",
        "Crossings",
        "---------",
        "",
        rst_table(["Crossing", "Process, supply, temperature, passives"], corner_lines),
        "",
        "Results",
        "-------",
        "",
        rst_table(["Bench", "Figure", "Limit", "Crossing", "Worst", "Status"], result_lines),
        "",
    ]
    if failures:
        parts += ["These runs gave no figure: " + ", ".join(failures) + ".", ""]
    DOCUMENT.write_text("\n".join(parts))


def main():
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("-j", type=int, default=2, help="runs at once, at most 2")
    cores = min(max(parser.parse_args().j, 1), 2)

    dirty = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
             if not line.endswith(str(DOCUMENT))]
    if dirty:
        sys.exit("crossings: commit the changes first, so that the table names the run that made it")
    commit = git("rev-parse", "--short", "HEAD")
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()

    rows, corners = load_config(CONFIG)
    names = {corner["name"] for corner in corners}
    jobs = [(bench, crossing) for bench, crossings in BENCHES.items() for crossing in crossings]
    unknown = sorted({crossing for _, crossing in jobs} - names)
    if unknown:
        sys.exit(f"crossings: no corner named {', '.join(unknown)} in {CONFIG}")

    # long runs first, so the two workers finish together
    order = sorted(jobs, key=lambda job: job[0] != "startup")
    with ThreadPoolExecutor(max_workers=cores) as pool:
        list(pool.map(lambda job: run_one(*job, 1), order))

    lines = []
    failures = []
    for job in jobs:
        try:
            found, failed = collect(rows, *job)
        except CrossingError as error:
            sys.exit(f"crossings: {error}")
        lines += found
        if failed:
            failures.append(f"{job[0]} at {job[1]}")
    write_document(corners, lines, commit, date, failures)
    print(f"crossings: wrote {DOCUMENT} from {len(jobs)} runs of commit {commit}")
    if failures:
        sys.exit("crossings: no figure from " + ", ".join(failures))


if __name__ == "__main__":
    main()
