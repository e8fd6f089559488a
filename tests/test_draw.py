import shutil
import subprocess
from pathlib import Path

import pytest

from cotally import netlist, spice
from cotally.kits import get_kit
from cotally.measure import count

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# The bench that catches each case at tt; the cheaper one is tried first. Survivors stay in as
# listed misses (cotally:draw:... in signoff/pending) and are never swapped for cases that pass.
CATCHING = {
    "graybit_pout_n_on": "countwrap",
    "graybit_pout_pulldown_on": "countwrap",
    "graybit_pout_p_open": "countclk",
}
SURVIVORS = {
    "graybit_condition_n_open": "survives countwrap and the 255-pulse count at tt, because the condition gate's PMOS "
                                "still carries PIN to COND under the same select; listed as cotally:draw:graybit_condition_n_open",
    "counterclk_nand_pullup_on": "survives countwrap and the 255-pulse count at tt: WRITEB still falls to 0.36 V against the "
                                 "pull-up, and WRITE still reaches VDD; listed as cotally:draw:counterclk_nand_pullup_on",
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


def caught(name, folder, benches=("countwrap", "countclk")):
    """The first bench that shows the planted case: countwrap, then the 255-pulse count."""
    cells = planted(name, folder)
    if "countwrap" in benches and bench_errors(cells, "countwrap", folder, ("countwrap.txt", 4, "fall")):
        return "countwrap"
    if "countclk" in benches and bench_errors(cells, "countclk", folder, ("count.txt", 255, "count")):
        return "countclk"
    return None


CASES = ["graybit_condition_n_open", "graybit_pout_n_on", "graybit_pout_p_open", "graybit_pout_pulldown_on",
         "counterclk_nand_pullup_on"]


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=SURVIVORS[name], strict=True)) if name in SURVIVORS else name
    for name in CASES
])
def test_draw_case_is_caught(name, tmp_path):
    # A survivor's 255-pulse count costs about 80 s, so CI runs the wrap bench alone on it; the
    # survivors' count runs are in doc/counter.md.
    benches = ("countwrap", "countclk") if CATCHING.get(name) == "countclk" else ("countwrap",)
    assert caught(name, tmp_path, benches) == CATCHING.get(name, "countwrap")


def test_patches_say_they_are_test_bugs():
    for name in CASES:
        assert (FAULTS / f"draw_{name}.patch").read_text().startswith("Deliberate test bug")
