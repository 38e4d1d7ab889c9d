import math
import os
import re
import subprocess
from collections import defaultdict

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
UNIT = "sky130_fd_pr__res_high_po_0p35"

# the bound that layout/core.tcl states for a single tile
SINGLE_BOUND_UM = 240.0


# flat extraction of the drawn cell, read apart from the script that drew it

def extract(cell, folder):
    if not os.path.isfile(os.path.join(LAYOUT, f"{cell}.mag")):
        pytest.fail(f"{cell}.mag is missing under build/layout: run make layout first")
    script = folder / "extract.tcl"
    script.write_text(f"addpath {LAYOUT}\nload {cell}\nflatten flat\nload flat\n"
                      "extract no all\nextract all\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    ext = folder / "flat.ext"
    if result.returncode != 0 or not ext.is_file():
        pytest.fail(f"magic did not extract {cell}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return ext.read_text()


def micron_per_unit(text):
    scale = re.search(r"^scale \d+ \d+ (\d+)", text, re.MULTILINE)
    if not scale:
        raise ValueError("no scale line")
    return int(scale.group(1)) * 1e-8


def units(text):
    """Position in um and end nodes of each resistor unit in a .ext file."""
    micron = micron_per_unit(text)
    found = []
    for line in text.splitlines():
        if not line.startswith(f"device rsubckt {UNIT} "):
            continue
        words = line.split()
        nodes = re.findall(r'"([^"]*)"', line)
        if len(nodes) != 4:
            raise ValueError(f"unit line not understood: {line}")
        found.append((int(words[3]) * micron, int(words[4]) * micron, nodes[2], nodes[3]))
    if not found:
        raise ValueError(f"no {UNIT} in the extraction")
    return found


def named(node):
    return "#" not in node and "/" not in node


def devices(found):
    """Units joined through unnamed nodes form a string; strings with the same named ends form a device."""
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first = {}
    for index, (_, _, a, b) in enumerate(found):
        for node in (a, b):
            if named(node):
                continue
            if node in first:
                parent[root(index)] = root(first[node])
            else:
                first[node] = index
    strings = defaultdict(list)
    for index in range(len(found)):
        strings[root(index)].append(index)
    grouped = defaultdict(list)
    for members in strings.values():
        ends = frozenset(node for index in members for node in found[index][2:] if named(node))
        grouped[ends].extend(found[index][:2] for index in members)
    return grouped


def centre(found):
    active = [(x, y) for x, y, a, b in found if (a, b) != ("vss", "vss")]
    return (sum(x for x, _ in active) / len(active), sum(y for _, y in active) / len(active))


def offsets(cell, folder):
    found = units(extract(cell, folder))
    cx, cy = centre(found)
    result = {}
    for ends, points in devices(found).items():
        if ends == {"vss"}:
            continue
        if len(ends) != 2:
            raise ValueError(f"a device of {cell} has ends {sorted(ends)}")
        dx = sum(x for x, _ in points) / len(points) - cx
        dy = sum(y for _, y in points) / len(points) - cy
        result[tuple(sorted(ends))] = (len(points), dx, dy, [(x - cx, y - cy) for x, y in points])
    return result


# parsing on known text

EXT = """scale 1000 1 500000
device rsubckt sky130_fd_pr__res_high_po_0p35 100 0 101 1 l=80070 "vss" "a_1#" 0 0 "p" 70 1,1 "m" 70 1,1
device rsubckt sky130_fd_pr__res_high_po_0p35 -100 0 -99 1 l=80070 "vss" "a_2#" 0 0 "p" 70 1,1 "m" 70 1,1
device rsubckt sky130_fd_pr__res_high_po_0p35 0 200 1 201 l=80070 "vss" "a_3#" 0 0 "m" 70 1,1 "a_9#" 70 1,1
device rsubckt sky130_fd_pr__res_high_po_0p35 0 -200 1 -199 l=80070 "vss" "a_4#" 0 0 "a_9#" 70 1,1 "q" 70 1,1
device rsubckt sky130_fd_pr__res_high_po_0p35 0 600 1 601 l=80070 "vss" "a_5#" 0 0 "vss" 140 1,1 "vss" 0 0
"""


def test_units_and_devices_from_known_text():
    found = units(EXT)
    assert found[0] == (pytest.approx(0.5), 0.0, "p", "m")
    grouped = devices(found)
    assert sorted(len(points) for points in grouped.values()) == [1, 2, 2]
    assert len(grouped[frozenset({"m", "q"})]) == 2
    # the shorted dummy is left out of the centre
    assert centre(found) == (0.0, 0.0)


def test_garbled_unit_line_fails():
    with pytest.raises(ValueError):
        units('scale 1000 1 500000\ndevice rsubckt sky130_fd_pr__res_high_po_0p35 0 0 1 1 l=1 "vss" "a"\n')
    with pytest.raises(ValueError):
        units("scale 1000 1 500000\n")


# the drawn cells

@pytest.mark.parametrize("cell", ["gain_network", "ladder_array"])
def test_every_device_of_two_or_more_tiles_is_centred(cell, tmp_path):
    result = offsets(cell, tmp_path)
    assert len(result) >= 4
    for ends, (count, dx, dy, _) in result.items():
        if count >= 2:
            assert abs(dx) < 0.01 and abs(dy) < 0.01, f"{ends}: {count} tiles off by {dx:.3f}, {dy:.3f} um"
        else:
            assert math.hypot(dx, dy) <= SINGLE_BOUND_UM, f"{ends}: single tile {math.hypot(dx, dy):.1f} um out"


def test_gain_network_arms_are_mirror_images(tmp_path):
    result = offsets("gain_network", tmp_path)
    for arm_n, arm_p in [(("armn", "noden"), ("armp", "nodep")), (("out", "trackn"), ("trackp", "vref"))]:
        points_n = sorted((round(-x, 2), round(y, 2)) for x, y in result[arm_n][3])
        points_p = sorted((round(x, 2), round(y, 2)) for x, y in result[arm_p][3])
        assert points_n == points_p


# transistors of the OTA

def transistors(text):
    """Kind, gate centre and size in um, gate net and the source and drain nets of each MOS in a .ext file."""
    micron = micron_per_unit(text)
    found = []
    for line in text.splitlines():
        if not line.startswith("device msubckt "):
            continue
        words = line.split()
        sizes = dict(re.findall(r" ([lw])=(\d+)", line))
        nodes = re.findall(r'"([^"]*)"', line)
        if len(nodes) != 4 or set(sizes) != {"l", "w"}:
            raise ValueError(f"transistor line not understood: {line}")
        length, width = int(sizes["l"]) * micron, int(sizes["w"]) * micron
        found.append((words[2], int(words[3]) * micron + length / 2, int(words[4]) * micron + width / 2,
                      round(width, 3), round(length, 3), nodes[1], frozenset(nodes[2:])))
    if not found:
        raise ValueError("no transistor in the extraction")
    return found


SWAP = {"fa": "fb", "fb": "fa", "sa": "sb", "sb": "sa", "ta": "tb", "tb": "ta", "ya": "yb", "yb": "ya"}


def mirror_errors(found, kind, width, length, gates, axis):
    """Offsets in um of every switch of a set from the mirror image of its partner about x = axis."""
    switches = [t for t in found if t[0] == kind and t[3:5] == (width, length) and t[5] in gates]
    errors = []
    for _, x, y, _, _, gate, ends in switches:
        image = frozenset(SWAP.get(net, net) for net in ends)
        partners = [t for t in switches if t[5] == gate and t[6] == image]
        if len(partners) != 1:
            raise ValueError(f"switch on {gate} between {sorted(ends)} has {len(partners)} partners")
        errors.append(math.hypot(x + partners[0][1] - 2 * axis, y - partners[0][2]))
    return len(switches), max(errors)


MOS = """scale 1000 1 500000
device msubckt nfet 100 0 101 1 l=100 w=200 "vss" "g" 200 0 "sa" 200 0 "fa" 200 0
device msubckt nfet -200 0 -199 1 l=100 w=200 "vss" "g" 200 0 "fb" 200 0 "sb" 200 0
device msubckt nfet -200 400 -199 401 l=100 w=200 "vss" "g" 200 0 "fb" 200 0 "sb" 200 0
"""


def test_switch_mirror_from_known_text():
    found = transistors(MOS)
    assert found[0][1:5] == (pytest.approx(0.75), pytest.approx(0.5), 1.0, 0.5)
    assert mirror_errors(found[:2], "nfet", 1.0, 0.5, {"g"}, 0.0) == (2, pytest.approx(0.0))
    # the same pair off the axis, or a partner moved up, is caught
    assert mirror_errors(found[:2], "nfet", 1.0, 0.5, {"g"}, 0.5)[1] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        mirror_errors(found, "nfet", 1.0, 0.5, {"g"}, 0.0)


def test_garbled_transistor_line_fails():
    with pytest.raises(ValueError):
        transistors('scale 1000 1 500000\ndevice msubckt nfet 0 0 1 1 l=100 w=200 "vss" "g" 200 0 "a" 0 0\n')
    with pytest.raises(ValueError):
        transistors("scale 1000 1 500000\n")


def test_ota_copies_are_separate_devices(tmp_path):
    found = transistors(extract("ota", tmp_path))
    count = defaultdict(int)
    for kind, _, _, width, length, gate, ends in found:
        count[(kind.split("_")[-1], width, length, gate, ends)] += 1
    expected = {
        ("01v8", 8.0, 4.0, "vbp", frozenset({"x1", "vdd"})): 5,
        ("01v8", 32.0, 1.0, "vbp", frozenset({"tail", "x1"})): 5,
        ("01v8", 8.0, 4.0, "vbp", frozenset({"x2", "vdd"})): 2,
        ("01v8", 32.0, 1.0, "vbp", frozenset({"ttail", "x2"})): 2,
        ("01v8", 8.0, 4.0, "vbp", frozenset({"vcn", "vdd"})): 2,
        ("01v8", 6.0, 4.0, "ob", frozenset({"out", "vdd"})): 24,
        ("01v8", 2.0, 8.0, "vbn", frozenset({"out", "vss"})): 18,
        ("01v8", 2.0, 8.0, "vbn", frozenset({"vcp", "vss"})): 3,
    }
    for key, number in expected.items():
        assert count[key] == number, f"{key}: {count[key]} devices"


def test_ota_chopper_switches_mirror_their_pairs(tmp_path):
    found = transistors(extract("ota", tmp_path))
    for switch, quad in [
        (("sky130_fd_pr__nfet_01v8", 1.0, 0.5, {"gsn", "gxn"}), ("sky130_fd_pr__nfet_01v8", "vbn", {"fa", "fb"})),
        (("sky130_fd_pr__pfet_01v8", 2.0, 0.5, {"gsp", "gxp"}), ("sky130_fd_pr__pfet_01v8", "oa", {"ta", "tb"})),
    ]:
        units = [t for t in found if t[0] == quad[0] and t[5] == quad[1] and t[6] & quad[2]]
        assert len(units) == 4
        axis = sum(t[1] for t in units) / len(units)
        number, error = mirror_errors(found, *switch, axis)
        assert number == 4 and error < 0.005, f"{sorted(switch[3])}: {number} switches, {error:.3f} um off"
