import os

from .runlog import MeasureError, read_columns, read_values, run_dir, run_measure
from .waveform import edges, value_at

GAIN = 20.0
SIGNALS = ["clk", "done", "latch_clk", "code", "out", "vref"]


def signals(rows):
    """{name: values} and the time axis of a wrdata file of SIGNALS, each column pair on one time axis."""
    if not rows:
        raise MeasureError("the waveform is empty")
    times = [row[0] for row in rows]
    for row in rows:
        if any(row[2 * index] != row[0] for index in range(1, len(SIGNALS))):
            raise MeasureError(f"the columns do not share one time axis at {row[0]}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time axis does not rise")
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(SIGNALS)}


def held(times, values, at):
    """The last point at or before a time, for a code that only changes after a clock edge."""
    index = max(index for index, time in enumerate(times) if time <= at)
    code = values[index]
    if abs(code - round(code)) > 1e-6 or not 0 <= code <= 255:
        raise MeasureError(f"the code reads {code} at {at}")
    return int(round(code))


def recalibration(rows, supply, applied):
    """The figures of a restart by recal from the waveform of the whole run.

    done must rise after the first search, fall on the restart edge and rise once more.
    Logic levels are read at half the supply.
    """
    if applied <= 0:
        raise MeasureError("the input held through the recalibration must be positive")
    times, wave = signals(rows)
    level = supply / 2
    rises = edges(times, wave["done"], level, 1)
    falls = edges(times, wave["done"], level, -1)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"done should rise, fall and rise again, but rose at {rises} and fell at {falls}")
    restart, again = falls[0], rises[1]

    clock = [time for time in edges(times, wave["clk"], level, 1) if restart < time < again]
    if not clock:
        raise MeasureError("no rising edge of clk while done is low")
    pulses = [time for time in edges(times, wave["latch_clk"], level, 1) if restart < time < again]
    settle = pulses[0] - restart if pulses else None

    first = held(times, wave["code"], rises[0])
    final = held(times, wave["code"], again)
    swing = value_at(times, wave["out"], again) - value_at(times, wave["vref"], again)
    return {
        "final_code": first,
        "recal_code": held(times, wave["code"], clock[0]),
        "recal_pulses": len(pulses),
        "recal_final_code": final,
        "recal_shift": final - first,
        "recal_low": again - restart,
        "recal_settle": settle,
        "recal_error": swing / GAIN - applied,
    }


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        supply = float(text)
    except ValueError as error:
        raise MeasureError(f"cannot read SIGNOFF_VDD {text!r}") from error
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"SIGNOFF_VDD {supply} is not a core supply")
    return supply


def main():
    folder = run_dir()
    applied = read_values(folder / "run.log", ["vin_recal"])["vin_recal"]
    rows = read_columns(folder / "recal_wave.dat", 2 * len(SIGNALS))
    figures = recalibration(rows, supply_volts(), applied)
    print(f"final_code = {figures['final_code']}")
    print(f"recal_final_code = {figures['recal_final_code']}")
    print(f"recal_code = {figures['recal_code']}")
    print(f"recal_pulses = {figures['recal_pulses']}")
    print(f"recal_shift_lsb = {abs(figures['recal_shift'])}")
    print(f"recal_low_ms = {figures['recal_low'] * 1e3:.4f}")
    if figures["recal_settle"] is not None:
        print(f"recal_settle_us = {figures['recal_settle'] * 1e6:.2f}")
    print(f"recal_error_uv = {abs(figures['recal_error']) * 1e6:.1f}")


if __name__ == "__main__":
    run_measure(main, "measure.recal")
