"""The ota bench's double injection against a toy loop whose gain is known by hand."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GM, RO, CO, CS, CP, CIN = 2e-3, 1e6, 1e-12, 2e-12, 2.3e-12, 0.5e-12

TOY = """* toy loop for the double injection
Gp 0 outp inp inn {gm}
Gn 0 outn inn inp {gm}
Rop outp 0 {ro}
Ron outn 0 {ro}
Cop outp 0 {co}
Con outn 0 {co}
Csp outp ap {cs}
Csn outn an {cs}
Cpp ap 0 {cp}
Cpn an 0 {cp}
Cip inn 0 {cin}
Cin inp 0 {cin}
Rdp ap 0 1e15
Rdn an 0 1e15
Rdi inn 0 1e15
Rdj inp 0 1e15
Vtp inn ap dc 0 ac 0
Vtn inp an dc 0 ac 0
Itp 0 ap dc 0 ac 0
Itn 0 an dc 0 ac 0
.control
set num_threads=1
op
{injection}
meas ac t1 find tdb at=1meg
meas ac p1 find tph at=1meg
meas ac t2 find tdb at=100meg
meas ac p2 find tph at=100meg
.endc
.end
"""


def injection_lines():
    """The bench's own lines from the first alter to the phase of T."""
    text = (ROOT / "benches" / "ota.sp").read_text()
    start = text.index("alter @vtp[acmag] = 0.5")
    end = text.index("let adb = db(a)")
    return text[start:end]


def exact(f):
    s = 2j * math.pi * f
    shunt = CP + CIN
    z = 1 / (1 / RO + s * CO + s * CS * shunt / (CS + shunt))
    return GM * z * 2 * CS / (CS + shunt)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_double_injection_gives_the_toy_loop_gain(tmp_path):
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY.format(gm=GM, ro=RO, co=CO, cs=CS, cp=CP, cin=CIN, injection=injection_lines()))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path).stdout
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", out, re.M)}
    for f, key in ((1e6, "1"), (1e8, "2")):
        t = exact(f)
        assert values["t" + key] == pytest.approx(20 * math.log10(abs(t)), abs=0.01)
        assert values["p" + key] == pytest.approx(math.degrees(cmath.phase(t)), abs=0.1)
