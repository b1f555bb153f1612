"""Figures of the network bench: sampled error, gain and phase, HD3 and SFDR with CEC_EN high and low, and the stress.

Run after the deck in its folder (SIGNOFF_DIR): reads held_on.txt and
held_off.txt, the raw files of the three transients and the deck itself, and
prints "name = number" lines. Any figure it can't form fails the bench,
because the line is missing.
"""

import os
import re
import sys
from pathlib import Path

from analysis import stress
from analysis.sampling_study import StudyError, held_samples, measure

# The first period starts from an operating point with empty bootstrap capacitors and its
# held value is not read either, so stress is taken from the end of its hold phase on.
STRESS_FROM = 39.5e-9
RUNS = ("cec_on.raw", "cec_off.raw", "toggle.raw")
NAMES = ("sfdr_db", "hd3_db", "error_rms_mv", "gain_error_pct", "phase_error_deg")


def run_times(log):
    """CPU seconds of each transient, from ngspice's running total after each one."""
    totals = [float(t) for t in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]
    if len(totals) != len(RUNS):
        raise StudyError(f"expected {len(RUNS)} analysis times in the log, found {len(totals)}")
    return [later - earlier for earlier, later in zip([0.0] + totals, totals)]


def figures(folder):
    folder = Path(folder)
    lines = []
    log = folder / "run.log"
    if not log.is_file():
        raise StudyError(f"no log {log}")
    for run, seconds in zip(("on", "off", "toggle"), run_times(log.read_text())):
        lines.append(f"tran_{run}_s = {seconds:.4g}")
    on = measure(held_samples(folder / "held_on.txt"))
    off = measure(held_samples(folder / "held_off.txt"))
    for name in NAMES:
        lines.append(f"{name} = {on[name]:.6g}")
    for name in NAMES:
        lines.append(f"{name}_off = {off[name]:.6g}")
    lines.append(f"cec_gain_db = {on['sfdr_db'] - off['sfdr_db']:.6g}")

    found = stress.devices(stress.read_netlist(folder / "run.sp"))
    worst = stress.combine(stress.stress(found, stress.read_raw(folder / run), run, STRESS_FROM) for run in RUNS)
    lines += stress.report(worst)
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = figures(folder)
    except (StudyError, stress.StressError) as error:
        print(f"network: {error}", file=sys.stderr)
        return 1
    finally:
        # the raw files are large and read once
        for run in RUNS:
            (Path(folder) / run).unlink(missing_ok=True)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
