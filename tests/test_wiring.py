import pytest

from cicala import wiring

CASES = "tests/cases"
RECORD = "designs/tia150.sized.toml"


def test_floating_net_folded_by_hand():
    ground, coupling = wiring.reduce(wiring.read_capacitors(f"{CASES}/wiring_floating.spice"))
    # net_f holds 1 fF to IN, 3 fF to VSS and 2 fF to X, 6 fF in all:
    # IN to ground gains 1 x 3 / 6, IN to X gains 1 x 2 / 6, X to ground gains 2 x 3 / 6
    assert ground["IN"] == pytest.approx(4.5e-15, rel=1e-12)
    assert ground["X"] == pytest.approx(11e-15, rel=1e-12)
    assert ground["OUT"] == pytest.approx(9e-15, rel=1e-12)
    assert ground["PK"] == pytest.approx(4e-15, rel=1e-12)
    assert coupling[("IN", "X")] == pytest.approx(2e-15 + 1e-15 / 3, rel=1e-12)
    assert coupling[("X", "OUT")] == pytest.approx(1.5e-15, rel=1e-12)
    assert ("IN", "OUT") not in coupling


def test_fit_returns_the_extraction_at_the_fitted_widths(tmp_path):
    output = tmp_path / "wiring.toml"
    wiring.write(f"{CASES}/wiring_floating.spice", RECORD, output)
    estimate = wiring.load(output)
    ground, coupling = estimate.farads(60, 60)
    assert ground["X"] == pytest.approx(11e-15, rel=1e-5)
    assert coupling[("IN", "X")] == pytest.approx(2.3333e-15, rel=1e-4)

    # twice the post-stage: OUT and PK double, X grows by half, IN stays
    ground, coupling = estimate.farads(60, 120)
    assert ground["IN"] == pytest.approx(4.5e-15, rel=1e-5)
    assert ground["OUT"] == pytest.approx(18e-15, rel=1e-5)
    assert ground["X"] == pytest.approx(16.5e-15, rel=1e-5)
    assert coupling[("X", "OUT")] == pytest.approx(3e-15, rel=1e-5)


def test_committed_estimate_loads_and_names_its_extraction():
    estimate = wiring.load("designs/wiring.toml")
    assert "tia_core" in estimate.source() and "sha256" in estimate.source()
    ground, _ = estimate.farads(60, 60)
    # the first cut's X net: 17.06 fF to VSS, 0.06 fF to VDD and the floating nets' share
    assert 17e-15 < ground["X"] < 18e-15


def test_missing_extraction(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such file"):
        wiring.read_capacitors(tmp_path / "absent.spice")


def test_garbled_capacitor_line(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("Cw0 IN VSS four_femtofarads\n")
    with pytest.raises(wiring.WiringError, match="unreadable capacitor line"):
        wiring.read_capacitors(path)


def test_extraction_without_a_signal_net(tmp_path):
    path = tmp_path / "partial.spice"
    path.write_text("Cw0 IN VSS 1e-15\nCw1 x VSS 1e-15\nCw2 OUT VSS 1e-15\n")
    with pytest.raises(wiring.WiringError, match="no capacitance on PK"):
        wiring.fit(path, RECORD)


@pytest.mark.parametrize("text, message", [
    ('extraction = "x"\nextraction_sha256 = "0"\n[ground_f_per_um]\nIN = 1e-17\n[coupling_f_per_um]\n',
     "exactly IN, X, OUT, PK"),
    ('extraction = "x"\nextraction_sha256 = "0"\n[ground_f_per_um]\nIN = 1e-17\nX = 1e-17\nOUT = 1e-17\n'
     'PK = -1e-17\n[coupling_f_per_um]\n', "non-negative"),
    ('extraction = "x"\nextraction_sha256 = "0"\n[ground_f_per_um]\nIN = 1e-17\nX = 1e-17\nOUT = 1e-17\n'
     'PK = 1e-17\n[coupling_f_per_um]\nIN-VDD = 1e-18\n', "not a pair"),
    ("ground = [", "wiring.toml"),
])
def test_garbled_estimate(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load(path)
