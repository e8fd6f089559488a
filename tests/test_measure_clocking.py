import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cotally import decks
from cotally.measure import MeasureError
from cotally.measure.clocking import levels, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "pixel_sky130.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == "clock_levels"]
    assert row["figure"] == "clocking.level_pct"
    return row["max"]


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "cotally.measure.clocking"], capture_output=True, text=True, env=environment, cwd=folder
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def write(folder, text):
    path = folder / "clocking.txt"
    path.write_text(text)
    return path


def worst(case):
    vdd, samples = parse(CASES / case)
    return levels(vdd, samples)


# FIGURES
def test_hand_calculated_case():
    (distance, sample, net), per_net = worst("clocking_clean.txt")

    # HOLD 18 mV short in pulse 2, WRITE 9 mV in pulse 1, HOLDB 4.5 mV in the last gap, of 1.8 V
    assert distance == pytest.approx(1.0)
    assert (sample.phase, sample.index, net) == ("pulse", 2, "hold")
    assert per_net == pytest.approx({"write": 0.5, "hold": 1.0, "holdb": 0.25})


@pytest.mark.parametrize(
    "case, net, phase",
    [
        ("clocking_write_{}_limit.txt", "write", "pulse"),  # high net
        ("clocking_holdb_{}_limit.txt", "holdb", "pulse"),  # low net
        ("clocking_write_gap_{}_limit.txt", "write", "gap"),  # low net, between pulses
    ],
)
def test_just_past_and_under_the_row(case, net, phase):
    limit = row_limit()
    (past, sample, where), _ = worst(case.format("past"))
    assert past == pytest.approx(5.1)
    assert past > limit
    assert (sample.phase, where) == (phase, net)

    (under, sample, where), _ = worst(case.format("under"))
    assert under == pytest.approx(4.9)
    assert under <= limit
    assert (sample.phase, where) == (phase, net)


@pytest.mark.parametrize("case, gap", [("clocking_first_worse.txt", 1), ("clocking_last_worse.txt", 3)])
def test_worst_in_both_orders(case, gap):
    (distance, sample, net), per_net = worst(case)
    assert distance == pytest.approx(6.0)
    assert (sample.phase, sample.index, net) == ("gap", gap, "holdb")
    assert per_net == pytest.approx({"write": 4.0, "hold": 1.0, "holdb": 6.0})


def test_level_past_the_rail_counts(tmp_path):
    text = (CASES / "clocking_clean.txt").read_text().replace("pulse 3 1.8 1.8 0", "pulse 3 1.89 1.8 -0.027")
    vdd, samples = parse(write(tmp_path, text))
    (distance, sample, net), per_net = levels(vdd, samples)
    assert distance == pytest.approx(5.0)
    assert per_net["holdb"] == pytest.approx(1.5)


# MODULE
def test_module_prints_every_figure(tmp_path):
    shutil.copy(CASES / "clocking_clean.txt", tmp_path / "clocking.txt")
    process = run_module(tmp_path)
    assert process.returncode == 0, process.stderr
    assert figures(process.stdout) == pytest.approx(
        {"level_pct": 1.0, "level_write_pct": 0.5, "level_hold_pct": 1.0, "level_holdb_pct": 0.25}
    )
    assert "HOLD in pulse 2" in process.stderr


@pytest.mark.parametrize(
    "case, message",
    [
        (None, "clocking.txt: file is missing"),
        ("clocking_garbled.txt", "clocking.txt:5: v_hold '1.7?2' is not a number"),
        ("clocking_truncated.txt", "clocking.txt:7: line is not ended, the file may be cut short"),
        ("clocking_short.txt", "clocking.txt: 7 samples (3 pulses), 9 are needed"),
    ],
)
def test_module_fails(tmp_path, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / "clocking.txt")
    process = run_module(tmp_path)
    assert process.returncode == 1
    assert process.stdout == ""
    assert message in process.stderr


# BAD INPUT
CLEAN = (CASES / "clocking_clean.txt").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        ("", ": no 'vdd <volts>' line"),
        (CLEAN.replace("vdd 1.8\n", ""), ":1: row comes before the vdd line"),
        (CLEAN.replace("vdd 1.8", "vdd 0"), ":1: vdd must be positive"),
        (CLEAN.replace("gap 1 0 0 1.8\n", ""), ":4: pulse 2 where gap 1 was due"),
        (CLEAN.replace("gap 1 0 0 1.8", "gap 2 0 0 1.8"), ":4: gap 2 where gap 1 was due"),
        (CLEAN.replace("gap 1 0 0 1.8", "edge 1 0 0 1.8"), ":4: phase 'edge' is neither pulse nor gap"),
        (CLEAN.replace("gap 1 0 0 1.8", "gap one 0 0 1.8"), ":4: sample index 'one' is not a whole number"),
        (CLEAN.replace("gap 1 0 0 1.8", "gap 1 0 0 nan"), ":4: v_holdb is not finite"),
        (CLEAN.replace("gap 1 0 0 1.8", "gap 1 0 0 2.71"), ":4: 2.71 V is outside"),
        (CLEAN.replace("gap 1 0 0 1.8", "gap 1 0 0 1.8 0"), ":4: expected '<phase> <index> <v_write> <v_hold> <v_holdb>'"),
        (CLEAN + "pulse 5 1.8 1.8 0\n", ":11: more than 9 samples"),
    ],
)
def test_bad_input_names_file_and_line(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError) as caught:
        parse(path)
    assert f"{path}{message}" in str(caught.value)


def test_limits_are_inclusive(tmp_path):
    vdd, samples = parse(write(tmp_path, CLEAN.replace("gap 1 0 0 1.8", "gap 1 -0.9 0 2.7")))
    assert levels(vdd, samples)[0][0] == pytest.approx(50.0)


# DECK
def test_deck_samples_every_pulse_and_gap():
    text = decks.texts()["clocking"]
    assert text.count('echo "gap $&gap') == 2
    assert text.count('echo "pulse $&pulse') == 1
    assert "while pulse <= 4" in text
    assert "let sample = (write_rise + write_fall) / 2" in text
    assert "let sample = (last_closed + opened) / 2" in text
    assert "VSHARP CLK SLOW pulse(0 {vdd} 5n 100p 100p 1n 10n 2)" in text
    assert "VSLOW SLOW 0 pulse(0 {vdd} 25n 1n 1n 1n 10n 2)" in text
