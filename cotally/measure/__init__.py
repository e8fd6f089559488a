import math
from pathlib import Path


class MeasureError(ValueError):
    pass


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {what} is not finite ({text})")
    return value


def lines(path):
    """(where, fields, line) of every line of a file that is not blank."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if fields:
            yield f"{path}:{line_number}", fields, line


def supply(fields, line, where, vdd):
    """Volts of a 'vdd <volts>' line; vdd is the value already read, if any."""
    if len(fields) != 2:
        raise MeasureError(f"{where}: expected 'vdd <volts>', got '{line.strip()}'")
    if vdd is not None:
        raise MeasureError(f"{where}: vdd is given twice")
    volts = number(fields[1], where, "vdd")
    if volts <= 0:
        raise MeasureError(f"{where}: vdd must be positive, got {fields[1]}")
    return volts


def read_table(path, columns, layout):
    """Supply voltage and the rows after it, each as (where, fields).

    The file holds one 'vdd <volts>' line ahead of rows of exactly the given
    number of columns. Blank lines are skipped and anything else is an error.
    """
    vdd = None
    rows = []
    for where, fields, line in lines(path):
        # SUPPLY
        if fields[0] == "vdd":
            vdd = supply(fields, line, where, vdd)
            continue

        # ROWS
        if len(fields) != columns:
            raise MeasureError(f"{where}: expected '{layout}', got '{line.strip()}'")
        if vdd is None:
            raise MeasureError(f"{where}: row comes before the vdd line")
        rows.append((where, fields))

    if vdd is None:
        raise MeasureError(f"{path}: no 'vdd <volts>' line")
    return vdd, rows
