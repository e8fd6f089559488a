import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cotally.measure import MeasureError, number, read_table

FILE_NAME = "hold.txt"
NODE = re.compile(r"^\w+$")


@dataclass(frozen=True)
class Record:
    node: str
    stored: int
    before: float
    after: float


def parse(path):
    vdd, rows = read_table(path, 4, "<node> <stored> <v_before> <v_after>")
    records = []
    seen = set()
    for where, (node, stored_text, before_text, after_text) in rows:
        if not NODE.match(node):
            raise MeasureError(f"{where}: node name '{node}' may hold only letters, digits and underscores")
        stored = number(stored_text, where, "stored value")
        if stored not in (0.0, 1.0):
            raise MeasureError(f"{where}: stored value must be 0 or 1, got {stored_text}")
        stored = int(stored)
        before = number(before_text, where, "v_before")
        after = number(after_text, where, "v_after")
        for voltage in (before, after):
            if not -0.5 * vdd <= voltage <= 1.5 * vdd:
                raise MeasureError(f"{where}: {voltage} V is outside -0.5*vdd .. 1.5*vdd")
        if (node, stored) in seen:
            raise MeasureError(f"{where}: second record for {node} storing {stored}")
        seen.add((node, stored))
        records.append(Record(node, stored, before, after))

    for stored in (0, 1):
        if not any(record.stored == stored for record in records):
            raise MeasureError(f"{path}: no record with stored {stored}")
    return vdd, records


def loss_pct(vdd, record):
    """Change of the node in either direction, in percent of vdd.

    A step away from the other level is counted as well, because the isolation
    step can move a stored level either way and the figure must never read low.
    """
    return 100.0 * abs(record.after - record.before) / vdd


def droop(vdd, records):
    """Worst loss and the loss of every record, in percent of vdd."""
    losses = [(record, loss_pct(vdd, record)) for record in records]
    return max(loss for _, loss in losses), losses


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / FILE_NAME
    try:
        vdd, records = parse(path)
    except MeasureError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    worst, losses = droop(vdd, records)
    print(f"droop_pct = {worst:.9g}")
    for record, loss in losses:
        print(f"droop_{record.node}_s{record.stored} = {loss:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
