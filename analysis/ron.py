"""On-resistance of the switches from the switches bench: the largest over each switch's signal range.

The deck echoes "ron NAME LEVEL CURRENT VOLTS" for every switch at every level;
each switch must appear at every level that any switch appears at. A switch
that carries no current at some level (it is off there) gets no figure, only
a note; for Sf, which a row holds, that fails the bench.
"""

import math
import os
import sys
from pathlib import Path

SWITCHES = ("si", "sf", "ss", "cm", "se1", "se2", "se3", "se4", "output_short", "first_short")
REQUIRED = ("sf",)


class RonError(RuntimeError):
    pass


def read(text):
    """{switch: {level: ohm}} from the bench's log."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "ron":
            continue
        if len(words) != 5:
            raise RonError(f"line {number}: expected ron NAME LEVEL CURRENT VOLTS, got {line!r}")
        name = words[1]
        try:
            level, current, volts = (float(w) for w in words[2:])
        except ValueError:
            raise RonError(f"line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(v) for v in (level, current, volts)) or volts <= 0:
            raise RonError(f"line {number}: no on-resistance from {line!r}")
        if level in table.setdefault(name, {}):
            raise RonError(f"line {number}: {name} at {level} twice")
        # no current forward: the switch is off at this level
        table[name][level] = volts / current if current > 0 else math.inf
    missing = [name for name in SWITCHES if name not in table]
    if missing:
        raise RonError(f"no on-resistance of {', '.join(missing)}")
    levels = set().union(*(set(row) for row in table.values()))
    for name, row in table.items():
        if set(row) != levels:
            raise RonError(f"{name} lacks the levels {sorted(levels - set(row))}")
    return table


def worst(table):
    """The largest on-resistance of each switch and the level where it is found."""
    return {name: max(((ohm, level) for level, ohm in row.items()), key=lambda pair: pair[0])
            for name, row in table.items()}


def report(table):
    lines = []
    for name, (ohm, level) in sorted(worst(table).items(), key=lambda item: SWITCHES.index(item[0])):
        if math.isinf(ohm):
            if name in REQUIRED:
                raise RonError(f"{name} carries no current at {level:g} V")
            lines.append(f"* {name} carries no current at level {level:g} V: it is off there")
            continue
        lines.append(f"{name}_ohm = {ohm:.6g}")
        lines.append(f"* largest on-resistance of {name}: {ohm:.1f} ohm at level {level:g} V")
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise RonError(f"no log {log}")
        # a byte that is not text reads as U+FFFD, which fails only on a ron line
        print("\n".join(report(read(log.read_text(errors="replace")))))
    except RonError as error:
        print(f"ron: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
