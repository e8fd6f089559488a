import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cotally.kits import Corner, get_kit

FAILED = "failed"
RUN_ARGUMENTS = ("body", "kit", "corner", "folder", "expect", "max_points", "mismatch_seed")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*(?:$|\w+\s*=)")  # meas adds targ=, trig=, at=
MEAS_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!", re.IGNORECASE)
MEAS_ERROR = re.compile(r"^\s*Error:\s*meas", re.IGNORECASE)
DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
FAULTS = (
    (re.compile(r"singular matrix", re.IGNORECASE), "singular matrix"),
    (re.compile(r"Timestep too small", re.IGNORECASE), "timestep too small"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "simulation aborted"),
    (re.compile(r"Undefined parameter", re.IGNORECASE), "undefined parameter"),
    (re.compile(r"Unable to open", re.IGNORECASE), "unable to open a file"),
    (re.compile(r"\berror\b", re.IGNORECASE), "error"),
)


class SpiceError(RuntimeError):
    pass


STARTED = [0]  # ngspice runs started by this process
COUNTING = threading.Lock()


@dataclass(frozen=True)
class Result:
    folder: Path
    figures: dict = field(default_factory=dict)
    points: int = 0

    def __getitem__(self, name):
        return self.figures[name.lower()]


# LOG PARSING
def parse_figures(text):
    """Last value printed for each figure; a failed meas is kept as FAILED."""
    figures = {}
    for line in text.splitlines():
        failed = MEAS_FAILED.match(line)
        if failed:
            figures[failed.group(1).lower()] = FAILED
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower().rstrip("!") == FAILED:
            figures[name] = FAILED
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def data_rows(text):
    return [int(count) for count in DATA_ROWS.findall(text)]


def check_log(text, folder, returncode=0, expect=(), max_points=None):
    """Figures from a finished run, or SpiceError naming the folder and the reason."""
    for number, line in enumerate(text.splitlines(), start=1):
        if MEAS_ERROR.match(line) or MEAS_FAILED.match(line):
            continue
        for pattern, reason in FAULTS:
            if pattern.search(line):
                raise SpiceError(f"{folder}: {reason} (run.log line {number}: {line.strip()})")

    if returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with code {returncode}")

    rows = data_rows(text)
    points = max(rows, default=0)
    if max_points is not None and points > max_points:
        raise SpiceError(f"{folder}: {points} data rows exceed the limit of {max_points}")

    figures = parse_figures(text)
    for name in expect:
        value = figures.get(name.lower())
        if value is None:
            raise SpiceError(f"{folder}: figure '{name}' is missing from the log")
        if value == FAILED:
            raise SpiceError(f"{folder}: figure '{name}' failed")
        if not isinstance(value, float):
            raise SpiceError(f"{folder}: figure '{name}' is not a number ({value})")
        if not math.isfinite(value):
            raise SpiceError(f"{folder}: figure '{name}' is not finite ({value})")

    kept = {name: value for name, value in figures.items() if isinstance(value, float)}
    return Result(Path(folder), kept, points)


# DECK
def deck_text(body, kit, corner, mismatch_seed=None, title=None):
    lines = [f"* {title or 'cotally'} {kit.name} {corner.name}"]
    lines += kit.model_lines(corner, mismatch=mismatch_seed is not None)
    lines.append(f".temp {corner.temp}")
    lines.append(f".param vdd={corner.vdd}")
    if mismatch_seed is not None:
        lines.append(f".option seed={int(mismatch_seed)}")
    lines.append(body.strip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RUNNER
def run(body, kit, corner, folder, expect=(), max_points=None, mismatch_seed=None):
    kit = get_kit(kit)
    if not isinstance(corner, Corner):
        corner = kit.corner(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "deck.sp").write_text(deck_text(body, kit, corner, mismatch_seed, folder.name))
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")

    # ngspice takes .spiceinit from SPICE_USERINIT_DIR ahead of the working folder, so an
    # inherited value would load someone else's init file. Point it at this folder.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with COUNTING:
        STARTED[0] += 1
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            check=False,
        )
    except FileNotFoundError:
        raise SpiceError(f"{folder}: ngspice is not on the PATH") from None

    text = process.stdout.decode("utf-8", errors="replace")
    (folder / "run.log").write_text(text)
    return check_log(text, folder, process.returncode, expect, max_points)


def run_many(jobs, workers=2):
    """Run jobs in parallel, results in job order; raise once all have finished."""
    arguments = [job if isinstance(job, dict) else dict(zip(RUN_ARGUMENTS, job)) for job in jobs]
    folders = [Path(job["folder"]).resolve() for job in arguments]
    if len(set(folders)) != len(folders):
        raise ValueError("every job needs its own folder")
    if not arguments:
        return []

    count = max(1, min(len(os.sched_getaffinity(0)), workers, len(arguments)))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run, **job) for job in arguments]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except Exception as error:  # collected so that every job finishes
                outcomes.append(error)

    failures = [(folder, outcome) for folder, outcome in zip(folders, outcomes) if isinstance(outcome, Exception)]
    if failures:
        lines = [f"{len(failures)} of {len(arguments)} runs failed:"]
        for folder, error in failures:
            text = str(error)
            lines.append(f"  {text}" if str(folder) in text else f"  {folder}: {text}")
        raise SpiceError("\n".join(lines))
    return outcomes

