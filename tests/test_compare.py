import json
import shutil
import tomllib
from pathlib import Path

import pytest

from cotally import compare, record
from cotally.cli import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CORNERS = ("tt", "ss_85", "ff_m40")

# The report cases follow the layout of report.json and spec/values.csv that signoff 1.6c
# wrote here for a probe configuration of the same rows on the extracted counterclk.


def aware_table():
    return tomllib.loads((CASES / "compare_aware_sky130.toml").read_text())["aware"]


def record_with(tmp_path, aware, kit="sky130"):
    sizing = record.load(ROOT / "sizing" / f"{kit}.toml", kit)
    sizing.pop("aware", None)
    sizing.pop("extracted", None)
    if aware is not None:
        sizing["aware"] = aware
    path = tmp_path / f"{kit}.toml"
    record.write(path, sizing)
    return path


def run(tmp_path, case, aware="case", kit="sky130", write=False):
    path = record_with(tmp_path, aware_table() if aware == "case" else aware, kit)
    return compare.main(kit, CASES / case / "report.json", write=write, record_file=path)


def figures(value):
    return {figure: {corner: value for corner in CORNERS} for figure in compare.FIGURES}


# BOUNDS
# Aware value and extracted value: 15.1 % over the record and past the floor fails,
# 15.1 % but under the floor passes, under 15 % but past the floor passes, each both ways.
BOUNDS = [
    ("nonlinearity_pct", 2.0, 2.302, True),
    ("nonlinearity_pct", 2.0, 1.698, True),
    ("nonlinearity_pct", 1.0, 1.151, False),
    ("nonlinearity_pct", 1.0, 0.849, False),
    ("nonlinearity_pct", 4.0, 4.56, False),
    ("nonlinearity_pct", 4.0, 3.44, False),
    ("toggle_ps", 140.0, 161.14, True),
    ("toggle_ps", 140.0, 118.86, True),
    ("toggle_ps", 130.0, 149.63, False),
    ("toggle_ps", 130.0, 110.37, False),
    ("toggle_ps", 427.0, 488.0, False),
    ("clk_ps", 140.0, 161.14, True),
    ("clk_ps", 130.0, 110.37, False),
    ("clk_ps", 1500.0, 1290.0, False),
    ("dead_ns", 2.0, 2.302, True),
    ("dead_ns", 2.0, 1.698, True),
    ("dead_ns", 1.9, 2.187, False),
    ("dead_ns", 9.0, 10.3, False),
]


@pytest.mark.parametrize("figure, aware, extracted, fails", BOUNDS)
def test_bounds(figure, aware, extracted, fails):
    expected, found = figures(100.0), figures(100.0)
    expected[figure]["ss_85"] = aware
    found[figure]["ss_85"] = extracted
    failed = [row for row in compare.judge(expected, found) if row["failed"]]
    assert [(row["figure"], row["corner"]) for row in failed] == ([(figure, "ss_85")] if fails else [])


def test_passing_run_prints_every_figure_and_corner(tmp_path, capsys):
    assert run(tmp_path, "compare_sky130") == 0
    table = capsys.readouterr().out.splitlines()
    for figure in compare.FIGURES:
        for corner in CORNERS:
            assert any(line.split()[:2] == [figure, corner] for line in table)
    assert any("toggle_ps" in line and "277" in line and "280" in line for line in table)


def test_failing_figure_gives_both_values_and_differences(tmp_path, capsys):
    aware = aware_table()
    aware["dead_ns"]["ss_85"] = 7.5
    assert run(tmp_path, "compare_sky130", aware) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0] == ("cotally compare: dead_ns at ss_85: aware 7.5, extracted 9.4 ns, +25.3 % and +1.9 ns, "
                        "over 15 % and 0.3 ns")


# WRITE
def test_write_stores_the_extracted_figures(tmp_path):
    assert run(tmp_path, "compare_sky130", write=True) == 0
    sizing = record.load(tmp_path / "sky130.toml", "sky130")
    assert sizing["extracted"]["run"].startswith("pixel_sky130 ")
    assert sizing["extracted"]["toggle_ps"] == {"tt": 280.0, "ss_85": 427.0, "ff_m40": 186.0}
    assert sizing["extracted"]["nonlinearity_pct"]["ss_85"] == 2.95
    assert sizing["aware"] == aware_table()


def test_no_write_on_an_unreadable_report(tmp_path):
    path = record_with(tmp_path, aware_table())
    before = path.read_text()
    assert compare.main("sky130", CASES / "compare_garbled" / "report.json", write=True, record_file=path) == 1
    assert path.read_text() == before


# BAD INPUT
@pytest.mark.parametrize("case, message", [
    ("compare_garbled", "not a readable sign-off report"),
    ("compare_no_spec", "no spec check"),
    ("compare_failed_figure", "no value of nonlinearity (linearity.nonlinearity_pct) at tt: 3 of 3 runs gave no value"),
    ("compare_no_corner", "no value of dead_time (linearity.dead_ns) at ff_m40: stretch row dead_time"),
    ("compare_no_row", "no value of clk_width (clkwidth.clk_ps_100n) at tt"),
    ("compare_not_number", "toggle_width at ss_85 is 'fast', not a number"),
    ("compare_schematic", "on the schematic netlist, not the extracted one"),
])
def test_bad_report_fails(tmp_path, capsys, case, message):
    assert run(tmp_path, case) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("cotally compare: ")
    assert message in error, error


def test_missing_report_fails(tmp_path, capsys):
    path = record_with(tmp_path, aware_table())
    assert compare.main("sky130", tmp_path / "none" / "report.json", record_file=path) == 1
    assert "no sign-off report" in capsys.readouterr().err


def test_missing_values_beside_the_report_fail(tmp_path, capsys):
    shutil.copy(CASES / "compare_sky130" / "report.json", tmp_path / "report.json")
    path = record_with(tmp_path, aware_table())
    assert compare.main("sky130", tmp_path / "report.json", record_file=path) == 1
    assert "no values of the spec check" in capsys.readouterr().err


def test_report_of_another_run_fails(tmp_path, capsys):
    assert run(tmp_path, "compare_sky130", kit="sg13g2") == 1
    assert "not pixel_sg13g2" in capsys.readouterr().err


def test_report_that_is_not_an_object_fails(tmp_path, capsys):
    (tmp_path / "report.json").write_text(json.dumps(["pixel_sky130"]))
    path = record_with(tmp_path, aware_table())
    assert compare.main("sky130", tmp_path / "report.json", record_file=path) == 1
    assert "not a sign-off report" in capsys.readouterr().err


def test_report_with_a_garbled_spec_check_fails(tmp_path, capsys):
    report = json.loads((CASES / "compare_sky130" / "report.json").read_text())
    report["checks"]["spec"] = "pass"
    (tmp_path / "report.json").write_text(json.dumps(report))
    path = record_with(tmp_path, aware_table())
    assert compare.main("sky130", tmp_path / "report.json", record_file=path) == 1
    assert "spec check is not a table" in capsys.readouterr().err


def test_record_without_aware_fails(tmp_path, capsys):
    assert run(tmp_path, "compare_sky130", aware=None) == 1
    assert "no [aware] table" in capsys.readouterr().err


def test_record_without_a_figure_fails(tmp_path, capsys):
    aware = aware_table()
    del aware["clk_ps"]
    assert run(tmp_path, "compare_sky130", aware) == 1
    assert "no [aware.clk_ps] table" in capsys.readouterr().err


def test_record_without_a_corner_fails(tmp_path, capsys):
    aware = aware_table()
    del aware["nonlinearity_pct"]["ff_m40"]
    assert run(tmp_path, "compare_sky130", aware) == 1
    assert "[aware.nonlinearity_pct] has no ff_m40" in capsys.readouterr().err


def test_record_with_a_text_figure_fails(tmp_path, capsys):
    aware = aware_table()
    aware["toggle_ps"]["tt"] = "277"
    assert run(tmp_path, "compare_sky130", aware) == 1
    assert "[aware.toggle_ps] tt = '277' is not a positive number" in capsys.readouterr().err


def test_unknown_kit_fails(capsys):
    assert main(["compare", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_rows_stand_in_the_sky130_configuration():
    rows = {}
    for name in ("pixel_sky130.toml", "pixel_sky130.limits.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    for row, figure, unit, _ in compare.FIGURES.values():
        assert rows[row]["figure"] == figure
        assert rows[row].get("unit") == unit
