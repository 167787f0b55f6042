import math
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
# an inner finger as Magic writes it in build/extracted/tia_core.spice
MAGIC = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0"

# Cgd and Cgg per width in fF/um at the point above, 10 MHz, as doc/gmid.md gives them
DESCRIPTIONS = {
    "schematic": ("sg13_lv_nmos w=60u l=0.13u ng=30", 60.0, 0.4329, 1.3245),
    "old_tables": ("sg13_lv_nmos w=10u l=0.13u ng=5", 10.0, 0.4660, 1.3909),
    "magic": (MAGIC, 2.0, 0.4944, 1.2887),
}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The typical corner at 27 C and L = 0.13 um, both devices, every finger width and VDS."""
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build(folder, gmid.runs(corners=("mos_tt",), temperatures=(27.0,), lengths=(LENGTH,)), workers=2, root=ROOT)
    return folder


@pytest.fixture(scope="module")
def nmos(tables):
    return gmid.load(gmid.table_path(tables, "sg13_lv_nmos", "mos_tt", 27.0), "sg13_lv_nmos")


def single(tmp_path, name, body, vds=VDS, vgs=VGS, line=MAGIC, drain_ac=0):
    """One device at one bias, in a deck of its own."""
    lines = [f"* {name}", f".lib {ROOT / gmid.LIBRARY} mos_tt", ".temp 27",
             f"Vg g 0 dc {vgs} ac {1 - drain_ac}", f"Vd d 0 dc {vds} ac {drain_ac}", f"X1 d g 0 0 {line}"] + body
    return bench.simulate("\n".join(lines) + "\n", tmp_path / name)


def test_lookup_between_vds_points_against_one_device_run(tmp_path, nmos):
    # between the VDS points 0.6 and 0.7 V and between the VGS points 0.70 and 0.71 V
    vds, vgs = 0.65, 0.705
    found = single(tmp_path, "between", [".control", "op", "let id = -vd#branch", "let gm = @n.x1.nsg13_lv_nmos[gm]",
                                         "print id gm", ".endc", ".end"], vds=vds, vgs=vgs)
    current = nmos.lookup("id_w", LENGTH, vds, FINGER, vgs_v=vgs) * FINGER * 1e-6
    gm = nmos.lookup("gm_id", LENGTH, vds, FINGER, vgs_v=vgs) * current
    print(f"ID: table {current * 1e6:.3f} uA, run {found['id'] * 1e6:.3f} uA; "
          f"gm: table {gm * 1e3:.4f} mS, run {found['gm'] * 1e3:.4f} mS")
    assert current == pytest.approx(found["id"], rel=0.01)
    assert gm == pytest.approx(found["gm"], rel=0.02)


def test_vdss_against_the_model(tmp_path, nmos):
    found = single(tmp_path, "vdss", [".control", "op", "let vdss = @n.x1.nsg13_lv_nmos[vdss]", "print vdss",
                                      ".endc", ".end"])
    table = nmos.lookup("vdss", LENGTH, VDS, FINGER, vgs_v=VGS)
    print(f"VDS,sat: table {table:.4f} V, model {found['vdss']:.4f} V")
    assert table == pytest.approx(found["vdss"], rel=1e-3)
    assert 0.1 < table < VDS


def test_cgd_against_an_ac_run_in_the_magic_description(tmp_path, nmos):
    # drain driven, read at 1 MHz rather than at the table's 10 MHz
    found = single(tmp_path, "cgd", [".control", "ac dec 10 1e6 1e8",
                                     "let cgd = imag(vg#branch)[0] / (2 * pi * 1e6)", "print cgd", ".endc", ".end"],
                   drain_ac=1)
    table = nmos.lookup("cgd_w", LENGTH, VDS, FINGER, vgs_v=VGS) * FINGER * 1e-6
    print(f"Cgd: table {table * 1e15:.4f} fF, separate AC run {found['cgd'] * 1e15:.4f} fF")
    assert table == pytest.approx(found["cgd"], rel=0.01)


def test_cgg_against_a_separate_ac_run(tmp_path, nmos):
    found = single(tmp_path, "cgg", [".control", "ac dec 10 1e6 1e8",
                                     "let cgg = imag(-vg#branch)[0] / (2 * pi * 1e6)", "print cgg", ".endc", ".end"])
    table = nmos.lookup("cgg_w", LENGTH, VDS, FINGER, vgs_v=VGS) * FINGER * 1e-6
    print(f"Cgg: table {table * 1e15:.4f} fF, separate AC run {found['cgg'] * 1e15:.4f} fF")
    assert table == pytest.approx(found["cgg"], rel=0.01)
    assert 1e-15 < table < 10e-15


@pytest.mark.parametrize("description", DESCRIPTIONS)
def test_capacitances_per_width_in_three_descriptions(tmp_path, nmos, description):
    line, width, cgd, cgg = DESCRIPTIONS[description]
    omega = 2 * math.pi * 1e7
    found = single(tmp_path, description,
                   [".control", "ac lin 1 1e7 1e7", f"let cgd = imag(vg#branch) / {omega!r}", "print cgd",
                    "alter vd ac=0", "alter vg ac=1", "ac lin 1 1e7 1e7", f"let cgg = imag(-vg#branch) / {omega!r}",
                    "print cgg", ".endc", ".end"], line=line, drain_ac=1)
    found_cgd, found_cgg = found["cgd"] / width * 1e15, found["cgg"] / width * 1e15
    print(f"{description}: Cgd {found_cgd:.4f} fF/um, Cgg {found_cgg:.4f} fF/um")
    assert found_cgd == pytest.approx(cgd, rel=0.002)
    assert found_cgg == pytest.approx(cgg, rel=0.002)
    if description == "magic":
        assert nmos.lookup("cgd_w", LENGTH, VDS, FINGER, vgs_v=VGS) * 1e9 == pytest.approx(found_cgd, rel=1e-3)
        assert nmos.lookup("cgg_w", LENGTH, VDS, FINGER, vgs_v=VGS) * 1e9 == pytest.approx(found_cgg, rel=1e-3)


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
    lines = ["* gamma", f".lib {ROOT / gmid.LIBRARY} mos_tt", ".temp 27",
             f"Vg g 0 dc {VGS} ac 1", f"Vd d 0 dc {VDS}", f"X1 d2 g 0 0 {MAGIC}"] + body
    found = bench.simulate("\n".join(lines) + "\n", tmp_path / "gamma")
    gamma = found["sid"] / (4 * gmid.BOLTZMANN * 300.15 * found["gm"])
    table = nmos.lookup("gamma", LENGTH, VDS, FINGER, vgs_v=VGS)
    print(f"gamma: table {table:.4f}, separate noise run {gamma:.4f}")
    assert table == pytest.approx(gamma, rel=0.02)
    assert 0.3 < table < 3


def test_pmos_currents_flow_the_right_way(tmp_path, tables):
    run = gmid.Run("sg13_lv_pmos", "mos_tt", 27.0, FINGER, lengths_um=(LENGTH,), vds_v=(VDS,))
    values = gmid.simulate(run, tmp_path / "pmos", ROOT)
    index = list(gmid.VGS_V).index(VGS)

    # out of the drain, and more of it as the gate goes down; capacitances and VDS,sat positive
    assert values["id"][index] < -1e-6
    assert values["gm"][index] > 0 and values["gds"][index] > 0
    for name in ("cgg", "cgd", "cdd", "sid", "vdss"):
        assert values[name][index] > 0, name
    found = gmid.quantities(run, values)
    assert found["id_w"][0, 0, index] > 0 and found["gm_id"][0, 0, index] > 0
    pmos = gmid.load(gmid.table_path(tables, "sg13_lv_pmos", "mos_tt", 27.0), "sg13_lv_pmos")
    assert pmos.lookup("vdss", LENGTH, VDS, FINGER, vgs_v=VGS) == pytest.approx(values["vdss"][index], rel=1e-9)


def test_lookup_many_against_lookup(nmos):
    vds = np.array([[0.1, 0.65, 1.2], [0.33, 0.9, 0.47]])
    vgs = np.array([[0.0, 0.705, 1.2], [0.5, 0.333, 0.91]])
    found = nmos.lookup_many("id_w", LENGTH, FINGER, vds, vgs)
    assert found.shape == vds.shape
    for place in np.ndindex(vds.shape):
        assert found[place] == pytest.approx(nmos.lookup("id_w", LENGTH, vds[place], FINGER, vgs_v=vgs[place]),
                                             rel=1e-12)
    assert found[0, 1] > 0 and found[0, 1] != found[1, 1]


@pytest.mark.parametrize("axis", ["vds", "vgs"])
@pytest.mark.parametrize("place", [0, -1])
def test_lookup_many_outside_the_axes_is_an_error(nmos, axis, place):
    vds, vgs = np.full(4, 0.6), np.full(4, 0.75)
    (vds if axis == "vds" else vgs)[place] = 1.25
    with pytest.raises(gmid.GmidError, match="outside the table"):
        nmos.lookup_many("id_w", LENGTH, FINGER, vds, vgs)


@pytest.mark.parametrize("vds", [0.05, 1.25])
def test_vds_off_the_table_is_an_error(nmos, vds):
    with pytest.raises(gmid.GmidError, match=rf"VDS = {vds:g} is outside the table \(0.1 to 1.2\)"):
        nmos.lookup("id_w", LENGTH, vds, FINGER, vgs_v=VGS)
    with pytest.raises(gmid.GmidError, match="VDS .* is outside the table"):
        nmos.lookup("id_w", LENGTH, vds, FINGER, gm_id=10.0)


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
    with pytest.raises(gmid.GmidError, match="not on the table's axis"):
        nmos.lookup("id_w", LENGTH, VDS, 3.0, vgs_v=VGS)


def test_header_names_corner_temperature_and_kit(nmos):
    assert (nmos.device, nmos.corner, nmos.temperature_c) == ("sg13_lv_nmos", "mos_tt", 27.0)
    assert re.match(r"ihp-sg13g2 .*cornerMOSlv.lib sha256 [0-9a-f]{16}$", nmos.kit)
    assert list(nmos.finger_width_um) == [1.0, 2.0, 4.0]
    assert list(nmos.vds_v) == [pytest.approx(0.1 * step) for step in range(1, 13)]
    assert nmos.arrays["vdss"].shape == nmos.arrays["gm_id"].shape == (3, 1, 12, 121)


def test_committed_summary_is_this_sweep(tables, tmp_path):
    written = gmid.summary(tables, tmp_path / "summary.csv")
    committed = PROJECT / "doc" / "gmid_typical.csv"
    assert written.read_text() == committed.read_text()
    assert committed.read_text().startswith("# Generated by make gmid")
    assert committed.stat().st_size < 300_000


def test_sizing_reads_the_cubes_pairs_and_the_range():
    selection = gmid.sizing_runs(PROJECT / "designs" / "tia150.toml")
    pairs = {(run.corner, run.temperature_c) for run in selection}
    # the cube holds every pair of the corner set's members, so the union is the cube's 15
    assert pairs == {(corner, temperature) for corner in gmid.CORNERS for temperature in (-40.0, 27.0, 85.0)}
    assert {run.device for run in selection} == {"sg13_lv_nmos"}
    assert {run.finger_width_um for run in selection} == {1.0, 2.0, 4.0}
    assert {length for run in selection for length in run.lengths_um} == {0.13, 0.18, 0.25}
    assert len(selection) == 15 * 3 * 3 * 2 and {len(run.points()) for run in selection} == {726}


def test_sizing_pairs_are_the_union_of_members_and_cube(tmp_path):
    # a cube of one point that no member holds, beside the members' seven pairs
    text = (PROJECT / "designs" / "corners.toml").read_text()
    cube = text[text.index("[cube]"):]
    corner_set = tmp_path / "corners.toml"
    corner_set.write_text(text.replace(cube, '[cube]\nprocesses = ["tt"]\ntemperatures = [-40]\nsupplies = [1.2]\n'
                                             'passives = ["typ"]\n'))
    design = tmp_path / "design.toml"
    design.write_text((PROJECT / "designs" / "tia150.toml").read_text().replace(
        'corner_set = "designs/corners.toml"', f'corner_set = "{corner_set}"'))
    pairs = {(run.corner, run.temperature_c) for run in gmid.sizing_runs(design)}
    assert pairs == {("mos_tt", 27.0), ("mos_ss", 85.0), ("mos_ff", -40.0), ("mos_ss", -40.0), ("mos_ff", 85.0),
                     ("mos_sf", 27.0), ("mos_fs", 27.0), ("mos_tt", -40.0)}


def test_pcell_inner_diffusion_is_the_tables(tmp_path):
    # three fingers of 1 and 4 um in the kit's own PCells: the middle diffusions are shared
    kit = load_kit()
    core.load_library(kit)
    for device in ("nmos", "pmos"):
        for finger in (1.0, 4.0):
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(device, core.LIBRARY, {"w": f"{3 * finger:g}u", "l": "0.13u", "ng": "3"})
            gates = sorted((polygon.bbox() for polygon in
                            db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly")))).merged().each()),
                           key=lambda box: box.left)
            activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ")))).merged().bbox()
            gaps = {gates[index + 1].left - gates[index].right for index in range(len(gates) - 1)}
            ends = {gates[0].left - activ.left, activ.right - gates[-1].right}
            assert len(gates) == 3 and gaps == {round(2000 * gmid.DIFFUSION_UM)}, (device, finger)
            # the row's end fingers, which the tables leave out: 0.68p and 4.68u at 2 um
            assert ends == {340} and activ.height() == round(1000 * finger), (device, finger)


def test_missing_corner_library_is_an_error(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(gmid.GmidError, match="no cornerMOSlv library"):
        gmid.deck(gmid.Run("sg13_lv_nmos", "mos_tt", 27.0, 1.0), kit)


def test_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown corner 'mos_typ'"):
        gmid.deck(gmid.Run("sg13_lv_nmos", "mos_typ", 27.0, 1.0), ROOT)
    with pytest.raises(gmid.GmidError, match="unknown corner 'mos_typ'"):
        gmid.runs(corners=("mos_typ",))
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.load(gmid.table_path(tmp_path, "sg13_lv_nmos", "mos_typ", 27.0))


def test_made_up_kit_is_an_error(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit_root("nokit", "/opt/pdk")
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.build(tmp_path, gmid.runs(corners=("mos_tt",), temperatures=(27.0,), lengths=(LENGTH,)), kit="nokit")
    assert not list(tmp_path.iterdir())


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.load(gmid.table_path(tmp_path, "sg13_lv_nmos", "mos_tt", 27.0))


def test_garbled_table_is_an_error(tmp_path, nmos):
    path = gmid.table_path(tmp_path, "sg13_lv_nmos", "mos_tt", 27.0)
    path.write_bytes(b"\x89PNG not a table")
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.load(path)
    path.write_bytes(nmos.path.read_bytes()[:5000])
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.load(path)

    with np.load(nmos.path) as data:
        fields = {name: data[name] for name in data.files}
    np.savez(path, **{name: value for name, value in fields.items() if name != "vdss"})
    with pytest.raises(gmid.GmidError, match="has no vdss"):
        gmid.load(path)
    np.savez(path, **dict(fields, vdss=fields["vdss"][:, :, :6]))
    with pytest.raises(gmid.GmidError, match="vdss is shaped"):
        gmid.load(path)


def test_wrong_device_is_an_error(tmp_path, nmos):
    with pytest.raises(gmid.GmidError, match="holds sg13_lv_nmos, not sg13_lv_pmos"):
        gmid.load(nmos.path, "sg13_lv_pmos")
    renamed = gmid.table_path(tmp_path, "sg13_lv_pmos", "mos_tt", 27.0)
    renamed.write_bytes(nmos.path.read_bytes())
    with pytest.raises(gmid.GmidError, match="which its name does not say"):
        gmid.load(renamed)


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


def test_truncated_raw_file_is_an_error(tmp_path, tables):
    run = gmid.runs(("sg13_lv_nmos",), ("mos_tt",), (27.0,), (FINGER,), (LENGTH,))[0]
    data = (tables / "runs" / run.name / "gate.raw").read_bytes()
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
