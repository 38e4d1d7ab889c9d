from .runlog import MeasureError, read_values, run_dir, run_measure

GAIN = 20.0
NAMES = ["vin_cal", "out_done", "vref_done", "out_neg", "vref_neg", "out_zero", "vref_zero"]


def residual(values):
    """Input-referred offset and worst error after calibration, in volts."""
    applied = values["vin_cal"]
    if applied <= 0:
        raise MeasureError("the input held through calibration must be positive")
    high = values["out_done"] - values["vref_done"]
    low = values["out_neg"] - values["vref_neg"]
    zero = values["out_zero"] - values["vref_zero"]
    gain = (high - low) / (2 * applied)
    if gain <= 0:
        raise MeasureError("output does not follow the input")
    offset = zero / gain
    error = max(abs(high / GAIN - applied), abs(low / GAIN + applied), abs(zero / GAIN))
    return offset, error, gain


def main():
    values = read_values(run_dir() / "run.log", NAMES)
    offset, error, gain = residual(values)
    print(f"offset_cal_uv = {abs(offset) * 1e6:.1f}")
    print(f"error_uv = {error * 1e6:.1f}")
    print(f"gain_top_vv = {gain:.4f}")


if __name__ == "__main__":
    run_measure(main, "measure.offset")
