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
    # drawn). The tie is the guard ring, Activ under pSD: its hole spans x -19.095 to -6.1 and y 29.495 to
    # 44.325, and a tie strip (y 37.825 to 38.825) runs across it from the ring's left side to x -9.325. The
    # two N+ areas are the transistors' Activ strips, 4 um high, one on each side of the tie strip, M1's 15
    # fingers below and M3's 17 above. Both start at x -18.495 and end left of -9.325, so the strip lies
    # straight over or under every point of each.
    # Lower area, x -18.495 to -10.545 and y 33.225 to 37.225: the farthest point is midway between the
    # ring's bottom strip at 29.495 and the tie strip at 37.825, (37.825 - 29.495) / 2 = 4.165 um from both,
    # at y 33.66 inside the area. The left end is only 0.6 um from the ring's left side, but the right end is
    # -6.1 + 10.545 = 4.445 um from the right side, and at that height every point from x -14.93 (4.165 um
    # from the left side) to the right end lies 4.165 um from the nearest tie, so its figure is 4.165 um.
    # Upper area, x -18.495 to -9.525 and y 39.725 to 43.725: the farthest point is midway between the
    # strip's top at 38.825 and the ring at 44.325, at 5.5 / 2 = 2.75 um, which lies inside the area and away
    # from both ends of it (the right end is 3.425 um from the ring), so its figure is 2.75 um. The finding is
    # the larger, the lower area's 4.165 um.
    lower, upper = distances(tia)
    assert lower.box == pytest.approx((-18.495, 33.225, -10.545, 37.225))
    assert lower.distance == pytest.approx(4.165, abs=0.005)
    assert lower.where[1] == pytest.approx((29.495 + 37.825) / 2, abs=0.005)
    assert upper.box == pytest.approx((-18.495, 39.725, -9.525, 43.725))
    assert upper.distance == pytest.approx(2.75, abs=0.005)
    assert upper.where[1] == pytest.approx((38.825 + 44.325) / 2, abs=0.005)

    finding = measure(tia)
    assert finding.value == pytest.approx(4.165, abs=0.005)
    assert finding.holds
