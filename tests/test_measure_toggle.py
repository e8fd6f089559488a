import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cotally.measure import MeasureError
from cotally.measure.toggle import errors, level, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "cotally.measure.toggle"], capture_output=True, text=True, env=environment, cwd=folder
    )


def count(case):
    vdd, samples = parse(CASES / case)
    return errors(vdd, samples)


# LEVELS
def test_levels():
    assert level(0.97, 1.2) == 1
    assert level(0.95, 1.2) is None
    assert level(0.6, 1.2) is None
    assert level(0.25, 1.2) is None
    assert level(0.23, 1.2) == 0


# ERRORS
def test_clean_eight_pulses():
    assert count("toggle_clean.txt") == 0


def test_one_wrong_sample():
    assert count("toggle_one_wrong.txt") == 1


def test_undecided_sample():
    assert count("toggle_undecided.txt") == 1


def test_runt_pulse():
    # Pulse 7 toggles Dum but not B0. The counter then runs on from the wrong
    # state, so samples 7 (Dum 1, B0 1) and 8 (Dum 0, B0 1) both differ.
    assert count("toggle_runt.txt") == 2


def test_index_zero_must_be_cleared(tmp_path):
    lines = (CASES / "toggle_clean.txt").read_text().splitlines()
    lines[1] = "0 1.19 0.001"
    path = tmp_path / "toggle.txt"
    path.write_text("\n".join(lines) + "\n")
    vdd, samples = parse(path)
    assert errors(vdd, samples) == 1


def test_four_pulses_are_enough(tmp_path):
    lines = (CASES / "toggle_clean.txt").read_text().splitlines()[:6]
    path = tmp_path / "toggle.txt"
    path.write_text("\n".join(lines) + "\n")
    vdd, samples = parse(path)
    assert len(samples) == 5 and errors(vdd, samples) == 0


# MODULE
@pytest.mark.parametrize("case, expected", [("toggle_clean.txt", 0), ("toggle_one_wrong.txt", 1)])
def test_module_prints_errors_and_pulses(tmp_path, case, expected):
    shutil.copy(CASES / case, tmp_path / "toggle.txt")
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    assert process.stdout.splitlines() == [f"errors = {expected}", "pulses = 8"]


@pytest.mark.parametrize(
    "case, message",
    [
        (None, "toggle.txt: file is missing"),
        ("toggle_garbled.txt", "toggle.txt:8: v_qb0 'high' is not a number"),
        ("toggle_no_vdd.txt", "toggle.txt:1: row comes before the vdd line"),
        ("toggle_gap.txt", "toggle.txt:6: sample index 5 where 4 was due"),
        ("toggle_short.txt", "toggle.txt: 3 pulses sampled, at least 4 are needed"),
    ],
)
def test_module_fails(tmp_path, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / "toggle.txt")
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert process.stdout == ""
    assert message in process.stderr


# BAD INPUT
@pytest.mark.parametrize(
    "text, message",
    [
        ("vdd 1.2\n1 0 0\n2 1.2 1.2\n", ":2: sample index 1 where 0 was due"),
        ("vdd 1.2\n0 0 0\n0 1.2 1.2\n", ":3: sample index 0 where 1 was due"),
        ("vdd 1.2\n0 0 0\n-1 1.2 1.2\n", ":3: sample index '-1' is not a whole number"),
        ("vdd 1.2\n0 0 0\n1 1.2\n", ":3: expected '<index> <v_qdum> <v_qb0>'"),
        ("vdd 1.2\n0 0 nan\n", ":2: v_qb0 is not finite"),
        ("vdd 0\n", ":1: vdd must be positive"),
        ("vdd 1.2\n", ": 0 pulses sampled"),
    ],
)
def test_bad_input_names_file_and_line(tmp_path, text, message):
    path = tmp_path / "toggle.txt"
    path.write_text(text)
    with pytest.raises(MeasureError) as caught:
        parse(path)
    assert f"{path}{message}" in str(caught.value)
