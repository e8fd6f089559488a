import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cotally.measure import MeasureError, number, read_table

FILE_NAME = "linearity.txt"
MIN_POINTS = 7
SHORTEST = 100e-9  # s, the range that the periods must reach
LONGEST = 10e-6


@dataclass(frozen=True)
class Point:
    current: float  # A
    period: float  # s


def parse(path):
    """Supply voltage and the points, lowest current first."""
    vdd, rows = read_table(path, 2, "<photocurrent_A> <period_s>")

    # A run killed during the write can leave a cut but readable number on the
    # last line, so a file that stops mid-line is refused.
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}:{len(text.splitlines())}: line is not ended, the file may be cut short")

    points = []
    seen = set()
    for where, (current_text, period_text) in rows:
        current = number(current_text, where, "photocurrent")
        period = number(period_text, where, "period")
        if current <= 0:
            raise MeasureError(f"{where}: photocurrent must be positive, got {current_text}")
        if period <= 0:
            raise MeasureError(f"{where}: period must be positive, got {period_text}")
        if current in seen:
            raise MeasureError(f"{where}: photocurrent {current_text} A is given twice")
        seen.add(current)
        points.append(Point(current, period))

    if len(points) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(points)} points, at least {MIN_POINTS} are needed")
    points.sort(key=lambda point: point.current)
    return vdd, points


def arrays(points):
    currents = np.array([point.current for point in points])
    frequencies = 1.0 / np.array([point.period for point in points])
    return currents, frequencies


def fit(currents, frequencies, relative):
    """Slope and intercept of the least-squares line f = a*I + b.

    With relative set, each residual is taken as a share of its own f, which
    keeps the top decade from setting the intercept for the whole range.
    """
    scale = frequencies if relative else np.ones_like(frequencies)
    design = np.column_stack([currents, np.ones_like(currents)]) / scale[:, None]

    # Columns differ by about 1e6 in size, so they are balanced before the solve.
    norms = np.linalg.norm(design, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / norms, frequencies / scale, rcond=None)
    if rank < 2:
        raise MeasureError("the currents do not fix a line")
    slope, intercept = solution / norms
    return slope, intercept


def fitted(currents, slope, intercept):
    line = slope * currents + intercept
    for current, value in zip(currents, line):
        if value <= 0:
            raise MeasureError(f"fitted line is {value:.4g} Hz at {current:.4g} A, so no deviation can be taken")
    return line


def deviation_pct(currents, frequencies, relative):
    """Largest |f / line - 1| in percent."""
    line = fitted(currents, *fit(currents, frequencies, relative))
    return 100.0 * float(np.max(np.abs(frequencies / line - 1.0)))


def fullscale_pct(currents, frequencies):
    """Largest |f - line| of the relative fit, in percent of the highest f."""
    line = fitted(currents, *fit(currents, frequencies, relative=True))
    return 100.0 * float(np.max(np.abs(frequencies - line)) / np.max(frequencies))


def figures(points):
    currents, frequencies = arrays(points)
    periods = [point.period for point in points]
    return {
        "nonlinearity_pct": deviation_pct(currents, frequencies, relative=True),
        "unweighted_pct": deviation_pct(currents, frequencies, relative=False),
        "fullscale_pct": fullscale_pct(currents, frequencies),
        "period_min_ns": 1e9 * min(periods),
        "period_max_ns": 1e9 * max(periods),
        "points": len(points),
    }


def uncovered(points):
    """Ends of the period range that the points do not reach, as sentences.

    Periods are compared in seconds as read, so that a period printed as 1e-07
    meets 100 ns without a rounding of its own in ns.
    """
    periods = [point.period for point in points]
    missed = []
    if min(periods) > SHORTEST:
        missed.append(f"the shortest period is {1e9 * min(periods):.4f} ns, over {1e9 * SHORTEST:g} ns")
    if max(periods) < LONGEST:
        missed.append(f"the longest period is {1e9 * max(periods):.1f} ns, under {1e9 * LONGEST:g} ns")
    return missed


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / FILE_NAME
    try:
        _, points = parse(path)
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    try:
        results = figures(points)
    except MeasureError as error:
        print(f"linearity: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.9g}")

    # The figures are printed first, so that a run that falls short still shows how far.
    missed = uncovered(points)
    for sentence in missed:
        print(f"linearity: {path}: {sentence}, so the range is not covered", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
