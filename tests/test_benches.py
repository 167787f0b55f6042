import math
from pathlib import Path

import pytest

from cicala.bench import BenchError, figures, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PHOTODIODE = 150e-15
LOAD = 100e-15


def bench(name, case, tmp_path):
    return run(BENCHES / f"{name}.sp", CASES / f"{case}.spice", tmp_path / f"{name}_{case}")


def one_pole_gain_db(ohms, pole_hz, f):
    return 20 * math.log10(ohms) - 10 * math.log10(1 + (f / pole_hz) ** 2)


def test_ideal_transimpedance_and_bandwidth(tmp_path):
    # The 100 MHz reference already sits 0.04 dB down the pole's skirt, so the
    # crossing 3 dB under it lies 0.6 percent past the pole.
    ohms, pole = 1e3, 1 / (2 * math.pi * 1e3 * PHOTODIODE)
    zt_hand = one_pole_gain_db(ohms, pole, 1e8)
    bw_hand = pole * math.sqrt(10 ** 0.3 * (1 + (1e8 / pole) ** 2) - 1)

    found = bench("ac", "ideal_1k", tmp_path)
    print(f"zt_db {found['zt_db']:.4f} against {zt_hand:.4f}; "
          f"bw_ghz {found['bw_ghz']:.4f} against {bw_hand / 1e9:.4f} (pole {pole / 1e9:.4f})")
    assert found["zt_db"] == pytest.approx(zt_hand, abs=0.05)
    assert found["zt_db"] == pytest.approx(60.0, abs=0.05)
    assert found["bw_ghz"] == pytest.approx(bw_hand / 1e9, rel=0.01)
    assert found["bw_ghz"] == pytest.approx(pole / 1e9, rel=0.01)


def test_rlc_peaking_from_q(tmp_path):
    q = 1.5
    peaking_hand = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))

    found = bench("ac", "rlc_peak", tmp_path)
    print(f"peaking_db {found['peaking_db']:.4f} against {peaking_hand:.4f}")
    assert found["peaking_db"] == pytest.approx(peaking_hand, abs=0.05)


def test_single_pole_group_delay(tmp_path):
    tau0 = 1e3 * PHOTODIODE
    pole = 1 / (2 * math.pi * tau0)

    def delay(f):
        return tau0 / (1 + (f / pole) ** 2)

    ripple_hand = (delay(1e8) - delay(5e9)) * 1e12
    found = bench("ac", "ideal_1k", tmp_path)
    print(f"gd_ripple_ps {found['gd_ripple_ps']:.3f} against {ripple_hand:.3f}")
    assert found["gd_ripple_ps"] == pytest.approx(ripple_hand, rel=0.01)


def test_resistor_input_noise(tmp_path):
    ohms, kelvin = 1e3, 27 + KELVIN
    noise_hand = math.sqrt(4 * BOLTZMANN * kelvin / ohms * (5e9 - 1e6)) * 1e6

    found = bench("noise", "ideal_1k", tmp_path)
    print(f"in_rms_ua {found['in_rms_ua']:.5f} against {noise_hand:.5f}")
    assert found["in_rms_ua"] == pytest.approx(noise_hand, rel=0.01)


def test_supply_resistor_current(tmp_path):
    found = bench("op", "supply_1k2", tmp_path)
    print(f"idd_ma {found['idd_ma']:.5f} against 1.00000")
    assert found["idd_ma"] > 0
    assert found["idd_ma"] == pytest.approx(1.2 / 1.2e3 * 1e3, rel=0.005)


def test_supply_divider_psrr(tmp_path):
    psrr_hand = -20 * math.log10(10 / (90 + 10))

    found = bench("psrr", "supply_divider", tmp_path)
    print(f"psrr_db {found['psrr_db']:.4f} against {psrr_hand:.4f}")
    assert found["psrr_db"] == pytest.approx(psrr_hand, abs=0.05)


def test_no_crossing_voids_the_ac_run(tmp_path):
    with pytest.raises(BenchError, match="ac.sp"):
        bench("ac", "fast_in", tmp_path)

    log = (tmp_path / "ac_fast_in" / "run.log").read_text()
    assert "zt_db" in figures(log)
    assert "bw_ghz" not in figures(log)


def test_peaking_zero_when_falling_positive_when_peaked(tmp_path):
    falling = bench("ac", "ideal_1k", tmp_path)
    peaked = bench("ac", "rlc_peak", tmp_path)
    print(f"peaking_db {falling['peaking_db']} falling, {peaked['peaking_db']:.4f} peaked")
    assert falling["peaking_db"] == 0.0
    assert peaked["peaking_db"] > 1.0


# runner

def test_missing_deck_raises(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        run(tmp_path / "absent.sp", CASES / "ideal_1k.spice", tmp_path / "run")


def test_missing_cells_raises(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        run(BENCHES / "ac.sp", tmp_path / "absent.spice", tmp_path / "run")


def garbled(tmp_path, line, control):
    deck = tmp_path / "garbled.sp"
    deck.write_text("\n".join(["* garbled bench", "Vdd vdd 0 {vdd}", "Iin 0 in dc 0 ac 1", "Cpd in 0 150f",
                               "Cload out 0 100f", "Xdut in out vdd 0 tia", line,
                               ".control", "op", control, ".endc", ".end"]) + "\n")
    return deck


def test_unknown_element_raises(tmp_path):
    deck = garbled(tmp_path, "Mbad in in 0 0 nosuchmos w=1u l=1u", "print v(out)")
    with pytest.raises(BenchError, match="garbled.sp"):
        run(deck, CASES / "ideal_1k.spice", tmp_path / "run")


def test_print_of_undefined_vector_raises(tmp_path):
    deck = garbled(tmp_path, "", "print nosuchvector")
    with pytest.raises(BenchError, match="nosuchvector"):
        run(deck, CASES / "ideal_1k.spice", tmp_path / "run")


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(BenchError, match="corner"):
        run(BENCHES / "op.sp", CASES / "supply_1k2.spice", tmp_path / "run", corner="ss")


def test_rising_group_delay_of_a_peaked_pair(tmp_path):
    # The other order of the ripple: a second-order low pass at Q = 1.5, f0 = 10 GHz has
    # its least delay at 100 MHz and its greatest at 5 GHz,
    # tau(x) = (1 + x^2) / ((1 - x^2)^2 + (x / Q)^2) / (Q w0) with x = f / f0.
    q, f0 = 1.5, 10e9

    def delay(f):
        x = f / f0
        return (1 + x ** 2) / ((1 - x ** 2) ** 2 + (x / q) ** 2) / (q * 2 * math.pi * f0)

    ripple_hand = (delay(5e9) - delay(1e8)) * 1e12
    found = bench("ac", "rlc_peak", tmp_path)
    print(f"gd_ripple_ps {found['gd_ripple_ps']:.3f} against {ripple_hand:.3f}")
    assert found["gd_ripple_ps"] == pytest.approx(ripple_hand, rel=0.01)
