import argparse
import math

from .runlog import MeasureError, nested_sweeps, read_columns, run_dir, run_measure


def differential_gain(out_minus, out_plus, step):
    gains = [(plus - minus) / (2 * step) for minus, plus in zip(out_minus, out_plus)]
    if any(gain <= 0 for gain in gains):
        raise MeasureError("differential gain is not positive")
    return sum(gains) / len(gains)


def segment_cmrr_db(common, out_zero, out_minus, out_plus, step):
    """CMRR of each span between adjacent common-mode points, from outputs at -step, 0 and +step."""
    if not (len(common) == len(out_zero) == len(out_minus) == len(out_plus)) or len(common) < 2:
        raise MeasureError("common-mode sweeps differ in length or are too short")
    if step <= 0:
        raise MeasureError("differential step must be positive")
    gain = differential_gain(out_minus, out_plus, step)
    segments = []
    for index in range(len(common) - 1):
        span = common[index + 1] - common[index]
        if span <= 0:
            raise MeasureError("common mode does not rise through the sweep")
        drift = abs(out_zero[index + 1] - out_zero[index]) / span
        ratio = gain / max(drift, 1e-12 * gain)
        segments.append(20 * math.log10(ratio))
    return segments, gain


def worst_cmrr_db(common, out_zero, out_minus, out_plus, step):
    """Lowest CMRR over adjacent common-mode points."""
    segments, gain = segment_cmrr_db(common, out_zero, out_minus, out_plus, step)
    return min(segments), gain


def split_nested(rows):
    """The three common-mode sweeps of one nested sweep, at -step, 0 and +step in that order.

    Each row is (common mode, out, common mode, vref) as wrdata writes it; a sweep starts
    again where the common mode falls.
    """
    sweeps = nested_sweeps(rows)
    if len(sweeps) != 3:
        raise MeasureError(f"expected three common-mode sweeps, found {len(sweeps)}")
    commons = [[row[0] for row in sweep] for sweep in sweeps]
    if commons[1] != commons[0] or commons[2] != commons[0]:
        raise MeasureError("the three sweeps use different common modes")
    minus, zero, plus = ([row[1] - row[3] for row in sweep] for sweep in sweeps)
    return commons[0], minus, zero, plus


def main():
    parser = argparse.ArgumentParser(prog="measure.cmrr")
    parser.add_argument("--step", type=float, required=True, help="differential step in volts")
    step = parser.parse_args().step
    common, minus, zero, plus = split_nested(read_columns(run_dir() / "cm_sweep.dat", 4))
    worst, gain = worst_cmrr_db(common, zero, minus, plus, step)
    print(f"cmrr_db = {worst:.2f}")
    print(f"cm_gain_vv = {gain:.5f}")


if __name__ == "__main__":
    run_measure(main, "measure.cmrr")
