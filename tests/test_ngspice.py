import pytest

from analysis.ngspice import SimulationError, run_deck


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_clean_run_returns_its_log(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo done; touch out.txt")
    assert run_deck(tmp_path / "run", "deck.sp", "* deck\n", ["out.txt"], ngspice).strip() == "done"
    assert (tmp_path / "run" / "deck.log").read_text().strip() == "done"


@pytest.mark.parametrize("body", [
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 2e-08'",
    "echo 'Error: incomplete or empty netlist'",
    "echo 'fatal error in deck'",
    "echo 'v(a) = 1.0'; echo 'Warning: singular matrix:  check node a' >&2",
    "echo 'Warning: Dynamic gmin stepping failed' >&2",
    "echo 'Warning: True gmin stepping failed' >&2",
    "echo 'Warning: source stepping failed' >&2",
    "echo 'doAnalyses: OP:  Iteration limit reached'",
    "echo 'Warning: too many iterations without convergence'",
    "echo 'tran simulation(s) aborted'",
    "echo 'Transient op failed'",
    "exit 1",
    "sleep 5",
], ids=["timestep", "error", "fatal", "singular", "dynamic_gmin", "true_gmin", "source_stepping", "iteration_limit",
        "iterations", "aborted", "op_failed", "status", "timeout"])
def test_failed_run_is_an_error(tmp_path, body):
    with pytest.raises(SimulationError):
        run_deck(tmp_path / "run", "deck.sp", "* deck\n", [], fake_ngspice(tmp_path, body), timeout=0.5)


def test_missing_ngspice_is_an_error(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(tmp_path / "run", "deck.sp", "* deck\n", [], "no_such_ngspice")


def test_stale_output_is_removed(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("old")
    run_deck(folder, "deck.sp", "* deck\n", ["out.txt"], fake_ngspice(tmp_path, "true"))
    assert not (folder / "out.txt").exists()


def test_operating_point_of_a_floating_capacitor_is_an_error(tmp_path):
    deck = "* current into a floating capacitor\nI1 0 a 1m\nC1 a 0 1p\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="singular matrix"):
        run_deck(tmp_path / "run", "deck.sp", deck, [])
    assert "v(a) = 9.99995" in (tmp_path / "run" / "deck.log").read_text()


def test_notes_of_a_good_operating_point_pass(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Note: Starting dynamic gmin stepping'; "
                                     "echo 'Note: Dynamic gmin stepping completed'; echo 'Note: Transient op finished successfully'")
    assert "completed" in run_deck(tmp_path / "run", "deck.sp", "* deck\n", [], ngspice)
