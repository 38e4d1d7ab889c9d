import math

from .runlog import MeasureError

BITS = 8


def bit_weights(mid_out, below_out, bit_outs, noise_gain):
    """Input-referred trim of each bit, LSB first, from the outputs in calibration mode.

    bit_outs are the outputs at 128 + 64, 128 + 32, ... 128 + 1. The MSB's weight is set so
    that the step from 127 to 128 is the measured one.
    """
    if len(bit_outs) != BITS - 1:
        raise MeasureError(f"expected {BITS - 1} single-bit outputs, got {len(bit_outs)}")
    if noise_gain <= 1:
        raise MeasureError("the noise gain must exceed 1")
    lower = [(mid_out - out) / noise_gain for out in reversed(bit_outs)]
    middle = (below_out - mid_out) / noise_gain
    weights = lower + [middle + sum(lower)]
    if any(weight <= 0 for weight in weights):
        raise MeasureError("a higher code must lower out for every bit")
    return weights


def trim_from_mid(weights, code):
    """Input-referred trim at a code, counted from mid-code, as the model sums it."""
    if not 0 <= code < 1 << BITS:
        raise MeasureError(f"code {code} is outside the ladder")
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - weights[BITS - 1]


def differential_gain(ratio_n, ratio_p, open_loop):
    """Closed-loop differential gain from each arm's R2/R1 and the OTA's open-loop gain."""
    if ratio_n <= 0 or ratio_p <= 0:
        raise MeasureError("a resistor ratio is not positive")
    if open_loop <= 0:
        raise MeasureError("the open-loop gain is not positive")
    ideal = 0.5 * (ratio_p * (1 + ratio_n) / (1 + ratio_p) + ratio_n)
    loop = open_loop / (1 + ratio_n)
    return ideal * loop / (1 + loop)


def settling_tau(interval, early, late, settled):
    """Time constant of a first-order step from two samples an interval apart and its settled value."""
    if interval <= 0:
        raise MeasureError("the samples must be in time order")
    ratio = (early - settled) / (late - settled) if late != settled else 0
    if ratio <= 1:
        raise MeasureError("out does not settle monotonically after the step")
    return interval / math.log(ratio)


def agreement_pct(model_gain, transistor_gain):
    if transistor_gain <= 0 or model_gain <= 0:
        raise MeasureError("a gain is not positive")
    return 100 * abs(model_gain - transistor_gain) / transistor_gain


def code_of(levels, supply):
    """The code that the trim bits hold, MSB first, each read against half the supply."""
    if len(levels) != BITS:
        raise MeasureError(f"expected {BITS} trim levels, got {len(levels)}")
    code = 0
    for level in levels:
        if 0.3 * supply < level < 0.7 * supply:
            raise MeasureError(f"a trim bit sits at {level:.3f} V, between the rails")
        code = 2 * code + (level > 0.5 * supply)
    return code
