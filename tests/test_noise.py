import math

import pytest

from measure import noise
from measure.runlog import MeasureError

# an OTA as an extraction names it: numbered devices, the schematic's ports
OTA = """\
* ota, extracted by Magic
.subckt ota vdd vss en ch inp inn trimp trimn vbp vbn out
X0 fa inn tail tail sky130_fd_pr__pfet_01v8 w=32 l=3
X1 fb inp tail tail sky130_fd_pr__pfet_01v8 w=32 l=3
X2 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=16
X3 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=16
X4 ta oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X5 oa oa ya vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X6 q1 trimn ttail vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=10
X7 q2 trimp ttail vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=10
X8 yo ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
X9 z ob vss sky130_fd_pr__res_high_po_0p35 l=20
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
X11 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
X12 ya gsp ta vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X13 fa gsn sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends ota
"""

DECK = """\
* bench
.include cells.spice
.subckt amp vdd vss inp inn out
xnet inp out vss net
xota vdd vss en vss inp inn vt vt vbp vbn out ota
.ends amp
.subckt net a b vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=400
.ends net
xdut vdd 0 inp inn out amp
rsource inp 0 10
"""

DEVICES = {
    "pair": ["xdut.xota.x0", "xdut.xota.x1"],
    "sinks": ["xdut.xota.x2", "xdut.xota.x3"],
    "mirror": ["xdut.xota.x4", "xdut.xota.x5"],
    "trim": ["xdut.xota.x6", "xdut.xota.x7"],
    "resistors": ["xdut.xnet.x0", "xdut.xota.x9"],
}


def write_run(folder, ota=OTA):
    (folder / "cells.spice").write_text(ota)
    (folder / "run.sp").write_text(DECK)


def found(folder):
    subcircuits, top = noise.parse(noise.netlist_lines(folder / "run.sp"))
    return noise.groups(noise.flatten(subcircuits, top), subcircuits)


def vectors(parts, gain=20.0, extra=0.0):
    """Output densities that give each group the input-referred density asked for."""
    values = {}
    total = extra * extra
    for group, density in parts.items():
        paths = DEVICES[group]
        share = density * gain / math.sqrt(len(paths))
        for path in paths:
            if group == "resistors":
                values[f"onoise_r.{path}.x0.rbody"] = share
                values[f"onoise_r.{path}.x0.rbody_thermal"] = share
            else:
                values[f"onoise.m.{path}.msky130_fd_pr__pfet_01v8"] = share
                values[f"onoise.m.{path}.msky130_fd_pr__pfet_01v8.1overf"] = share
            total += share * share
    values["onoise.m.xdut.xota.x8.msky130_fd_pr__pfet_01v8"] = extra
    values["onoise_spectrum"] = math.sqrt(total)
    values["inoise_spectrum"] = math.sqrt(total) / gain
    return values


def test_groups_follow_the_nets(tmp_path):
    write_run(tmp_path)
    assert found(tmp_path) == DEVICES


def test_known_parts(tmp_path):
    write_run(tmp_path)
    asked = {"pair": 90e-9, "sinks": 270e-9, "mirror": 85e-9, "trim": 36e-9, "resistors": 60e-9}
    parts, gain = noise.contributions(vectors(asked, extra=1e-6), found(tmp_path))
    assert gain == pytest.approx(20.0)
    for group, density in asked.items():
        assert parts[group] == pytest.approx(density, rel=1e-6)


def test_unequal_groups_keep_their_names(tmp_path):
    write_run(tmp_path)
    asked = {"pair": 300e-9, "sinks": 30e-9, "mirror": 3e-9, "trim": 1e-9, "resistors": 100e-9}
    parts, _ = noise.contributions(vectors(asked), found(tmp_path))
    assert max(parts, key=parts.get) == "pair"
    assert min(parts, key=parts.get) == "trim"


def test_missing_device_vector_fails(tmp_path):
    write_run(tmp_path)
    values = vectors({"pair": 1e-7, "sinks": 1e-7, "mirror": 1e-7, "trim": 1e-7, "resistors": 1e-7})
    values = {name: value for name, value in values.items() if ".x3." not in name}
    with pytest.raises(MeasureError):
        noise.contributions(values, found(tmp_path))


def test_parts_that_miss_the_total_fail(tmp_path):
    write_run(tmp_path)
    values = vectors({"pair": 1e-7, "sinks": 1e-7, "mirror": 1e-7, "trim": 1e-7, "resistors": 1e-7})
    values["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError):
        noise.contributions(values, found(tmp_path))


def test_empty_group_fails(tmp_path):
    write_run(tmp_path, OTA.replace("X6 q1 trimn", "X6 q1 vbp").replace("X7 q2 trimp", "X7 q2 vbp"))
    with pytest.raises(MeasureError):
        found(tmp_path)


def test_missing_ota_fails(tmp_path):
    write_run(tmp_path, OTA.replace(".subckt ota", ".subckt other"))
    with pytest.raises(MeasureError):
        found(tmp_path)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(MeasureError):
        found(tmp_path)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "noise_parts.raw"
    path.write_text("Title: t\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tvoltage-density\n"
                    "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0e+03\n\t3.0e-07\n\t6.0e-06\n")
    assert noise.read_raw(path) == {"frequency": 1000.0, "inoise_spectrum": 3e-7, "onoise_spectrum": 6e-6}


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise_parts.raw"
    path.write_text("Title: t\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tvoltage-density\n"
                    "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0e+03\n\t3.0e-07\n")
    with pytest.raises(MeasureError):
        noise.read_raw(path)


def test_netlist_source(tmp_path):
    write_run(tmp_path)
    assert noise.netlist_source(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(OTA.replace(", extracted by Magic", ""))
    assert noise.netlist_source(tmp_path) == "schematic"
