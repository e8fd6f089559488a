import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SETUPS = {
    "sky130": PDK_ROOT / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl",
    "sg13g2": PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl",
}
SUBCELLS = (  # flattened into the top cell
    "counterclk", "dumbit", "graybit", "membit",
    "comparator", "oneshot", "reset", "selgate",
    "counter", "frontend", "readport", "photodiode",
)

# netgen writes "(N->M)" where parallel devices were merged; M is the count compared
ROW = re.compile(r"^(\S+) \((?:\d+->)?(\d+)\)\s*\|(\S+) \((?:\d+->)?(\d+)\)\s*$")


class LvsError(Exception):
    pass


def compare(first, second, cell, kit, workdir):
    """Run netgen on two netlists of one cell, flattened to devices; return the report path."""
    setup = SETUPS[kit]
    if not setup.is_file():
        raise LvsError(f"netgen setup for {kit} not found at {setup}")
    if shutil.which("netgen") is None:
        raise LvsError("netgen is not on PATH")

    workdir = Path(workdir)
    wrapper = workdir / f"flat_{kit}.tcl"
    # Each Hdl21 file holds only the hierarchy below its own cell, and flattening an absent
    # cell is an error that netgen ignores. Only cells present are flattened, so that any
    # error left in the setup can fail the comparison.
    lines = [f"source {{{setup}}}", f"foreach subcell {{{' '.join(SUBCELLS)}}} {{"]
    for circuit in ("-circuit1", "-circuit2"):
        lines += [
            f"    if {{[lsearch [cells list -all {circuit}] $subcell] >= 0}} {{",
            f'        flatten class "{circuit} $subcell"',
            "    }",
        ]
    lines += ["}"]
    wrapper.write_text("\n".join(lines) + "\n")

    report = workdir / f"lvs_{kit}.out"
    if report.exists():
        report.unlink()
    run = subprocess.run(
        ["netgen", "-batch", "lvs", f"{first} {cell}", f"{second} {cell}", str(wrapper), str(report)],
        cwd=workdir, capture_output=True, text=True, timeout=300,
    )
    log = run.stdout + run.stderr
    (workdir / f"lvs_{kit}.stdout").write_text(log)
    if run.returncode != 0:
        raise LvsError(f"netgen exited with {run.returncode}: {run.stderr.strip()[-500:]}")
    if "errors reading the setup file" in log:
        errors = "; ".join(re.findall(r"^Error .*$", log, re.M))
        raise LvsError(f"netgen could not apply {wrapper}: {errors or 'see the log in ' + str(workdir)}")
    return report


def verdict(report, cell):
    """Read a netgen report and return (status, device classes of the top cell).

    Status is "match", "property errors" or "mismatch". Any report without a final
    result or a summary of the top cell raises LvsError.
    """
    report = Path(report)
    if not report.is_file():
        raise LvsError(f"netgen wrote no report at {report}")
    text = report.read_text(errors="replace")

    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if len(finals) != 1:
        raise LvsError(f"{report}: expected one 'Final result' line, found {len(finals)}")
    final = finals[0].strip()

    # Top cell summary
    start = re.search(rf"^Subcircuit summary:\nCircuit 1: {re.escape(cell)}\s+\|Circuit 2: {re.escape(cell)}\s*$", text, re.M)
    if start is None:
        raise LvsError(f"{report}: no summary of cell {cell}")
    classes = ([], [])
    outcome = None
    for line in text[start.end():].splitlines():
        row = ROW.match(line)
        if row:
            classes[0].append((row.group(1), int(row.group(2))))
            classes[1].append((row.group(3), int(row.group(4))))
        elif line.startswith("Netlists "):
            outcome = line.strip()
            break
    if outcome is None:
        raise LvsError(f"{report}: summary of cell {cell} has no outcome")

    if final == "Circuits match uniquely.":
        if outcome == "Netlists match uniquely." and "Property errors were found." not in text:
            return "match", classes
        if outcome == "Netlists match uniquely with property errors.":
            return "property errors", classes
        raise LvsError(f"{report}: final result {final!r} disagrees with {outcome!r}")
    if outcome == "Netlists do not match." or final in ("Netlists do not match.", "Top level cell failed pin matching."):
        return "mismatch", classes
    raise LvsError(f"{report}: unrecognized final result {final!r}")
