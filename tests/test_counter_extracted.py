import shutil
import subprocess
from pathlib import Path

import pytest

from cotally import netlist, record, spice
from cotally.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
GAP = 1.3  # extracted toggle width over the record's, at most


@pytest.fixture(scope="module")
def extracted():
    if not (ROOT / "build" / "gds" / "counter.gds").is_file():
        pytest.fail("build/gds/counter.gds is missing; run make layout first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    result = subprocess.run(["signoff", "extract", "signoff/pixel_sky130.toml", "counter"], cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / "counter.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


# The record's toggle width comes from the parasitic-aware counter, with its junctions and wiring allowance.
def test_counter_toggle_width_after_extraction_within_a_third_of_the_record(extracted, tmp_path):
    kit = get_kit("sky130")
    body = f".include {extracted}\n" + netlist.bench_text("togglewidth")
    result = spice.run(body, kit, "tt", tmp_path / "togglewidth", expect=("toggle_ps",))
    recorded = record.load(ROOT / "sizing" / "sky130.toml", "sky130")["counter"]["toggle_tt_ps"]
    assert result["toggle_ps"] <= GAP * recorded, (result["toggle_ps"], recorded)
