import pytest

from cicala.design import DesignError, load_design, snap

RECORD = "tests/cases/first_cut.sized.toml"


def test_first_cut_sizes():
    design = load_design(RECORD)
    assert design.transistors["M1"].width_um == 60.0
    assert design.transistors["M3"].fingers == 30
    # 182.5 Ohm of body over the 4.012 um that the model sees, weff and xw together
    assert design.resistors["RL"].length_um == snap(182.5 * 4.012 / 260)
    assert design.spiral["turns"] == 4


def _edited(tmp_path, old, new):
    text = open(RECORD).read()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_record(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        load_design(tmp_path / "absent.toml")


def test_garbled_record(tmp_path):
    with pytest.raises(DesignError, match="record.toml"):
        load_design(_edited(tmp_path, "fingers = 30", "fingers = = 30"))


def test_finger_off_grid(tmp_path):
    with pytest.raises(DesignError, match="finger width"):
        load_design(_edited(tmp_path, "finger_width_um = 2.0", "finger_width_um = 2.005"))


def test_finger_too_narrow(tmp_path):
    with pytest.raises(DesignError, match="finger width"):
        load_design(_edited(tmp_path, "finger_width_um = 2.0", "finger_width_um = 0.29"))


def test_unknown_model(tmp_path):
    with pytest.raises(DesignError, match="unknown model"):
        load_design(_edited(tmp_path, 'model = "rppd"', 'model = "rhigh"'))


def test_missing_device(tmp_path):
    with pytest.raises(DesignError, match="no M3"):
        load_design(_edited(tmp_path, "[devices.M3]", "[devices.M4]"))
