"""Batch ngspice runs in a folder of their own, where any sign of failure is an error."""

import re
import shutil
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


# Lines that void a run. ngspice exits 0 after a singular matrix or a failed
# gmin or source stepping, and prints a solution that is no solution.
FAILURE = re.compile(
    r"\s*(error|fatal)|.*(timestep too small|singular matrix|gmin stepping failed|source stepping failed"
    r"|iteration limit reached|too many iterations|simulation\(s\) aborted|no convergence|op failed)",
    re.IGNORECASE)


def run_deck(folder, name, text, outputs, ngspice="ngspice", timeout=600):
    """Write deck `name` into folder, run it with ngspice -b, and return the log.

    The files named in outputs are removed first, so a failed run can't leave
    an old result to be read; the log is kept as NAME.log.
    """
    executable = shutil.which(ngspice)
    if executable is None:
        raise SimulationError(f"{ngspice} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / (Path(name).stem + ".log")
    for stale in (*outputs, log_path.name):
        (folder / stale).unlink(missing_ok=True)

    (folder / name).write_text(text)
    try:
        result = subprocess.run([executable, "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode}")
    failures = [line.strip() for line in log.splitlines() if FAILURE.match(line)]
    if failures:
        raise SimulationError(f"ngspice reported: {failures[0]}")
    return log
