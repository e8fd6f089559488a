import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cotally import decks, gray
from cotally.measure import MeasureError
from cotally.measure.count import CLK_SLACK, STARTS, errors, level, parse, run_names, state_at

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def sample_line(run, index, state, vdd=VDD):
    voltages = [state.dum, *state.bits]
    return f"{run} {index} " + " ".join(f"{vdd * value:.5g}" for value in voltages)


def count_lines(pulses=255, run="count", clk=None):
    start = state_at(STARTS[run])
    states = [start] + gray.run(pulses, start)
    lines = [f"vdd {VDD}", f"clk {run} {pulses if clk is None else clk}"]
    lines += [sample_line(run, index, state) for index, state in enumerate(states)]
    return lines


def write(tmp_path, lines, name="count.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def found(path, pulses=None):
    vdd, clk, runs = parse(path)
    return errors(vdd, clk, runs, pulses or {"count": 255})


def run_module(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cotally.measure.count", *arguments],
                          capture_output=True, text=True, env=environment, cwd=folder)


# MODEL STATES
def test_state_at_follows_the_model():
    states = gray.run(300)
    assert all(state_at(pulses + 1) == state for pulses, state in enumerate(states))


def test_wrap_start_of_b7_is_ten_million_with_dum_set():
    assert state_at(STARTS["fall_b7"]) == gray.State((0,) * 7 + (1,), 1)
    assert gray.step(state_at(STARTS["fall_b7"])) == gray.ZERO


def test_fall_starts_clear_their_bit_and_rise_starts_set_it():
    for bit in range(gray.WIDTH):
        fall = state_at(STARTS[f"fall_b{bit}"])
        rise = state_at(STARTS[f"rise_b{bit}"])
        assert (fall.bits[bit], gray.step(fall).bits[bit]) == (1, 0)
        assert (rise.bits[bit], gray.step(rise).bits[bit]) == (0, 1)


# LEVELS
def test_levels_just_past_each_threshold():
    assert level(0.8 * VDD + 0.001, VDD) == 1
    assert level(0.8 * VDD - 0.001, VDD) is None
    assert level(0.2 * VDD + 0.001, VDD) is None
    assert level(0.2 * VDD - 0.001, VDD) == 0


# ERRORS
def test_clean_count(tmp_path):
    assert found(write(tmp_path, count_lines())) == 0


def test_one_wrong_code(tmp_path):
    lines = count_lines()
    wrong = state_at(101)
    lines[2 + 100] = sample_line("count", 100, wrong)
    assert found(write(tmp_path, lines)) == 1


def test_code_read_one_pulse_late(tmp_path):
    start = gray.ZERO
    states = [start, start] + gray.run(254, start)
    lines = [f"vdd {VDD}", "clk count 255"] + [sample_line("count", index, state) for index, state in enumerate(states)]
    assert found(write(tmp_path, lines)) == 255


def test_undecided_level_is_an_error(tmp_path):
    lines = count_lines()
    fields = lines[2 + 7].split()
    fields[2] = "0.9"
    lines[2 + 7] = " ".join(fields)
    assert found(write(tmp_path, lines)) == 1


def test_start_must_be_the_clear(tmp_path):
    lines = count_lines()
    lines[2] = sample_line("count", 0, state_at(1))
    assert found(write(tmp_path, lines)) == 1


def test_extracted_countwrap_run():
    path = CASES / "countwrap_sky130_extracted_tt.txt"
    assert found(path, {run: 4 for run in run_names("fall")}) == 0


# CLOCK PULSES SIMULATED
def test_clock_count_just_inside_and_just_past_the_slack(tmp_path):
    assert found(write(tmp_path, count_lines(clk=255 - CLK_SLACK + 0.01))) == 0
    with pytest.raises(MeasureError, match="Clk pulses"):
        found(write(tmp_path, count_lines(clk=255 - CLK_SLACK - 0.01)))
    with pytest.raises(MeasureError, match="Clk pulses"):
        found(write(tmp_path, count_lines(clk=255 + CLK_SLACK + 0.01)))


def test_missing_clock_line(tmp_path):
    lines = count_lines()
    del lines[1]
    with pytest.raises(MeasureError, match="no 'clk' line"):
        found(write(tmp_path, lines))


# BROKEN FILES
def test_missing_sample_line(tmp_path):
    lines = count_lines()
    del lines[2 + 40]
    with pytest.raises(MeasureError, match="sample 41 of run count where 40 was due"):
        found(write(tmp_path, lines))


def test_last_sample_missing(tmp_path):
    lines = count_lines()[:-1]
    with pytest.raises(MeasureError, match="254 pulses sampled, 255 expected"):
        found(write(tmp_path, lines))


def test_garbled_sample_line(tmp_path):
    lines = count_lines()
    lines[2 + 12] = lines[2 + 12].replace("1.8", "1.8x", 1)
    with pytest.raises(MeasureError, match="not a number"):
        found(write(tmp_path, lines))


def test_short_sample_line(tmp_path):
    lines = count_lines()
    lines[2 + 3] = " ".join(lines[2 + 3].split()[:-1])
    with pytest.raises(MeasureError, match="expected"):
        found(write(tmp_path, lines))


def test_unknown_and_unexpected_runs(tmp_path):
    lines = count_lines()
    lines[2] = lines[2].replace("count", "counted", 1)
    with pytest.raises(MeasureError, match="unknown run 'counted'"):
        found(write(tmp_path, lines))
    extra = count_lines() + count_lines(4, "fall_b2")[1:]
    with pytest.raises(MeasureError, match="unexpected runs: fall_b2"):
        found(write(tmp_path, extra))


def test_missing_file_and_missing_vdd(tmp_path):
    with pytest.raises(MeasureError, match="file is missing"):
        found(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="before the vdd line"):
        found(write(tmp_path, count_lines()[1:]))
    with pytest.raises(MeasureError, match="no 'vdd <volts>' line"):
        found(write(tmp_path, ["clk count 255"]))


def test_run_names():
    assert run_names("count") == ["count"]
    assert run_names("fall")[-1] == "fall_b7"
    with pytest.raises(MeasureError):
        run_names("wrap")


# MODULE
def test_module_prints_errors(tmp_path):
    write(tmp_path, count_lines())
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert "errors = 0" in result.stdout


def test_module_fails_on_a_missing_file(tmp_path):
    result = run_module(tmp_path, "countwrap.txt", "--runs", "fall", "--pulses", "4")
    assert result.returncode == 1
    assert "file is missing" in result.stderr
    assert "errors" not in result.stdout


# DECKS
def test_committed_decks_are_current():
    for name, text in decks.texts().items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"benches/{name}.sp is stale; run python -m cotally.decks"


def test_clkwidth_deck_takes_the_ratio_from_the_pixel():
    deck = (ROOT / "benches" / "clkwidth.sp").read_text()
    control = deck.split(".control", 1)[1]
    # The pixel's bisection drives the pixel's CLK, presets and reads the pixel's Q nets.
    assert "alter @VPCLK[pulse] = [ 0 $&supply 4n 50p 50p $&middle 20n 1 ]" in control
    assert "meas tran level find v(xpix.Q_B$bit) at=11.9n" in control
    for net in decks.NETS:
        assert f"SPX{net} xpix.Q_{net} PX_{net} LOAD 0 preset" in deck
    # The switch on CLK opens before the first spike of the loop, and the row divides by B0's width.
    assert "SFORCE xpix.CLK PCLK FORCE 0 force" in deck
    assert control.index("alter VFORCE dc = 0") < control.index("tran $&step $&stop 0 $&step")
    assert "let ratio = $narrowest / $b0_width" in control
    assert "let ratio_counter = $narrowest / $counter_upper" in control


def test_countwrap_presets_are_the_model_states():
    text = (ROOT / "benches" / "countwrap.sp").read_text()
    blocks = text.split("  if $bit = ")[1:]
    assert len(blocks) == gray.WIDTH
    for bit, block in enumerate(blocks):
        values = {line.split()[1][2:]: line.split()[-1] != "0" for line in block.splitlines() if line.strip().startswith("alter VP")}
        state = state_at(STARTS[f"fall_b{bit}"])
        assert values == {"DUM": bool(state.dum), **{f"B{index}": bool(value) for index, value in enumerate(state.bits)}}


def test_toggle_width_that_nothing_reaches_fails(tmp_path):
    # B0's case alone, with a Clk of zero height: no width up to 2 ns moves the bit.
    from cotally import netlist, spice
    from cotally.kits import get_kit

    deck = netlist.bench_text("togglewidth")
    deck = deck.replace("foreach case " + " ".join(str(number) for number in range(16)), "foreach case 0")
    deck = deck.replace("alter @VCLK[pulse] = [ 0 $&supply", "alter @VCLK[pulse] = [ 0 0")
    assert "foreach case 0\n" in deck and "[ 0 $&supply" not in deck
    body = netlist.include_lines(ROOT / "cells" / "sky130", netlist.COUNTER_CELLS) + "\n" + deck
    with pytest.raises(spice.SpiceError, match="toggle_ps"):
        spice.run(body, get_kit("sky130"), "tt", tmp_path / "run", expect=("toggle_ps",))


# PIXEL COUNT FILES
# The pixel bench writes its count of CLK_INT falls after the samples.
def test_clk_line_after_the_samples_is_read(tmp_path):
    lines = count_lines()
    path = write(tmp_path, [lines[0]] + lines[2:] + [lines[1]])
    assert found(path) == 0


def test_a_fall_that_the_pixel_bench_did_not_find_fails(tmp_path):
    lines = count_lines(clk=254)
    path = write(tmp_path, [lines[0]] + lines[2:] + [lines[1]])
    with pytest.raises(MeasureError, match="holds 254.00 Clk pulses where 255 are needed"):
        found(path)


def test_pixel_count_deck_probes_the_labelled_nets():
    deck = (ROOT / "benches" / "count.sp").read_text()
    assert "pixel" in deck.splitlines()[1]
    for net in ["CLK_INT", "Q_DUM"] + [f"Q_B{bit}" for bit in range(8)]:
        assert f"v(xdut.{net})" in deck


@pytest.mark.parametrize("name", ["count", "power", "clkwidth"])
def test_loop_decks_take_their_reltol_from_the_kit(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    assert ".csparam looptol={looptol}" in deck
    assert "reltol=$&looptol" in deck
    assert re.search(r"reltol\s*=\s*[0-9]", deck) is None, f"benches/{name}.sp sets a literal reltol"


@pytest.mark.parametrize("kit_name, tolerance", [("sky130", "0.0001"), ("sg13g2", "1e-05")])
def test_operating_file_holds_the_loop_reltol(kit_name, tolerance):
    text = (ROOT / "cells" / kit_name / "operating.spice").read_text()
    assert f".param looptol={tolerance}" in text.splitlines()
