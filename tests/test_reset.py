import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

PORTS = """module sar_logic (input logic clk, input logic en, input logic ready, input logic cmp,
    output logic [7:0] trim, output logic cal, output logic latch_clk, output logic done);
"""


@pytest.fixture
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_stub(folder, body, reset_pin="en", clock="held"):
    netlist = folder / "stub.sv"
    netlist.write_text(PORTS + body + "\nendmodule\n")
    image = reset.compile_netlist("rtl", netlist, folder)
    return reset.run_case("rtl", image, reset_pin, clock)


# result line

def test_result_line():
    assert reset.read_result("reset_tb en held in_reset trim=x\nreset_tb result unknown=3 wrong=1\n") == (3, 1)


@pytest.mark.parametrize("text", ["", "reset_tb result unknown=3\n",
                                  "reset_tb result unknown=1 wrong=0\nreset_tb result unknown=1 wrong=0\n"])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(reset.ResetError):
        reset.read_result(text)


# testbench against stubs with known answers

def test_outputs_never_driven_count_every_bit(project_root, tmp_path):
    assert run_stub(tmp_path, "") == (22, 0)


def test_outputs_stuck_at_reset_miss_the_search(project_root, tmp_path):
    body = "assign trim = 8'b1000_0000;\nassign cal = 1'b1;\nassign latch_clk = 1'b0;\nassign done = 1'b0;"
    assert run_stub(tmp_path, body, "ready", "running") == (0, 3)


def test_reset_without_clock_is_unknown(project_root, tmp_path):
    body = ("always_ff @(posedge clk) done <= !(en && ready) ? 1'b0 : 1'b1;\n"
            "assign trim = 8'b0;\nassign cal = 1'b0;\nassign latch_clk = 1'b0;")
    unknown, _ = run_stub(tmp_path, body, "en", "held")
    assert unknown == 1
    unknown, _ = run_stub(tmp_path, body, "en", "running")
    assert unknown == 0


# inputs that must fail

def test_missing_netlist_fails(project_root, tmp_path):
    with pytest.raises(reset.ResetError):
        reset.compile_netlist("flow", tmp_path / "6_final.v", tmp_path)


def test_compile_error_fails(project_root, tmp_path):
    netlist = tmp_path / "broken.sv"
    netlist.write_text(PORTS + "assign trim = ;\nendmodule\n")
    with pytest.raises(reset.ResetError):
        reset.compile_netlist("rtl", netlist, tmp_path)


def test_missing_cell_models_fail(project_root, tmp_path, monkeypatch):
    monkeypatch.setattr(reset, "CELL_MODELS", tmp_path / "nokit")
    netlist = tmp_path / "sar_logic.v"
    netlist.write_text("module sar_logic; endmodule\n")
    with pytest.raises(reset.ResetError):
        reset.compile_netlist("synth", netlist, tmp_path)
