import os
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from cicala import bench, gmid
from cicala.design import load_design
from cicala.kit import KitError, kit_root, load_kit
from cicala.layout import core

PROJECT = Path(__file__).resolve().parents[1]
ROOT = kit_root("ihp-sg13g2", os.environ.get("PDK_ROOT") or "/opt/pdk")
# the point that the single-device runs below check: L = 0.13 um, VDS = 0.6 V, VGS = 0.75 V, 2 um fingers
LENGTH, VDS, VGS, FINGER = 0.13, 0.6, 0.75, 2.0


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The typical corner at 27 C, both devices, every finger width, L and VDS."""
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build(folder, gmid.runs(corners=("mos_tt",), temperatures=(27.0,)), workers=2, root=ROOT)
    return folder


@pytest.fixture(scope="module")
def nmos(tables):
    return gmid.load(gmid.table_path(tables, "sg13_lv_nmos", "mos_tt", 27.0))


def single(tmp_path, name, body, device="sg13_lv_nmos"):
    """One device of 5 fingers of 2 um at the checked point, in a deck of its own."""
    lines = [f"* {name}", f".lib {ROOT / gmid.LIBRARY} mos_tt", ".temp 27",
             f"Vg g 0 dc {VGS} ac 1", f"Vd d 0 dc {VDS} ac 0",
             f"X1 d g 0 0 {device} w=10u l={LENGTH}u ng=5"] + body
    return bench.simulate("\n".join(lines) + "\n", tmp_path / name)


def test_cgg_against_a_separate_ac_run(tmp_path, nmos):
    # a decade sweep, read at 1 MHz rather than at the table's 10 MHz
    found = single(tmp_path, "cgg", [".control", "ac dec 10 1e6 1e8",
                                     "let cgg = imag(-vg#branch)[0] / (2 * pi * 1e6)", "print cgg", ".endc", ".end"])
    table = nmos.lookup("cgg_w", LENGTH, VDS, FINGER, vgs_v=VGS) * 10e-6
    print(f"Cgg: table {table * 1e15:.3f} fF, separate AC run {found['cgg'] * 1e15:.3f} fF")
    assert table == pytest.approx(found["cgg"], rel=0.01)
    assert 5e-15 < table < 50e-15


def test_ft_against_the_models_fug(tmp_path, nmos):
    found = single(tmp_path, "fug", [".control", "op", "let fug = @n.x1.nsg13_lv_nmos[fug]", "print fug",
                                     ".endc", ".end"])
    table = nmos.lookup("ft", LENGTH, VDS, FINGER, vgs_v=VGS)
    print(f"fT: table {table / 1e9:.2f} GHz, fug {found['fug'] / 1e9:.2f} GHz")
    assert table == pytest.approx(found["fug"], rel=0.05)


def test_gm_against_the_difference_of_id(nmos):
    current = nmos.curve("id_w", LENGTH, VDS, FINGER)
    ratio = nmos.curve("gm_id", LENGTH, VDS, FINGER)
    index = list(nmos.vgs_v).index(VGS)
    difference = (current[index + 1] - current[index - 1]) / 0.02
    gm = ratio[index] * current[index]
    print(f"gm/W: table {gm:.3f} S/m, difference of ID/W over 20 mV {difference:.3f} S/m")
    assert gm == pytest.approx(difference, rel=0.01)


def test_gamma_against_a_separate_noise_run(tmp_path, nmos):
    # the drain current through a 0 V source, read as a voltage by a noiseless CCVS
    body = ["Vs d2 d 0", "H1 out 0 Vs 1",
            ".control", "op", "let gm = @n.x1.nsg13_lv_nmos[gm]", "print gm",
            "noise v(out) vg lin 1 1e9 1e9", "let sid = onoise_spectrum ^ 2", "print sid", ".endc", ".end"]
    lines = [f"* gamma", f".lib {ROOT / gmid.LIBRARY} mos_tt", ".temp 27",
             f"Vg g 0 dc {VGS} ac 1", f"Vd d 0 dc {VDS}", f"X1 d2 g 0 0 sg13_lv_nmos w=10u l={LENGTH}u ng=5"] + body
    found = bench.simulate("\n".join(lines) + "\n", tmp_path / "gamma")
    gamma = found["sid"] / (4 * gmid.BOLTZMANN * 300.15 * found["gm"])
    table = nmos.lookup("gamma", LENGTH, VDS, FINGER, vgs_v=VGS)
    print(f"gamma: table {table:.4f}, separate noise run {gamma:.4f}")
    assert table == pytest.approx(gamma, rel=0.02)
    assert 0.3 < table < 3


def test_pmos_currents_flow_the_right_way(tmp_path):
    run = gmid.Run("sg13_lv_pmos", "mos_tt", 27.0, FINGER, lengths_um=(LENGTH,), vds_v=(VDS,))
    values = gmid.simulate(run, tmp_path / "pmos", ROOT)
    index = list(gmid.VGS_V).index(VGS)

    # out of the drain, and more of it as the gate goes down; capacitances positive
    assert values["id"][index] < -1e-5
    assert values["gm"][index] > 0 and values["gds"][index] > 0
    for name in ("cgg", "cgd", "cdd", "sid"):
        assert values[name][index] > 0, name
    found = gmid.quantities(run, values)
    assert found["id_w"][0, 0, index] > 0 and found["gm_id"][0, 0, index] > 0


@pytest.mark.parametrize("order", [1, -1], ids=["peak_late", "peak_early"])
def test_falling_branch_starts_at_the_greatest_gm_id(order):
    ratio = np.array([4.0, 9.0, 21.0, 17.0, 12.0, 7.0, 6.5])[::order]
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])[::order]
    axis, picked = gmid.falling_branch(ratio, values)
    if order == 1:
        assert list(axis) == [6.5, 7.0, 12.0, 17.0, 21.0] and list(picked) == [7.0, 6.0, 5.0, 4.0, 3.0]
    else:
        assert list(axis) == [4.0, 9.0, 21.0] and list(picked) == [1.0, 2.0, 3.0]


def test_lookup_in_gm_id_and_outside(nmos):
    ratio = nmos.curve("gm_id", LENGTH, VDS, FINGER)
    peak = np.nanmax(ratio)
    index = list(nmos.vgs_v).index(VGS)
    assert nmos.lookup("id_w", LENGTH, VDS, FINGER, gm_id=float(ratio[index])) == \
        pytest.approx(nmos.curve("id_w", LENGTH, VDS, FINGER)[index], rel=1e-9)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        nmos.lookup("id_w", LENGTH, VDS, FINGER, gm_id=float(peak) + 0.5)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        nmos.lookup("id_w", LENGTH, VDS, FINGER, vgs_v=1.25)
    with pytest.raises(gmid.GmidError, match="not on the table's axis"):
        nmos.lookup("id_w", 0.15, VDS, FINGER, vgs_v=VGS)


def test_header_names_corner_temperature_and_kit(nmos):
    assert (nmos.device, nmos.corner, nmos.temperature_c) == ("sg13_lv_nmos", "mos_tt", 27.0)
    assert re.match(r"ihp-sg13g2 .*cornerMOSlv.lib sha256 [0-9a-f]{16}$", nmos.kit)
    assert list(nmos.finger_width_um) == [1.0, 2.0, 4.0]
    assert nmos.arrays["gm_id"].shape == (3, 5, 3, 121)


def test_committed_summary_is_this_sweep(tables, tmp_path):
    written = gmid.summary(tables, tmp_path / "summary.csv")
    assert written.read_text() == (PROJECT / "doc" / "gmid_typical.csv").read_text()


def test_missing_corner_library_is_an_error(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(gmid.GmidError, match="no cornerMOSlv library"):
        gmid.deck(gmid.Run("sg13_lv_nmos", "mos_tt", 27.0, 1.0), kit)
    with pytest.raises(gmid.GmidError, match="unknown corner"):
        gmid.deck(gmid.Run("sg13_lv_nmos", "mos_typ", 27.0, 1.0), ROOT)


def test_made_up_kit_is_an_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit_root("nokit", "/opt/pdk")


def test_garbled_raw_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n\x00\x01")
    with pytest.raises(gmid.GmidError, match="lists 1 of 2 variables"):
        gmid.read_raw(path)
    path.write_bytes(b"\x89PNG not a raw file")
    with pytest.raises(gmid.GmidError, match="no Binary"):
        gmid.read_raw(path)
    with pytest.raises(gmid.GmidError, match="no such file"):
        gmid.read_raw(tmp_path / "none.raw")


def test_truncated_raw_file_is_an_error(tmp_path):
    run = gmid.Run("sg13_lv_nmos", "mos_tt", 27.0, FINGER, lengths_um=(LENGTH,), vds_v=(VDS,))
    gmid.simulate(run, tmp_path / "run", ROOT)
    data = (tmp_path / "run" / "gate.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(gmid.GmidError, match="bytes of data"):
        gmid.read_raw(tmp_path / "short.raw")


def test_record_schematic_and_layout_agree_on_fingers():
    design = load_design(PROJECT / "designs" / "tia150.sized.toml", load_kit())
    schematic = (PROJECT / "cells" / "tia_core.spice").read_text()
    layout = db.Layout()
    layout.dbu = 0.001
    kit = load_kit()
    core.draw_core(layout, design, kit)
    gates = layout.layer(*kit.layer("GatPoly"))
    activ = layout.layer(*kit.layer("Activ"))
    drawn = [cell for cell in layout.each_cell() if cell.is_pcell_variant() and
             cell.pcell_declaration().name() == "nmos"]
    assert drawn
    for name in ("M1", "M3"):
        device = design.transistors[name]
        line = re.search(rf"^X{name} .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", schematic, re.M)
        assert line, name
        width, count = float(line.group(1)), int(line.group(3))
        assert count == device.fingers and width / count == pytest.approx(device.finger_width_um), name
    for cell in drawn:
        fingers = len(list(db.Region(cell.begin_shapes_rec(gates)).merged().each()))
        finger_width = db.Region(cell.begin_shapes_rec(activ)).merged().bbox().height() / 1000
        assert (fingers, finger_width) in {(design.transistors[name].fingers, design.transistors[name].finger_width_um)
                                           for name in ("M1", "M3")}
