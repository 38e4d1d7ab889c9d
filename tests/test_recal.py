import pytest

from measure import recal
from measure.runlog import MeasureError, read_columns

SUPPLY = 1.8
PERIOD = 125e-6
STEP = 2.5e-6
APPLIED = 0.025


def rising_edge(cycle):
    return 62.5e-6 + cycle * PERIOD


def high(intervals, time):
    return any(start <= time < end for start, end in intervals)


def run(first=131, second=130, restart_code=128, pulses=8, error=100e-6, supply=SUPPLY,
        done=None, latch=None, decide=True, end=50):
    """Rows of recal_wave.dat for a first search from edge 3 to edge 19 and a restart on edge 31."""
    restart = rising_edge(31)
    done = done or [(rising_edge(19), restart), (rising_edge(48), 1.0)]
    searches = [(3, 8), (31, pulses)]
    latch = latch or [(rising_edge(start + 2 * bit) + 1.5 * PERIOD, rising_edge(start + 2 + 2 * bit) + 0.5 * PERIOD)
                      for start, count in searches for bit in range(count)]
    codes = [(0.0, 128), (rising_edge(17), first), (restart, restart_code)]
    if decide:
        codes += [(rising_edge(33), 192), (rising_edge(47), second)]
    rows = []
    for index in range(int(rising_edge(end) / STEP)):
        time = index * STEP
        clock = supply if time >= 62.5e-6 and (time - 62.5e-6) % PERIOD < PERIOD / 2 else 0.0
        code = [value for start, value in codes if start <= time][-1]
        out = 0.9 + recal.GAIN * (APPLIED + error) if time > rising_edge(40) else 0.9
        values = [clock, supply * high(done, time), supply * high(latch, time), code, out, 0.9]
        rows.append([part for value in values for part in (time, value)])
    return rows


def test_known_restart():
    figures = recal.recalibration(run(), SUPPLY, APPLIED)
    assert figures["final_code"] == 131
    assert figures["recal_code"] == 128
    assert figures["recal_pulses"] == 8
    assert figures["recal_final_code"] == 130
    assert figures["recal_shift"] == -1
    assert figures["recal_low"] == pytest.approx(17 * PERIOD, abs=2 * STEP)
    assert figures["recal_settle"] == pytest.approx(1.5 * PERIOD, abs=2 * STEP)
    assert figures["recal_error"] == pytest.approx(100e-6, rel=1e-6)


def test_levels_follow_the_supply():
    figures = recal.recalibration(run(supply=1.62), 1.62, APPLIED)
    assert figures["recal_low"] == pytest.approx(17 * PERIOD, abs=2 * STEP)
    assert figures["recal_pulses"] == 8


def test_restart_that_keeps_the_old_code_is_seen():
    assert recal.recalibration(run(restart_code=131, decide=False), SUPPLY, APPLIED)["recal_code"] == 131


def test_code_is_read_after_the_restart_and_before_the_first_trial():
    figures = recal.recalibration(run(first=64), SUPPLY, APPLIED)
    assert figures["recal_code"] == 128
    assert figures["final_code"] == 64


def test_restart_without_decisions_counts_no_pulse():
    figures = recal.recalibration(run(pulses=0), SUPPLY, APPLIED)
    assert figures["recal_pulses"] == 0
    assert figures["recal_settle"] is None


def test_bit_7_decided_one_cycle_after_the_restart_is_seen():
    restart = rising_edge(31)
    latch = [(rising_edge(3) + 1.5 * PERIOD, rising_edge(5))]
    latch += [(restart + 0.5 * PERIOD + 2 * bit * PERIOD, restart + (1.5 + 2 * bit) * PERIOD) for bit in range(8)]
    figures = recal.recalibration(run(latch=latch), SUPPLY, APPLIED)
    assert figures["recal_settle"] == pytest.approx(0.5 * PERIOD, abs=2 * STEP)
    assert figures["recal_pulses"] == 8


def test_latch_clocked_every_cycle_is_counted():
    latch = [(rising_edge(31 + cycle) + 0.5 * PERIOD, rising_edge(32 + cycle)) for cycle in range(16)]
    latch += [(rising_edge(4), rising_edge(5))]
    assert recal.recalibration(run(latch=latch), SUPPLY, APPLIED)["recal_pulses"] == 16


@pytest.mark.parametrize("codes", [(131, 130), (130, 131)])
def test_shift_of_one_lsb_in_either_direction(codes):
    first, second = codes
    shift = recal.recalibration(run(first=first, second=second), SUPPLY, APPLIED)["recal_shift"]
    assert abs(shift) == 1
    assert shift == second - first


@pytest.mark.parametrize("error", [-150e-6, 150e-6])
def test_error_keeps_its_sign(error):
    assert recal.recalibration(run(error=error), SUPPLY, APPLIED)["recal_error"] == pytest.approx(error, rel=1e-6)


def test_output_of_the_wrong_sign_is_caught():
    figures = recal.recalibration(run(error=-2 * APPLIED), SUPPLY, APPLIED)
    assert abs(figures["recal_error"]) == pytest.approx(2 * APPLIED, rel=1e-6)


def test_done_that_never_falls_fails():
    with pytest.raises(MeasureError):
        recal.recalibration(run(done=[(rising_edge(19), 1.0)]), SUPPLY, APPLIED)


def test_done_that_never_rises_again_fails():
    with pytest.raises(MeasureError):
        recal.recalibration(run(done=[(rising_edge(19), rising_edge(31))]), SUPPLY, APPLIED)


def test_inverted_done_fails():
    rows = run()
    for row in rows:
        row[3] = SUPPLY - row[3]
    with pytest.raises(MeasureError):
        recal.recalibration(rows, SUPPLY, APPLIED)


def test_code_between_levels_fails():
    rows = run()
    for row in rows:
        row[7] += 0.5
    with pytest.raises(MeasureError):
        recal.recalibration(rows, SUPPLY, APPLIED)


def test_columns_on_different_time_axes_fail():
    rows = run()
    rows[100][4] += STEP / 2
    with pytest.raises(MeasureError):
        recal.recalibration(rows, SUPPLY, APPLIED)


def test_negative_applied_input_fails():
    with pytest.raises(MeasureError):
        recal.recalibration(run(), SUPPLY, -APPLIED)


def write_run(folder, rows, log="vin_recal = 2.5e-02\n"):
    (folder / "run.log").write_text(log)
    (folder / "recal_wave.dat").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    recal.main()
    printed = capsys.readouterr().out.splitlines()
    assert "final_code = 131" in printed
    assert "recal_code = 128" in printed
    assert "recal_pulses = 8" in printed
    assert "recal_shift_lsb = 1" in printed
    assert "recal_error_uv = 100.0" in printed
    low = [line for line in printed if line.startswith("recal_low_ms = ")]
    assert float(low[0].split("=")[1]) == pytest.approx(2.125, abs=0.01)


def test_main_without_supply_fails(tmp_path, monkeypatch):
    write_run(tmp_path, run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        recal.main()


def test_main_without_applied_input_fails(tmp_path, monkeypatch):
    write_run(tmp_path, run(), log="vin_cal = 2.5e-02\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(MeasureError):
        recal.main()


def test_missing_wave_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vin_recal = 2.5e-02\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(MeasureError):
        recal.main()


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path, run())
    path = tmp_path / "recal_wave.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        read_columns(path, 2 * len(recal.SIGNALS))


def test_short_row_fails(tmp_path):
    write_run(tmp_path, run())
    path = tmp_path / "recal_wave.dat"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        read_columns(path, 2 * len(recal.SIGNALS))
