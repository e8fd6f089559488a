import csv
import json
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

from cotally import record
from cotally.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent

# FIGURES
# Record figure: signoff row, the bench figure it judges, unit, absolute floor.
# report.json keeps only each row's worst value, so the corners are read from the
# values.csv that the same run leaves beside it, which lists every row at every corner.
FIGURES = {
    "toggle_ps": ("toggle_width", "clkwidth.toggle_ps", "ps", 20.0),
    "clk_ps": ("clk_width", "clkwidth.clk_ps_100n", "ps", 20.0),
    "dead_ns": ("dead_time", "linearity.dead_ns", "ns", 0.3),
    "nonlinearity_pct": ("nonlinearity", "linearity.nonlinearity_pct", "%", 0.3),
}
RELATIVE = 0.15
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CompareError(ValueError):
    pass


def report_path(kit_name):
    return ROOT / "build" / "signoff" / f"pixel_{kit_name}" / "report.json"


# RECORD
def read_aware(sizing, corners, where):
    aware = sizing.get("aware")
    if not isinstance(aware, dict):
        raise CompareError(f"{where}: no [aware] table; run `cotally size`")
    figures = {}
    for figure in FIGURES:
        table = aware.get(figure)
        if not isinstance(table, dict):
            raise CompareError(f"{where}: no [aware.{figure}] table")
        figures[figure] = {}
        for corner in corners:
            if corner not in table:
                raise CompareError(f"{where}: [aware.{figure}] has no {corner}")
            value = table[corner]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CompareError(f"{where}: [aware.{figure}] {corner} = {value!r} is not a positive number")
            figures[figure][corner] = float(value)
    return figures


# REPORT
def read_report(path, kit_name):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: no sign-off report; run `signoff run signoff/pixel_{kit_name}.toml`") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: not a readable sign-off report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CompareError(f"{path}: not a sign-off report (no checks)")
    if report.get("name") != f"pixel_{kit_name}":
        raise CompareError(f"{path}: report of run {report.get('name')!r}, not pixel_{kit_name}")
    if "spec" not in report["checks"]:
        not_run = ", ".join(str(check) for check in report.get("not_run") or []) or "none listed"
        raise CompareError(f"{path}: the run has no spec check (not run: {not_run})")
    if not isinstance(report["checks"]["spec"], dict):
        raise CompareError(f"{path}: the spec check is not a table of items")
    return report


def row_text(report, row):
    """What the report says of a row: its item, or the note of a stretch row."""
    spec = report["checks"]["spec"]
    for item in spec.get("items", []):
        if isinstance(item, dict) and item.get("name") == row:
            return str(item.get("text", ""))
    for note in spec.get("notes", []):
        if isinstance(note, str) and note.startswith(f"stretch row {row},"):
            return note
    return ""


def read_values(path, report, corners):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{path}: no values of the spec check beside the report") from None
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise CompareError(f"{path}: not a spec values table (header is not {','.join(VALUES_HEADER)})")

    rows = {row for row, _, _, _ in FIGURES.values()}
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CompareError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if row not in rows:
            continue
        if (row, where) in found:
            raise CompareError(f"{path}:{number}: a second value of {row} at {where}")
        found[(row, where)] = (value, unit, netlist, number)

    figures = {}
    for figure, (row, bench_figure, unit, _) in FIGURES.items():
        figures[figure] = {}
        for corner in corners:
            if (row, corner) not in found:
                said = row_text(report, row)
                raise CompareError(f"{path}: no value of {row} ({bench_figure}) at {corner}" + (f": {said}" if said else ""))
            value, row_unit, netlist, number = found[(row, corner)]
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not math.isfinite(number_value):
                raise CompareError(f"{path}:{number}: {row} at {corner} is {value!r}, not a number")
            if row_unit != unit:
                raise CompareError(f"{path}:{number}: {row} is in {row_unit!r}, not {unit!r}")
            if netlist != "layout":
                raise CompareError(f"{path}:{number}: {row} at {corner} was judged on the {netlist or 'unnamed'} netlist, not the extracted one")
            figures[figure][corner] = number_value
    return figures


# COMPARISON
def judge(aware, extracted):
    """Every figure and corner with both values; a row fails past both the relative and the absolute bound."""
    rows = []
    for figure, (_, _, unit, floor) in FIGURES.items():
        for corner, expected in aware[figure].items():
            value = extracted[figure][corner]
            difference = value - expected
            relative = difference / expected
            failed = abs(relative) > RELATIVE and abs(difference) > floor
            rows.append({"figure": figure, "corner": corner, "aware": expected, "extracted": value,
                         "relative": relative, "difference": difference, "unit": unit, "failed": failed})
    return rows


def shown_unit(unit):
    return "points" if unit == "%" else unit


def line(row):
    return (f"{row['figure']:<17} {row['corner']:<7} {row['aware']:>10.4g} {row['extracted']:>10.4g} "
            f"{100 * row['relative']:>+8.1f} % {row['difference']:>+9.3g} {shown_unit(row['unit'])}")


def failure(row):
    unit = shown_unit(row["unit"])
    return (f"{row['figure']} at {row['corner']}: aware {row['aware']:.4g}, extracted {row['extracted']:.4g} {row['unit']}, "
            f"{100 * row['relative']:+.1f} % and {row['difference']:+.3g} {unit}, "
            f"over {100 * RELATIVE:g} % and {FIGURES[row['figure']][3]:g} {unit}")


def run_name(report, path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    return f"{report['name']} {stamp}"


def compare(kit_name, report_file, record_file):
    kit = get_kit(kit_name)
    corners = [corner.name for corner in kit.corners]
    try:
        sizing = record.load(record_file, kit.name)
    except record.RecordError as error:
        raise CompareError(str(error)) from None
    aware = read_aware(sizing, corners, record_file)
    report = read_report(report_file, kit.name)
    extracted = read_values(report_file.parent / "spec" / "values.csv", report, corners)
    return sizing, report, extracted, judge(aware, extracted)


def main(kit_name, report_file=None, write=False, record_file=None):
    kit = get_kit(kit_name)
    report_file = Path(report_file) if report_file else report_path(kit.name)
    record_file = Path(record_file) if record_file else ROOT / "sizing" / f"{kit.name}.toml"
    try:
        sizing, report, extracted, rows = compare(kit.name, report_file, record_file)
    except CompareError as error:
        print(f"cotally compare: {error}", file=sys.stderr)
        return 1

    failed = [row for row in rows if row["failed"]]
    if failed:
        for row in failed:
            print(f"cotally compare: {failure(row)}", file=sys.stderr)
    else:
        print(f"[{kit.name}] parasitic-aware record against {report['name']} (within {100 * RELATIVE:g} % or the floor)")
        print(f"{'figure':<17} {'corner':<7} {'aware':>10} {'extracted':>10} {'relative':>10} {'absolute':>9}")
        for row in rows:
            print(line(row))

    # WRITE
    if write:
        sizing["extracted"] = {"run": run_name(report, report_file), **extracted}
        try:
            record.write(record_file, sizing)
        except record.RecordError as error:
            print(f"cotally compare: {error}", file=sys.stderr)
            return 1
        print(f"[{kit.name}] extracted figures written to {record_file}")
    return 1 if failed else 0
