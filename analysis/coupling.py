"""Capacitance between every pair of nets, and of each net to ground, in a flat extracted netlist.

Run it as `python -m analysis.coupling build/extracted/CELL.spice` after `signoff extract`.
Capacitors between the same two nets are summed, and the figures are printed in fF.
"""

import argparse
import math
import re
import sys
from pathlib import Path

# Magic calls the substrate untied_substrate when the cell has no substrate pin.
GROUND = {"0", "gnd", "gnd!", "vsubs", "untied_substrate"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|[tgkmunpfa])?f?",
                   re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value_of(text):
    """A SPICE value such as 1.5e-15, 1.5f or 1.5fF, in farads."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a capacitance")
    value = float(match["number"]) * SCALE.get((match["scale"] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not a finite capacitance")
    return value


def lines_of(text):
    """Lines with comments dropped and continuation lines joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_capacitors(path):
    """Capacitance in farads between each pair of nets, keyed by the pair in sorted order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    caps = {}
    for number, line in lines_of(path.read_text()):
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"{path}:{number}: a capacitor needs a name, two nets and a value: {line.strip()}")
        try:
            value = value_of(words[3])
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {error}") from None
        pair = tuple(sorted(words[1:3]))
        caps[pair] = caps.get(pair, 0.0) + value
    if not caps:
        raise NetlistError(f"{path}: no capacitor in the netlist")
    return caps


def split_ground(caps):
    """Couplings between nets, and each net's capacitance to ground."""
    between, ground = {}, {}
    for (a, b), value in caps.items():
        if a.lower() in GROUND and b.lower() not in GROUND:
            ground[b] = ground.get(b, 0.0) + value
        elif b.lower() in GROUND and a.lower() not in GROUND:
            ground[a] = ground.get(a, 0.0) + value
        else:
            between[(a, b)] = value
    return between, ground


def table(caps):
    between, ground = split_ground(caps)
    width = max(len(name) for pair in caps for name in pair)
    lines = [f"{'net':<{width}}  {'net':<{width}}  {'fF':>10}"]
    lines += [f"{a:<{width}}  {b:<{width}}  {value * 1e15:10.3f}" for (a, b), value in sorted(between.items())]
    lines += ["", f"{'net':<{width}}  {'to ground':<{width}}  {'fF':>10}"]
    lines += [f"{net:<{width}}  {'':<{width}}  {value * 1e15:10.3f}" for net, value in sorted(ground.items())]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.coupling", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat extracted netlist, for example build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    try:
        caps = read_capacitors(args.netlist)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(caps)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
