import math

import klayout.db as db
import pytest

from cicala.spiral import (COEFFICIENTS, ModelError, current_sheet_h, fill_factor, polygon_coefficients, polygon_h,
                           shape_of, sheet_inductance_h)

OUTER_UM = 200.0
FILLS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


def inner_um(fill):
    return OUTER_UM * (1 - fill) / (1 + fill)


# Eq. 1, one point of each shape: n = 3, d_out = 200 um, d_in = 100 um, so d_avg = 150 um and
# rho = 1/3. mu n^2 d_avg / 2 = 4 pi 1e-7 x 9 x 150e-6 / 2 = 0.84823 nH.
@pytest.mark.parametrize("shape, hand_nh", [
    # 1.27 x (ln(2.07 x 3) + 0.18 / 3 + 0.13 / 9) = 1.27 x 1.90061
    ("square", 0.84823 * 1.27 * 1.90061),
    # 1.09 x (ln(2.23 x 3) + 0.17 / 9) = 1.09 x 1.91946
    ("hexagon", 0.84823 * 1.09 * 1.91946),
    # 1.07 x (ln(2.29 x 3) + 0.19 / 9) = 1.07 x 1.94827
    ("octagon", 0.84823 * 1.07 * 1.94827),
])
def test_each_shape_against_hand_calculation(shape, hand_nh):
    assert current_sheet_h(3, 200, 100, shape) * 1e9 == pytest.approx(hand_nh, rel=1e-4)


def test_fill_factor_against_hand_calculation():
    assert fill_factor(130, 78) == pytest.approx(52 / 208, rel=1e-12)


def _table(sides, shape):
    rows = []
    for fill in FILLS:
        general = polygon_h(3, OUTER_UM, inner_um(fill), sides)
        tabulated = current_sheet_h(3, OUTER_UM, inner_um(fill), shape)
        rows.append((fill, general, tabulated, general / tabulated - 1))
    print(f"\nN = {sides} against the {shape} row, n = 3, d_out = {OUTER_UM:g} um")
    print(" rho   general nH   Table 1 nH   difference")
    for fill, general, tabulated, difference in rows:
        print(f" {fill:.1f}   {general * 1e9:10.4f}   {tabulated * 1e9:10.4f}   {difference * 100:+8.2f} %")
    return rows


def test_octagon_polygon_within_3_percent_of_the_octagon_row():
    rows = _table(8, "octagon")
    assert all(abs(difference) <= 0.03 for *_, difference in rows)


def test_hexagon_polygon_against_the_hexagon_row():
    rows = _table(6, "hexagon")
    assert all(abs(difference) <= 0.03 for *_, difference in rows)


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:model:polygon_square")
def test_square_polygon_against_the_square_row():
    # eq. 3 has no c3 term, which only the square row carries
    rows = _table(4, "square")
    assert all(abs(difference) <= 0.03 for *_, difference in rows)


def test_printed_prefactor_misses_the_octagon_row_by_a_factor_of_two():
    # As printed, eq. 3 takes A_out/(pi d_out^2) where eq. 1 has c1/2 = 2 A_out/(pi d_out^2).
    c1, c2, c3, c4 = polygon_coefficients(8)
    for fill in FILLS:
        printed = sheet_inductance_h(3, (OUTER_UM + inner_um(fill)) / 2, fill, (c1 / 2, c2, c3, c4))
        ratio = printed / current_sheet_h(3, OUTER_UM, inner_um(fill), "octagon")
        print(f"rho {fill:.1f}: printed prefactor gives {ratio:.3f} of the octagon row")
        assert 0.47 < ratio < 0.5


def test_polygon_outer_area():
    # a square across flats d has A_out = d^2, so c1 = 4/pi, against 1.27 in Table 1
    assert polygon_coefficients(4)[0] == pytest.approx(4 / math.pi, rel=1e-12)
    # the octagon: 8 tan(22.5 deg)/pi = 1.0548, against 1.07
    assert polygon_coefficients(8)[0] == pytest.approx(1.0548, abs=1e-4)
    # many sides approach the circle, c1 = 1
    assert polygon_coefficients(1000)[0] == pytest.approx(1.0, rel=1e-5)


def test_coefficient_rows_are_distinct():
    assert len({COEFFICIENTS[shape] for shape in COEFFICIENTS}) == 3


# Bad input

@pytest.mark.parametrize("call, words", [
    (lambda: current_sheet_h(0.5, 130, 78), "turns = 0.5"),
    (lambda: current_sheet_h(4, 130, 0), "d_in = 0"),
    (lambda: current_sheet_h(4, 130, -10), "d_in = -10"),
    (lambda: current_sheet_h(4, 78, 130), "d_out must exceed d_in"),
    (lambda: current_sheet_h(4, 130, 78, "pentagon"), "shape 'pentagon'"),
    (lambda: sheet_inductance_h(4, 104, 0.0, COEFFICIENTS["octagon"]), "rho = 0.0"),
    (lambda: sheet_inductance_h(4, 104, 1.2, COEFFICIENTS["octagon"]), "rho = 1.2"),
    (lambda: sheet_inductance_h(4, -104, 0.25, COEFFICIENTS["octagon"]), "d_avg"),
    (lambda: polygon_h(4, 130, 78, 2), "N = 2"),
    (lambda: polygon_h(4, 130, 78, 6.5), "N = 6.5"),
    (lambda: polygon_h(0, 130, 78, 8), "turns = 0"),
])
def test_bad_input_is_refused(call, words):
    with pytest.raises(ModelError, match=words.replace(".", r"\.")):
        call()


def _polygon(sides, turn=0.5, radius=50000):
    return db.Region(db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * (k + turn) / sides)),
                                          round(radius * math.sin(2 * math.pi * (k + turn) / sides)))
                                 for k in range(sides)]))


def test_shape_of_a_drawn_region():
    assert shape_of(db.Region(db.Box(0, 0, 1000, 1000))) == "square"
    assert shape_of(_polygon(6)) == "hexagon"
    assert shape_of(_polygon(6, turn=0)) == "hexagon"
    assert shape_of(_polygon(8)) == "octagon"
    with pytest.raises(ModelError, match="not a square, hexagon or octagon"):
        shape_of(_polygon(12))
