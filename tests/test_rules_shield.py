import math
from pathlib import Path

import klayout.db as db
import pytest

from cicala.kit import load_kit
from cicala.layout import spiral as drawing
from cicala.rules import shield
from cicala.rules.layout import Flat, RuleError

RECORD = Path(__file__).resolve().parents[1] / "designs" / "tia150.sized.toml"
FIRST_CUT = drawing.SpiralGeometry(4, 5.0, 2.0, 130.0)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def built(tia_gds):
    return tia_gds


def findings(path, geometry=None):
    flat = Flat(path, "tia" if geometry is None else None)
    return {finding.figure.split(" ")[0]: finding
            for finding in shield.measure(flat, geometry or drawing.read_design(RECORD))}


def edited(source, target, kit, change):
    """A flat copy of tia with its Metal1 passed through change(metal1, marker) in um boxes."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("tia")
    cell.flatten(True)
    metal1 = layout.layer(*kit.layer("Metal1"))
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("IND")))).merged()
    region = db.Region(cell.shapes(metal1)).merged()
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(change(region, marker))
    layout.write(str(target))
    return target


def box(*corners_um):
    return db.Region(db.Box(*(round(value * 1000) for value in corners_um)))


# the block as built

def test_the_block_holds_every_figure(built):
    found = findings(built)
    assert found["coverage"].holds and found["coverage"].value > 90
    assert found["slots"].holds and found["slots"].value == found["slots"].limit > 0
    assert found["fingers"].value == 0 and found["fingers"].holds
    assert found["loops"].value == 0 and found["loops"].holds


def test_footprint_and_coverage_against_a_hand_calculation(built):
    flat = Flat(built, "tia")
    marker = shield.marker_of(flat)
    area = shield.footprint(flat, marker).area() * 1e-6
    # A regular octagon 71.5 um across flats: 2 (sqrt 2 - 1) d^2 = 4,235 um2. The outer edge of the winding,
    # printed with klayout from TopMetal2 of tia, steps in by an eighth of the pitch, (2 + 2) / 8 = 0.5 um, at
    # every side. Its sides lie 37.75 (left), 37.25, 36.75 (top), 36.25, 35.75 (right), 35.25, 34.75 (bottom)
    # and 34.25 um from the marker's centre (43.35, 43.35). An octagon on those sides holds sqrt 2 times the
    # sum of the products of neighbouring distances less the sum of their squares, 4,289 um2. The left side
    # starts at the bottom of the LA lead, 10.48 um below the centre, and under it the edge steps 4 um in to
    # the second turn's left side (33.75 um) down to the lower diagonal, 14.69 um below the centre. That takes
    # off a trapezoid of 4 x (0.21 + 4.21) / 2 = 9 um2, so the footprint is 4,280 um2, 1 percent over the
    # regular octagon.
    assert area == pytest.approx(2 * (math.sqrt(2) - 1) * 71.5 ** 2, rel=0.03)
    # The closed shield leaves open a strip along each of the four half-diagonals, each as long as the
    # apothem of the diagonal side it meets, because the diagonal meets a 45 degree side square on:
    # 37.25 + 36.25 + 35.25 + 34.25 = 143.0 um in all. Printed with klayout from Metal1 of the spiral cell,
    # the fingers sit on a 1.8 um pitch (1.0 um finger, 0.8 um slot) and stop 0.57 um short of the diagonal
    # at their far corner (the outermost on the left, y 5.95 to 6.95, ends at x 5.38, and the diagonal
    # y = x crosses its bottom edge at x 5.95). Each closed slot stops where the finger outside it does, so
    # the edge is a staircase of 1.8 um steps that lies a mean of 0.57 + 1.8 / 2 = 1.47 um from the diagonal
    # along the fingers. That is 1.47 x cos 45 = 1.04 um square to it on each quadrant's side, so the strip is
    # 2.08 um wide and 143.0 x 2.08 = 297 um2 is left open of 4,280, or 93.1 percent covered.
    coverage = findings(built)["coverage"].value
    assert coverage == pytest.approx(93.1, abs=2.0)


# the two shield faults, on a copy of the layout

def test_a_deleted_shield_fails(built, tmp_path, kit):
    found = findings(edited(built, tmp_path / "bare.gds", kit, lambda metal, marker: metal - marker))
    assert found["coverage"].value == 0 and not found["coverage"].holds
    assert not found["slots"].holds


def test_closed_slots_fail(built, tmp_path, kit):
    def close(metal, marker):
        inside = metal & marker
        return (metal - marker) + inside.sized(500).sized(-500)

    found = findings(edited(built, tmp_path / "closed.gds", kit, close))
    assert found["coverage"].holds
    assert found["slots"].value < found["slots"].limit / 10 and not found["slots"].holds
    # a plate under the centre carries eddy current as a loop would
    assert not found["loops"].holds


# R10 and S1: a quadrant cut from VSS, and a ring that closes through the core

def spine_cut(metal, marker):
    """The right spine cut just above the bottom spine, where no finger joins it."""
    frame = (metal & marker).bbox()
    right, bottom = frame.right / 1000, frame.bottom / 1000
    spine = drawing.SPINE_UM
    return metal - box(right - spine - 0.1, bottom + spine, right + 0.1, bottom + spine + 0.5)


def test_a_quadrant_cut_from_vss_fails(built, tmp_path, kit):
    found = findings(edited(built, tmp_path / "cut.gds", kit, spine_cut))
    planned = shield.fingers(drawing.planned_shield(drawing.read_design(RECORD)), drawing.DBU_UM)
    assert found["fingers"].value == planned // 4
    assert not found["fingers"].holds
    assert "1 shield pieces off the VSS net" in found["fingers"].note


def test_one_finger_cut_from_vss_is_just_past_the_limit(built, tmp_path, kit):
    def one(metal, marker):
        # the shield is square about the marker's centre; its left edge is the mirror of its right
        frame, centre = (metal & marker).bbox(), marker.bbox().center()
        left, middle = (2 * centre.x - frame.right) / 1000, centre.y / 1000
        # the left spine's fingers start at its inner edge; cut the one that covers the middle height
        probe = metal & marker & box(left + 2.5, middle - 2, left + 3, middle + 2)
        finger = next(piece for piece in probe.each() if piece.bbox().height() == drawing.FINGER_UM * 1000)
        low, high = finger.bbox().bottom / 1000, finger.bbox().top / 1000
        return metal - box(left + drawing.SPINE_UM, low - 0.01, left + drawing.SPINE_UM + 0.3, high + 0.01)

    found = findings(edited(built, tmp_path / "finger.gds", kit, one))
    assert found["fingers"].value == 1 and not found["fingers"].holds


# Around the marker (0 to 86.7 um square) and the core (x from -20.125), at least 1 um clear of every shape
# of tia. The stubs land on the bottom and top strips of the core's guard ring in Metal1, y 28.495 to 29.495
# and 44.325 to 45.325, where they meet its left side at x -20.095 to -19.095, and touch no other metal.
RING = [(-23, 44.475, -22, 91), (-23, 90, 91, 91), (90, -6, 91, 91), (-23, -6, 91, -5), (-23, -6, -22, 29.345)]
STUBS = [(-23, 44.475, -19.47, 45.175), (-23, 28.645, -19.47, 29.345)]

def ringed(stubs):
    def change(metal, marker):
        ring = db.Region()
        for corners_um in RING + stubs:
            ring += box(*corners_um)
        assert (ring & marker).is_empty(), "the ring crosses the shield's marker: draw it again around the block"
        return metal + ring
    return change


def test_a_ring_closed_through_the_core_fails(built, tmp_path, kit):
    # The left side is open between y 29.345 and 44.475, so the ring closes only through the guard ring's VSS
    # strips, which join through its left side inside tia_core.
    found = findings(edited(built, tmp_path / "ring.gds", kit, ringed(STUBS)))
    assert found["loops"].value == 1 and not found["loops"].holds


def test_a_ring_open_at_the_core_holds(built, tmp_path, kit):
    found = findings(edited(built, tmp_path / "open.gds", kit, ringed(STUBS[1:])))
    assert found["loops"].value == 0 and found["loops"].holds


# coverage just past and just inside its limit, on a drawn square

def plate(path, kit, covered):
    """A 100 um TopMetal2 plate in a marker, with a Metal1 shield over the given fraction of it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tia")
    cell.shapes(layout.layer(*kit.layer("IND"))).insert(db.Box(0, 0, 120000, 120000))
    cell.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(10000, 10000, 110000, 110000))
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(10000, 10000, 110000, 10000 + round(covered * 1e5)))
    cell.shapes(layout.layer(*kit.layer("Metal1", "text"))).insert(db.Text("VSS", db.Trans(20000, 15000)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("covered, holds", [(0.89, False), (0.91, True)])
def test_coverage_just_past_and_just_inside(tmp_path, kit, covered, holds):
    found = findings(plate(tmp_path / "plate.gds", kit, covered), FIRST_CUT)
    assert found["coverage"].value == pytest.approx(100 * covered, abs=0.1)
    assert found["coverage"].holds is holds


# inputs that the rule can't read

def test_no_marker_is_an_error(tmp_path, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tia")
    cell.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(RuleError, match="IND"):
        shield.measure(Flat(tmp_path / "bare.gds"), FIRST_CUT)


def test_no_vss_label_is_an_error(tmp_path, kit):
    path = plate(tmp_path / "plate.gds", kit, 0.95)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("tia").shapes(layout.layer(*kit.layer("Metal1", "text"))).clear()
    layout.write(str(path))
    with pytest.raises(RuleError, match="no VSS label"):
        shield.measure(Flat(path), FIRST_CUT)


@pytest.mark.parametrize("content, words", [(None, "no such file"), (b"not a layout", "not a readable GDS")])
def test_a_missing_or_garbled_file_is_an_error(tmp_path, content, words):
    path = tmp_path / "tia.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RuleError, match=words):
        Flat(path)


def test_an_empty_layout_is_an_error(tmp_path):
    layout = db.Layout()
    layout.create_cell("tia")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RuleError, match="empty"):
        Flat(tmp_path / "empty.gds")
