import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cotally.measure import MeasureError
from cotally.measure.hold import droop, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "cotally.measure.hold"], capture_output=True, text=True, env=environment, cwd=folder
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def write(folder, text):
    path = folder / "hold.txt"
    path.write_text(text)
    return path


# FIGURES
def test_hand_calculated_case():
    vdd, records = parse(CASES / "hold_basic.txt")
    worst, losses = droop(vdd, records)

    # 90 mV, 36 mV and 36 mV of a 1.8 V supply
    assert worst == pytest.approx(5.0)
    assert [loss for _, loss in losses] == pytest.approx([5.0, 2.0, 2.0])


@pytest.mark.parametrize("case, worst", [("hold_one_worse.txt", 6.0), ("hold_zero_worse.txt", 6.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(tmp_path, case, worst, reverse):
    lines = (CASES / case).read_text().splitlines()
    if reverse:
        lines = lines[:1] + lines[:0:-1]
    vdd, records = parse(write(tmp_path, "\n".join(lines) + "\n"))
    found, losses = droop(vdd, records)
    assert found == pytest.approx(worst)
    assert sorted(loss for _, loss in losses) == pytest.approx([3.0, 6.0])


def test_stored_one_worse_figures():
    vdd, records = parse(CASES / "hold_one_worse.txt")
    losses = {(record.node, record.stored): loss for record, loss in droop(vdd, records)[1]}
    assert losses == pytest.approx({("b3", 0): 3.0, ("b3", 1): 6.0})


def test_stored_zero_worse_figures():
    vdd, records = parse(CASES / "hold_zero_worse.txt")
    losses = {(record.node, record.stored): loss for record, loss in droop(vdd, records)[1]}
    assert losses == pytest.approx({("b3", 0): 6.0, ("b3", 1): 3.0})


def test_step_away_from_the_other_level_counts(tmp_path):
    vdd, records = parse(write(tmp_path, "vdd 1.2\nb0 1 1.10 1.16\nb0 0 0.10 0.04\n"))
    worst, losses = droop(vdd, records)
    assert worst == pytest.approx(5.0)
    assert [loss for _, loss in losses] == pytest.approx([5.0, 5.0])


# MODULE
def test_module_prints_every_figure(tmp_path):
    shutil.copy(CASES / "hold_basic.txt", tmp_path / "hold.txt")
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    assert figures(process.stdout) == pytest.approx(
        {"droop_pct": 5.0, "droop_b0_s1": 5.0, "droop_b0_s0": 2.0, "droop_b1_s1": 2.0}
    )


def test_module_just_past_the_limit(tmp_path):
    shutil.copy(CASES / "hold_past_limit.txt", tmp_path / "hold.txt")
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    value = figures(process.stdout)["droop_pct"]
    assert value > 10
    assert value == pytest.approx(10.01)


@pytest.mark.parametrize(
    "case, message",
    [
        (None, "hold.txt: file is missing"),
        ("hold_garbled.txt", "hold.txt:3: v_after '0.0?36' is not a number"),
        ("hold_no_vdd.txt", "hold.txt:1: row comes before the vdd line"),
        ("hold_only_stored_one.txt", "hold.txt: no record with stored 0"),
    ],
)
def test_module_fails(tmp_path, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / "hold.txt")
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert process.stdout == ""
    assert message in process.stderr


# BAD INPUT
@pytest.mark.parametrize(
    "text, message",
    [
        ("b0 1 1.80 1.71\nb0 0 0.00 0.03\n", ":1: row comes before the vdd line"),
        ("\n", ": no 'vdd <volts>' line"),
        ("vdd 0\nb0 1 0 0\nb0 0 0 0\n", ":1: vdd must be positive"),
        ("vdd -1.8\nb0 1 1.8 1.7\nb0 0 0 0\n", ":1: vdd must be positive"),
        ("vdd\nb0 1 1.8 1.7\n", ":1: expected 'vdd <volts>'"),
        ("vdd 1.8\nvdd 1.8\n", ":2: vdd is given twice"),
        ("vdd 1.8\nb0 1 1.8 nan\nb0 0 0 0\n", ":2: v_after is not finite"),
        ("vdd inf\nb0 1 1.8 1.7\nb0 0 0 0\n", ":1: vdd is not finite"),
        ("vdd 1.8\nb0 2 1.8 1.7\nb0 0 0 0\n", ":2: stored value must be 0 or 1"),
        ("vdd 1.8\nb0 1 1.8 1.7\nb1 1 1.8 1.7\n", ": no record with stored 0"),
        ("vdd 1.8\nb0 0 0.0 0.1\nb1 0 0.0 0.1\n", ": no record with stored 1"),
        ("vdd 1.8\nb0 1 2.71 1.7\nb0 0 0 0\n", ":2: 2.71 V is outside"),
        ("vdd 1.8\nb0 1 1.8 1.7\nb0 0 0 -0.91\n", ":3: -0.91 V is outside"),
        ("vdd 1.8\nb0 1 1.8 1.7 extra\nb0 0 0 0\n", ":2: expected '<node> <stored> <v_before> <v_after>'"),
        ("vdd 1.8\nx1.b0 1 1.8 1.7\nb0 0 0 0\n", ":2: node name 'x1.b0'"),
        ("vdd 1.8\nb0 1 1.8 1.7\nb0 0 0 0\nb0 1 1.8 1.6\n", ":4: second record for b0 storing 1"),
    ],
)
def test_bad_input_names_file_and_line(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError) as caught:
        parse(path)
    assert f"{path}{message}" in str(caught.value)


def test_limits_are_inclusive(tmp_path):
    vdd, records = parse(write(tmp_path, "vdd 1.8\nb0 1 2.7 1.8\nb0 0 0 -0.9\n"))
    assert droop(vdd, records)[0] == pytest.approx(50.0)
