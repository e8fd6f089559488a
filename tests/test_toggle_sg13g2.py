from pathlib import Path

import pytest

from cotally import sizing, spice
from cotally.kits import get_kit
from cotally.measure import toggle

ROOT = Path(__file__).parent.parent
SEEDS = (None, 1, 2, 3)


@pytest.mark.parametrize("corner", ["tt", "ss_85", "ff_m40"])
def test_toggle_bench_on_the_sg13g2_schematic(corner, tmp_path):
    # The signoff row toggle_errors needs a layout; SG13G2 has none yet, so its schematic is held here.
    kit = get_kit("sg13g2")
    jobs = [dict(body=sizing.bench_body("toggle", ROOT / "cells" / "sg13g2"), kit=kit, corner=corner, folder=tmp_path / f"seed{seed or 0}", mismatch_seed=seed)
            for seed in SEEDS]
    spice.run_many(jobs, workers=4)
    for job in jobs:
        vdd, samples = toggle.parse(job["folder"] / toggle.FILE_NAME)
        errors = toggle.errors(vdd, samples)
        assert len(samples) - 1 == 16
        assert errors == 0, f"{corner} seed {job['mismatch_seed']}: {errors} toggle errors"


@pytest.mark.parametrize("name, cell", [("hold", "counter"), ("toggle", "bitslice")])
def test_bench_body_keeps_the_deck_without_title_or_end(name, cell):
    body = sizing.bench_body(name, ROOT / "cells" / "sg13g2")
    assert f" VDD VSS {cell}\n" in body
    assert ".end\n" not in body and not body.rstrip().endswith(".end")
