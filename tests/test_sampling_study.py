import math
from pathlib import Path

import numpy as np
import pytest

from analysis import sampling_study as study


def tone(spurs=()):
    n = np.arange(study.SAMPLES)
    samples = 0.6 * np.sin(2 * math.pi * study.BIN * n / study.SAMPLES)
    for spur_bin, dbc in spurs:
        samples = samples + 0.6 * 10 ** (dbc / 20) * np.sin(2 * math.pi * spur_bin * n / study.SAMPLES + 0.3)
    return samples


def write_wave(path, held, skip=None, garble=None):
    lines = []
    count = int(round((study.PERIOD * (study.SAMPLES + 1)) / study.STEP)) + 1
    for index in range(count):
        time = index * study.STEP
        value = 0.0
        for n in range(1, study.SAMPLES + 1):
            if index == int(round((n * study.PERIOD + study.HOLD_READ) / study.STEP)):
                value = held[n - 1]
        if index == skip:
            continue
        lines.append(f"{time:.6e} {value:.9e}")
    if garble is not None:
        lines[garble] = lines[garble].split()[0] + " 1.0e-3x"
    path.write_text("\n".join(lines) + "\n")


def test_sfdr_just_under_and_over_the_limit():
    assert study.spectrum(tone([(13, -59.9)]))["sfdr_db"] < study.SFDR_LIMIT
    assert study.spectrum(tone([(13, -60.1)]))["sfdr_db"] > study.SFDR_LIMIT
    assert study.spectrum(tone([(13, -60.1)]))["sfdr_db"] == pytest.approx(60.1, abs=0.01)


def test_worst_spur_is_picked_in_either_order():
    assert study.spectrum(tone([(13, -70), (2, -65)]))["spur_bin"] == 2
    assert study.spectrum(tone([(13, -65), (2, -70)]))["spur_bin"] == 13
    assert study.spectrum(tone([(13, -65), (2, -70)]))["sfdr_db"] == pytest.approx(65, abs=0.01)


@pytest.mark.parametrize("levels,worst,sfdr", [((-65, -70), 1, 65.0), ((-70, -65), 13, 65.0)],
                         ids=["bin1_larger", "bin13_larger"])
def test_a_spur_in_bin_1_counts_against_the_sfdr(levels, worst, sfdr):
    # spurs at bins 1 and 13, the larger 65 dB under the 0.6 V tone
    figures = study.spectrum(tone([(1, levels[0]), (13, levels[1])]))
    assert figures["spur_bin"] == worst
    assert figures["sfdr_db"] == pytest.approx(sfdr, abs=1e-6)


def test_an_offset_is_no_spur():
    # 6 mV of offset is 40 dB under the tone, the spur in bin 13 is 70 dB under it
    figures = study.spectrum(tone([(13, -70)]) + 0.006)
    assert figures["spur_bin"] == 13
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=1e-6)


def test_harmonics_fold_into_the_first_nyquist_zone():
    assert [study.harmonic_bin(order) for order in (2, 3, 4, 5)] == [2, 13, 4, 11]


def test_gain_and_phase_error_signs():
    ideal = study.ideal_samples()
    assert study.measure(1.01 * ideal, ideal)["gain_error_pct"] == pytest.approx(1.0)
    assert study.measure(0.99 * ideal, ideal)["gain_error_pct"] == pytest.approx(-1.0)

    # a held value taken 0.1 ns late leads the ideal one
    times = np.arange(1, study.SAMPLES + 1) * study.PERIOD + study.EDGE
    late = study.AMPLITUDE * np.sin(2 * math.pi * study.FIN * (times + 0.1e-9))
    early = study.AMPLITUDE * np.sin(2 * math.pi * study.FIN * (times - 0.1e-9))
    expected = 360 * study.FIN * 0.1e-9
    assert study.measure(late, ideal)["phase_error_deg"] == pytest.approx(expected, rel=1e-3)
    assert study.measure(early, ideal)["phase_error_deg"] == pytest.approx(-expected, rel=1e-3)


def test_held_samples_read_back(tmp_path):
    held = tone()
    write_wave(tmp_path / "held.txt", held)
    assert np.allclose(study.held_samples(tmp_path / "held.txt"), held)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.held_samples(tmp_path / "held.txt")


def test_empty_waveform_fails(tmp_path):
    (tmp_path / "held.txt").write_text("")
    with pytest.raises(study.StudyError):
        study.held_samples(tmp_path / "held.txt")


def test_garbled_waveform_fails(tmp_path):
    write_wave(tmp_path / "held.txt", tone(), garble=5)
    with pytest.raises(study.StudyError):
        study.held_samples(tmp_path / "held.txt")


def test_a_waveform_that_is_not_text_fails(tmp_path):
    write_wave(tmp_path / "held.txt", tone())
    text = (tmp_path / "held.txt").read_bytes()
    (tmp_path / "held.txt").write_bytes(text[:100] + b"\xff" + text[101:])
    with pytest.raises(study.StudyError, match="held.txt:"):
        study.held_samples(tmp_path / "held.txt")


def test_short_waveform_fails(tmp_path):
    held = tone()
    write_wave(tmp_path / "held.txt", held, skip=int(round((study.PERIOD + study.HOLD_READ) / study.STEP)))
    with pytest.raises(study.StudyError):
        study.held_samples(tmp_path / "held.txt")


def test_nan_sample_fails():
    samples = tone()
    samples[4] = float("nan")
    with pytest.raises(study.StudyError):
        study.spectrum(samples)


def test_wrong_sample_count_fails():
    with pytest.raises(study.StudyError):
        study.spectrum(tone()[:31])


def test_unknown_mode_is_refused():
    with pytest.raises(study.StudyError):
        study.deck(study.Point(2, 2, 1, "swapped"), "held.txt")


def test_a_phase_lag_gives_the_hand_rms_error():
    # A phi / sqrt(2) for a small lag, exactly sqrt(2) A sin(phi / 2)
    phi = 0.0342
    times = np.arange(1, study.SAMPLES + 1) * study.PERIOD + study.EDGE
    ideal = study.ideal_samples()
    lagging = study.AMPLITUDE * np.sin(2 * math.pi * study.FIN * times - phi)
    figures = study.measure(lagging, ideal)
    assert figures["error_rms_mv"] == pytest.approx(1e3 * math.sqrt(2) * study.AMPLITUDE * math.sin(phi / 2), rel=1e-9)
    assert figures["error_rms_mv"] == pytest.approx(14.5, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(-math.degrees(phi), rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_error_rms_of_an_offset():
    ideal = study.ideal_samples()
    assert study.measure(ideal + 0.004, ideal)["error_rms_mv"] == pytest.approx(4.0)
    assert study.measure(ideal - 0.004, ideal)["error_rms_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("dbc", [-70, -55.5])
def test_hd3_reads_the_third_harmonic(dbc):
    times = np.arange(1, study.SAMPLES + 1) * study.PERIOD + study.EDGE
    held = study.ideal_samples() + study.AMPLITUDE * 10 ** (dbc / 20) * np.sin(3 * 2 * math.pi * study.FIN * times + 0.7)
    held = held + study.AMPLITUDE * 10 ** ((dbc + 6) / 20) * np.sin(2 * 2 * math.pi * study.FIN * times)
    figures = study.measure(held)
    assert figures["hd3_db"] == pytest.approx(dbc, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(-dbc - 6, abs=1e-6)


def nyquist(level_dbc):
    return tone() + 0.6 * 10 ** (level_dbc / 20) * np.cos(math.pi * np.arange(study.SAMPLES))


def test_a_spur_in_the_nyquist_bin_reads_its_own_level():
    assert study.spectrum(nyquist(-70))["spur_bin"] == study.SAMPLES // 2
    assert study.spectrum(nyquist(-70))["sfdr_db"] == pytest.approx(70.0, abs=1e-6)
    assert study.spectrum(tone([(14, -70)]))["sfdr_db"] == pytest.approx(70.0, abs=1e-6)


def test_the_worst_of_a_nyquist_spur_and_its_neighbour():
    both = nyquist(-70) + tone([(14, -69)]) - tone()
    assert study.spectrum(both)["spur_bin"] == 14
    both = nyquist(-69) + tone([(14, -70)]) - tone()
    assert study.spectrum(both)["spur_bin"] == study.SAMPLES // 2
    assert study.spectrum(both)["sfdr_db"] == pytest.approx(69.0, abs=1e-6)


TABLE_HEAD = ("| Corner | Ss w (um) | Cs (pF) | k | Se w (um) | Exchange | SFDR (dB) | HD3 (dB) | Error rms (mV) "
              "| Gain error (%) | Phase error (deg) |\n|---|---|---|---|---|---|---|---|---|---|---|\n")
GOOD_ROW = "| tt | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | 1.91 | 0.005 | -0.218 |\n"


def test_table_reads_back(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("<!-- generated -->\n\n" + TABLE_HEAD + GOOD_ROW)
    (point, figures), = study.read_table(path)
    assert point == study.Point(2, 2, 1, "cec", wse=5)
    assert figures["error_rms_mv"] == 1.91


@pytest.mark.parametrize("row", [
    "| tt | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | 1.91 | 0.005 |\n",
    "| tt | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | 1.91 | 0.005 | |\n",
    "| tt | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | 1.9l | 0.005 | -0.218 |\n",
    "| tt | 2 | 2 | 1 | 5 | cec | nan | -104.9 | 1.91 | 0.005 | -0.218 |\n",
    "| tt | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | inf | 0.005 | -0.218 |\n",
    "| tt | 2 | 2 | 1 | 5 | swapped | 104.3 | -104.9 | 1.91 | 0.005 | -0.218 |\n",
    "| hot | 2 | 2 | 1 | 5 | cec | 104.3 | -104.9 | 1.91 | 0.005 | -0.218 |\n",
], ids=["short", "empty_cell", "text", "nan", "inf", "mode", "corner"])
def test_a_damaged_row_fails(tmp_path, row):
    path = tmp_path / "table.md"
    path.write_text(TABLE_HEAD + GOOD_ROW + row + GOOD_ROW)
    with pytest.raises(study.StudyError):
        study.read_table(path)


def test_a_table_row_that_is_not_text_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_bytes((TABLE_HEAD + GOOD_ROW).encode() + GOOD_ROW.replace("cec", "c\xffc").encode("latin-1"))
    with pytest.raises(study.StudyError, match="table.md:4"):
        study.read_table(path)


def test_a_missing_or_headless_table_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(GOOD_ROW)
    with pytest.raises(study.StudyError):
        study.read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE_HEAD)
    with pytest.raises(study.StudyError):
        study.read_table(tmp_path / "table.md")


def test_the_committed_table_reads_back():
    results = study.read_table(Path(__file__).resolve().parents[1] / "doc/cec/study_table.md")
    assert len(results) == len(study.study_points() + study.chosen_points())
