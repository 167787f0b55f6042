import dataclasses
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from cicala import magic
from cicala.bench import simulate
from cicala.kit import load_kit
from cicala.layout import spiral as drawing
from cicala.netlist import inductor_line
from cicala.spiral import (ModelError, load_spiral, model_of, read_back, shunt_elements, subcircuit,
                           substrate_network)

FIRST_CUT = {"turns": 4, "width_um": 5.0, "space_um": 2.0, "outer_um": 130.0}
DESIGN = Path(__file__).parents[1] / "designs/tia150.sized.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def gds(tmp_path_factory, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing.draw(layout, drawing.SpiralGeometry(**FIRST_CUT), kit)
    path = tmp_path_factory.mktemp("spiral") / "spiral.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def model(gds, kit, tmp_path_factory):
    return load_spiral(gds, kit, readings=tmp_path_factory.mktemp("readings"))


def _unshielded(model, kit):
    return dataclasses.replace(model_of(dataclasses.replace(model.spiral, shielded=False), kit),
                               greenhouse_h=model.greenhouse_h, magic_f=model.magic_f)


def test_read_back_equals_the_drawn_geometry(model):
    spiral = model.spiral
    assert (spiral.turns, spiral.width_um, spiral.space_um, spiral.outer_um, spiral.inner_um) == (4, 5.0, 2.0, 130.0, 78.0)
    assert spiral.vias == 4
    assert spiral.reading == {"w": 5.0, "s": 2.0, "d": 120.0, "nr_r": 1}


def test_eight_turns_read_back_as_drawn(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.draw(layout, drawing.SpiralGeometry(8, 2.0, 2.0, 80.0), kit)
    spiral = read_back(cell, kit)
    assert (spiral.turns, spiral.width_um, spiral.space_um, spiral.outer_um, spiral.inner_um) == \
        pytest.approx((8, 2.0, 2.0, 80.0, 20.0))
    assert spiral.reading == pytest.approx({"w": 2.0, "s": 2.0, "d": 76.0, "nr_r": 1})
    # d_avg = 50 um, rho = 60 / 100 = 0.6:
    # 4 pi 1e-7 x 64 x 50e-6 x 1.07 / 2 x (ln(2.29 / 0.6) + 0.19 x 0.6^2) = 3.0286 nH
    assert model_of(spiral, kit).inductance_h * 1e9 == pytest.approx(3.0286, rel=1e-3)


def test_inductance_against_hand_calculation(model):
    # d_avg = 104 um, rho = 52 / 208 = 0.25:
    # 4 pi 1e-7 x 16 x 104e-6 x 1.07 / 2 x (ln(2.29 / 0.25) + 0.19 x 0.25^2) = 2.4911 nH
    assert model.inductance_h * 1e9 == pytest.approx(2.4911, rel=1e-3)


def test_resistance_against_hand_calculation(model):
    # TopMetal2: four turns whose centre line averages 104 um across flats, and an octagon's
    # perimeter is 8 tan(22.5 deg) = 3.3137 times that, so 1378.5 um. The lead adds 12.5 um
    # inside the marker and the landing 2.5 um past the via centre: 1393.5 um / 5 um x 11 mOhm
    # = 3.066 Ohm. Underpass 43 um x 5 um of TopMetal1 at 18 mOhm = 0.155 Ohm, four TopVia2 of
    # 1.1 Ohm = 0.275 Ohm. Sum 3.495 Ohm.
    assert model.resistance_ohm == pytest.approx(3.495, rel=0.02)


# The hand Q takes eq. 4's resistance, which the ladder stays under once it holds L.
@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:loss:ladder_resistance")
def test_quality_against_hand_calculation(model):
    # R at 2 GHz by eq. 4: delta = 2.0444 um, 278.7 / (3.0303e7 x 2.0444e-6 x 0.7695) = 5.846 Ohm,
    # plus 0.430 Ohm; omega L / R = 2 pi 2e9 x 2.4911 nH / 6.276 Ohm = 4.99. The ladder's L and
    # the shunt capacitors move the port's Q by a few percent.
    assert float(model.loss.ohms(2e9)) == pytest.approx(6.276, rel=0.01)
    assert float(model.quality(2e9)) == pytest.approx(4.99, rel=0.1)


def test_resonance_against_hand_calculation(model):
    # 1 / (2 pi sqrt(2.4911 nH x (1.30 fF + 61.6 fF / 2))) = 17.71 GHz. The ladder gives up
    # 9 percent of L near 19 GHz, which raises the port's resonance by about 5 percent.
    assert model.resonance_hz / 1e9 == pytest.approx(17.71, rel=0.08)


def test_capacitances_against_hand_calculation(model):
    # Cs: the underpass crosses the left side of all four turns, 5 um x 5 um each under
    # 2.8 um of oxide (er 4.1), so 100 um2 x 12.96 aF/um2
    assert model.series_f * 1e15 == pytest.approx(1.296, rel=0.01)
    # Cox: the octagonal ring 2 (sqrt 2 - 1)(130^2 - 78^2) = 8960 um2 at 3.731 aF/um2 over 9.73 um,
    # plus its outer and inner edges, 8 tan(22.5 deg)(130 + 78) = 689 um at 39.14 aF/um = 60.4 fF,
    # plus the lead's 12.5 um x 5 um and its two edges, 0.23 + 0.98 fF = 61.6 fF
    assert model.shunt_f * 1e15 == pytest.approx(61.6, rel=0.05)


# Spirals whose 45 degree sides, snapped to the 5 nm grid, leave some gaps a few nanometres wider than the
# space; the model used to count every edge of those (82.9 fF for the first, against 37.2 fF at 3.15 um).
@pytest.mark.parametrize("turns, width, space, outer", [(7, 2.15, 3.2, 87.0), (7, 2.15, 3.15, 87.0),
                                                        (8, 3.9, 2.85, 132.0), (4, 5.25, 8.8, 123.5)])
def test_gaps_between_turns_stay_closed_on_the_grid(kit, turns, width, space, outer):
    layout = db.Layout()
    layout.dbu = 0.001
    model = model_of(read_back(drawing.draw(layout, drawing.SpiralGeometry(turns, width, space, outer), kit), kit), kit)
    # the octagonal ring at 3.731 aF/um2 and its outer and inner rims at 39.14 aF/um; the lead adds about 1 fF
    inner = outer - 2 * (turns * width + (turns - 1) * space)
    ring = 2 * (math.sqrt(2) - 1) * (outer ** 2 - inner ** 2) * 3.731e-3
    rims = 8 * math.tan(math.pi / 8) * (outer + inner) * 39.14e-3
    assert model.shunt_f * 1e15 == pytest.approx(ring + rims, rel=0.06)


def test_missing_file_and_cell(tmp_path, gds, kit):
    with pytest.raises(ModelError, match="no such file"):
        load_spiral(tmp_path / "none.gds", kit)
    with pytest.raises(ModelError, match="no cell"):
        load_spiral(gds, kit, "coil")


def test_cell_without_underpass_is_refused(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("spiral")
    cell.shapes(layout.find_layer(*kit.layer("TopMetal1"))).clear()
    with pytest.raises(ModelError, match="TopMetal1"):
        read_back(cell, kit)


def test_subcircuit_declares_the_deck_reading_and_scales_the_shunt(model):
    text = subcircuit(model, "spiral.gds")
    assert text.startswith("* Generated by cicala.spiral")
    assert ".subckt inductor2 LA LB SUB w=5u s=2u d=120u nr_r=1 shunt=1" in text
    assert len(re.findall(r"^Cox\d LA|^Cox\d LB", text, re.M)) == 2
    assert all("{shunt*" in line for line in text.splitlines() if line.startswith("Cox"))
    for name, nodes in (("Ls", "LA n1"), ("L1", "n2 n3"), ("Rvia", "n4 LB"), ("Cs", "LA LB")):
        assert re.search(rf"^{name} {nodes} \S+$", text, re.M), name
    # the track's resistors at TopMetal2's tc1 and the underpass at TopMetal1's; the vias have none in the kit
    for name, nodes in (("Rs0", "n1 n2"), ("R1", "n2 n3")):
        assert re.search(rf"^{name} {nodes} \S+ tc1=0.0038$", text, re.M), name
    assert re.search(r"^Rup n3 n4 \S+ tc1=0.0037$", text, re.M)

    # both spiral corners are off by default, and each moves only its own elements
    assert ".param spiral_l=0 spiral_c=0" in text.splitlines()
    assert len(re.findall(r"\*spiral_l\)\}$", text, re.M)) == 2
    assert all(re.search(r"\*spiral_l\)\}$", line) for line in text.splitlines() if re.match(r"L[s1] ", line))
    assert [line.split()[:3] for line in text.splitlines() if "spiral_c" in line and line[0] == "C"] == \
        [["Cfast1", "LA", "SUB"], ["Cfast2", "LB", "SUB"]]


def test_subcircuit_needs_both_second_readings(gds, kit, model):
    with pytest.raises(ModelError, match="no Greenhouse or Magic reading"):
        subcircuit(load_spiral(gds, kit), "spiral.gds")
    with pytest.raises(ModelError, match="no Greenhouse or Magic reading"):
        subcircuit(dataclasses.replace(model, magic_f=None), "spiral.gds")


@pytest.mark.parametrize("magic_over_model", [1.4, 0.7])
def test_fast_spiral_takes_the_larger_capacitance_in_either_order(model, magic_over_model):
    found = dataclasses.replace(model, magic_f=model.shunt_f * magic_over_model)
    expected = model.shunt_f * (magic_over_model - 1) if magic_over_model > 1 else 0.0
    assert found.fast_extra_f == pytest.approx(expected, rel=1e-12, abs=0)


def test_slow_spiral_scales_every_inductance_of_the_ladder(model):
    scale = model.greenhouse_h / model.inductance_h
    slow = model.ladder_at(1)
    assert slow.series_h == pytest.approx(model.ladder.series_h * scale, rel=1e-12)
    assert [henry for _, henry in slow.branches] == pytest.approx([henry * scale for _, henry in model.ladder.branches],
                                                                  rel=1e-12)
    assert slow.dc_ohm == model.ladder.dc_ohm and model.ladder_at(0) is model.ladder
    with pytest.raises(ModelError, match="spiral_l = 2"):
        model.ladder_at(2)


def test_instance_line_runs_against_the_model(tmp_path, model):
    # The schematic's instance line against the emitted model: ngspice refuses actual
    # parameters that the subcircuit does not declare.
    (tmp_path / "inductor2.spice").write_text(subcircuit(model, "spiral.gds"))
    line = inductor_line(model.spiral.reading, "la", "0", "0")
    figures = simulate("\n".join([
        "* inductor2 instance",
        ".include inductor2.spice",
        "Idrive 0 la dc 0 ac 1",
        line,
        ".control",
        "ac lin 1 1e8 1e8",
        "let inductance_nh = imag(v(la)) / (2 * pi * 1e8) * 1e9",
        "print inductance_nh",
        ".endc",
        ".end",
    ]) + "\n", tmp_path)
    # the ladder's inductance at 100 MHz, the current sheet
    assert figures["inductance_nh"] == pytest.approx(float(model.ladder.inductance_h(1e8)) * 1e9, rel=0.01)
    assert figures["inductance_nh"] == pytest.approx(model.inductance_h * 1e9, rel=0.12)


def _port(tmp_path, model, frequency, temp_c=27):
    (tmp_path / "inductor2.spice").write_text(subcircuit(model, "spiral.gds"))
    return simulate("\n".join([
        "* inductor2 port impedance",
        f".temp {temp_c:g}",
        ".include inductor2.spice",
        "Idrive 0 la dc 0 ac 1",
        "XL1 la 0 0 inductor2",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let real_ohm = real(v(la))",
        "let imag_ohm = imag(v(la))",
        "print real_ohm imag_ohm",
        ".endc",
        ".end",
    ]) + "\n", tmp_path)


@pytest.mark.parametrize("shielded", [True, False])
def test_port_impedance_against_a_second_simulation(tmp_path, gds, kit, model, shielded):
    # ngspice on the emitted subcircuit against the model's own port impedance, LB and SUB grounded
    if not shielded:
        model = _unshielded(model, kit)
    for frequency in (1e9, 5e9):
        figures = _port(tmp_path, model, frequency)
        expected = complex(model.port_impedance(frequency))
        assert figures["real_ohm"] == pytest.approx(expected.real, rel=0.01)
        assert figures["imag_ohm"] == pytest.approx(expected.imag, rel=0.01)


@pytest.mark.parametrize("temp_c", [-40, 85])
def test_port_impedance_at_temperature_against_a_second_simulation(tmp_path, model, temp_c):
    # ngspice's tc1 on the emitted resistors against the ladder's own scaling, at 5 GHz
    figures = _port(tmp_path, model, 5e9, temp_c)
    expected = complex(model.port_impedance(5e9, temp_c))
    assert figures["real_ohm"] == pytest.approx(expected.real, rel=0.01)
    assert figures["imag_ohm"] == pytest.approx(expected.imag, rel=0.01)
    # the track is 25 percent less resistive at -40 C and 22 percent more at 85 C, the vias keep their value
    assert abs(expected.real / complex(model.port_impedance(5e9)).real - 1) > 0.1


def test_substrate_network_against_hand_calculation():
    # 8960 um2 is a disc of radius 53.40 um: R = 0.5 Ohm m / (4 x 53.40 um) = 2340.6 Ohm,
    # C = 4 eps_si a = 4 x 11.9 x 8.854e-12 x 53.40e-6 = 22.51 fF
    ohms, farads = substrate_network(8960, 50, 11.9)
    assert ohms == pytest.approx(2340.6, rel=1e-4)
    assert farads * 1e15 == pytest.approx(22.51, rel=1e-3)


def test_unshielded_spiral_has_a_substrate_network(kit, model):
    bare = _unshielded(model, kit)
    text = subcircuit(bare, "spiral.gds")
    assert len(re.findall(r"^(Cox|Csi|Rsi)[12] ", text, re.M)) == 6
    # over 11.63 um of oxide to the substrate, not 9.73 um to the shield
    assert bare.shunt_f < model.shunt_f
    with pytest.raises(ModelError, match="substrate network"):
        shunt_elements(bare)


def test_self_resonance_against_a_second_simulation(tmp_path, model):
    # LB grounded: the resonance of Ls with Cs and the LA half of Cox, found by ngspice
    (tmp_path / "inductor2.spice").write_text(subcircuit(model, "spiral.gds"))
    figures = simulate("\n".join([
        "* inductor2 self-resonance",
        ".include inductor2.spice",
        "Idrive 0 la dc 0 ac 1",
        "XL1 la 0 0 inductor2",
        ".control",
        "ac dec 2000 1e9 1e11",
        "let phase_deg = 180 / pi * ph(v(la))",
        "meas ac srf_hz when phase_deg=0 cross=1",
        "print srf_hz",
        ".endc",
        ".end",
    ]) + "\n", tmp_path)
    assert figures["srf_hz"] / 1e9 == pytest.approx(model.resonance_hz / 1e9, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:model:magic_capacitance")
def test_shunt_capacitance_against_magic(tmp_path, gds, kit, model):
    # Label the spiral and the shield in a copy, so Magic names their nets.
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("spiral")
    crossing = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("TopMetal2")))).bbox()
    centre = cell.bbox().center()
    right = (db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("TopMetal2")))) &
             db.Region(db.Box(centre.x, centre.y, crossing.right, centre.y + 10))).bbox()
    cell.shapes(layout.layer(*kit.layer("TopMetal2", "text"))).insert(
        db.Text("SPIRAL", db.Trans(right.right - 100, centre.y + 5)))
    labelled = tmp_path / "labelled.gds"
    layout.write(str(labelled))

    found = magic.capacitors(magic.extract(labelled, "spiral", tmp_path / "magic"))
    extracted = magic.total(found, "SPIRAL")
    assert model.shunt_f * 1e15 == pytest.approx(extracted * 1e15, rel=0.2), \
        f"model {model.shunt_f * 1e15:.1f} fF, Magic {extracted * 1e15:.1f} fF"


def test_design_spiral_meets_the_resonance_budget(tmp_path, kit):
    # at least 20 GHz of self-resonance, four times the bandwidth
    layout = db.Layout()
    layout.dbu = 0.001
    drawing.draw(layout, drawing.read_design(DESIGN), kit)
    path = tmp_path / "spiral.gds"
    layout.write(str(path))
    resonance = load_spiral(path, kit).resonance_hz / 1e9
    print(f"SRF of the design's spiral: {resonance:.2f} GHz")
    assert resonance >= 20


def test_report_table(tmp_path, gds, model, capsys):
    from cicala import model_report
    text = model_report.table(model, "spiral.gds")
    body = [line for line in text.splitlines() if re.match(r"\| [\d.]+ \|", line)]
    assert len(body) == len(model_report.FREQUENCIES_GHZ)
    # the 2 GHz row against the hand R of eq. 4 above and the model's own Q
    frequency, _, resistance, quality, loss = model_report.rows(model, (2,))[0]
    assert quality == pytest.approx(float(model.quality(2e9)), rel=1e-9)
    assert loss == pytest.approx(6.276, rel=0.01)
    assert model_report.main([str(gds), str(tmp_path / "report")]) == 0
    assert (tmp_path / "report/spiral_model.png").stat().st_size > 1000
    assert model_report.main([str(tmp_path / "none.gds"), str(tmp_path / "report")]) == 1
    assert "none.gds: no such file" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:loss:ladder_resistance")
def test_report_quality_against_hand_calculation(model):
    from cicala import model_report
    # the 2 GHz row against the hand Q of 4.99 above
    assert model_report.rows(model, (2,))[0][3] == pytest.approx(4.99, rel=0.1)
