import math

import pytest

from measure import cmrr, dnl, offset, transfer
from measure.runlog import MeasureError, read_columns, read_series, read_values

LSB = 0.9 / 1024


def ramp(steps=None):
    steps = steps or {}
    volts = [0.0]
    for code in range(1, 256):
        volts.append(volts[-1] + LSB * steps.get(code, 1.0))
    return volts


def write_ladder(folder, volts):
    path = folder / "ladder.dat"
    path.write_text("".join(f" {code:.8e}  {volt:.8e} \n" for code, volt in enumerate(volts)))
    return path


# ladder DNL

def test_ideal_ladder_has_zero_dnl():
    assert max(abs(step) for step in dnl.dnl(ramp())) == pytest.approx(0, abs=1e-9)


def test_doubled_step_reads_one_lsb():
    steps = dnl.dnl(ramp({128: 2.0}))
    worst = max(range(len(steps)), key=lambda index: abs(steps[index]))
    assert worst + 1 == 128
    assert steps[worst] == pytest.approx(1.0, abs=0.01)


def test_missing_code_reads_minus_one_lsb():
    steps = dnl.dnl(ramp({64: 0.0}))
    assert min(steps) == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("order", [(32, 200), (200, 32)])
def test_worst_step_wins_in_either_order(order):
    first, second = order
    steps = dnl.dnl(ramp({first: 1.3, second: 1.6}))
    assert max(abs(step) for step in steps) == pytest.approx(0.6, abs=0.01)


def test_falling_transfer_fails():
    with pytest.raises(MeasureError):
        dnl.dnl(list(reversed(ramp())))


def test_ladder_file_round_trip(tmp_path):
    rows = read_columns(write_ladder(tmp_path, ramp({10: 1.25})), 2)
    volts = dnl.transfer(rows)
    assert max(dnl.dnl(volts)) == pytest.approx(0.25, abs=0.01)


def test_short_sweep_fails(tmp_path):
    path = write_ladder(tmp_path, ramp()[:200])
    with pytest.raises(MeasureError):
        dnl.transfer(read_columns(path, 2))


def test_garbled_ladder_file_fails(tmp_path):
    path = write_ladder(tmp_path, ramp())
    text = path.read_text().splitlines()
    text[40] = " 4.0e+01  nan-ish"
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_missing_ladder_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "ladder.dat", 2)


# DC CMRR

COMMON = [0.0, 0.1, 0.2, 0.3]
STEP = 0.01


def outputs(gain, drifts):
    zero = [0.0]
    for drift in drifts:
        zero.append(zero[-1] + drift * 0.1)
    minus = [value - gain * STEP for value in zero]
    plus = [value + gain * STEP for value in zero]
    return zero, minus, plus


def test_known_cmrr():
    zero, minus, plus = outputs(20.0, [2e-4, 2e-4, 2e-4])
    worst, gain = cmrr.worst_cmrr_db(COMMON, zero, minus, plus, STEP)
    assert gain == pytest.approx(20.0)
    assert worst == pytest.approx(100.0, abs=0.01)


def test_double_drift_costs_six_db():
    zero, minus, plus = outputs(20.0, [4e-4, 4e-4, 4e-4])
    assert cmrr.worst_cmrr_db(COMMON, zero, minus, plus, STEP)[0] == pytest.approx(100.0 - 20 * math.log10(2), abs=1e-6)


def test_drift_sign_does_not_matter():
    zero, minus, plus = outputs(20.0, [-2e-4, -2e-4, -2e-4])
    assert cmrr.worst_cmrr_db(COMMON, zero, minus, plus, STEP)[0] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("drifts", [[2e-4, 2e-2, 2e-4], [2e-2, 2e-4, 2e-4], [2e-4, 2e-4, 2e-2]])
def test_worst_segment_is_picked(drifts):
    zero, minus, plus = outputs(20.0, drifts)
    assert cmrr.worst_cmrr_db(COMMON, zero, minus, plus, STEP)[0] == pytest.approx(60.0, abs=0.01)


def test_each_segment_is_kept_in_order():
    zero, minus, plus = outputs(20.0, [2e-4, 2e-2, 4e-4])
    segments, _ = cmrr.segment_cmrr_db(COMMON, zero, minus, plus, STEP)
    assert segments == pytest.approx([100.0, 60.0, 100.0 - 20 * math.log10(2)], abs=0.01)


def test_inverted_gain_fails():
    zero, minus, plus = outputs(20.0, [2e-4] * 3)
    with pytest.raises(MeasureError):
        cmrr.worst_cmrr_db(COMMON, zero, plus, minus, STEP)


def test_uneven_sweeps_fail():
    zero, minus, plus = outputs(20.0, [2e-4] * 3)
    with pytest.raises(MeasureError):
        cmrr.worst_cmrr_db(COMMON, zero[:-1], minus, plus, STEP)


def nested_file(folder, sweeps):
    (folder / "cm_sweep.dat").write_text("".join(
        f" {vcm:.8e}  {0.9 + value:.8e}  {vcm:.8e}  {0.9:.8e} \n"
        for values in sweeps for vcm, value in zip(COMMON, values)))


def test_cmrr_file(tmp_path, monkeypatch, capsys):
    zero, minus, plus = outputs(20.0, [1e-3, 1e-3, 1e-3])
    nested_file(tmp_path, [minus, zero, plus])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["measure.cmrr", "--step", str(STEP)])
    cmrr.main()
    printed = capsys.readouterr().out
    assert "cmrr_db = 86.02" in printed
    assert "cm_gain_vv = 20.00000" in printed


def test_swapped_sweep_order_fails(tmp_path, monkeypatch):
    zero, minus, plus = outputs(20.0, [1e-3, 1e-3, 1e-3])
    nested_file(tmp_path, [plus, zero, minus])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["measure.cmrr", "--step", str(STEP)])
    with pytest.raises(MeasureError):
        cmrr.main()


def test_missing_sweep_fails():
    zero, minus, plus = outputs(20.0, [1e-3, 1e-3, 1e-3])
    rows = [(vcm, 0.9 + value, vcm, 0.9) for values in (minus, zero) for vcm, value in zip(COMMON, values)]
    with pytest.raises(MeasureError):
        cmrr.split_nested(rows)


def test_short_sweep_in_nest_fails():
    zero, minus, plus = outputs(20.0, [1e-3, 1e-3, 1e-3])
    rows = [(vcm, 0.9 + value, vcm, 0.9) for values in (minus, zero, plus) for vcm, value in zip(COMMON, values)]
    del rows[5]
    with pytest.raises(MeasureError):
        cmrr.split_nested(rows)


def test_cmrr_without_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["measure.cmrr", "--step", str(STEP)])
    with pytest.raises(MeasureError):
        cmrr.main()


# residual offset

def top_values(offset_v, gain=20.0, applied=0.025, vref=0.9):
    return {
        "vin_cal": applied,
        "out_done": vref + gain * (applied + offset_v), "vref_done": vref,
        "out_neg": vref + gain * (-applied + offset_v), "vref_neg": vref,
        "out_zero": vref + gain * offset_v, "vref_zero": vref,
    }


def test_known_offset():
    measured, error, gain = offset.residual(top_values(150e-6))
    assert measured == pytest.approx(150e-6, rel=1e-6)
    assert gain == pytest.approx(20.0)
    assert error == pytest.approx(150e-6, rel=1e-6)


def test_negative_offset_keeps_its_sign():
    assert offset.residual(top_values(-150e-6))[0] == pytest.approx(-150e-6, rel=1e-6)


def test_gain_error_shows_in_error_not_offset():
    measured, error, gain = offset.residual(top_values(0.0, gain=20.2))
    assert measured == pytest.approx(0.0, abs=1e-12)
    assert gain == pytest.approx(20.2)
    assert error == pytest.approx(0.025 * 0.01, rel=1e-6)


def test_half_gain_is_caught():
    measured, error, gain = offset.residual(top_values(100e-6, gain=10.0))
    assert gain == pytest.approx(10.0)
    assert error > 0.012


def test_swapped_output_fails():
    values = top_values(0.0)
    values["out_done"], values["out_neg"] = values["out_neg"], values["out_done"]
    with pytest.raises(MeasureError):
        offset.residual(values)


def test_run_log_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("junk line\nout_done = 1.4000000000e+00\nvin_cal = 2.5e-02\nout_done = 1.4020000000e+00\n")
    values = read_values(log, ["out_done", "vin_cal"])
    assert values == {"out_done": 1.402, "vin_cal": 0.025}


def test_run_log_missing_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_done = 1.4\n")
    with pytest.raises(MeasureError):
        read_values(log, ["out_done", "out_zero"])


def test_run_log_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_done = 1.4x\n")
    with pytest.raises(MeasureError):
        read_values(log, ["out_done"])


def test_run_log_nan_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_done = nan\n")
    with pytest.raises(MeasureError):
        read_values(log, ["out_done"])


# fine transfer

VDIFF = [-0.03 + 0.005 * step for step in range(13)]


def transfer_rows(gains, offset=0.0):
    """Rows as wrdata writes them for one sweep per common mode, each with its own gain."""
    return [(vdiff, 0.9 + offset + gain * vdiff, vdiff, 0.9) for gain in gains for vdiff in VDIFF]


def test_exact_gain_has_no_error():
    sweeps = transfer.split_sweeps(transfer_rows([20.0, 20.0], offset=0.003))
    assert len(sweeps) == 2
    assert abs(transfer.worst_gain_error(sweeps)) == pytest.approx(0, abs=1e-9)


def test_known_gain_error():
    sweeps = transfer.split_sweeps(transfer_rows([20.1, 20.0]))
    assert transfer.worst_gain_error(sweeps) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("gains", [(19.9, 20.04), (20.04, 19.9)])
def test_worst_common_mode_wins_in_either_order(gains):
    sweeps = transfer.split_sweeps(transfer_rows(gains))
    assert transfer.worst_gain_error(sweeps) == pytest.approx(-0.5, abs=1e-6)


def test_bend_shows_at_its_end_only():
    rows = transfer_rows([20.0, 20.0])
    rows[12] = (0.03, 0.9 + 20.0 * 0.03 + 0.003, 0.03, 0.9)
    errors = dict(transfer.chord_gain_error(transfer.split_sweeps(rows)[0]))
    assert errors[0.03] == pytest.approx(0.5, abs=1e-6)
    assert errors[VDIFF[0]] == pytest.approx(0, abs=1e-9)


def test_inverted_transfer_fails():
    rows = [(vdiff, 0.9 - 20.0 * vdiff, vdiff, 0.9) for _ in range(2) for vdiff in VDIFF]
    with pytest.raises(MeasureError):
        transfer.worst_gain_error(transfer.split_sweeps(rows))


def test_single_sweep_fails():
    with pytest.raises(MeasureError):
        transfer.split_sweeps(transfer_rows([20.0]))


def test_short_second_sweep_fails():
    with pytest.raises(MeasureError):
        transfer.split_sweeps(transfer_rows([20.0, 20.0])[:-1])


def test_sweep_without_zero_fails():
    rows = [row for row in transfer_rows([20.0, 20.0]) if abs(row[0]) > 1e-9]
    with pytest.raises(MeasureError):
        transfer.worst_gain_error(transfer.split_sweeps(rows))


# printed series

def test_series_keeps_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_v = 3.0e-01\ncode = 127\nout_v = 9.0e-01\nout_v = 1.5e+00\n")
    assert read_series(log, "out_v") == [0.3, 0.9, 1.5]


def test_series_without_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 127\n")
    with pytest.raises(MeasureError):
        read_series(log, "out_v")


def test_series_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_v = 3.0e-01\nout_v = 0.9V\n")
    with pytest.raises(MeasureError):
        read_series(log, "out_v")


def test_series_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_series(tmp_path / "run.log", "out_v")
