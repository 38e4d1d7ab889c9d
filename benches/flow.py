import math
import os
import re
import subprocess
import sys
from pathlib import Path

RUN = Path("build/flow")
RESULTS = RUN / "results/sky130hd/sar_logic/base"
LOGS = RUN / "logs/sky130hd/sar_logic/base"
REPORTS = RUN / "reports/sky130hd/sar_logic/base"
SDC = Path("flow/sar_logic.sdc")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# one clock period, the longest requirement in the design; a slack beyond it means nothing was timed
PERIOD_NS = 125000.0
CORNERS = ("slow", "fast")

_LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)$", re.MULTILINE)
_ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_STA = re.compile(r"^flow_sta (\S+) setup_ns=(\S+) hold_ns=(\S+)$", re.MULTILINE)
_DRC = re.compile(r"^flow_drc cells=(\d+) errors=(\d+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"no {what} count")
    return int(counts[-1])


def route_report_count(text):
    """Violations listed in the detailed router's report, one 'violation type' line each."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def route_violations(log, report):
    """Violations left by the detailed router, which its log and its report must agree on."""
    count = last_count(log, _ROUTE, "detailed routing violation")
    listed = route_report_count(report)
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations and its report lists {listed}")
    return count


def read_corners(text):
    """Liberty file of each corner, as the flow read it."""
    corners = {}
    for corner, liberty in _LIBERTY.findall(text):
        if corners.setdefault(corner, liberty) != liberty:
            raise FlowError(f"corner {corner} read two Liberty files")
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"expected corners {', '.join(CORNERS)}, found {', '.join(sorted(corners)) or 'none'}")
    return corners


def read_slack(text, corner):
    """Worst setup and hold slack in ns of one corner's timing run."""
    lines = [match for match in _STA.findall(text) if match[0] == corner]
    if len(lines) != 1:
        raise FlowError(f"expected one slack line for corner {corner}, found {len(lines)}")
    try:
        setup, hold = float(lines[0][1]), float(lines[0][2])
    except ValueError as error:
        raise FlowError(f"cannot read the slacks of corner {corner}") from error
    for slack in (setup, hold):
        if not math.isfinite(slack) or abs(slack) > PERIOD_NS:
            raise FlowError(f"corner {corner}: slack {slack} ns, so no path was timed")
    return setup, hold


def worst_slack(slacks):
    """Least setup and least hold slack over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_drc(text):
    """DRC errors of the final layout, from Magic's run."""
    found = _DRC.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one DRC count, found {len(found)}")
    cells, errors = int(found[0][0]), int(found[0][1])
    if cells == 0:
        raise FlowError("the final layout holds no cells")
    return errors


def run(command, environment):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
                            env={**os.environ, **environment})
    print(result.stdout, end="")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}\n{result.stderr}")
    return result.stdout


def main():
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", RESULTS / "6_final.gds", SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    corners = read_corners(read_text(LOGS / "6_report.log"))

    # one openroad session for each corner, on the routed database and its extracted parasitics
    slacks = {}
    for corner in CORNERS:
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", "benches/flow_sta.tcl"], {
            "FLOW_ODB": str(RESULTS / "6_final.odb"),
            "FLOW_SPEF": str(RESULTS / "6_final.spef"),
            "FLOW_LIB": corners[corner],
            "FLOW_SDC": str(SDC),
            "FLOW_CORNER": corner,
        })
        slacks[corner] = read_slack(text, corner)

    # counted: the detailed router's remaining violations and antenna nets, and Magic's full DRC of the GDS
    route_log = read_text(LOGS / "5_2_route.log")
    routing = route_violations(route_log, read_text(REPORTS / "5_route_drc.rpt"))
    antenna = last_count(route_log, _ANTENNA, "antenna net violation")
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "benches/flow_drc.tcl"],
               {"FLOW_GDS": str(RESULTS / "6_final.gds")})
    drc = read_drc(text)

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst_slack(slacks)
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_errors = {drc}")
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"flow: {error}")
