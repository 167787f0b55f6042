import math
import time
from pathlib import Path

import klayout.db as db
import pytest
from scipy.integrate import dblquad

from cicala import greenhouse_sweep as sweep
from cicala.greenhouse import (GreenhouseError, Segment, gmd_um, mutual_h, parts_h, read_spiral, self_inductance_h,
                               total_h)
from cicala.kit import load_kit
from cicala.spiral import current_sheet_h
from cicala.layout import corners
from cicala.layout import spiral as drawing

WIDTH = 10.0
THICKNESS = 3.0


def segment(start, end, width=WIDTH):
    return Segment(start, end, width, THICKNESS)


def near(value, rel):
    # Turn off the 1e-12 absolute slack of pytest.approx, because that is a whole
    # mutual inductance in henries.
    return pytest.approx(value, rel=rel, abs=0)


def polar(origin, length, degrees):
    angle = math.radians(degrees)
    return origin[0] + length * math.cos(angle), origin[1] + length * math.sin(angle)


def neumann_h(a, b, distance=None, splits=((), ())):
    """mu0/(4 pi) cos(e) int int ds dt / r by quadrature, r in the plane or at a set distance."""
    along_a, along_b = a.direction, b.direction
    cosine = along_a[0] * along_b[0] + along_a[1] * along_b[1]

    def inverse_distance(t, s):
        x = a.start[0] + s * along_a[0] - b.start[0] - t * along_b[0]
        y = a.start[1] + s * along_a[1] - b.start[1] - t * along_b[1]
        if distance is not None:
            y = distance
        return 1 / math.hypot(x, y)

    # split at a crossing so that the singularity sits on a corner
    s_edges = (0.0, *splits[0], a.length_um)
    t_edges = (0.0, *splits[1], b.length_um)
    total = 0.0
    for s_low, s_high in zip(s_edges, s_edges[1:]):
        for t_low, t_high in zip(t_edges, t_edges[1:]):
            total += dblquad(inverse_distance, s_low, s_high, t_low, t_high, epsabs=1e-12, epsrel=1e-10)[0]
    return 1e-7 * 1e-6 * cosine * total


# Parallel pairs

def test_square_loop_by_hand():
    # Side l = 100 um, w = 10 um, t = 3 um in the thesis's units (cm, nH):
    #   eq. 2.2.1  L = 2 * 0.01 * (ln(0.02/0.0013) + 0.5 + 0.0013/0.03)
    #                = 0.02 * (2.733368 + 0.5 + 0.043333) = 0.0655340 nH
    #   eq. 2.2.4  ln GMD = ln 0.01 - 0.01/12 - 0.0001/60 - ...,  GMD = 0.00999165 cm
    #   eq. 2.2.3  l/GMD = 1.000835,  Q = asinh(1.000835) - sqrt(1 + 0.999165^2) + 0.999165 = 0.467506
    #   eq. 2.2.2  M = 2 * 0.01 * 0.467506 = 0.00935012 nH
    # Opposite sides carry opposite currents, and adjacent sides are perpendicular (M = 0):
    #   L_loop = 4 L - 4 M = 0.262136 - 0.037400 = 0.224736 nH
    side, width, thickness = 0.01, 0.001, 0.0003
    own = 2 * side * (math.log(2 * side / (width + thickness)) + 0.5 + (width + thickness) / (3 * side))
    ratio = (width / side) ** 2
    gmd = side * math.exp(-ratio / 12 - ratio ** 2 / 60 - ratio ** 3 / 168 - ratio ** 4 / 360 - ratio ** 5 / 660)
    q = math.asinh(side / gmd) - math.sqrt(1 + (gmd / side) ** 2) + gmd / side
    mutual = 2 * side * q
    hand_nh = 4 * own - 4 * mutual
    assert hand_nh == pytest.approx(0.224736, rel=1e-5)

    corners = [(0, 0), (100, 0), (100, 100), (0, 100)]
    loop = [segment(corners[k], corners[(k + 1) % 4]) for k in range(4)]
    assert total_h(loop) * 1e9 == near(hand_nh, rel=1e-9)
    own_h, positive_h, negative_h = parts_h(loop)
    assert own_h * 1e9 == near(4 * own, rel=1e-9)
    assert positive_h == 0
    assert negative_h * 1e9 == near(4 * mutual, rel=1e-9)


def test_equal_parallel_pair_and_reversal():
    length_um, distance_um = 80.0, 14.0
    a = segment((0, 0), (length_um, 0))
    b = segment((0, distance_um), (length_um, distance_um))

    ratio = length_um / gmd_um(distance_um, WIDTH)
    q = math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio
    expected = 2e-7 * length_um * 1e-6 * q
    assert mutual_h(a, b) == near(expected, rel=1e-12)

    reverse = segment((length_um, distance_um), (0, distance_um))
    assert mutual_h(a, reverse) == near(-expected, rel=1e-12)


def test_offset_parallel_pair():
    a = segment((0, 0), (60, 0))
    b = segment((90, -25), (25, -25), width=6)
    distance = gmd_um(25, math.sqrt((WIDTH ** 2 + 6 ** 2) / 2))
    assert mutual_h(a, b) < 0
    assert mutual_h(a, b) == near(neumann_h(a, b, distance=distance), rel=1e-8)


def test_collinear_pair():
    a = segment((0, 0), (50, 0))
    b = segment((70, 0), (150, 0))
    assert mutual_h(a, b) == near(neumann_h(a, b), rel=1e-8)
    touching = segment((50, 0), (150, 0))
    assert mutual_h(a, touching) == near(neumann_h(a, touching), rel=1e-8)


# Inclined pairs

def test_inclined_pair_at_45_degrees():
    a = segment((0, 0), (100, 0))
    b = segment((40, 30), polar((40, 30), 70, 45))
    assert mutual_h(a, b) == near(neumann_h(a, b), rel=1e-8)


def test_octagon_corner():
    a = segment((0, 0), (41.4, 0))
    b = segment((41.4, 0), polar((41.4, 0), 41.4, 45))
    assert mutual_h(a, b) > 0
    assert mutual_h(a, b) == near(neumann_h(a, b), rel=1e-8)


def test_hexagon_corner():
    a = segment((0, 0), (57.7, 0))
    b = segment((57.7, 0), polar((57.7, 0), 57.7, 60))
    assert mutual_h(a, b) == near(neumann_h(a, b), rel=1e-8)


def test_lines_crossing_outside_both():
    a = segment((0, 0), (100, 0))
    b = segment((130, 20), polar((130, 20), 50, 120))
    assert mutual_h(a, b) < 0
    assert mutual_h(a, b) == near(neumann_h(a, b), rel=1e-8)


def test_crossing_pair():
    a = segment((0, 0), (100, 0))
    b = segment((30, -40), (70, 40))
    half = b.length_um / 2
    assert mutual_h(a, b) == near(neumann_h(a, b, splits=((50.0,), (half,))), rel=1e-8)


def test_perpendicular_pair_is_zero():
    a = segment((0, 0), (100, 0))
    assert mutual_h(a, segment((120, 10), (120, 90))) == 0
    assert mutual_h(a, segment((100, 0), (100, 100))) == 0


@pytest.mark.parametrize("b", [
    segment((90, -25), (25, -25)),
    segment((100, 0), polar((100, 0), 41.4, 45)),
    segment((30, -40), (70, 40)),
    segment((130, 20), polar((130, 20), 50, 120)),
])
def test_symmetry(b):
    a = segment((0, 0), (100, 0))
    assert mutual_h(a, b) == mutual_h(b, a)


# Whole spirals

def test_octagon_rings_against_current_sheet():
    # Five concentric octagons in series, 250 um across flats, w 10 um, s 2 um. They land
    # 3 percent under the current sheet with the octagon's coefficients (Supplemental Notes
    # on Planar Spiral Inductances, Table 1).
    outer, width, space, turns = 250.0, 10.0, 2.0, 5
    segments = []
    for turn in range(turns):
        radius = (outer - width - 2 * turn * (width + space)) / 2 / math.cos(math.pi / 8)
        corners = [polar((0, 0), radius, 22.5 + 45 * k) for k in range(8)]
        segments += [segment(corners[k], corners[(k + 1) % 8], width) for k in range(8)]

    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    fill = (outer - inner) / (outer + inner)
    sheet = 4e-7 * math.pi * turns ** 2 * (outer + inner) / 2 * 1e-6 * 1.07 / 2 * (
        math.log(2.29 / fill) + 0.19 * fill ** 2)

    begin = time.perf_counter()
    inductance = total_h(segments)
    elapsed = time.perf_counter() - begin
    assert inductance == near(sheet, rel=0.06)
    assert elapsed < 0.5


# Garbled inputs

@pytest.mark.parametrize("build", [
    lambda: segment((5, 5), (5, 5)),
    lambda: segment((0, 0), (10, 0), width=-1),
    lambda: segment((0, math.nan), (10, 0)),
    lambda: Segment((0, 0), (10, 0), 2, math.inf),
    lambda: self_inductance_h(0, 10, 3),
    lambda: self_inductance_h(100, 10, math.nan),
    lambda: gmd_um(5, 10),
    lambda: mutual_h(segment((0, 0), (100, 0)), segment((60, 0), (160, 0))),
    lambda: mutual_h(segment((0, 0), (100, 0)), segment((100, 4), (20, 4))),
    lambda: total_h([]),
])
def test_garbled_inputs_raise(build):
    with pytest.raises(ValueError):
        build()


# Read-back and sweep

@pytest.fixture(scope="module")
def kit():
    return load_kit()


def _draw(path, kit, *arguments, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing.draw(layout, drawing.SpiralGeometry(*arguments, **options), kit)
    layout.write(str(path))
    return path


def test_read_back_follows_the_drawn_centre_line(tmp_path, kit):
    geometry = drawing.SpiralGeometry(4, 5.0, 2.0, 130.0)
    plan = drawing._plan(geometry)
    reading = read_spiral(_draw(tmp_path / "spiral.gds", kit, 4, 5.0, 2.0, 130.0), kit)

    # the generator's own centre line, moved from the spiral's centre to the cell's origin
    shift = plan.centre / 1000
    drawn = [(x / 1000 + shift, y / 1000 + shift) for x, y in plan.path]
    read = [reading.winding[0].start] + [segment.end for segment in reading.winding]
    assert len(read) == len(drawn)
    for (ax, ay), (bx, by) in zip(read, drawn):
        assert math.hypot(ax - bx, ay - by) < 0.01
    assert reading.shape == "octagon"
    assert reading.width_um == pytest.approx(5.0)
    assert reading.pitch_um == pytest.approx(7.0)
    assert reading.turns == pytest.approx(plan.turns_drawn, abs=1e-3)
    assert reading.lead.start[0] == 0.0
    assert reading.underpass[-1].end[0] == 0.0


def test_hexagon_read_back_holds_0_60_and_120_degrees(tmp_path, kit):
    reading = read_spiral(_draw(tmp_path / "hexagon.gds", kit, 3, 12.05, 5.0, 200.0, "hexagon", sweep=True), kit)
    directions = set()
    for segment in (reading.lead,) + reading.winding:
        angle = math.degrees(math.atan2(segment.direction[1], segment.direction[0])) % 180
        directions.add(round(angle, 1) % 180)
    assert directions == {0.0, 60.0, 120.0}
    assert reading.shape == "hexagon"


def test_cut_short_square_against_hand(tmp_path, kit):
    # Square, n = 2, rho = 0.8: d_in = 200 (1 - 0.8) / 1.8 = 22.22 um, so
    # w = (200 - 22.22 - 2 * 5) / 4 = 41.944 um, 41.945 on the grid, at a pitch of 46.945 um.
    # Side k's centre line lies (200 + 46.945) / 2 - w / 2 - k 46.945 / 4 from the centre, on the
    # left, top, right and bottom in turn: 102.50, 90.76, 79.03, 67.29, 55.56, 43.82, 32.08 um.
    # The lead lies as low as the outline allows, so the winding starts at (-102.50, -102.50).
    # The landing does not fit, and the track stops on side 6 within a search step of its
    # corner with side 7, (32.08, -20.35).
    turns, width, space = 2, 41.945, 5.0
    pitch = width + space
    distances = [(200 + pitch) / 2 - width / 2 - k * pitch / 4 for k in range(8)]
    normals = [(-1, 0), (0, 1), (1, 0), (0, -1)]
    path = [(-distances[0], -distances[0])]
    for k in range(7):
        first, second = normals[k % 4], normals[(k + 1) % 4]
        path.append((first[0] * distances[k] + second[0] * distances[k + 1],
                     first[1] * distances[k] + second[1] * distances[k + 1]))

    # turns from the clockwise angle swept, d_avg from the centre lines' distances weighted by it
    swept = weighted = 0.0
    for k, (a, b) in enumerate(zip(path, path[1:])):
        angle = -math.atan2(a[0] * b[1] - a[1] * b[0], a[0] * b[0] + a[1] * b[1])
        swept += angle
        weighted += distances[k] * angle
    hand_turns = swept / (2 * math.pi)
    span = hand_turns * width + (hand_turns - 1) * space
    hand_outer, hand_inner = 2 * weighted / swept + span, 2 * weighted / swept - span
    assert (hand_turns, hand_outer, hand_inner) == pytest.approx((1.715, 210.28, 59.26), abs=0.01)

    gds = _draw(tmp_path / "square.gds", kit, turns, width, space, 200.0, "square", sweep=True)
    reading = read_spiral(gds, kit)
    assert not reading.landed and reading.underpass == ()
    assert reading.width_um == pytest.approx(width, abs=0.005)
    assert reading.pitch_um == pytest.approx(pitch, abs=0.005)
    assert reading.turns == pytest.approx(hand_turns, abs=0.01)
    outer, inner = reading.diameters_um()
    assert outer == pytest.approx(hand_outer, rel=0.005)
    assert inner == pytest.approx(hand_inner, rel=0.01)


@pytest.mark.parametrize("name", ["spiral_n8_w2_full", "spiral_n8_w2_small", "spiral_n8_w16_full"])
def test_eight_turn_corner_within_six_percent(tmp_path, kit, name):
    corner = next(corner for corner in corners.CORNERS if corner.name == name)
    geometry = corner.geometry()
    turns, width, space, outer = corner.turns, corner.width_um, corner.space_um, corner.outer_um
    reading = read_spiral(_draw(tmp_path / "spiral.gds", kit, turns, width, space, outer), kit)
    assert reading.turns == pytest.approx(drawing._plan(geometry).turns_drawn, abs=1e-3)
    assert reading.turns == pytest.approx(turns, abs=0.03)
    assert reading.width_um == pytest.approx(width)
    assert reading.pitch_um == pytest.approx(width + space)

    # The reading's diameters come from its d_avg and turns, so an inner end short of n turns
    # moves them out, by 3.6 um on the widest corner's inner diameter.
    read_outer, read_inner = reading.diameters_um()
    assert read_outer == pytest.approx(outer, abs=0.2 * (width + space))
    assert read_inner == pytest.approx(geometry.inner_um, abs=0.2 * (width + space))

    sheet = current_sheet_h(reading.turns, read_outer, read_inner, reading.shape)
    difference = total_h(reading.winding) / sheet - 1
    print(f"{name}: Greenhouse {total_h(reading.winding) * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH, "
          f"{difference * 100:+.2f} %")
    assert abs(difference) <= sweep.LIMIT


def test_vias_without_underpass_is_an_error(tmp_path, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.draw(layout, drawing.SpiralGeometry(4, 5.0, 2.0, 130.0), kit)
    cell.shapes(layout.layer(*kit.layer("TopMetal1"))).clear()
    layout.write(str(tmp_path / "open.gds"))
    with pytest.raises(GreenhouseError, match="no TopMetal1"):
        read_spiral(tmp_path / "open.gds", kit)


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "not a readable GDS"),
    (b"\x00\x06\x00\x02\x02\x58garbled" * 3, "not a readable GDS"),
])
def test_bad_file_is_an_error(tmp_path, kit, content, message):
    path = tmp_path / "spiral.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(GreenhouseError, match=message):
        read_spiral(path, kit)


def test_spiral_without_marker_is_an_error(tmp_path, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.draw(layout, drawing.SpiralGeometry(4, 5.0, 2.0, 130.0), kit)
    cell.shapes(layout.layer(*kit.layer("IND"))).clear()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(GreenhouseError, match="0 IND markers"):
        read_spiral(tmp_path / "bare.gds", kit)


def test_spiral_without_vias_is_an_error(tmp_path, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.draw(layout, drawing.SpiralGeometry(4, 5.0, 2.0, 130.0), kit)
    cell.shapes(layout.layer(*kit.layer("TopVia2"))).clear()
    layout.write(str(tmp_path / "open.gds"))
    with pytest.raises(GreenhouseError, match="no TopVia2"):
        read_spiral(tmp_path / "open.gds", kit)


def _row(shape, difference):
    point = sweep.Point(shape, 3, 0.5)
    return sweep.Row(point, turns=3.0, fill=0.5, width_um=18.89, greenhouse_nh=1 + difference, sheet_nh=1.0)


@pytest.mark.parametrize("order", [1, -1], ids=["larger_last", "larger_first"])
def test_worst_takes_the_largest_difference_either_way(order):
    rows = [_row("octagon", -0.031), _row("octagon", 0.052), _row("octagon", 0.04)][::order]
    assert sweep.worst(rows).difference == pytest.approx(0.052)
    rows = [_row("square", 0.03), _row("square", -0.045)][::order]
    assert sweep.worst(rows).difference == pytest.approx(-0.045)


def test_worst_of_nothing_drawn_is_an_error():
    with pytest.raises(ValueError, match="no point"):
        sweep.worst([sweep.Row(sweep.Point("octagon", 2, 0.8), refused="no room")])


def test_limit_is_six_percent_either_way():
    rows = [_row("octagon", 0.0601), _row("octagon", 0.0599), _row("octagon", -0.0601), _row("octagon", -0.0599)]
    assert [row.difference for row in sweep.over_limit(rows)] == pytest.approx([0.0601, -0.0601])


@pytest.fixture(scope="module")
def sweep_rows(tmp_path_factory):
    return sweep.sweep(tmp_path_factory.mktemp("greenhouse"), workers=2)


def test_committed_table_is_this_sweep(sweep_rows):
    assert sweep.report(sweep_rows) == (Path(__file__).parents[1] / "doc" / "greenhouse.md").read_text()


@pytest.mark.xfail(strict=True, reason="listed misses cicala:greenhouse:octagon_n2_rho0.7, octagon_n2_rho0.8, "
                                       "hexagon_n2_rho0.6, hexagon_n2_rho0.7, hexagon_n2_rho0.8 and hexagon_n3_rho0.8")
def test_every_drawn_point_within_six_percent(sweep_rows):
    over = sweep.over_limit(sweep_rows)
    print("\n".join(f"{row.point.name}: {row.difference * 100:+.2f} %" for row in over))
    assert not over



def test_record_spiral_within_six_percent(tmp_path, kit):
    geometry = drawing.read_design(Path(__file__).parents[1] / "designs" / "tia150.sized.toml")
    layout = db.Layout()
    layout.dbu = 0.001
    drawing.draw(layout, geometry, kit)
    layout.write(str(tmp_path / "spiral.gds"))
    reading = read_spiral(tmp_path / "spiral.gds", kit)
    outer, inner = reading.diameters_um()
    sheet = current_sheet_h(reading.turns, outer, inner, reading.shape)
    difference = total_h(reading.winding) / sheet - 1
    print(f"record's spiral: Greenhouse {total_h(reading.winding) * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH, "
          f"{difference * 100:+.2f} %")
    assert abs(difference) <= sweep.LIMIT
