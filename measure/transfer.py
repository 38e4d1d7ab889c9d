from .runlog import MeasureError, nested_sweeps

GAIN = 20.0


def split_sweeps(rows):
    """Differential sweeps of one nested sweep, one per common mode, from (vdiff, out, vdiff, vref) rows.

    A sweep starts again where the differential input falls. Each sweep is a list of
    (vdiff, out - vref) pairs.
    """
    sweeps = [[(row[0], row[1] - row[3]) for row in sweep] for sweep in nested_sweeps(rows)]
    if len(sweeps) < 2 or len({len(sweep) for sweep in sweeps}) != 1:
        raise MeasureError(f"expected equal sweeps at two or more common modes, found {[len(sweep) for sweep in sweeps]} points")
    return sweeps


def chord_gain_error(sweep):
    """Gain error in % of the chord from zero input to each other point of a sweep."""
    zero = [swing for vdiff, swing in sweep if abs(vdiff) < 1e-9]
    if len(zero) != 1:
        raise MeasureError("the sweep has no single point at zero input")
    errors = []
    for vdiff, swing in sweep:
        if abs(vdiff) < 1e-9:
            continue
        gain = (swing - zero[0]) / vdiff
        if gain <= 0:
            raise MeasureError("output does not follow the input")
        errors.append((vdiff, 100 * (gain / GAIN - 1)))
    return errors


def worst_gain_error(sweeps):
    """Largest gain error in magnitude over every sweep, with its sign."""
    return max((error for sweep in sweeps for _, error in chord_gain_error(sweep)), key=abs)
