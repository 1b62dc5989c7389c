"""Runs one ngspice deck in a folder of its own and checks that it ran."""

import re
import subprocess
import time
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Lines of an ngspice log that mean the run is void, even when ngspice exits with 0.
FAILURES = re.compile(
    r"error:|timestep too small|simulation\(s\) aborted|singular matrix|no such vector"
    r"|gmin stepping failed|source stepping failed|iteration limit reached",
    re.IGNORECASE,
)
# ngspice tries dynamic gmin, true gmin and source stepping in turn, so a failed step that a later one
# completes leaves a good operating point.
RECOVERED = re.compile(r"gmin stepping failed", re.IGNORECASE)
COMPLETED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, or left a log that voids the run."""


def check_log(text, name="run"):
    """Raises SimulationError on the first line of the log that voids the run."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if RECOVERED.search(line) and any(COMPLETED.search(later) for later in lines[index + 1:]):
            continue
        if FAILURES.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def run(deck, folder, files, minutes=5):
    """Copies `deck` into `folder` beside `files` (name: text), runs it, and returns the seconds taken."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in files.items():
        (folder / name).write_text(text)
    name = Path(deck).name
    (folder / name).write_text(Path(deck).read_text())
    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: no result within {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    check_log(log, name)
    return time.monotonic() - start
