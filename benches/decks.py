import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/snapina.osdi"
LOGIC = ROOT / "build/model/sar_logic.vvp"

# ngspice goes on after these, so its exit code alone does not tell a failed run
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                    r"|unable to open|unable to find definition|no such command|could not load|failed!"
                    r"|is not a valid .* line", re.I)


class SimulationError(Exception):
    pass


def deck(path, **replace):
    """A deck's lines less its title and .end, with $ROOT and the given $NAMEs filled in and
    the project's own includes written out."""
    lines = []
    for line in _lines(Path(ROOT, path), replace)[1:]:
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def _lines(path, replace):
    text = path.read_text()
    for name, value in {"ROOT": ROOT, **replace}.items():
        text = re.sub(rf"\${name}\b", str(value), text)
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        place = match and Path(path.parent, match[1])
        if place and ROOT in place.resolve().parents:
            lines += _lines(place, replace)
        else:
            lines.append(line)
    return lines


def errors(text):
    return [line.strip() for line in text.splitlines() if FAILED.search(line)]


def run(folder, name, title, parts, minutes=5):
    """Write folder/name.sp from its parts, run ngspice on it there, and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {title}", *parts, ".end", ""]))
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = folder / "spice"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{MODEL}'\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    with open(folder / "seconds.txt", "a") as record:
        record.write(f"{name} {time.monotonic() - start:.2f}\n")
    found = errors(log)
    if done.returncode or found:
        raise SimulationError(f"{path}: " + (found[0] if found else f"ngspice exit code {done.returncode}"))
    return log


def link_logic(folder):
    """The compiled logic beside the deck, since ngspice lowers the case of a path in sim_args."""
    if not LOGIC.is_file() or not MODEL.is_file():
        raise SimulationError(f"{LOGIC} or {MODEL} is missing: run make model")
    Path(folder).mkdir(parents=True, exist_ok=True)
    place = Path(folder) / LOGIC.name
    place.unlink(missing_ok=True)
    shutil.copyfile(LOGIC, place)
