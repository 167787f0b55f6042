import shutil

import pytest

import pypdf

from cicala.kit import (ITF, PROCESS_SPEC, KitError, kit_root, load_kit, parse_metal_tc, parse_substrate, read_itf,
                        read_layers, read_metal_tc, read_rppd, read_rppd_model, read_substrate, stack)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def test_tm2_isolation_is_tiltm2(kit):
    # oxTopMetal1 (4.8 um) holds TopMetal1 (2.0 um); TopMetal2 sits on its top
    assert kit.isolation_um("TopMetal1", "TopMetal2") == pytest.approx(4.8 - 2.0, abs=1e-9)
    assert kit.isolation_um("TopMetal1", "TopMetal2") == pytest.approx(2.8, abs=1e-9)


def test_tm2_height_over_substrate(kit):
    hand = 4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64 + 0.04 + 0.4 + 0.4
    print(f"TopMetal2 bottom over substrate: {kit.height_um('TopMetal2'):.3f} um, hand sum {hand:.3f} um")
    assert kit.height_um("TopMetal2") == pytest.approx(hand, abs=1e-9)


def test_tm2_over_metal1_shield(kit):
    # 0.5 um of ox1 over Metal1, three 1.03 um oxides, ox5 and oxTopMetal1
    assert kit.isolation_um("Metal1", "TopMetal2") == pytest.approx(0.5 + 3 * 1.03 + 1.34 + 4.8, abs=1e-9)


def test_oxide_permittivity_in_series(kit):
    # Activ's top at 0.798 um to Metal1 at 1.48 um: 0.002 um of fox (3.95), 0.04 um of
    # nitride (6.5) and 0.64 um of dummyOx (4.1) in series give 0.682 / 0.16276 = 4.190.
    thickness, permittivity = kit.oxide_between("Activ", "Metal1")
    assert thickness == pytest.approx(0.682, abs=1e-9)
    assert permittivity == pytest.approx(4.190, abs=1e-3)
    assert kit.oxide_between("Metal1", "TopMetal2") == pytest.approx((9.73, 4.1), abs=1e-9)


def test_conductor_and_via_values(kit):
    tm2 = kit.conductor("TopMetal2")
    assert (tm2.thickness_um, tm2.sheet_ohm) == (3.0, 0.011)
    assert kit.via("TopVia2").ohms == 1.1
    assert kit.via("TopVia2").lower == "TopMetal1"


def test_layer_map(kit):
    assert kit.layer("TopMetal2") == (134, 0)
    assert kit.layer("IND") == (27, 0)
    assert kit.layer("IND", "pin") == (27, 2)
    assert kit.layer("IND", "text") == (27, 25)
    assert kit.layer("TEXT") == (63, 0)


def test_missing_layer_names_it(kit):
    with pytest.raises(KitError, match="TopMetal9.drawing"):
        kit.layer("TopMetal9")
    with pytest.raises(KitError, match="TopMetal9"):
        kit.conductor("TopMetal9")


def test_rppd_length(kit):
    rppd = read_rppd(kit.root)
    assert rppd.sheet_ohm == 260.0
    assert (rppd.width_offset_um, rppd.model_width_offset_um) == (0.006, 0.006)
    # 200 Ohm at 4 um: 8.75 Ohm at each end, 182.5 Ohm of body, 2.80 squares of the 4.012 um that the
    # model sees
    assert rppd.length_um(200, 4.0) == pytest.approx(182.5 * 4.012 / 260, rel=1e-9)
    with pytest.raises(ValueError):
        rppd.length_um(10, 4.0)


@pytest.mark.parametrize("ohms, width", [(894, 0.5), (146, 4.3), (40, 5.1)])
def test_rppd_length_against_the_model_description(kit, ohms, width):
    # The drawn length is read back through the r3_cmc description at 27 C; at 0.5 um the second
    # width offset alone is worth 1.2 percent.
    length = read_rppd(kit.root).length_um(ohms, width)
    assert read_rppd_model(kit.root, "typ").ohms(length, width, 27) == pytest.approx(ohms, rel=1e-6)


def _rppd_run(tmp_path, corner, temp):
    """One rppd of 2 um by 3.2 um at a corner and temperature: DC resistance, then the terminal capacitance."""
    from cicala import bench

    root = load_kit().root
    text = "\n".join([f"* rppd at res_{corner}, {temp} C",
                      f".lib {root / 'libs.tech/ngspice/models/cornerRES.lib'} res_{corner}",
                      f".temp {temp}",
                      "V1 a 0 dc 0.1 ac 1", "V2 b 0 dc 0", "Vb bn 0 dc 0",
                      "X1 a b bn rppd w=2u l=3.2u b=0",
                      ".control", "op", "let ohms = -0.1 / i(V1)", "print ohms",
                      "ac lin 1 1e9 1e9", "let farads = imag(i(Vb)) / (2 * pi * 1e9)", "print farads",
                      ".endc", ".end"])
    return bench.simulate(text + "\n", tmp_path / f"rppd_{corner}_{temp}")


@pytest.mark.parametrize("corner, temp", [("typ", 27), ("wcs", 85), ("bcs", -40)])
def test_rppd_model_against_ngspice(tmp_path, kit, corner, temp):
    model = read_rppd_model(kit.root, corner)
    found = _rppd_run(tmp_path, corner, temp)
    ohms, farads = model.ohms(3.2, 2.0, temp), model.end_farads(3.2, 2.0)
    print(f"res_{corner}, {temp} C: {ohms:.3f} Ohm against {found['ohms']:.3f}; "
          f"{farads * 1e15:.4f} fF against {found['farads'] * 1e15:.4f}")
    assert ohms == pytest.approx(found["ohms"], rel=2e-4)
    assert farads == pytest.approx(found["farads"], rel=0.01)


def test_rppd_model_by_hand(kit):
    # typ at 85 C: 260 x 3.2 / 2.012 x (1 + 170e-6 x 58 + 0.4e-6 x 58^2) + 2 x 17.5 x (1 - 950e-6 x 58)
    hand = 260 * 3.2 / 2.012 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2) + 35 * (1 - 950e-6 * 58)
    assert read_rppd_model(kit.root, "typ").ohms(3.2, 2.0, 85) == pytest.approx(hand, rel=1e-9)
    # each end: 90 aF/um2 over half of (3.2 + 0.86) x 2 um, 25 aF/um over 3.2 + 0.86 + 2 um
    assert read_rppd_model(kit.root, "typ").end_farads(3.2, 2.0) == pytest.approx(0.5169e-15, rel=1e-6)
    assert read_rppd_model(kit.root, "bcs").sheet_ohm == 234.0
    assert read_rppd_model(kit.root, "wcs").sheet_ohm == 286.0


def test_rppd_model_unknown_corner(kit):
    with pytest.raises(KitError, match="res_mid"):
        read_rppd_model(kit.root, "mid")
    # res_typ_mismatch must not pass for a corner 'typ_m'
    with pytest.raises(KitError, match="res_typ_m"):
        read_rppd_model(kit.root, "typ_m")


def test_rppd_model_missing_library(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        read_rppd_model(tmp_path, "typ")


def test_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_missing_itf_fails(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        stack(tmp_path / "absent.itf")


def _itf_copy(kit, tmp_path, old, new):
    path = tmp_path / "stack.itf"
    text = (kit.root / ITF).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_garbled_line_fails(kit, tmp_path):
    path = _itf_copy(kit, tmp_path, "CONDUCTOR TopMetal1         {THICKNESS=2.0", "CONDUCTOR TopMetal1         {THICKNESS=2.0.0")
    with pytest.raises(KitError, match=r"stack.itf:\d+: THICKNESS"):
        stack(path)


def test_unreadable_line_fails(kit, tmp_path):
    path = _itf_copy(kit, tmp_path, "DIELECTRIC ox5", "DIELECTRC ox5")
    with pytest.raises(KitError, match="cannot read"):
        read_itf(path)


def test_missing_key_fails(kit, tmp_path):
    path = _itf_copy(kit, tmp_path, "RPSQ=0.018", "")
    with pytest.raises(KitError, match="missing RPSQ"):
        stack(path)


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        read_layers(tmp_path / "absent.lyp")
    empty = tmp_path / "empty.lyp"
    empty.write_text("<layer-properties></layer-properties>")
    with pytest.raises(KitError, match="no layer entries"):
        read_layers(empty)


def test_missing_rppd_section(kit, tmp_path):
    root = tmp_path / "kit"
    models = root / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    shutil.copy(kit.root / "libs.tech/ngspice/models/resistors_mod.lib", models)
    (models / "cornerRES.lib").write_text("* no sections\n")
    with pytest.raises(KitError, match="res_typ"):
        read_rppd(root)


def test_rppd_card_without_xw(kit, tmp_path):
    root = tmp_path / "kit"
    models = root / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    shutil.copy(kit.root / "libs.tech/ngspice/models/cornerRES.lib", models)
    text = (kit.root / "libs.tech/ngspice/models/resistors_mod.lib").read_text()
    (models / "resistors_mod.lib").write_text(text.replace("+xw=0.006", "+xwidth=0.006"))
    with pytest.raises(KitError, match="no xw"):
        read_rppd(root)


def test_drc_rule(kit):
    assert kit.drc_rule("TM2_a") == 2.0
    assert kit.drc_rule("TM2_bR") == 5.0
    with pytest.raises(KitError, match="no rule TM2_zz"):
        kit.drc_rule("TM2_zz")


def test_drc_rule_missing_tables(kit, tmp_path):
    import dataclasses
    with pytest.raises(KitError, match="no such file"):
        dataclasses.replace(kit, root=tmp_path).drc_rule("TM2_a")


# Substrate resistivity

def test_substrate_resistivity(kit):
    # Process specification, section 2.13: RSBLK 37.5, 50 and 62.5 Ohm cm; section 1.2: eR = 11.9
    substrate = kit.substrate()
    assert (substrate.minimum_ohm_cm, substrate.target_ohm_cm, substrate.maximum_ohm_cm) == (37.5, 50.0, 62.5)
    assert substrate.permittivity == 11.9


def test_substrate_missing_file(tmp_path):
    with pytest.raises(KitError, match="absent.pdf: no such file"):
        read_substrate(tmp_path / "absent.pdf")


def test_substrate_garbled_pdf(kit, tmp_path):
    garbled = tmp_path / "garbled.pdf"
    garbled.write_bytes((kit.root / PROCESS_SPEC).read_bytes()[:2000])
    with pytest.raises(KitError, match="garbled.pdf: cannot read"):
        read_substrate(garbled)


def test_substrate_pdf_without_the_key(tmp_path):
    blank = tmp_path / "blank.pdf"
    writer = pypdf.PdfWriter()
    writer.add_blank_page(width=595, height=842)
    with blank.open("wb") as stream:
        writer.write(stream)
    with pytest.raises(KitError, match="blank.pdf: 0 lines of RSBLK"):
        read_substrate(blank)


GOOD_RSBLK = "Substrate Resistivity RSBLK Wcm 37.5 50 62.5"
GOOD_SILICON = "eR = 11.9,  s = 20 Wcm\neR = 11.9, s =50 Wcm"


@pytest.mark.parametrize("text, words", [
    (f"{GOOD_RSBLK}\n{GOOD_RSBLK}\n{GOOD_SILICON}", "2 lines"),
    (f"Substrate Resistivity RSBLK kWcm 37.5 50 62.5\n{GOOD_SILICON}", "in 'kWcm'"),
    (f"Substrate Resistivity RSBLK Wcm 37.5 fifty 62.5\n{GOOD_SILICON}", "not numbers"),
    (f"Substrate Resistivity RSBLK Wcm 62.5 50 37.5\n{GOOD_SILICON}", "not a positive minimum"),
    (f"Substrate Resistivity RSBLK Wcm 0 50 62.5\n{GOOD_SILICON}", "not a positive minimum"),
    (GOOD_RSBLK, "silicon eR in the cross-section is missing"),
    (f"{GOOD_RSBLK}\neR = 11.9, s = 20 Wcm\neR = 11.7, s = 50 Wcm", "silicon eR in the cross-section is 11.7, 11.9"),
    (f"{GOOD_RSBLK}\neR = 11.9., s = 50 Wcm", "silicon eR 11.9. is not a number"),
])
def test_substrate_bad_text(text, words):
    with pytest.raises(KitError, match="^spec.pdf: ") as caught:
        parse_substrate(text, "spec.pdf")
    assert words in str(caught.value)


def test_substrate_good_text():
    substrate = parse_substrate(f"{GOOD_RSBLK}\n{GOOD_SILICON}", "spec.pdf")
    assert (substrate.target_ohm_cm, substrate.permittivity) == (50.0, 11.9)


# Temperature coefficients of the metals

def test_metal_temperature_coefficients(kit):
    # Process specification, section 2.13: TC1RSMET1 3400, TC1RSMET2 to 5 3500, TC1RSTM1 3700, TC1RSTM2 3800 ppm/K
    assert kit.metal_tc("TopMetal2") == pytest.approx(3.8e-3, rel=1e-12)
    assert kit.metal_tc("TopMetal1") == pytest.approx(3.7e-3, rel=1e-12)
    assert kit.metal_tc("Metal1") == pytest.approx(3.4e-3, rel=1e-12)
    assert kit.metal_tc("Metal5") == pytest.approx(3.5e-3, rel=1e-12)
    with pytest.raises(KitError, match="no temperature coefficient of GatPoly"):
        kit.metal_tc("GatPoly")


GOOD_TC = "\n".join(f"TC1RS{key} ppm/K {value} A.af" for key, value in
                    (("MET1", 3400), ("MET2", 3500), ("MET3", 3500), ("MET4", 3500), ("MET5", 3500), ("TM1", 3700),
                     ("TM2", 3800)))


def test_metal_temperature_coefficients_by_text():
    assert parse_metal_tc(GOOD_TC, "spec.pdf")["TopMetal2"] == pytest.approx(3.8e-3, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    (GOOD_TC.replace("TC1RSTM2 ppm/K 3800", "TC1RSTM2 ppm/K 38OO"), "TC1RSTM2 = 38OO is not a number"),
    (GOOD_TC.replace("TC1RSTM2 ppm/K 3800 A.af", ""), "no temperature coefficient of TopMetal2"),
    (GOOD_TC + "\nTC1RSTM1 ppm/K 3600", "two lines of TC1RSTM1"),
    ("", "no temperature coefficient of Metal1, Metal2"),
])
def test_metal_temperature_coefficients_bad_text(text, words):
    with pytest.raises(KitError, match="^spec.pdf: ") as caught:
        parse_metal_tc(text, "spec.pdf")
    assert words in str(caught.value)


def test_metal_temperature_coefficients_missing_file(tmp_path):
    with pytest.raises(KitError, match="absent.pdf: no such file"):
        read_metal_tc(tmp_path / "absent.pdf")
