import math

import klayout.db as db
import pytest

from cicala.kit import load_kit
from cicala.rules.latchup import distances, measure
from cicala.rules.layout import Flat, RuleError

KIT = load_kit()


def draw(path, shapes):
    """A one-cell GDS of boxes in um, each given as (layer, purpose, (left, bottom, right, top))."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, purpose, box in shapes:
        cell.shapes(layout.layer(*KIT.layer(name, purpose))).insert(db.DBox(*box))
    layout.write(str(path))
    return Flat(path)


def tie(*box):
    return [("Activ", "drawing", box), ("pSD", "drawing", box)]


def n_plus(*box):
    return [("Activ", "drawing", box)]


def nwell(*box):
    return [("NWell", "drawing", box)]


# limit in x beside a 1 um tie, and along a 3-4-5 diagonal from its corner
@pytest.mark.parametrize("distance, holds", [(19.9, True), (20.1, False)])
@pytest.mark.parametrize("diagonal", [False, True])
def test_limit(tmp_path, distance, holds, diagonal):
    if diagonal:
        far = (1 + 0.6 * distance, 1 + 0.8 * distance)
        area = n_plus(far[0] - 2, far[1] - 2, *far)
    else:
        far = (1 + distance, 0.5)
        area = n_plus(far[0] - 2, 0, far[0], 1)
    finding = measure(draw(tmp_path / "limit.gds", tie(0, 0, 1, 1) + area))
    assert finding.value == pytest.approx(distance, abs=0.01)
    assert finding.holds is holds
    assert finding.where == pytest.approx(far, abs=0.02)
    assert finding.limit == 20.0


def test_limit_exactly_in_x(tmp_path):
    flat = draw(tmp_path / "exact.gds", tie(0, 0, 1, 10) + n_plus(5, 0, 21, 10))
    assert measure(flat).value == 20.0
    assert measure(flat).holds


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two(tmp_path, order):
    near, far = n_plus(-9, 0, -8, 1), n_plus(12, 0, 16, 1)
    flat = draw(tmp_path / "two.gds", tie(0, 0, 1, 1) + (near + far)[::order])
    finding = measure(flat)
    assert finding.value == pytest.approx(15.0, abs=0.01)
    assert finding.where[0] == pytest.approx(16.0, abs=0.01)
    assert [round(item.distance, 2) for item in distances(flat)] == [15.0, 9.0]
    assert "2 N+ areas" in finding.note


def test_long_area_reaching_out(tmp_path):
    # The near end lies 4 um from the tie, so the kit's deck, which only asks whether the area touches the
    # tie grown by 20 um, passes it.
    flat = draw(tmp_path / "long.gds", tie(0, 0, 1, 1) + n_plus(5, 0, 40, 1))
    finding = measure(flat)
    assert finding.value == pytest.approx(39.0, abs=0.01)
    assert not finding.holds


def test_nwell_area_not_measured(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_plus(5, 0, 6, 1) + n_plus(40, 0, 41, 1) + nwell(35, -5, 45, 5)
    finding = measure(draw(tmp_path / "nwell.gds", shapes))
    assert finding.value == pytest.approx(5.0, abs=0.01)
    assert "1 N+ areas" in finding.note


def test_only_nwell_n_plus(tmp_path):
    flat = draw(tmp_path / "none.gds", tie(0, 0, 1, 1) + n_plus(40, 0, 41, 1) + nwell(35, -5, 45, 5))
    # nothing to measure is never a pass
    with pytest.raises(RuleError, match="no N\\+ area outside NWell"):
        measure(flat)
    assert distances(flat) == []


def test_nwell_tie_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(29, 0, 30, 1) + n_plus(31, 0, 32, 1) + nwell(28, -2, 30.5, 3)
    finding = measure(draw(tmp_path / "welltie.gds", shapes))
    assert finding.value == pytest.approx(31.0, abs=0.01)
    assert not finding.holds


def test_no_tie(tmp_path):
    finding = measure(draw(tmp_path / "untied.gds", n_plus(0, 0, 1, 1)))
    assert math.isinf(finding.value)
    assert not finding.holds
    assert "no substrate tie" in finding.note


def test_empty_layout(tmp_path):
    with pytest.raises(RuleError, match="empty"):
        measure(draw(tmp_path / "empty.gds", []))


def test_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuleError, match="not a readable GDS"):
        measure(Flat(path))


def test_no_activ(tmp_path):
    with pytest.raises(RuleError, match="Activ"):
        measure(draw(tmp_path / "metal.gds", [("Metal1", "drawing", (0, 0, 5, 5))]))


@pytest.fixture(scope="module")
def tia(tia_gds):
    return Flat(tia_gds, "tia")


def test_tia_by_hand(tia):
    # Boxes printed with klayout from Activ and pSD of tia (no NWell, PWell block, nSD block or DigiSub is
    # drawn). The tie is the guard ring, Activ under pSD: its hole spans x -50.225 to -6.1 and y 40.75 to
    # 53.45, and a tie strip (y 49.95 to 50.95) runs across it from the ring's left side to x -10.365. The two
    # N+ areas are the transistors' Activ strips, one on each side of the tie strip, M1's 67 fingers below and
    # M3's 76 above. Both start at x -49.625 and end left of -10.365, so the strip lies straight over or under
    # every point of each.
    # Lower area, x -49.625 to -15.155 and y 48.35 to 49.35: its bottom edge is 49.95 - 48.35 = 1.6 um below
    # the strip and 48.35 - 40.75 = 7.6 um above the ring. Its left end is 0.6 um from the ring's left side and
    # its right end is -6.1 + 15.155 = 9.055 um from the right side, so its figure is 1.6 um, on the bottom
    # edge.
    # Upper area, x -49.625 to -10.565 and y 51.85 to 52.85: the farthest point is midway between the strip's
    # top at 50.95 and the ring at 53.45, at 2.5 / 2 = 1.25 um, which lies inside the area and away from both
    # ends of it (the right end is 4.465 um from the ring), so its figure is 1.25 um. The finding is the
    # larger, the lower area's 1.6 um.
    lower, upper = distances(tia)
    assert lower.box == pytest.approx((-49.625, 48.35, -15.155, 49.35))
    assert lower.distance == pytest.approx(1.6, abs=0.005)
    assert lower.where[1] == pytest.approx(48.35, abs=0.005)
    assert upper.box == pytest.approx((-49.625, 51.85, -10.565, 52.85))
    assert upper.distance == pytest.approx(1.25, abs=0.005)
    assert upper.where[1] == pytest.approx((50.95 + 53.45) / 2, abs=0.005)

    finding = measure(tia)
    assert finding.value == pytest.approx(1.6, abs=0.005)
    assert finding.holds
