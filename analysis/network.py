"""Figures of the network bench: sampled error, gain and phase, HD3 and SFDR with CEC_EN high and low, the stress,
and the clock phases at the switches with CEC_EN high.

Run after the deck in its folder (SIGNOFF_DIR): reads held_on.txt and
held_off.txt, the raw files of the three transients, the deck itself and the
bench's switch list, and prints "name = number" lines. Any figure it can't
form fails the bench, because the line is missing.
"""

import os
import sys
from pathlib import Path

from analysis import clocks, stress
from analysis.sampling_study import PERIOD, StudyError, held_samples, measure

SWITCHES = Path(__file__).resolve().parents[1] / "build" / "benches" / "network_switches.json"

# The first period starts from an operating point with empty bootstrap capacitors and its
# held value is not read either, so stress is taken from the end of its hold phase on.
STRESS_FROM = 39.5e-9
RUNS = ("cec_on.raw", "cec_off.raw", "toggle.raw")
LISTED = 5                     # devices named for each kind of stress
NAMES = ("sfdr_db", "hd3_db", "error_rms_mv", "gain_error_pct", "phase_error_deg")


def run_times(folder):
    """Wall seconds of each transient: the deck writes each run's raw file as soon as its transient ends."""
    marks = ["run.sp", "cec_on.raw", "held_on.txt", "cec_off.raw", "held_off.txt", "toggle.raw"]
    for name in marks:
        if not (folder / name).is_file():
            raise StudyError(f"no {name} to time the runs by")
    times = [(folder / name).stat().st_mtime for name in marks]
    return [times[1] - times[0], times[3] - times[2], times[5] - times[4]]


def figures(folder, switches=SWITCHES):
    folder = Path(folder)
    lines = []
    for run, seconds in zip(("on", "off", "toggle"), run_times(folder)):
        lines.append(f"tran_{run}_s = {seconds:.4g}")
    on = measure(held_samples(folder / "held_on.txt"))
    off = measure(held_samples(folder / "held_off.txt"))
    for name in NAMES:
        lines.append(f"{name} = {on[name]:.6g}")
    for name in NAMES:
        lines.append(f"{name}_off = {off[name]:.6g}")
    lines.append(f"cec_gain_db = {on['sfdr_db'] - off['sfdr_db']:.6g}")

    found = stress.devices(stress.read_netlist(folder / "run.sp"))
    groups = clocks.read_groups(switches)
    rankings = []
    for run in RUNS:
        waves = stress.read_raw(folder / run)
        rankings.append(stress.ranking(found, waves, run, STRESS_FROM))
        if run == "cec_on.raw":
            timing = clocks.report(clocks.measure(groups, found, waves, run))
        del waves
    ranked = stress.combine_rankings(rankings)
    lines += stress.report(stress.top(ranked))
    lines += stress.listing(ranked, LISTED, PERIOD)
    lines += timing
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = figures(folder)
    except (StudyError, stress.StressError, clocks.ClockError) as error:
        print(f"network: {error}", file=sys.stderr)
        return 1
    except UnicodeDecodeError as error:
        print(f"network: a file in {folder} is not text: {error}", file=sys.stderr)
        return 1
    finally:
        # the raw files are large and read once
        for run in RUNS:
            (Path(folder) / run).unlink(missing_ok=True)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
