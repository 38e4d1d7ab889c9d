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


def units(text):
    """Position in um and end nodes of each resistor unit in a .ext file."""
    scale = re.search(r"^scale \d+ \d+ (\d+)", text, re.MULTILINE)
    if not scale:
        raise ValueError("no scale line")
    micron = int(scale.group(1)) * 1e-8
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
