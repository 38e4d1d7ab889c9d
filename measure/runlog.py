import math
import os
import re
import sys
from pathlib import Path

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def run_measure(main, prog, errors=()):
    """Run a bench's script; a measurement or simulation that cannot be made (MeasureError or one of
    errors) exits non-zero with its reason."""
    try:
        main()
    except (MeasureError, *errors) as error:
        sys.exit(f"{prog}: {error}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_values(path, names):
    """Last value printed as `name = number` for each name; every name must be there."""
    return {name: values[-1] for name, values in read_all(path, names).items()}


def read_all(path, names):
    """Every value printed as `name = number` for each name, in order; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {name: [] for name in names}
    for line in path.read_text(errors="replace").splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match.group(1)} is {value}")
        found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_series(path, name):
    """Every value printed as `name = number`, in order; there must be at least one."""
    return read_all(path, [name])[name]


def read_columns(path, columns):
    """Rows of a wrdata file, each with exactly `columns` numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def nested_sweeps(rows):
    """Rows of a nested DC sweep as wrdata writes them, (scale, a, scale, b, ...), split into
    one list per outer step; an inner sweep starts again where its scale falls."""
    sweeps = []
    for row in rows:
        if any(row[index] != row[0] for index in range(2, len(row), 2)):
            raise MeasureError("the file's scale columns differ")
        if not sweeps or row[0] < sweeps[-1][-1][0]:
            sweeps.append([])
        sweeps[-1].append(row)
    return sweeps
