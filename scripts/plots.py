#!/usr/bin/env python3
"""Draw the datasheet's plots from the bench runs of a finished `signoff run` or `signoff sim`."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.cmrr import segment_cmrr_db, split_nested  # noqa: E402
from measure.dnl import dnl, inl, transfer  # noqa: E402
from measure.runlog import MeasureError, read_columns, read_series  # noqa: E402
from measure.transfer import chord_gain_error, split_sweeps  # noqa: E402

# 600 x 300 pixels at 90 dpi
SIZE = (600 / 90, 300 / 90)
DPI = 90

# differential step of the cmrr bench's nested sweep, as its post script is given it
CMRR_STEP = 0.01

# the stability bench's three levels of vdiff, in the order of its loop
LOOP_LEVELS = ["-0.03", "0", "0.03"]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def calibration(run, corner, output):
    rows = read_columns(run / "top" / corner / "top_wave.dat", 8)
    time = [row[0] * 1e3 for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[3, 1])
    upper.plot(time, [row[1] for row in rows], label="out")
    upper.plot(time, [row[3] for row in rows], label="vref")
    upper.set_ylabel("V")
    upper.legend(loc="lower left", fontsize="small")
    lower.plot(time, [row[7] for row in rows], label="en")
    lower.plot(time, [row[5] for row in rows], label="done")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ms)")
    lower.legend(loc="center right", fontsize="small")
    save(figure, output)


def gain_error(run, corner, output):
    sweeps = split_sweeps(read_columns(run / "transfer" / corner / "transfer.dat", 4))
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for sweep, common in zip(sweeps, ["0 V", "0.3 V"]):
        left.plot([vdiff * 1e3 for vdiff, _ in sweep], [swing for _, swing in sweep], marker=".", label=f"Vcm {common}")
        errors = chord_gain_error(sweep)
        right.plot([vdiff * 1e3 for vdiff, _ in errors], [error for _, error in errors], marker=".", label=f"Vcm {common}")
    left.set_xlabel("v(inp) - v(inn) (mV)")
    left.set_ylabel("out - vref (V)")
    left.legend(fontsize="small")
    right.set_xlabel("v(inp) - v(inn) (mV)")
    right.set_ylabel("gain error (%)")
    right.legend(fontsize="small")
    save(figure, output)


def cmrr(run, corner, output):
    common, minus, zero, plus = split_nested(read_columns(run / "cmrr" / corner / "cm_sweep.dat", 4))
    segments, gain = segment_cmrr_db(common, zero, minus, plus, CMRR_STEP)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(common, [(value - zero[0]) / gain * 1e6 for value in zero], marker=".")
    left.set_xlabel("common mode (V)")
    left.set_ylabel("input-referred shift (uV)")
    edges = [value for pair in zip(common, common[1:]) for value in pair]
    right.plot(edges, [value for value in segments for _ in range(2)])
    right.set_xlabel("common mode (V)")
    right.set_ylabel("CMRR (dB)")
    save(figure, output)


def noise(run, corner, output):
    rows = read_columns(run / "noise" / corner / "noise.dat", 2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, output)


def loop(run, corner, output):
    folder = run / "stability" / corner
    levels = read_series(folder / "run.log", "out_v")
    if len(levels) != len(LOOP_LEVELS):
        raise MeasureError(f"{folder}: {len(levels)} output levels, expected {len(LOOP_LEVELS)}")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for level, out in zip(LOOP_LEVELS, levels):
        rows = read_columns(folder / f"loop_{level}.dat", 4)
        frequency = [row[0] for row in rows]
        left.semilogx(frequency, [row[1] for row in rows], label=f"out {out:.2f} V")
        right.semilogx(frequency, [row[3] for row in rows], label=f"out {out:.2f} V")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("loop gain (dB)")
    left.legend(fontsize="small")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("loop phase (deg)")
    save(figure, output)


def ladder(run, corner, output):
    volts = transfer(read_columns(run / "ladder" / corner / "ladder.dat", 2))
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    steps = dnl(volts)
    left.step(range(1, len(steps) + 1), steps, where="mid")
    left.set_xlabel("code")
    left.set_ylabel("DNL (LSB)")
    right.plot(range(len(volts)), inl(volts))
    right.set_xlabel("code")
    right.set_ylabel("INL (LSB)")
    save(figure, output)


PLOTS = {
    "calibration": calibration,
    "gain_error": gain_error,
    "cmrr": cmrr,
    "noise": noise,
    "loop": loop,
    "ladder": ladder,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="the spec folder of the run, e.g. build/signoff/snapina/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    for name in arguments.only or PLOTS:
        try:
            PLOTS[name](arguments.run_folder, arguments.corner, arguments.out / f"{name}_{arguments.corner}.png")
        except MeasureError as error:
            sys.exit(f"plots.py: {name}: {error}")


if __name__ == "__main__":
    main()
