import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from cotally import netlist, spice
from cotally.kits import get_kit
from cotally.measure import clocking, count

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "pixel_sky130.toml").read_text())["spec"]}

# The bench that catches each case at tt; the cheaper one is tried first. Survivors stay in as
# listed misses (cotally:draw:... in signoff/pending) and are never swapped for cases that pass.
CATCHING = {
    "graybit_pout_n_on": "countwrap",
    "graybit_pout_pulldown_on": "countwrap",
    "graybit_pout_p_open": "countclk",
    "counterclk_write_pulldown_on": "clocking",
}
SURVIVORS = {
    "graybit_condition_n_open": "survives countwrap and the 255-pulse count at tt, because the condition gate's PMOS "
                                "still carries PIN to COND under the same select; listed as cotally:draw:graybit_condition_n_open",
    "counterclk_nand_pullup_on": "survives clocking, countwrap and the 255-pulse count at tt: WRITEB still falls to 0.36 V "
                                 "against the pull-up, and WRITE still reaches VDD; listed as cotally:draw:counterclk_nand_pullup_on",
    "counterclk_nand_hold_pullup_on": "survives clocking, countwrap and the 255-pulse count at tt, as the pull-up on CLK does: "
                                      "WRITEB falls to 0.36 V and WRITE, HOLD and HOLDB stay within 0.01 % of their rails; "
                                      "listed as cotally:draw:counterclk_nand_hold_pullup_on",
    "counterclk_nand_hold_pullup_open": "survives clocking, countwrap and the 255-pulse count at tt, because WRITEB floats high "
                                        "only for the 0.12 to 0.19 ns from CLK rising to HD rising; "
                                        "listed as cotally:draw:counterclk_nand_hold_pullup_open",
    "counterclk_write_pullup_half_off": "survives clocking, countwrap and the 255-pulse count at tt: WRITE rises at most 10 ps "
                                        "later through xp6 alone and still reaches VDD; "
                                        "listed as cotally:draw:counterclk_write_pullup_half_off",
}


def planted(name, folder):
    cells = folder / "cells"
    shutil.copytree(ROOT / "cells" / "sky130", cells)
    patch = FAULTS / f"draw_{name}.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(cells), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}{result.stderr}"
    return cells


def bench_errors(cells, bench, folder, arguments):
    kit = get_kit("sky130")
    body = netlist.include_lines(cells, netlist.COUNTER_CELLS) + "\n" + netlist.bench_text(bench)
    run = folder / bench
    spice.run(body, kit, "tt", run)
    vdd, clk, runs = count.parse(run / arguments[0])
    return count.errors(vdd, clk, runs, {name: arguments[1] for name in count.run_names(arguments[2])})


def clock_fails(cells, folder):
    """Whether the clocking bench misses the write_inside_hold or the clock_levels row."""
    body = netlist.include_lines(cells, netlist.COUNTER_CELLS) + "\n" + netlist.bench_text("clocking")
    run = folder / "clocking"
    result = spice.run(body, get_kit("sky130"), "tt", run, expect=("margin_ps",))
    vdd, samples = clocking.parse(run / clocking.FILE_NAME)
    (level, _, _), _ = clocking.levels(vdd, samples)
    return result["margin_ps"] < ROWS["write_inside_hold"]["min"] or level > ROWS["clock_levels"]["max"]


def caught(name, folder, benches=("countwrap", "countclk")):
    """The first bench that shows the planted case: clocking, countwrap, then the 255-pulse count."""
    cells = planted(name, folder)
    if "clocking" in benches and clock_fails(cells, folder):
        return "clocking"
    if "countwrap" in benches and bench_errors(cells, "countwrap", folder, ("countwrap.txt", 4, "fall")):
        return "countwrap"
    if "countclk" in benches and bench_errors(cells, "countclk", folder, ("count.txt", 255, "count")):
        return "countclk"
    return None


def benches(name):
    # A survivor's 255-pulse count costs about 80 s, so CI runs the cheaper benches alone on it;
    # the survivors' count runs are in doc/counter.md. The clocking bench can see only the clock buffer.
    chosen = ("clocking", "countwrap") if name.startswith("counterclk_") else ("countwrap",)
    return chosen + ("countclk",) if CATCHING.get(name) == "countclk" else chosen


CASES = ["graybit_condition_n_open", "graybit_pout_n_on", "graybit_pout_p_open", "graybit_pout_pulldown_on",
         "counterclk_nand_pullup_on", "counterclk_write_pullup_half_off", "counterclk_nand_hold_pullup_open",
         "counterclk_write_pulldown_on", "counterclk_nand_hold_pullup_on"]


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=SURVIVORS[name], strict=True)) if name in SURVIVORS else name
    for name in CASES
])
def test_draw_case_is_caught(name, tmp_path):
    assert caught(name, tmp_path, benches(name)) == CATCHING.get(name, "countwrap")


def test_patches_say_they_are_test_bugs():
    for name in CASES:
        assert (FAULTS / f"draw_{name}.patch").read_text().startswith("Deliberate test bug")
