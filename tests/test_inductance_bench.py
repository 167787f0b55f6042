import math
from pathlib import Path

import numpy as np
import pytest

from cicala import inductance_bench as bench
from cicala.bench import simulate

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "gm_spiral.spice").read_text()
PHOTODIODE, PK = 150e-15, 50e-15
LOAD = 100e-15


def header(spiral_l=0, model="gm_spiral_model.spice", temp=27):
    return "\n".join(["* gm_spiral", f".temp {temp}", ".param vdd=1.2", f".param spiral_l={spiral_l}",
                      f'.include "{CASES / model}"']) + "\n"


def hand_zt(frequency, spiral):
    """v(out) for 1 A into IN: 1k and the photodiode at IN, 10 mS into PK, where the spiral to AC ground,
    50 fF and the 1 Ohm to the 100 fF load meet."""
    omega = 2 * np.pi * frequency
    v_in = 1 / (1e-3 + 1j * omega * PHOTODIODE)
    load = 1 + 1 / (1j * omega * LOAD)
    v_pk = -10e-3 * v_in / (1 / spiral + 1j * omega * PK + 1 / load)
    return v_pk / load / (1j * omega * LOAD)


def runs(tmp_path, netlist=NETLIST, spiral_l=0):
    measured = {}
    for inject in (False, True):
        probed, lb = bench.probed_netlist(netlist, inject)
        folder = tmp_path / ("probe" if inject else "photodiode") / str(spiral_l)
        simulate(bench.deck(header(spiral_l), probed, inject, lb), folder)
        measured[inject] = bench.read_response(folder / "response.txt")
    return measured


def test_the_reading_against_a_hand_calculation(tmp_path):
    measured = runs(tmp_path)
    frequency, (out, lb, current) = measured[False]
    _, (out_probe, lb_probe, _) = measured[True]
    model = bench.series_impedance(lb, current)
    omega = 2 * np.pi * frequency
    assert model == pytest.approx(20 + 1j * omega * 2e-9, rel=1e-6)
    assert out == pytest.approx(hand_zt(frequency, 20 + 1j * omega * 2e-9), rel=1e-6)

    # 2.5 nH read where the model has 2 nH
    reading = bench.reading_impedance(frequency, model, 2.5e-9)
    zt = bench.with_spiral(frequency, (out, lb), (out_probe, lb_probe), model, reading)
    expected = hand_zt(frequency, 20 + 1j * omega * 2.5e-9)
    print(f"peaking {bench.peaking_db(20 * np.log10(abs(zt))):.4f} dB against "
          f"{bench.peaking_db(20 * np.log10(abs(expected))):.4f} by hand")
    assert zt == pytest.approx(expected, rel=1e-6)
    assert bench.peaking_db(20 * np.log10(abs(zt))) > bench.peaking_db(20 * np.log10(abs(out))) + 0.5


def test_the_reading_against_a_second_simulation(tmp_path):
    # 0.5 nH in series with the spiral, simulated, against the same change by superposition
    measured = runs(tmp_path)
    frequency, (out, lb, current) = measured[False]
    _, (out_probe, lb_probe, _) = measured[True]
    model = bench.series_impedance(lb, current)
    zt = bench.with_spiral(frequency, (out, lb), (out_probe, lb_probe), model,
                           model + 2j * np.pi * frequency * 0.5e-9)

    series = NETLIST.replace("XL1 VDD PK", "Lextra VDD l1_extra 0.5n\nXL1 l1_extra PK")
    _, (direct, _, _) = runs(tmp_path / "series", series)[False]
    assert 20 * np.log10(abs(zt)) == pytest.approx(20 * np.log10(abs(direct)), abs=1e-5)


def test_the_corner_parameters_reach_the_model(tmp_path):
    # spiral_l = 1 takes the test model to 1.5 nH, even though the model file sets it to 0 after the header
    frequency, (_, lb, current) = runs(tmp_path, spiral_l=1)[False]
    model = bench.series_impedance(lb, current)
    assert bench.inductance_at(frequency, model, 5e9) == pytest.approx(1.5e-9, rel=1e-6)


def test_the_same_reading_gives_back_the_model():
    frequency = np.geomspace(1e8, 1e10, 5)
    model = 10 + 2j * np.pi * frequency * 1e-9
    photodiode = (np.full(5, 3 + 1j), np.full(5, 2 - 1j))
    probe = (np.full(5, 0.5 + 0.1j), np.full(5, 7 + 2j))
    assert bench.with_spiral(frequency, photodiode, probe, model, model) == pytest.approx(photodiode[0], rel=1e-12)


def test_peaking_takes_the_greatest_level_wherever_it_lies():
    assert bench.peaking_db([50.0, 51.5, 50.5, 40.0]) == pytest.approx(1.5)
    assert bench.peaking_db([50.0, 50.5, 51.5, 40.0]) == pytest.approx(1.5)
    assert bench.peaking_db([50.0, 49.0, 45.0]) == 0.0
    with pytest.raises(bench.InductanceBenchError):
        bench.peaking_db([50.0, float("nan")])
    with pytest.raises(bench.InductanceBenchError):
        bench.peaking_db([50.0])


def test_bandwidth_is_the_first_crossing():
    frequency = np.array([1e8, 1e9, 2e9, 3e9, 4e9])
    assert bench.bandwidth_ghz(frequency, [50.0, 48.0, 46.0, 48.0, 40.0]) == pytest.approx(1.5)
    with pytest.raises(bench.InductanceBenchError):
        bench.bandwidth_ghz(frequency, [50.0, 49.0, 48.0, 48.0, 47.5])


def test_a_reading_must_be_a_positive_inductance():
    frequency = np.array([1e9])
    for henry in (0.0, -1e-9, float("nan")):
        with pytest.raises(bench.InductanceBenchError):
            bench.reading_impedance(frequency, np.array([1 + 1j]), henry)


def test_the_netlist_must_hold_one_spiral_in_tia():
    with pytest.raises(bench.InductanceBenchError, match="0 inductor2"):
        bench.spiral_line(NETLIST.replace("inductor2", "resistor9"))
    twice = NETLIST.replace(".ends tia", "XL2 VDD PK VSS inductor2 shunt=0\n.ends tia")
    with pytest.raises(bench.InductanceBenchError, match="2 inductor2"):
        bench.spiral_line(twice)
    # an instance outside tia is not the block's spiral
    outside = NETLIST + ".subckt other A B\nXL9 A B 0 inductor2\n.ends other\n"
    assert bench.spiral_line(outside)[1][0] == "XL1"


def test_a_missing_or_garbled_response_fails(tmp_path):
    with pytest.raises(bench.InductanceBenchError, match="no such file"):
        bench.read_response(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency a a b b c c\n1e8 1 2 3 4 5 x\n2e8 1 2 3 4 5 6\n")
    with pytest.raises(bench.InductanceBenchError, match="not numbers"):
        bench.read_response(garbled)
    short = tmp_path / "short.txt"
    short.write_text("frequency a a b b\n1e8 1 2 3 4\n2e8 1 2 3 4\n")
    with pytest.raises(bench.InductanceBenchError, match="7 finite columns"):
        bench.read_response(short)
    falling = tmp_path / "falling.txt"
    falling.write_text("frequency a a b b c c\n2e8 1 2 3 4 5 6\n1e8 1 2 3 4 5 6\n")
    with pytest.raises(bench.InductanceBenchError, match="do not rise"):
        bench.read_response(falling)


def test_no_current_through_the_spiral_fails():
    with pytest.raises(bench.InductanceBenchError):
        bench.series_impedance(np.array([1 + 0j]), np.array([0j]))


def test_the_bench_needs_signoff_s_files(monkeypatch, capsys):
    for key in ("HEADER", "NETLIST", "DIR", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_the_readings_of_a_missing_layout_fail(tmp_path):
    with pytest.raises(bench.InductanceBenchError, match="no such file"):
        bench.readings(tmp_path / "none.gds")


def test_the_readings_are_the_model_s_own(tia_gds):
    from cicala.greenhouse import read_cell, total_h
    from cicala.kit import load_kit
    from cicala.spiral import load_spiral

    import klayout.db as db

    # the spiral cell alone, as make views writes it beside tia
    readings = bench.readings(tia_gds.parent / "spiral.gds")
    kit = load_kit()
    layout = db.Layout()
    layout.read(str(tia_gds))
    assert readings["sheet"] == load_spiral(tia_gds, kit).inductance_h
    assert readings["greenhouse"] == total_h(read_cell(layout.cell("spiral"), kit).winding)
    assert 0.9 < readings["greenhouse"] / readings["sheet"] < 1.0
    assert readings["loss"] == load_spiral(tia_gds, kit).loss
    assert readings["series_f"] == load_spiral(tia_gds, kit).series_f


def test_the_figures_of_a_run_against_a_hand_calculation(tmp_path):
    from cicala.spiral import Loss

    # eq. 4 of a 100 um track of 2 um at 11 mOhm and 3 um, 1 Ohm of underpass at 3700 ppm/K, at 85 C
    loss = Loss(track_um=100.0, width_um=2.0, sheet_ohm=0.011, thickness_um=3.0, fixed_ohm=1.0, turns=2,
                average_um=50.0, fill=0.5, substrate_ohm_cm=50.0, insulation_um=11.63, underpass_ohm=1.0,
                metal_tc=3.8e-3, underpass_tc=3.7e-3)
    drawn = {"sheet": 2.5e-9, "greenhouse": 2.2e-9, "loss": loss, "series_f": 10e-15}
    figures = bench.measure(header(model="gm_spiral_model_cs.spice", temp=85), NETLIST, tmp_path, drawn, 85.0)

    frequency = bench.read_response(tmp_path / "photodiode" / "response.txt")[0]
    omega = 2 * np.pi * frequency

    def spiral(resistance, henry):
        return 1 / (1 / (resistance + 1j * omega * henry) + 1j * omega * 10e-15)

    eq4 = loss.ohms_at(frequency, 85.0)
    for name, henry in (("sheet", 2.5e-9), ("greenhouse", 2.2e-9)):
        for suffix, resistance in (("", 20.0), ("_eq4", eq4)):
            level = 20 * np.log10(abs(hand_zt(frequency, spiral(resistance, henry))))
            assert figures[f"peaking_{name}{suffix}_db"] == pytest.approx(bench.peaking_db(level), abs=1e-3)
            assert figures[f"zt_{name}{suffix}_db"] == pytest.approx(level[0], abs=1e-4)
    assert figures["model_l_5g_nh"] == pytest.approx(2.0, rel=1e-5)
    assert figures["model_r_5g_ohm"] == pytest.approx(20.0, rel=1e-5)
    assert figures["eq4_r_5g_ohm"] == pytest.approx(float(loss.ohms_at(5e9, 85.0)), rel=1e-3)
    assert figures["peaking_sheet_db"] > figures["peaking_greenhouse_db"]
