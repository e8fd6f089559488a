import argparse
import os
import sys
from pathlib import Path

from cotally import gray
from cotally.measure import MeasureError, lines, number, supply

FILE_NAME = "count.txt"
HIGH = 0.8  # share of vdd
LOW = 0.2
COLUMNS = 11
LAYOUT = "<run> <index> <v_dum> <v_b0> ... <v_b7>"
CLK_SLACK = 0.25  # pulses, on the count taken from the area under CLK


def state_at(pulses):
    """State of a counter cleared and then given this many pulses."""
    return gray.State.from_code(gray.gray(pulses % 256), pulses % 2)


def first_change(bit, value):
    """Least count from which the next pulse writes this value into bit."""
    for pulses in range(256):
        before = gray.gray(pulses) >> bit & 1
        after = gray.gray((pulses + 1) % 256) >> bit & 1
        if before != value and after == value:
            return pulses
    raise ValueError(f"bit {bit} never takes {value}")


# RUNS
# Each run starts from a known state and is sampled before its first pulse and after
# each one. count starts from a clear; the others from presets, where one bit is set
# (rise_B<i>) or written back to 0 (fall_B<i>) by the next pulse.
STARTS = {"count": 0}
STARTS.update({f"rise_b{bit}": first_change(bit, 1) for bit in range(gray.WIDTH)})
STARTS.update({f"fall_b{bit}": first_change(bit, 0) for bit in range(gray.WIDTH)})


def parse(path):
    """Supply voltage, {run: Clk pulses simulated} and {run: [samples]}, each sample the nine voltages from Dum to B7."""
    vdd = None
    clk = {}
    runs = {}
    for where, fields, line in lines(path):
        # SUPPLY
        if fields[0] == "vdd":
            vdd = supply(fields, line, where, vdd)
            continue

        # CLOCK
        if fields[0] == "clk":
            if len(fields) != 3:
                raise MeasureError(f"{where}: expected 'clk <run> <pulses>', got '{line.strip()}'")
            if fields[1] not in STARTS:
                raise MeasureError(f"{where}: unknown run '{fields[1]}'")
            if fields[1] in clk:
                raise MeasureError(f"{where}: clk of run {fields[1]} is given twice")
            clk[fields[1]] = number(fields[2], where, "clk")
            continue

        # SAMPLES
        if len(fields) != COLUMNS:
            raise MeasureError(f"{where}: expected '{LAYOUT}', got '{line.strip()}'")
        if vdd is None:
            raise MeasureError(f"{where}: sample comes before the vdd line")
        run, index = fields[0], fields[1]
        if run not in STARTS:
            raise MeasureError(f"{where}: unknown run '{run}'")
        if not (index.isascii() and index.isdigit()):
            raise MeasureError(f"{where}: sample index '{index}' is not a whole number")
        samples = runs.setdefault(run, [])
        if int(index) != len(samples):
            raise MeasureError(f"{where}: sample {index} of run {run} where {len(samples)} was due")
        samples.append([number(value, where, name) for value, name in zip(fields[2:], ["v_dum"] + [f"v_b{bit}" for bit in range(8)])])

    if vdd is None:
        raise MeasureError(f"{path}: no 'vdd <volts>' line")
    if not runs:
        raise MeasureError(f"{path}: no samples")
    return vdd, clk, runs


def level(voltage, vdd):
    """Logic value of a sampled output, None when undecided."""
    if voltage > HIGH * vdd:
        return 1
    if voltage < LOW * vdd:
        return 0
    return None


def errors(vdd, clk, runs, pulses):
    """Samples whose code or Dum differs from the model, over every run.

    Each run must hold its start sample and exactly pulses[run] samples after it, and
    the simulator must have run every one of those Clk pulses."""
    for run, needed in pulses.items():
        if run not in runs:
            raise MeasureError(f"run {run} has no samples")
        if len(runs[run]) != needed + 1:
            raise MeasureError(f"run {run} has {len(runs[run]) - 1} pulses sampled, {needed} expected")
        if run not in clk:
            raise MeasureError(f"run {run} has no 'clk' line")
        if abs(clk[run] - needed) > CLK_SLACK:
            raise MeasureError(f"run {run} holds {clk[run]:.2f} Clk pulses where {needed} are needed")
    extra = sorted(set(runs) - set(pulses))
    if extra:
        raise MeasureError(f"unexpected runs: {', '.join(extra)}")

    count = 0
    for run, samples in runs.items():
        start = state_at(STARTS[run])
        expected = [start] + gray.run(len(samples) - 1, start)
        for voltages, state in zip(samples, expected):
            levels = [level(voltage, vdd) for voltage in voltages]
            if levels != [state.dum, *state.bits]:
                count += 1
    return count


def run_names(text):
    """Run names from a comma list, where 'rise' and 'fall' stand for those of every bit."""
    names = []
    for item in text.split(","):
        if item in ("rise", "fall"):
            names += [f"{item}_b{bit}" for bit in range(gray.WIDTH)]
        elif item in STARTS:
            names.append(item)
        else:
            raise MeasureError(f"unknown run '{item}'")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counter codes sampled by a bench against the toggle model.")
    parser.add_argument("file", nargs="?", default=FILE_NAME, help="samples, in $SIGNOFF_DIR")
    parser.add_argument("--runs", default="count", help="runs that the file must hold (comma list; rise, fall)")
    parser.add_argument("--pulses", type=int, default=255, help="pulses that every run must hold")
    args = parser.parse_args(argv)

    try:
        pulses = {run: args.pulses for run in run_names(args.runs)}
        path = Path(os.environ.get("SIGNOFF_DIR") or ".") / args.file
        vdd, clk, runs = parse(path)
        found = errors(vdd, clk, runs, pulses)
    except MeasureError as error:
        print(f"count: {error}", file=sys.stderr)
        return 1

    print(f"errors = {found}")
    print(f"pulses = {args.pulses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
