import dataclasses
import time
from pathlib import Path

import klayout.db as db
import pytest

from cicala import area
from cicala.design import Resistor, Transistor, load_design
from cicala.kit import load_kit
from cicala.layout import core, top

ROOT = Path(__file__).resolve().parents[1]
FIRST_CUT = ROOT / "tests/cases/first_cut.sized.toml"
RECORDS = [FIRST_CUT, ROOT / "designs/tia150.sized.toml", ROOT / "tests/cases/second_design.sized.toml",
           ROOT / "tests/cases/area_small_spiral.toml"]


def edges(box):
    return box.left, box.bottom, box.right, box.top


@pytest.fixture(scope="module")
def kit():
    kit = load_kit()
    core.load_library(kit)
    return kit


@pytest.fixture(scope="module")
def design(kit):
    return load_design(FIRST_CUT, kit)


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.mark.parametrize("finger, fingers, length", [(2.0, 30, 0.13), (0.3, 1, 0.5), (1.27, 7, 0.245), (5.0, 3, 0.135)])
def test_nmos_figures_match_the_pcell(kit, layout, finger, fingers, length):
    device = core.make_nmos(layout, kit, Transistor("M1", "sg13_lv_nmos", finger, fingers, length))
    assert (device.activ.left, device.activ.bottom) == (0, 0)
    assert area.nmos(Transistor("M1", "sg13_lv_nmos", finger, fingers, length)) == (
        device.activ.width(), device.activ.height(), device.gates[0].top)


@pytest.mark.parametrize("width, length", [(4.0, 9.235), (0.5, 0.5), (2.005, 20.0), (1.33, 3.115)])
def test_rppd_figures_match_the_pcell(kit, layout, width, length):
    resistor = Resistor("RF", "rppd", 100.0, width, length)
    device = core.make_rppd(layout, kit, resistor, db.Trans())
    outline, heads = area.rppd(resistor)
    assert outline == edges(device.outline)
    assert heads == tuple(edges(head) for head in device.heads)


@pytest.mark.parametrize("box", [db.Box(0, 0, 1000, 20000), db.Box(0, 0, 23635, 1000)])
def test_tap_overhang_matches_the_pcell(kit, layout, box):
    canvas = core.Canvas(layout, layout.create_cell("ring"), kit)
    core.draw_tap(canvas, box)
    assert canvas.cell.bbox() == box.enlarged(area.TAP_OVERHANG, area.TAP_OVERHANG)


@pytest.mark.parametrize("record", RECORDS, ids=lambda path: path.stem)
def test_estimate_matches_the_drawn_top(kit, record, tmp_path):
    # LA is under LB in every spiral the generator draws, so all three mirror the block.
    drawn = top.write(record, tmp_path)
    estimate = area.estimate(load_design(record, kit))
    assert estimate.width_um == pytest.approx(drawn.width(), rel=1e-3)
    assert estimate.height_um == pytest.approx(drawn.height(), rel=1e-3)
    assert estimate.area_um2 == pytest.approx(drawn.width() * drawn.height(), rel=1e-3)


def test_core_extent_matches_the_drawn_core_with_la_over_lb(kit, design, layout):
    cell = core.draw_core(layout, design, kit, core.Pads())
    assert area.core_extent(design, core.Pads())[1] == edges(cell.bbox())


def test_more_m1_fingers_widen_the_ring_by_the_activ_growth(kit, design, layout):
    first = design.transistors["M1"]
    doubled = dataclasses.replace(first, fingers=2 * first.fingers)
    growth = core.make_nmos(layout, kit, doubled).activ.width() - core.make_nmos(layout, kit, first).activ.width()
    wider = dataclasses.replace(design, transistors={**design.transistors, "M1": doubled})
    difference = area.estimate(wider).core_width_um - area.estimate(design).core_width_um
    assert round(difference * 1000) == growth


def test_repeat_calls_take_under_a_millisecond(design):
    area.estimate(design)
    start = time.perf_counter()
    for _ in range(200):
        area.estimate(design)
    assert (time.perf_counter() - start) / 200 < 1e-3


def test_refused_spiral_raises(design):
    crowded = dataclasses.replace(design, spiral={**design.spiral, "turns": 12})
    with pytest.raises(area.AreaError, match="do not fit"):
        area.estimate(crowded)


def test_missing_rl_raises(design):
    resistors = {name: resistor for name, resistor in design.resistors.items() if name != "RL"}
    with pytest.raises(area.AreaError, match="RL"):
        area.estimate(dataclasses.replace(design, resistors=resistors))


def test_main_prints_the_estimate(capsys):
    # The first cut's outer flat lies (120 + 4 + 2) / 2 = 63 um from the centre, so its marker is
    # 2 x (63 + 5.6) = 137.2 um square, with the core's 28.765 um beside it.
    assert area.main([str(FIRST_CUT)]) == 0
    assert "165.965 um x 137.2 um" in capsys.readouterr().out
