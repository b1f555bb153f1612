import pytest

from analysis import ron


def log(values, extra=""):
    lines = ["Circuit: switches"]
    for name in ron.SWITCHES:
        for level, ohm in values.get(name, {0.6: 100.0, 0.9: 120.0, 1.2: 110.0}).items():
            lines.append(f"ron {name} {level} {0.001 / ohm:.9e} 0.001")
    return "\n".join(lines) + "\n" + extra


def test_just_past_the_limit_is_printed_past_it():
    table = ron.read(log({"sf": {0.6: 100.0, 0.9: 150.01, 1.2: 149.0}}))
    lines = ron.report(table)
    assert "sf_ohm = 150.01" in lines


@pytest.mark.parametrize("values,level", [({0.6: 140.0, 0.9: 10.0, 1.2: 90.0}, 0.6), ({0.6: 90.0, 0.9: 10.0, 1.2: 140.0}, 1.2)])
def test_the_largest_is_picked_in_either_order(values, level):
    ohm, found = ron.worst(ron.read(log({"sf": values})))["sf"]
    assert ohm == pytest.approx(140.0)
    assert found == level


def test_two_millivolts_over_the_current():
    text = log({}).replace("ron se2 0.9 8.333333333e-06 0.001", "ron se2 0.9 1e-05 0.002")
    assert ron.read(text)["se2"][0.9] == pytest.approx(200.0)


SF_MIDDLE = "ron sf 0.9 8.333333333e-06 0.001"
CM_MIDDLE = "ron cm 0.9 8.333333333e-06 0.001"


def test_the_lines_to_damage_are_in_the_log():
    assert SF_MIDDLE in log({}).splitlines()
    assert CM_MIDDLE in log({}).splitlines()


# Each damaged line takes the place of a good one, so that no other check
# (a doubled or missing level) can fail the log instead.
@pytest.mark.parametrize("damage", ["ron sf 0.9 abc 0.001", "ron sf 0.9", "ron sf 0.9 8.333333333e-06 0.001 1"],
                         ids=["text", "short", "long"])
def test_a_garbled_line_fails(damage):
    with pytest.raises(ron.RonError, match="line"):
        ron.read(log({}).replace(SF_MIDDLE, damage))


@pytest.mark.parametrize("middle", [SF_MIDDLE, CM_MIDDLE], ids=["sf", "cm"])
@pytest.mark.parametrize("current", ["nan", "inf", "-inf"])
def test_a_current_that_is_no_number_fails_rather_than_reading_as_off(middle, current):
    # a NaN current is not above zero, so unchecked it would read as a switch that is off
    with pytest.raises(ron.RonError, match="no on-resistance"):
        ron.read(log({}).replace(middle, middle.replace("8.333333333e-06", current)))


@pytest.mark.parametrize("volts", ["0", "-0.001", "nan", "inf"])
def test_a_drop_of_zero_or_no_number_fails_rather_than_reading_as_zero_ohm(volts):
    # 0 V over 8.3 uA would read as 0 ohm, the best switch of all
    with pytest.raises(ron.RonError, match="no on-resistance"):
        ron.read(log({}).replace(SF_MIDDLE, SF_MIDDLE[:-len("0.001")] + volts))


@pytest.mark.parametrize("level", ["nan", "inf"])
def test_a_level_that_is_no_number_fails(level):
    text = log({})
    for name in ron.SWITCHES:
        text = text.replace(f"ron {name} 0.9 ", f"ron {name} {level} ")
    with pytest.raises(ron.RonError, match="no on-resistance"):
        ron.read(text)


def test_a_doubled_line_fails():
    with pytest.raises(ron.RonError, match="twice"):
        ron.read(log({}, extra="ron sf 0.9 1e-5 0.001\n"))


def test_a_log_that_is_not_text_fails_with_the_scripts_own_message(tmp_path, capsys):
    (tmp_path / "run.log").write_bytes(log({}).replace(SF_MIDDLE, "ron sf 0.9 8.3\xff3e-06 0.001").encode("latin-1"))
    assert ron.main(["ron", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("ron: line ")


def test_a_stray_byte_outside_the_ron_lines_is_no_fault(tmp_path, capsys):
    (tmp_path / "run.log").write_bytes(b"Note: \xb5A\n" + log({}).encode())
    assert ron.main(["ron", str(tmp_path)]) == 0
    assert "sf_ohm = 120" in capsys.readouterr().out.splitlines()


def test_a_missing_switch_or_level_fails():
    text = log({})
    with pytest.raises(ron.RonError):
        ron.read("\n".join(line for line in text.splitlines() if " sf " not in line))
    with pytest.raises(ron.RonError):
        ron.read("\n".join(line for line in text.splitlines() if line != "ron cm 0.9 8.333333333e-06 0.001"))


def test_no_log_fails(tmp_path):
    assert ron.main(["ron", str(tmp_path)]) == 1


@pytest.mark.parametrize("current", ["0", "-2.7e-08"])
def test_a_switch_that_carries_no_current_gets_a_note_and_sf_fails(current):
    text = log({}).replace("ron cm 0.9 8.333333333e-06 0.001", f"ron cm 0.9 {current} 0.001")
    lines = ron.report(ron.read(text))
    assert not any(line.startswith("cm_ohm") for line in lines)
    assert any("cm carries no current" in line for line in lines)
    assert any(line.startswith("sf_ohm") for line in lines)
    text = log({}).replace("ron sf 0.9 8.333333333e-06 0.001", f"ron sf 0.9 {current} 0.001")
    with pytest.raises(ron.RonError):
        ron.report(ron.read(text))
