import os
import sys
from dataclasses import dataclass
from pathlib import Path

from cotally.measure import MeasureError, number, read_table

FILE_NAME = "clocking.txt"
PULSES = 4
NETS = ("write", "hold", "holdb")
RAILS = {"pulse": (1, 1, 0), "gap": (0, 0, 1)}  # WRITE, HOLD, HOLDB as a share of vdd


@dataclass(frozen=True)
class Sample:
    phase: str  # pulse or gap
    index: int
    levels: tuple  # volts of WRITE, HOLD and HOLDB


def due_order():
    """Gap 0 ahead of the first pulse, then each pulse and the gap after it."""
    order = [("gap", 0)]
    for pulse in range(1, PULSES + 1):
        order += [("pulse", pulse), ("gap", pulse)]
    return order


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")

    # A run stopped during an echo can leave a cut number that still reads, so an unended last line is refused.
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}:{len(text.splitlines())}: line is not ended, the file may be cut short")

    vdd, rows = read_table(path, 5, "<phase> <index> <v_write> <v_hold> <v_holdb>")
    order = due_order()
    samples = []
    for where, (phase, index, *voltages) in rows:
        if len(samples) == len(order):
            raise MeasureError(f"{where}: more than {len(order)} samples")
        if phase not in RAILS:
            raise MeasureError(f"{where}: phase '{phase}' is neither pulse nor gap")
        if not (index.isascii() and index.isdigit()):
            raise MeasureError(f"{where}: sample index '{index}' is not a whole number")
        due = order[len(samples)]
        if (phase, int(index)) != due:
            raise MeasureError(f"{where}: {phase} {index} where {due[0]} {due[1]} was due")
        levels = tuple(number(text, where, f"v_{net}") for text, net in zip(voltages, NETS))
        for voltage in levels:
            if not -0.5 * vdd <= voltage <= 1.5 * vdd:
                raise MeasureError(f"{where}: {voltage} V is outside -0.5*vdd .. 1.5*vdd")
        samples.append(Sample(phase, int(index), levels))

    if len(samples) < len(order):
        pulses = sum(sample.phase == "pulse" for sample in samples)
        raise MeasureError(f"{path}: {len(samples)} samples ({pulses} pulses), {len(order)} are needed "
                           f"({PULSES} pulses and the gaps around them)")
    return vdd, samples


def distances(vdd, sample):
    """Distance of each net from its rail, in percent of vdd."""
    return tuple(100.0 * abs(voltage - rail * vdd) / vdd for voltage, rail in zip(sample.levels, RAILS[sample.phase]))


def levels(vdd, samples):
    """Worst distance over every sample and net, with its sample and net, and the worst of each net."""
    worst = (-1.0, None, None)
    per_net = dict.fromkeys(NETS, 0.0)
    for sample in samples:
        for net, distance in zip(NETS, distances(vdd, sample)):
            per_net[net] = max(per_net[net], distance)
            if distance > worst[0]:
                worst = (distance, sample, net)
    if worst[1] is None:
        raise MeasureError("no samples")
    return worst, per_net


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / FILE_NAME
    try:
        vdd, samples = parse(path)
    except MeasureError as error:
        print(f"clocking: {error}", file=sys.stderr)
        return 1

    (worst, sample, net), per_net = levels(vdd, samples)
    print(f"level_pct = {worst:.9g}")
    for name, distance in per_net.items():
        print(f"level_{name}_pct = {distance:.9g}")
    print(f"worst: {net.upper()} in {sample.phase} {sample.index}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
