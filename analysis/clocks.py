"""Non-overlap of the clock phases and the delay of p1d, measured at the switches themselves.

A switch conducts while its gate is more than its threshold beyond either
channel end (stress.overdrive), with the model's threshold at each instant,
so a boosted gate is judged against its own source level. A phase is on
while any of its switches conducts. Over a window that starts inside p1 and
spans whole periods, every phase must turn on and off exactly once a
period. The non-overlap of a pair is the time from one phase's last switch
turning off to the other's first switch turning on, on both edges; the p1d
delay is the time from the last top-plate switch (Ss, its pMOS and the CM
switches) turning off to the first input switch turning off.
"""

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis import stress

PERIOD = 40e-9
START = 50e-9                  # inside p1 of the second period, after the bootstrap capacitors first charge
GROUPS = ("p1", "p1d", "p2", "top_plate")
# (phase that turns off, phase that turns on next)
PAIRS = (("p1", "p2"), ("p1d", "p2"), ("p2", "p1"), ("p2", "p1d"))
NONOVERLAP_LIMIT = 0.2         # ns, the clock_nonoverlap row
P1D_LIMIT = 0.1                # ns, the clock_p1d_delay row


class ClockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Least:
    value: float               # ns
    what: str                  # "p2 to p1"
    time: float                # s, the instant the second phase turns on
    off: str                   # device that turns off last
    on: str                    # device that turns on first
    source: str


def read_groups(path):
    """{group: [instance path, ...]} as the build wrote it for one bench."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"no switch list {path}")
    try:
        groups = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ClockError(f"{path}: {error}") from None
    if not isinstance(groups, dict) or set(groups) != set(GROUPS):
        raise ClockError(f"{path}: expected the groups {', '.join(GROUPS)}")
    for name, paths in groups.items():
        if not isinstance(paths, list) or not paths or not all(isinstance(p, str) and p for p in paths):
            raise ClockError(f"{path}: group {name} must list instance paths")
    return groups


def switches(devices, prefixes):
    """The fingers under each instance path whose gate is not tied to their body."""
    found = []
    for prefix in prefixes:
        fingers = [d for d in devices if d.path.startswith(prefix.lower() + ".") and d.g != d.b]
        if not fingers:
            raise ClockError(f"no transistor under {prefix}")
        found += fingers
    return found


def drives(devices, waves, source):
    """Overdrive of each device over time, one row each."""
    rows = []
    for device in devices:
        vth = waves.get(stress.threshold_name(device))
        if vth is None:
            raise ClockError(f"{source}: the threshold of {device.path} was not saved")
        d, g, s = (stress.node(waves, net, source) for net in (device.d, device.g, device.s))
        rows.append(stress.overdrive(device, d, g, s, vth))
    return np.array(rows)


def crossings(time, values, rising):
    """Instants where values cross zero upwards (rising) or downwards, linearly interpolated."""
    above = values > 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = values[index], values[index + 1]
    return time[index] + (0 - low) / (high - low) * (time[index + 1] - time[index])


@dataclass(frozen=True)
class Edges:
    rises: np.ndarray
    falls: np.ndarray
    first_on: list             # the device that decides each rise
    last_off: list             # the device that decides each fall


def group_edges(name, devices, rows, time, periods, starts_on, any_on=True, source=""):
    """One rise and one fall of a group in every period of the window, in the order its state at the
    start gives. The group conducts while any of its devices does (any_on), or while all of them do."""
    drive = rows.max(axis=0) if any_on else rows.min(axis=0)
    if (drive[0] > 0) != starts_on:
        raise ClockError(f"{source}: {name} is {'off' if starts_on else 'on'} at the start of the window, "
                         f"which must lie inside p1")
    rises, falls = crossings(time, drive, True), crossings(time, drive, False)
    for label, found in (("turns on", rises), ("turns off", falls)):
        if len(found) != periods:
            raise ClockError(f"{source}: {name} {label} {len(found)} times in {periods} periods")
        per_period = np.bincount(((found - time[0]) // PERIOD).astype(int), minlength=periods)
        if np.any(per_period != 1):
            k = int(np.argmax(per_period != 1))
            raise ClockError(f"{source}: {name} {label} {per_period[k]} times in period {k + 1} of {periods}")
    first, second = (falls, rises) if starts_on else (rises, falls)
    if np.any(second <= first):
        raise ClockError(f"{source}: {name} does not turn on and off once in every period")

    def deciding(times, after):
        """The device that decides each edge: the one that conducts most, or least while all must."""
        pick = np.argmax if any_on else np.argmin
        found = []
        for t in times:
            i = int(np.searchsorted(time, t))
            i = min(i, len(time) - 1) if after else max(i - 1, 0)
            found.append(devices[int(pick(rows[:, i]))].path)
        return found

    return Edges(rises, falls, deciding(rises, True), deciding(falls, False))


def window(waves, source):
    """Points from START over whole periods, and the number of periods."""
    time = waves["time"]
    periods = int((time[-1] - START) / PERIOD + 1e-6)
    if periods < 1:
        raise ClockError(f"{source}: the run ends at {time[-1] * 1e9:.1f} ns, less than a period after "
                         f"{START * 1e9:g} ns")
    kept = (time >= START) & (time <= START + periods * PERIOD)
    return kept, periods


def measure(groups, devices, waves, source=""):
    """The least non-overlap of each pair and the least p1d delay over the window, each a Least in ns."""
    kept, periods = window(waves, source)
    time = waves["time"][kept]
    clipped = {name: values[kept] for name, values in waves.items()}
    found = {name: switches(devices, groups[name]) for name in GROUPS}
    rows = {name: drives(found[name], clipped, source) for name in GROUPS}

    edges = {name: group_edges(name, found[name], rows[name], time, periods, name != "p2", True, source)
             for name in ("p1", "p1d", "p2")}
    top = group_edges("top_plate", found["top_plate"], rows["top_plate"], time, periods, True, True, source)
    inputs = group_edges("p1d (first switch off)", found["p1d"], rows["p1d"], time, periods, True, False, source)

    least = {}
    for off, on in PAIRS:
        gaps = edges[on].rises - edges[off].falls
        k = int(np.argmin(gaps))
        least[f"{off}_{on}"] = Least(1e9 * float(gaps[k]), f"{off} to {on}", float(edges[on].rises[k]),
                                     edges[off].last_off[k], edges[on].first_on[k], source)
    delays = inputs.falls - top.falls
    k = int(np.argmin(delays))
    least["p1d_delay"] = Least(1e9 * float(delays[k]), "top plate to p1d", float(inputs.falls[k]),
                               top.last_off[k], inputs.last_off[k], source)
    opens = np.mod(top.falls, PERIOD)
    k = int(np.argmin(opens))
    least["ss_open"] = Least(1e9 * float(opens[k]), "top plate open", float(top.falls[k]), top.last_off[k],
                             top.last_off[k], source)
    return least


def combine(results):
    merged = {}
    for least in results:
        for key, entry in least.items():
            if key not in merged or entry.value < merged[key].value:
                merged[key] = entry
    return merged


def report(least):
    """Figure lines, least first, and a line naming the devices behind each."""
    pairs = [least[f"{off}_{on}"] for off, on in PAIRS]
    worst = min(pairs, key=lambda entry: entry.value)
    lines = [f"nonoverlap_ns = {worst.value:.4f}"]
    for (off, on), entry in zip(PAIRS, pairs):
        lines.append(f"nonoverlap_{off}_{on}_ns = {entry.value:.4f}")
    lines.append(f"p1d_delay_ns = {least['p1d_delay'].value:.4f}")
    lines.append(f"ss_open_ns = {least['ss_open'].value:.4f}")
    for entry in pairs + [least["p1d_delay"]]:
        lines.append(f"* least {entry.what}: {entry.value:.4f} ns, {entry.off} off, then {entry.on} "
                     f"at {entry.time * 1e9:.3f} ns ({entry.source})")
    entry = least["ss_open"]
    lines.append(f"* earliest top plate open: {entry.value:.4f} ns into the period, {entry.off} last "
                 f"at {entry.time * 1e9:.3f} ns ({entry.source})")
    return lines


def figures(folder, groups_path, runs):
    """Report lines of the runs' raw files in folder, with the deck that made them."""
    folder = Path(folder)
    groups = read_groups(groups_path)
    devices = stress.devices(stress.read_netlist(folder / "run.sp"))
    return report(combine(measure(groups, devices, stress.read_raw(folder / run), run) for run in runs))


def main(argv):
    if len(argv) < 3:
        print("usage: python -m analysis.clocks SWITCHES.json RAW... (in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures(folder, argv[1], argv[2:])
    except (ClockError, stress.StressError) as error:
        print(f"clocks: {error}", file=sys.stderr)
        return 1
    finally:
        for run in argv[2:]:
            (folder / run).unlink(missing_ok=True)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
