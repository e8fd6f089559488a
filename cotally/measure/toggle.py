import os
import sys
from pathlib import Path

from cotally import gray
from cotally.measure import MeasureError, number, read_table

FILE_NAME = "toggle.txt"
MIN_PULSES = 4
HIGH = 0.8  # share of vdd
LOW = 0.2


def parse(path):
    """Supply voltage and the (Q_DUM, Q_B0) voltages, index 0 first."""
    vdd, rows = read_table(path, 3, "<index> <v_qdum> <v_qb0>")
    samples = []
    for where, (index, dum, b0) in rows:
        if not (index.isascii() and index.isdigit()):
            raise MeasureError(f"{where}: sample index '{index}' is not a whole number")
        if int(index) != len(samples):
            raise MeasureError(f"{where}: sample index {index} where {len(samples)} was due")
        samples.append((number(dum, where, "v_qdum"), number(b0, where, "v_qb0")))

    pulses = len(samples) - 1
    if pulses < MIN_PULSES:
        raise MeasureError(f"{path}: {max(pulses, 0)} pulses sampled, at least {MIN_PULSES} are needed")
    return vdd, samples


def level(voltage, vdd):
    """Logic value of a sampled output, None when undecided."""
    if voltage > HIGH * vdd:
        return 1
    if voltage < LOW * vdd:
        return 0
    return None


def errors(vdd, samples):
    expected = [gray.ZERO] + gray.run(len(samples) - 1)
    count = 0
    for (dum, b0), state in zip(samples, expected):
        if (level(dum, vdd), level(b0, vdd)) != (state.dum, state.bits[0]):
            count += 1
    return count


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / FILE_NAME
    try:
        vdd, samples = parse(path)
    except MeasureError as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1

    print(f"errors = {errors(vdd, samples)}")
    print(f"pulses = {len(samples) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
