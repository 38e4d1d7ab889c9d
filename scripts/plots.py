#!/usr/bin/env python3
"""Draw the datasheet's plots from the bench runs of a finished `signoff run`."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.dnl import dnl, transfer  # noqa: E402
from measure.runlog import read_columns  # noqa: E402


def calibration(run_folder, output):
    rows = read_columns(run_folder / "top" / "tt" / "top_wave.dat", 8)
    time = [row[0] * 1e3 for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[3, 1])
    upper.plot(time, [row[1] for row in rows], label="out")
    upper.plot(time, [row[3] for row in rows], label="vref")
    upper.set_ylabel("V")
    upper.legend(loc="lower left")
    lower.plot(time, [row[7] for row in rows], label="en")
    lower.plot(time, [row[5] for row in rows], label="done")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ms)")
    lower.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ladder(run_folder, output):
    volts = transfer(read_columns(run_folder / "ladder" / "tt" / "ladder.dat", 2))
    steps = dnl(volts)
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    axes.step(range(1, len(steps) + 1), steps, where="mid")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="build/signoff/snapina/spec of the run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    calibration(arguments.run_folder, arguments.out / "calibration_tt.png")
    ladder(arguments.run_folder, arguments.out / "ladder_dnl_tt.png")


if __name__ == "__main__":
    main()
