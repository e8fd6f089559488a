import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring_layouts.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def run(*arguments):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, arguments)], capture_output=True, text=True, timeout=60)


def verdict(result):
    lines = result.stdout.splitlines()
    assert lines, f"no output from the check: {result.stderr}"
    return lines[-1]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([PYTHON_EXE, str(GENERATOR), str(folder)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"layout generator failed under {PYTHON_EXE}: {result.stderr}"
    return folder


# TOOL
def test_klayout_module_present():
    result = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    assert result.returncode == 0, f"{PYTHON_EXE} cannot import klayout.db: {result.stderr}"


# PASSING LAYOUTS
@pytest.mark.parametrize("case", ["good", "nested", "shared", "spacing_inside"])
def test_pass(layouts, case):
    result = run(layouts / f"{case}.gds", "--kit", "sky130", "--cell", "pixel")
    assert verdict(result) == "guard ring: PASS", result.stdout + result.stderr
    assert result.returncode == 0
    rings = [line.split()[0] for line in result.stdout.splitlines()[:-1]]
    assert sorted(rings) == ["outer", "window"]


def test_top_cell_found_without_name(layouts):
    result = run(layouts / "good.gds")
    assert result.returncode == 0, result.stdout + result.stderr


# FAULTY LAYOUTS
@pytest.mark.parametrize("case, reason", [
    ("outer_gap", "no closed p-tap ring holds every transistor gate"),
    ("gate_outside", "no closed p-tap ring holds every transistor gate"),
    ("ring_in_nwell", "no closed p-tap ring holds every transistor gate"),
    ("window_ring_missing", "no closed p-tap ring holds the photodiode without a gate"),
    ("outer_no_licon", "outer ring 1: no licon cut on the ring"),
    ("outer_no_li1", "24 licon cut(s) not covered by li1"),
    ("outer_no_met1", "no mcon from the ring li1 to met1"),
    ("outer_no_label", "the ring met1 carries no VSS label"),
    ("spacing_past", "licon cuts 5.050 um apart along the ring, over the 5.000 um limit"),
    ("shared_window_bare", "window ring 2: licon cuts 30.000 um apart"),
])
def test_fail(layouts, case, reason):
    result = run(layouts / f"{case}.gds", "--kit", "sky130", "--cell", "pixel")
    line = verdict(result)
    assert line.startswith("guard ring: FAIL: ") and reason in line, result.stdout + result.stderr
    assert result.returncode == 1


# INPUTS THAT CANNOT BE CHECKED
def assert_cannot_run(result, *words):
    line = verdict(result)
    assert line.startswith("guard ring: FAIL: "), result.stdout + result.stderr
    for word in words:
        assert word in line
    assert result.returncode == 2


@pytest.mark.parametrize("case, reason", [
    ("no_gates", "no transistor gate"),
    ("no_diode", "no photodiode window"),
])
def test_nothing_to_guard(layouts, case, reason):
    path = layouts / f"{case}.gds"
    assert_cannot_run(run(path, "--cell", "pixel"), str(path), reason)


def test_missing_gds(tmp_path):
    path = tmp_path / "pixel.gds"
    assert_cannot_run(run(path), str(path), "no such file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "pixel.gds"
    path.write_text("pixel guard rings\n")
    assert_cannot_run(run(path), str(path), "not a GDS file")


def test_truncated_gds(layouts, tmp_path):
    path = tmp_path / "pixel.gds"
    whole = (layouts / "good.gds").read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    assert_cannot_run(run(path), str(path), "unreadable GDS")


def test_missing_top_cell(layouts):
    path = layouts / "good.gds"
    assert_cannot_run(run(path, "--cell", "pixel_top"), str(path), "no cell named pixel_top")


def test_unknown_kit(layouts):
    assert_cannot_run(run(layouts / "good.gds", "--kit", "nokit"), "unknown kit nokit")


# THE PIXEL
# make test draws the layout before pytest runs; a missing GDS fails here like any other input.
def test_pixel_layout_passes():
    result = run(ROOT / "build" / "gds" / "pixel.gds", "--kit", "sky130", "--cell", "pixel")
    assert result.returncode == 0, result.stdout + result.stderr
    assert verdict(result) == "guard ring: PASS"
