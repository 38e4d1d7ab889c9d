import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import allocate  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")


# network analysis

def test_cohn_five_sixths_network():
    # two units in parallel, then three in parallel: Req = 5/6, sigma factor 0.483
    resistors = [allocate.Resistor(f"a{i}", "p", "m", 1.0) for i in range(2)]
    resistors += [allocate.Resistor(f"b{i}", "m", "g", 1.0) for i in range(3)]
    req, sensitivity = allocate.cohn_sensitivities(resistors, "p", "g")
    assert req == pytest.approx(5 / 6)
    assert sensitivity[:2] == pytest.approx([0.25, 0.25])
    assert sensitivity[2:] == pytest.approx([1 / 9] * 3)
    assert allocate.sigma_factor(resistors, "p", "g", 1.0) == pytest.approx(0.483, abs=5e-4)


@pytest.mark.parametrize("series, parallel", [(1, 4), (5, 1), (4, 2), (3, 3)])
def test_sigma_factor_of_arrays(series, parallel):
    network = allocate.array_network(series, parallel)
    assert allocate.sigma_factor(network, "a", "b", 1.0) == pytest.approx(1 / math.sqrt(series * parallel))


def test_ladder_weights_are_binary():
    sources = [f"leg{k}" for k in range(allocate.BITS)]
    weights, _ = allocate.transfer_sensitivities(allocate.ladder_resistors(), sources, "vtrim", "vss")
    # Thevenin vref * code / 256 behind R, then the R/3 load divides by 4
    expected = [2.0 ** (k - allocate.BITS) / 4 for k in range(allocate.BITS)]
    assert weights == pytest.approx(expected)


def test_transfer_sensitivity_matches_finite_difference():
    resistors = allocate.ladder_resistors()
    sources = [f"leg{k}" for k in range(allocate.BITS)]
    _, sensitivity = allocate.transfer_sensitivities(resistors, sources, "vtrim", "vss")
    step = 1e-6
    for index in (0, 7, 14, 15):
        name = resistors[index].name
        values = {r.name: r.value for r in resistors}
        values[name] *= 1 + step
        moved, _ = allocate.transfer_sensitivities(allocate.ladder_resistors(values), sources, "vtrim", "vss")
        nominal, _ = allocate.transfer_sensitivities(resistors, sources, "vtrim", "vss")
        assert (moved - nominal) / step == pytest.approx(sensitivity[:, index], rel=1e-3, abs=1e-9)


@pytest.mark.parametrize("error, expected", [(0.51, 1.51 * 255 / 255.51 - 1), (-0.51, 0.49 * 255 / 254.49 - 1)])
def test_dnl_of_a_shifted_msb(error, expected):
    weights = 2.0 ** np.arange(allocate.BITS)
    weights[-1] += error
    dnl, inl = allocate.linearity(weights)
    assert int(np.argmax(np.abs(dnl))) == 127
    assert dnl[127] == pytest.approx(expected)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-12)


def test_midscale_dominates_sensitivity():
    stats = allocate.ladder_statistics(np.full(len(allocate.LADDER_RATIO), 1e-3))
    assert stats.worst_dnl_code == 127
    impact = dict(zip(allocate.LADDER_RATIO, np.abs(stats.dnl_row)))
    assert impact["leg7"] > impact["series6"] > impact["leg5"] > impact["leg0"]


# kit model

def test_unit_from_kit_model():
    model = allocate.ResistorModel.read(MODELS)
    length = model.length_for(400e3)
    assert 395 < length < 405
    assert model.resistance(length) == pytest.approx(400e3, rel=1e-4)
    assert allocate.WIDTH_UM * length == pytest.approx(140, rel=0.01)
    # 2.06 %um over the root of the body area, the head adding a little
    body = 0.0206 / math.sqrt(allocate.WIDTH_UM * length)
    assert body < model.relative_sigma(length) < 1.01 * body


def garbled_copy(tmp_path, name, old, new):
    for file in ("models_global.spice", "models_resistors.spice",
                 "parameters_res_nom.spice", "parameters_fet_tt.spice"):
        shutil.copy(os.path.join(MODELS, file), tmp_path / file)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("models_resistors.spice", "rhead_ps = 345.8312", "rhead_ps = 345.8.312"),
    ("models_resistors.spice", ".subckt  sky130_fd_pr__res_high_po r0", ".subckt  res_po_renamed r0"),
    ("models_global.spice", "sw_mm_sky130_fd_pr__res_high_po =", "sw_mm_res_renamed ="),
])
def test_garbled_model_fails(tmp_path, name, old, new):
    directory = garbled_copy(tmp_path, name, old, new)
    with pytest.raises(allocate.ModelError):
        model = allocate.ResistorModel.read(directory)
        model.relative_sigma(model.length_for(400e3))


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(allocate.ModelError):
        allocate.ResistorModel.read(str(tmp_path / "absent"))


# allocation and output

def test_allocation_respects_budget():
    sizes, _, _ = allocate.allocate(1.75e-3, 42)
    assert allocate.units_of(sizes) <= 42
    assert allocate.units_of(sizes) >= 42 - 3
    assert sizes["leg7"] >= sizes["leg0"] and sizes["series6"] >= sizes["series0"]


def test_generated_schematics(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "allocate.py"),
                             "--out", str(tmp_path)], capture_output=True, text=True, check=True)
    model = allocate.ResistorModel.read(MODELS)
    area = allocate.WIDTH_UM * model.length_for(400e3)
    units = {}
    for cell in ("gain_network", "ladder_array"):
        text = (tmp_path / f"{cell}.sch").read_text()
        assert "generated by scripts/allocate.py" in "\n".join(text.splitlines()[:3])
        assert "mult=1}" in text and "mult=2" not in text
        units[cell] = text.count("res_high_po_0p35.sym")
    assert units["gain_network"] == 18
    assert units["ladder_array"] >= 25 + 3 + 8
    assert sum(units.values()) * area <= allocate.BUDGET_UM2
    allocated, equal = [line for line in result.stdout.splitlines() if "sigma(DNL)" in line]
    sigma = [float(line.split("sigma(DNL) = ")[1].split()[0]) for line in (allocated, equal)]
    assert sigma[0] < sigma[1]


def test_garbled_model_stops_the_script(tmp_path):
    directory = garbled_copy(tmp_path, "models_resistors.spice", "rhead_ps = 345.8312", "rhead_ps = oops")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "allocate.py"),
                             "--out", str(tmp_path / "out"), "--models", directory],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "ladder_array.sch").exists()
