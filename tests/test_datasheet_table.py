import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table  # noqa: E402

CONFIG = '''
[[spec]]
name = "gain"
figure = "gain.gain_vv"
min = 19.8
max = 20.2
unit = "V/V"
about = "Gain over 30 mV (transistors)"

[[spec]]
name = "gain_mismatch"
figure = "gain.gain_vv"
min = 19.8
max = 20.2
unit = "V/V"
samples = 30
about = "Gain over 30 mV, mismatch samples (transistors)"

[[spec]]
name = "current"
figure = "top.idd_ua"
max = 8
unit = "uA"
corners = ["tt"]
reason = "quoted at the typical corner only"
about = "Supply current (transistors)"

[[spec]]
name = "agreement"
figure = "model.agreement_pct"
max = 0.3
unit = "%"
about = "Model against the transistors"
'''


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def project(tmp_path, monkeypatch, lines, extracted=True):
    """A configuration named fake, and a run of it whose gain bench used an extracted cell."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "fake.toml").write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "fake"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "network.spice").write_text("")
    (run / "netlists" / "network.schematic.spice").write_text("")
    for corner in ["tt", "slow_cold"]:
        deck = run / "spec" / "gain" / corner
        deck.mkdir(parents=True)
        cell = "network" if extracted else "other"
        (deck / "run.sp").write_text(f"* gain\nxdut a b {cell}\n.end\n")
    write_values(run / "spec" / "values.csv", lines)
    return run


GAIN = [
    "gain,tt,20.001,V/V,schematic",
    "gain,tt,19.999,V/V,schematic",
    "gain,slow_cold,20.004,V/V,schematic",
    "gain_mismatch,tt sample 1,19.95,V/V,schematic",
    "gain_mismatch,tt sample 2,20.05,V/V,schematic",
]


def test_known_table(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    gain, _, model = datasheet_table.figure_rows(run, "fake")
    assert gain["parameter"] == "Gain over 30 mV"
    assert gain["where"] == "tt, slow_cold; 2 samples at tt"
    assert gain["spread"] == (19.95, [19.999, 20.001], 20.05)
    assert gain["limit"] == "19.8 to 20.2"
    assert gain["source"] == "extracted network"
    assert model["spread"] is None
    assert model["source"] == "not measured"


def test_schematic_alone(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN, extracted=False)
    assert datasheet_table.figure_rows(run, "fake")[0]["source"] == "schematic"


def test_mixed_netlists(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    for name in ["switch.schematic", "array", "sky130_fd_sc_hd__inv_1.schematic"]:
        (run / "netlists" / f"{name}.spice").write_text("")
    deck = run / "spec" / "gain" / "tt" / "run.sp"
    deck.write_text("* gain\nxdut a b network\nxs a c switch\nxa c d array\nxi d e sky130_fd_sc_hd__inv_1\n.end\n")
    source = datasheet_table.figure_rows(run, "fake")[0]["source"]
    assert source == "schematic switch, extracted array and network, the kit's logic cells"


@pytest.mark.parametrize("order", [GAIN, list(reversed(GAIN))])
def test_extremes_in_either_order(tmp_path, monkeypatch, order):
    run = project(tmp_path, monkeypatch, order)
    low, typical, high = datasheet_table.figure_rows(run, "fake")[0]["spread"]
    assert (low, high) == (19.95, 20.05)
    assert typical == [19.999, 20.001]


def test_rendered_rows(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    text = datasheet_table.render([(run, "fake")], "a test run")
    assert "   * - Gain over 30 mV\n     - tt, slow_cold; 2 samples at tt\n     - 19.95\n     - 19.999 to 20.001\n     - 20.05\n" in text
    assert "   * - Model against the transistors\n     - -\n     - not measured\n" in text


def test_command_bench_is_model(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN + ["agreement,tt,0.12,%,schematic"])
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    (run / "spec" / "model" / "tt" / "command.log").write_text("")
    (run / "spec" / "model" / "tt" / "run.sp").write_text("* short bench\nxdut a b network\n.end\n")
    assert datasheet_table.figure_rows(run, "fake")[2]["source"] == "model, fed by transistor benches"


def test_unknown_command_fails(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    (run / "spec" / "gain" / "tt" / "command.log").write_text("")
    with pytest.raises(SystemExit):
        datasheet_table.figure_rows(run, "fake")


def test_row_counts_at_its_own_corners_only(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN + ["current,tt,4.4,uA,schematic", "current,fast_hot,6.0,uA,schematic"])
    (run / "spec" / "top" / "tt").mkdir(parents=True)
    (run / "spec" / "top" / "tt" / "run.sp").write_text("* top\nxdut a b snapina\n.end\n")
    current = datasheet_table.figure_rows(run, "fake")[1]
    assert current["spread"] == (4.4, [4.4], 4.4)
    assert current["where"] == "tt"


def test_row_without_run_fails(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN + ["agreement,tt,0.12,%,schematic"])
    with pytest.raises(SystemExit):
        datasheet_table.figure_rows(run, "fake")


def test_unknown_row_fails(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN + ["offset,tt,12,uV,schematic"])
    with pytest.raises(SystemExit):
        datasheet_table.figure_rows(run, "fake")


@pytest.mark.parametrize("line", ["gain,tt,20.0 V/V,V/V,schematic", "gain,tt,nan,V/V,schematic",
                                  "gain,tt,20.0,V/V", "gain,,20.0,V/V,schematic"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(write_values(tmp_path / "values.csv", GAIN + [line]))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,20.0\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_markers_are_needed(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("Title\n=====\n")
    monkeypatch.setattr("sys.argv", ["datasheet_table.py", f"{run}=fake", "--run", "x", "--datasheet", str(sheet)])
    with pytest.raises(SystemExit):
        datasheet_table.main()


def test_table_goes_between_markers(tmp_path, monkeypatch):
    run = project(tmp_path, monkeypatch, GAIN)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Title\n=====\n\n{datasheet_table.START}\nstale figures\n{datasheet_table.END}\n\nAfter\n")
    monkeypatch.setattr("sys.argv", ["datasheet_table.py", f"{run}=fake", "--run", "x", "--datasheet", str(sheet)])
    datasheet_table.main()
    text = sheet.read_text()
    assert "stale figures" not in text
    assert text.endswith(f"{datasheet_table.END}\n\nAfter\n")
    assert "Gain over 30 mV" in text
