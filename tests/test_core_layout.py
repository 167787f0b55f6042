import collections
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cicala.design import DesignError, load_design
from cicala.kit import load_kit
from cicala.layout import core

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/first_cut.sized.toml"

# the default leads, and LB over LA as the spiral draws them, which mirrors the block
LEADS = [core.Pads(), core.Pads(core.Lead("TopMetal2", 54.14, 59.14), core.Lead("TopMetal1", 82.14, 87.14),
                                core.Lead("Metal1", 5.0, 10.0))]


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def design(kit):
    return load_design(RECORD, kit)


@pytest.fixture(scope="module", params=LEADS, ids=["la_over_lb", "lb_over_la"])
def pads(request):
    return request.param


@pytest.fixture(scope="module")
def gds(tmp_path_factory, kit, design, pads):
    layout = db.Layout()
    core.draw_core(layout, design, kit, pads)
    path = tmp_path_factory.mktemp("core") / "tia_core.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def read_back(gds, kit):
    core.load_library(kit)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def cell(read_back):
    return read_back.cell(core.CELL)


def region(cell, kit, name, purpose="drawing"):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name, purpose)))).merged()


def micron(text):
    assert text.endswith("u")
    return round(float(text[:-1]), 6)


def test_pcells_hold_the_record(cell, kit, design):
    found = collections.Counter()
    for instance in cell.each_inst():
        assert instance.is_pcell() and instance.cell.library().name() == core.LIBRARY
        values = instance.pcell_parameters_by_name()
        name = instance.cell.pcell_declaration().name()
        if name == "nmos":
            fingers = int(values["ng"])
            gates = region(instance.cell, kit, "GatPoly") & region(instance.cell, kit, "Activ")
            boxes = [polygon.bbox() for polygon in gates.each()]
            assert len(boxes) == fingers
            assert {(box.width(), box.height()) for box in boxes} == {(core.nm(micron(values["l"])),
                                                                       core.nm(micron(values["w"]) / fingers))}
            found["nmos", round(micron(values["w"]) / fingers, 6), fingers, micron(values["l"])] += 1
        elif name == "ptap1":
            found["ptap1"] += 1
        else:
            assert name == "rppd" and values["b"] == "0"
            body = region(instance.cell, kit, "PolyRes").bbox()
            assert (body.width(), body.height()) == (core.nm(micron(values["w"])), core.nm(micron(values["l"])))
            found["rppd", micron(values["w"]), micron(values["l"])] += 1
    assert found.pop("ptap1") == 5  # four sides of the guard ring and the tie between the transistors
    wanted = collections.Counter()
    for transistor in design.transistors.values():
        wanted["nmos", transistor.finger_width_um, transistor.fingers, transistor.length_um] += 1
    for resistor in design.resistors.values():
        wanted["rppd", resistor.width_um, resistor.length_um] += 1
    assert found == wanted


def test_ports_are_labelled_on_metal(cell, kit):
    layout = cell.layout()
    placed = {}
    for name in core.METALS:
        metal = region(cell, kit, name)
        for text in db.Texts(cell.shapes(layout.layer(*kit.layer(name, "text")))).each():
            point = text.position()
            if metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count():
                placed[text.string] = name
    assert set(placed) == set(core.LABELS)


def test_devices_keep_out_of_the_marker(cell, kit):
    assert cell.bbox().right == 0
    for name in core.DEVICE_LAYERS:
        shapes = region(cell, kit, name)
        if not shapes.is_empty():
            assert shapes.bbox().right <= -core.nm(core.KEEP_OUT_UM), name


def test_pads_meet_the_leads_on_the_edge(cell, kit, pads):
    edge = db.Region(db.Box(-1, cell.bbox().bottom - 1, 0, cell.bbox().top + 1))
    for lead in (pads.la, pads.lb, pads.shield):
        pieces = [polygon.bbox() for polygon in (region(cell, kit, lead.layer) & edge).each()]
        assert [(box.bottom, box.top) for box in pieces] == [(core.nm(lead.bottom_um), core.nm(lead.top_um))]


@pytest.mark.parametrize("bottom", [43.0, 46.0], ids=["overlap", "under_topmetal1_space"])
def test_leads_too_close_are_refused(kit, design, bottom):
    pads = core.Pads(la=core.Lead("TopMetal2", bottom, bottom + 5.0))
    with pytest.raises(core.LayoutError):
        core.draw_core(db.Layout(), design, kit, pads)


def test_a_bad_finger_width_is_refused(tmp_path, kit):
    path = tmp_path / "bad.toml"
    path.write_text(RECORD.read_text().replace("finger_width_um = 2.0", "finger_width_um = 0.25", 1))
    with pytest.raises(DesignError):
        load_design(path, kit)


def test_a_resistor_the_pcell_cannot_draw_is_refused(tmp_path, kit):
    path = tmp_path / "narrow.toml"
    path.write_text(RECORD.read_text().replace("ohms = 450\nwidth_um = 2.0", "ohms = 450\nwidth_um = 0.3"))
    design = load_design(path, kit)
    assert design.resistors["RF"].width_um == 0.3
    with pytest.raises(core.LayoutError):
        core.draw_core(db.Layout(), design, kit)


def test_the_kit_library_loads_beside_a_build_that_holds_its_scratch_names(tmp_path):
    """The kit's loader writes each pre-processed module to one name in the temporary
    folder and removes it again; a second build loading at the same moment holds that
    name. Here it is held by a folder, which fails any load that writes to it."""
    (tmp_path / "bondpad_code_pre.py").mkdir()
    script = "from cicala.kit import load_kit\nfrom cicala.layout import core\ncore.load_library(load_kit())\n"
    environment = dict(os.environ, TMPDIR=str(tmp_path), PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-c", script], env=environment, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "bondpad_code_pre.py").is_dir()
    assert not [p.name for p in tmp_path.iterdir() if p.name.startswith("cicala-pycell-")]


# ring ties
def test_tie_end_by_hand():
    # 11.9 um holds 35 contacts in 35 x 0.34 - 0.18 + 2 x 0.07 = 11.86 um, so half the spare 0.04 um
    # goes to each end and the first contact sits 0.07 + 0.02 um in
    assert core.tie_end(11900) == 90
    # a 1 um tie holds 3 contacts in 0.98 um
    assert core.tie_end(1000) == 80
    # the PCell's grid floors half of an odd spare of 55 nm to 25 nm
    assert core.tie_end(11915) == 95


@pytest.mark.parametrize("length", [1000, 11900, 11915, 11920, 38330])
def test_tie_end_against_the_pcell(kit, length):
    layout = db.Layout()
    layout.dbu = 0.001
    core.load_library(kit)
    tie = layout.create_cell("ptap1", core.LIBRARY, {"w": "1u", "l": core.size_text(length / 1000)})
    activ = db.Region(tie.begin_shapes_rec(layout.layer(*kit.layer("Activ")))).bbox()
    contacts = db.Region(tie.begin_shapes_rec(layout.layer(*kit.layer("Cont")))).bbox()
    assert activ.height() == length
    assert min(contacts.bottom - activ.bottom, activ.top - contacts.top) == core.tie_end(length)


def test_abutting_ties_clear_cnt_b():
    # just short of Cnt.b (95 + 80 nm), then at it (100 + 80 nm)
    assert core.abutting(11915, 1000, longer=True) == 11920
    assert core.abutting(11920, 1000, longer=True) == 11920
    # shortened, the tie loses its 35th contact at 11,855 nm and its ends open to 235 nm
    assert core.abutting(11915, 1000, longer=False) == 11855
    # a ring whose sides would be 11,915 nm long between 1 um ties grows by 5 nm
    assert core.ring_height(12915, 1000) == 13920


def test_a_tie_too_short_for_a_contact_is_refused():
    with pytest.raises(core.LayoutError):
        core.tie_end(250)


def test_a_middle_tap_short_of_the_sources_is_refused(kit, design, monkeypatch):
    shortest = core.abutting

    def short(length, width, longer):
        return 2000 if not longer else shortest(length, width, longer)

    monkeypatch.setattr(core, "abutting", short)
    with pytest.raises(core.LayoutError, match="short of the last source"):
        core.draw_core(db.Layout(), design, kit)
