import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cotally.measure import MeasureError
from cotally.measure.linearity import FILE_NAME, Point, arrays, deviation_pct, figures, parse, uncovered

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CHARGE = 80e-15  # C, sense capacitance times VDD - VREF
DEAD_TIME = 4e-9
IDEAL_PERIODS = 100e-9 * 10 ** (np.arange(7) / 3)
CURRENTS = CHARGE / IDEAL_PERIODS
# The bench's targets, and the currents that give them with the dead time
TARGETS = 98e-9 * (10.2e-6 / 98e-9) ** (np.arange(7) / 6)
AIMED = CHARGE / (TARGETS - DEAD_TIME)


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "cotally.measure.linearity"],
        capture_output=True,
        text=True,
        env=environment,
        cwd=folder,
    )


def printed(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def write(folder, text):
    path = folder / FILE_NAME
    path.write_text(text)
    return path


def table(currents, periods, supply="vdd 1.8\n"):
    return supply + "".join(f"{current:.17g} {period:.17g}\n" for current, period in zip(currents, periods))


def case_figures(case):
    return figures(parse(CASES / case)[1])


def hand_deviation(currents, frequencies, weights):
    """Largest |f / (a*I + b) - 1| from the 2x2 normal equations, with I in Hz."""
    drive = currents / CHARGE
    matrix = np.array(
        [
            [np.sum(weights * drive * drive), np.sum(weights * drive)],
            [np.sum(weights * drive), np.sum(weights)],
        ]
    )
    right = np.array([np.sum(weights * drive * frequencies), np.sum(weights * frequencies)])
    slope, intercept = np.linalg.solve(matrix, right)
    line = slope * drive + intercept
    return 100 * np.max(np.abs(frequencies / line - 1)), 100 * np.max(np.abs(frequencies - line)) / np.max(frequencies)


# DEAD TIME
def test_dead_time_against_hand_calculation():
    frequencies = 1 / TARGETS
    relative, fullscale = hand_deviation(AIMED, frequencies, 1 / frequencies**2)

    found = case_figures("linearity_dead_time.txt")
    assert found["nonlinearity_pct"] == pytest.approx(relative, rel=1e-6)
    assert found["fullscale_pct"] == pytest.approx(fullscale, rel=1e-6)
    assert found["period_min_ns"] == pytest.approx(98.0)
    assert found["period_max_ns"] == pytest.approx(10200.0)
    assert found["points"] == 7


def test_dead_time_near_analytic_bound():
    # The shortest period carries t_d / T_min of relative error and the fitted
    # line takes about half of it.
    bound = 100 * DEAD_TIME / (2 * (TARGETS.min() - DEAD_TIME))
    found = case_figures("linearity_dead_time.txt")["nonlinearity_pct"]
    assert bound / 2 < found < 2 * bound


def test_unweighted_reads_higher_on_dead_time():
    frequencies = 1 / TARGETS
    unweighted, _ = hand_deviation(AIMED, frequencies, np.ones_like(frequencies))

    found = case_figures("linearity_dead_time.txt")
    assert found["unweighted_pct"] == pytest.approx(unweighted, rel=1e-6)
    assert found["unweighted_pct"] > 5 * found["nonlinearity_pct"]


# LINE WITH OFFSET
def test_linear_with_offset_reads_zero():
    found = case_figures("linearity_linear.txt")
    assert found["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)
    assert found["unweighted_pct"] == pytest.approx(0, abs=1e-6)
    assert found["fullscale_pct"] == pytest.approx(0, abs=1e-6)


def test_linear_with_offset_built_here(tmp_path):
    periods = 1 / (CURRENTS / CHARGE + 120e3)
    found = figures(parse(write(tmp_path, table(CURRENTS, periods)))[1])
    assert found["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    assert found["fullscale_pct"] == pytest.approx(0, abs=1e-9)


# LIMIT
@pytest.mark.parametrize(
    "case, dead_time, expected, past",
    [
        ("linearity_past_limit.txt", 4.993e-9, 3.05, True),
        ("linearity_under_limit.txt", 4.829e-9, 2.95, False),
    ],
)
def test_either_side_of_three_percent(case, dead_time, expected, past):
    found = case_figures(case)["nonlinearity_pct"]
    assert (found > 3.0) is past
    assert found == pytest.approx(expected, abs=0.001)

    frequencies = 1 / TARGETS
    currents = CHARGE / (TARGETS - dead_time)
    assert found == pytest.approx(hand_deviation(currents, frequencies, 1 / frequencies**2)[0], rel=1e-6)


# ORDER
@pytest.mark.parametrize("order", [[6, 5, 4, 3, 2, 1, 0], [3, 0, 6, 1, 5, 2, 4]])
def test_row_order_does_not_matter(tmp_path, order):
    lines = (CASES / "linearity_dead_time.txt").read_text().splitlines()
    rows = lines[1:]
    path = write(tmp_path, "\n".join([lines[0]] + [rows[index] for index in order]) + "\n")
    assert figures(parse(path)[1]) == case_figures("linearity_dead_time.txt")


# FIT THAT CANNOT BE USED
def test_line_below_zero_fails():
    # Frequency rising with the square of the current pulls the ordinary
    # line below zero at the low end, where no ratio can be taken.
    frequencies = 1e20 * CURRENTS**2
    with pytest.raises(MeasureError, match="fitted line is -"):
        deviation_pct(CURRENTS, frequencies, relative=False)


def test_arrays_are_lowest_current_first():
    currents, frequencies = arrays(parse(CASES / "linearity_dead_time.txt")[1])
    assert list(currents) == sorted(currents)
    assert frequencies == pytest.approx(1 / TARGETS[::-1], rel=1e-11)


# RANGE
def points(periods):
    return [Point(CHARGE / (period - DEAD_TIME), period) for period in periods]


def ends(shortest, longest):
    periods = list(TARGETS)
    periods[0], periods[-1] = shortest, longest
    return periods


@pytest.mark.parametrize(
    "shortest, longest, missed",
    [
        (100e-9, 10e-6, []),
        (98e-9, 10.2e-6, []),
        (100.1e-9, 10.2e-6, ["the shortest period is 100.1000 ns, over 100 ns"]),
        (98e-9, 9.99e-6, ["the longest period is 9990.0 ns, under 10000 ns"]),
        (100.1e-9, 9.99e-6, ["the shortest period is 100.1000 ns, over 100 ns", "the longest period is 9990.0 ns, under 10000 ns"]),
    ],
)
@pytest.mark.parametrize("reverse", [False, True])
def test_range_ends(shortest, longest, missed, reverse):
    given = points(ends(shortest, longest))
    assert uncovered(given[::-1] if reverse else given) == missed


@pytest.mark.parametrize("reverse", [False, True])
def test_range_takes_the_shortest_and_the_longest(reverse):
    # A second period past each end, so that only the extreme ones decide
    periods = ends(99e-9, 10.1e-6)
    periods[1], periods[-2] = 100.1e-9, 9.99e-6
    given = points(periods)
    assert uncovered(given[::-1] if reverse else given) == []


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize(
    "shortest, longest, message",
    [
        (100.1e-9, 10.2e-6, "the shortest period is 100.1000 ns, over 100 ns"),
        (98e-9, 9.99e-6, "the longest period is 9990.0 ns, under 10000 ns"),
    ],
)
def test_module_fails_short_of_the_range(tmp_path, order, shortest, longest, message):
    periods = np.array(ends(shortest, longest))
    currents = CHARGE / (periods - DEAD_TIME)
    if order == "descending":
        periods, currents = periods[::-1], currents[::-1]
    write(tmp_path, table(currents, periods))
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert f"{tmp_path / FILE_NAME}: {message}, so the range is not covered" in process.stderr
    found = printed(process.stdout)
    assert found["period_min_ns"] == pytest.approx(1e9 * min(periods))
    assert found["period_max_ns"] == pytest.approx(1e9 * max(periods))


@pytest.mark.parametrize(
    "case, message",
    [
        ("linearity_short_end.txt", "the shortest period is 100.1000 ns, over 100 ns"),
        ("linearity_long_end.txt", "the longest period is 9990.0 ns, under 10000 ns"),
    ],
)
def test_module_fails_on_cases_short_of_the_range(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / FILE_NAME)
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert message in process.stderr
    assert "nonlinearity_pct" in printed(process.stdout)


def test_module_passes_at_the_ends(tmp_path):
    periods = np.array(ends(100e-9, 10e-6))
    write(tmp_path, table(CHARGE / (periods - DEAD_TIME), periods))
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    assert printed(process.stdout)["period_min_ns"] == pytest.approx(100.0)
    assert printed(process.stdout)["period_max_ns"] == pytest.approx(10000.0)


# MODULE
def test_module_prints_every_figure(tmp_path):
    shutil.copy(CASES / "linearity_dead_time.txt", tmp_path / FILE_NAME)
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    assert [line.split(" = ")[0] for line in process.stdout.splitlines()] == [
        "nonlinearity_pct",
        "unweighted_pct",
        "fullscale_pct",
        "period_min_ns",
        "period_max_ns",
        "points",
    ]
    assert printed(process.stdout) == pytest.approx(case_figures("linearity_dead_time.txt"), rel=1e-8)


@pytest.mark.parametrize(
    "case, message",
    [
        (None, "linearity.txt: file is missing"),
        ("linearity_garbled.txt", "linearity.txt:4: period '4.60982l48524e-07' is not a number"),
        ("linearity_no_vdd.txt", "linearity.txt:1: row comes before the vdd line"),
        ("linearity_short.txt", "linearity.txt: 6 points, at least 7 are needed"),
        ("linearity_truncated.txt", "linearity.txt:8: line is not ended"),
        ("linearity_stray_word.txt", "linearity.txt:6: expected '<photocurrent_A> <period_s>', got 'interrupted'"),
    ],
)
def test_module_fails(tmp_path, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / FILE_NAME)
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert process.stdout == ""
    assert message in process.stderr


def test_module_fails_on_unusable_line(tmp_path):
    write(tmp_path, table(CURRENTS, 1 / (1e20 * CURRENTS**2)))
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert process.stdout == ""
    assert f"{tmp_path / FILE_NAME}: fitted line is -" in process.stderr


# BAD INPUT
def rows(count=7, supply=""):
    return table(CURRENTS[:count], (IDEAL_PERIODS + DEAD_TIME)[:count], supply)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", ": no 'vdd <volts>' line"),
        (rows(), ":1: row comes before the vdd line"),
        ("vdd 1.8\n1e-8 3e-6\n1e-8 3e-6 0\n" + rows(), ":3: expected '<photocurrent_A> <period_s>'"),
        ("vdd 1.8\n1e-8\n" + rows(), ":2: expected '<photocurrent_A> <period_s>'"),
        ("vdd 1.8\nnan 3e-6\n" + rows(), ":2: photocurrent is not finite"),
        ("vdd 1.8\n1e-8 3e-6s\n" + rows(), ":2: period '3e-6s' is not a number"),
        ("vdd 1.8\n0 3e-6\n" + rows(), ":2: photocurrent must be positive, got 0"),
        ("vdd 1.8\n-1e-8 3e-6\n" + rows(), ":2: photocurrent must be positive, got -1e-8"),
        ("vdd 1.8\n1e-8 0.0\n" + rows(), ":2: period must be positive, got 0.0"),
        ("vdd 1.8\n1e-8 -3e-6\n" + rows(), ":2: period must be positive, got -3e-6"),
        (rows(supply="vdd 1.8\n") + "80e-9 1e-6\n", ":9: photocurrent 80e-9 A is given twice"),
        (rows(6, supply="vdd 1.8\n"), ": 6 points, at least 7 are needed"),
        ("vdd 1.8\n", ": 0 points, at least 7 are needed"),
        (rows(supply="vdd 1.8\n") + "8e-9 1.0", ":9: line is not ended"),
        (rows(supply="vdd 1.8\n") + "8e-9", ":9: expected '<photocurrent_A> <period_s>'"),
    ],
)
def test_bad_input_names_file_and_line(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError) as caught:
        parse(path)
    assert f"{path}{message}" in str(caught.value)


def test_seven_points_are_enough(tmp_path):
    assert len(parse(write(tmp_path, rows(supply="vdd 1.8\n")))[1]) == 7
