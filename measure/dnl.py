from .runlog import MeasureError, read_columns, run_dir, run_measure

CODES = 256


def transfer(rows):
    """Output voltage for codes 0..255 from (code, volts) rows of a sweep."""
    codes = [round(row[0]) for row in rows]
    if any(abs(row[0] - code) > 1e-6 for row, code in zip(rows, codes)):
        raise MeasureError("sweep scale is not an integer code")
    if codes != list(range(CODES)):
        raise MeasureError(f"expected codes 0..{CODES - 1} in order, got {len(codes)} points")
    return [row[1] for row in rows]


def endpoint_lsb(volts):
    """One LSB of the straight line through the first and last codes."""
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb <= 0:
        raise MeasureError("transfer falls or is flat from first to last code")
    return lsb


def dnl(volts):
    """Step size against the end-point LSB, less one, for each code step."""
    if len(volts) < 3:
        raise MeasureError("too few codes")
    lsb = endpoint_lsb(volts)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(volts, volts[1:])]


def inl(volts):
    lsb = endpoint_lsb(volts)
    return [(volt - volts[0]) / lsb - code for code, volt in enumerate(volts)]


def main():
    volts = transfer(read_columns(run_dir() / "ladder.dat", 2))
    steps = dnl(volts)
    worst = max(range(len(steps)), key=lambda code: abs(steps[code]))
    print(f"dnl_lsb = {abs(steps[worst]):.4f}")
    print(f"dnl_worst_code = {worst + 1}")
    print(f"inl_lsb = {max(abs(value) for value in inl(volts)):.4f}")


if __name__ == "__main__":
    run_measure(main, "measure.dnl")
