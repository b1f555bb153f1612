import numpy as np

from analysis import network
from analysis import sampling_study as study


def write_held(path, held):
    count = int(round(study.PERIOD * (study.SAMPLES + 1) / study.STEP)) + 1
    values = np.zeros(count)
    for n in range(1, study.SAMPLES + 1):
        values[int(round((n * study.PERIOD + study.HOLD_READ) / study.STEP))] = held[n - 1]
    path.write_text("".join(f"{i * study.STEP:.6e} {v:.9e}\n" for i, v in enumerate(values)))


def test_a_folder_without_the_runs_fails(tmp_path):
    assert network.main(["network", str(tmp_path)]) == 1


def test_a_missing_raw_file_fails_after_the_held_samples_read(tmp_path, capsys):
    for name in ("run.sp", "cec_on.raw", "cec_off.raw", "toggle.raw"):
        (tmp_path / name).write_text("")
    write_held(tmp_path / "held_on.txt", study.ideal_samples())
    write_held(tmp_path / "held_off.txt", study.ideal_samples())
    (tmp_path / "toggle.raw").unlink()
    assert network.main(["network", str(tmp_path)]) == 1
    assert "stress_vgs" not in capsys.readouterr().out


def test_a_garbled_held_file_fails(tmp_path):
    for name in network.RUNS + ("run.sp",):
        (tmp_path / name).write_text("")
    write_held(tmp_path / "held_on.txt", study.ideal_samples())
    (tmp_path / "held_off.txt").write_text("0 1\n1e-10 x\n")
    assert network.main(["network", str(tmp_path)]) == 1
