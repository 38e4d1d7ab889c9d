import math
import re
from pathlib import Path

from .runlog import MeasureError, run_dir, run_measure

KIT = "sky130_fd_pr__"

# noise sources that ngspice lists under each device beside the device's own total
_PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def netlist_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, following includes that sit beside it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    seen = set() if seen is None else seen
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    joined = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
                if target.resolve() not in seen:
                    joined.extend(netlist_lines(target, seen))
                continue
        joined.append(line)
    return joined


def parse(lines):
    """Subcircuits as {name: (ports, instances)} and the top level's instances.

    An instance is (name, nets, master) for every X line, where the master is a subcircuit or
    a kit device."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line.lower()).split()
        if words[0] == ".subckt":
            current = []
            subcircuits[words[1]] = ([word for word in words[2:] if "=" not in word], current)
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise MeasureError(f"instance not understood: {line}")
            (top if current is None else current).append((words[0], fields[:-1], fields[-1]))
    return subcircuits, top


def flatten(subcircuits, top):
    """Every kit device as (path, master, local nets, enclosing subcircuit, instance path)."""
    devices = []

    def walk(instances, prefix, owner, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        for name, nets, master in instances:
            path = f"{prefix}{name}"
            if master in subcircuits:
                walk(subcircuits[master][1], path + ".", (master, path), depth + 1)
            elif master.startswith(KIT):
                devices.append((path, master, nets, owner[0], owner[1]))

    walk(top, "", (None, ""), 0)
    return devices


def groups(devices, subcircuits, cell="ota"):
    """Paths of the OTA's device groups, and of the kit resistors of the circuit that holds it."""
    if cell not in subcircuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    ports = set(subcircuits[cell][0])
    owners = {owner for _, _, _, name, owner in devices if name == cell}
    if len(owners) != 1:
        raise MeasureError(f"expected one instance of {cell}, found {len(owners)}")
    owner = owners.pop()
    parent = owner.rsplit(".", 1)[0] + "." if "." in owner else ""
    transistors = []
    for path, master, nets, name, _ in devices:
        if name != cell or "fet_" not in master:
            continue
        if len(nets) != 4:
            raise MeasureError(f"{path} has {len(nets)} terminals")
        transistors.append((path, master, nets))

    # the fold nodes are the pair's drains; the mirror's gate net is the one that a pmos
    # diode sets, which keeps the second stage and the switches out of both groups
    folds = {nets[0] for _, _, nets in transistors if nets[1] in ("inp", "inn")}
    diodes = {nets[0] for _, master, nets in transistors
              if "pfet_" in master and nets[0] == nets[1] and nets[0] not in ports}

    found = {"pair": [], "sinks": [], "mirror": [], "trim": [], "resistors": []}
    for path, master, _, _, _ in devices:
        if "__res_" in master and path.startswith(parent):
            found["resistors"].append(path)
    for path, master, nets in transistors:
        drain, gate = nets[0], nets[1]
        if gate in ("inp", "inn"):
            found["pair"].append(path)
        elif gate in ("trimp", "trimn"):
            found["trim"].append(path)
        elif "nfet_" in master and gate == "vbn" and drain in folds:
            found["sinks"].append(path)
        elif "pfet_" in master and gate in diodes:
            found["mirror"].append(path)
    for group in ("pair", "sinks", "mirror", "trim"):
        if len(found[group]) < 2:
            raise MeasureError(f"{cell}: {len(found[group])} devices in the group {group}")
    if not found["resistors"]:
        raise MeasureError("no kit resistors in the amplifier")
    return found


def read_raw(path):
    """Vectors of a one-point ASCII raw file, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != count + 1:
        raise MeasureError(f"{path}: expected one point of {count} vectors")
    try:
        data = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value") from error
    if not all(math.isfinite(value) for value in data):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, data))


def device_totals(vectors):
    """Output noise densities of the devices' own totals, by the name below the prefix."""
    totals = {}
    for name, value in vectors.items():
        for prefix in ("onoise.m.", "onoise_r."):
            if name.startswith(prefix) and not _PARTS.search(name):
                totals[name[len(prefix):]] = value
    return totals


def contributions(vectors, found):
    """Input-referred density of each group in V/rtHz, and the gain from input to output."""
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"no {name} in the noise vectors")
    if vectors["inoise_spectrum"] <= 0:
        raise MeasureError("input noise is not positive")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    summed = sum(value * value for value in totals.values())
    if not math.isclose(math.sqrt(summed), vectors["onoise_spectrum"], rel_tol=0.01):
        raise MeasureError("the devices' noise does not add up to the output noise")
    parts = {}
    for group, paths in found.items():
        power = 0.0
        for path in paths:
            values = [value for name, value in totals.items() if name.startswith(path + ".")]
            if not values:
                raise MeasureError(f"no noise vector for {path}")
            power += sum(value * value for value in values)
        parts[group] = math.sqrt(power) / gain
    return parts, gain


def netlist_source(folder, cell="ota"):
    """Whether the run simulated the cell's extraction or its schematic."""
    for path in sorted(folder.glob("*.sp*")):
        if re.search(rf"^\* {cell}, extracted", path.read_text(errors="replace"), re.MULTILINE):
            return "extracted"
    return "schematic"


def main():
    folder = run_dir()
    print(f"noise parts of the {netlist_source(folder)} ota")
    subcircuits, top = parse(netlist_lines(folder / "run.sp"))
    found = groups(flatten(subcircuits, top), subcircuits)
    parts, _ = contributions(read_raw(folder / "noise_parts.raw"), found)
    for group in ("pair", "sinks", "mirror", "trim", "resistors"):
        print(f"{group}_nv = {parts[group] * 1e9:.2f}")


if __name__ == "__main__":
    run_measure(main, "measure.noise")
