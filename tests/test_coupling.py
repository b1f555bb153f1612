import subprocess
import sys
from pathlib import Path

import pytest

from analysis import coupling

CASES = Path(__file__).resolve().parent / "cases"


def test_known_netlist_reads_back():
    caps = coupling.read_capacitors(CASES / "coupling_known.spice")
    between, ground = coupling.split_ground(caps)
    assert between == pytest.approx({("A", "B"): 2.0e-15, ("A", "C"): 2.0e-15, ("B", "C"): 250e-15})
    assert ground == pytest.approx({"A": 3.0e-15, "C": 2.0e-15})


def test_table_prints_femtofarads(capsys):
    assert coupling.main([str(CASES / "coupling_known.spice")]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["A", "B", "2.000"] in rows
    assert ["B", "C", "250.000"] in rows
    assert ["C", "2.000"] in rows


def test_values_in_each_form():
    assert coupling.value_of("1.5e-15") == pytest.approx(1.5e-15)
    assert coupling.value_of("2fF") == pytest.approx(2e-15)
    assert coupling.value_of("0.25p") == pytest.approx(0.25e-12)
    assert coupling.value_of("3Meg") == pytest.approx(3e6)
    assert coupling.value_of("4") == 4.0


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_no_value.spice", "coupling_none.spice",
                                  "no_such_netlist.spice"])
def test_bad_input_fails(capsys, name):
    assert coupling.main([str(CASES / name)]) != 0
    assert "coupling:" in capsys.readouterr().err


def test_command_exits_non_zero_on_a_missing_netlist():
    result = subprocess.run([sys.executable, "-m", "analysis.coupling", str(CASES / "no_such_netlist.spice")],
                            cwd=CASES.parents[1], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
