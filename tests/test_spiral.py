import dataclasses
import math
from pathlib import Path

import klayout.db as db
import pytest

from cicala.kit import KitError, load_kit
from cicala.layout import spiral

FIRST_CUT = {"turns": 4, "width_um": 5.0, "space_um": 2.0, "outer_um": 130.0}
DESIGN = Path(__file__).resolve().parents[1] / "designs" / "tia150.sized.toml"
DEVICE_LAYERS = ("Activ", "GatPoly", "nSD", "pSD", "NWell", "nBuLay", "ThickGateOx", "SalBlock", "PolyRes",
                 "MIM", "Cont", "RES", "EXTBlock", "Substrate")


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def layout(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    spiral.draw(layout, spiral.SpiralGeometry(**FIRST_CUT), kit)
    return layout


@pytest.fixture
def cell(layout):
    return layout.cell("spiral")


def region(cell, kit, name, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def texts(cell, kit, name, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    return {} if index is None else {text.string: text for text in db.Texts(cell.begin_shapes_rec(index)).each()}


def test_edges_at_0_45_90_degrees_on_grid(cell):
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            for edge in polygon.each_edge():
                dx, dy = abs(edge.dx()), abs(edge.dy())
                assert dx == 0 or dy == 0 or dx == dy, f"{cell.layout().get_info(index)}: {edge}"
            for point in polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, f"{cell.layout().get_info(index)}: {point}"


def test_spiral_is_one_top_metal2_piece(cell, kit):
    metal = region(cell, kit, "TopMetal2").merged()
    assert metal.count() == 1
    assert next(metal.each()).holes() == 0


def test_marker_contains_everything(cell, kit):
    # The first side's outer edge lies (d_out + w + s) / 2 = 68.5 um from the centre, and the marker is
    # a square 5.6 um past it: the shield's 5 um overhang and the 0.6 um of M1.f, which is more than TM2.bR.
    assert spiral.margin_um(kit) == max(kit.drc_rule("TM2_bR"), 5.0 + kit.drc_rule("M1_f")) == pytest.approx(5.6)
    marker = region(cell, kit, "IND")
    assert marker.bbox() == db.Box(0, 0, 148200, 148200)
    for index in cell.layout().layer_indexes():
        assert (db.Region(cell.begin_shapes_rec(index)) - marker).count() == 0
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            assert marker.bbox().contains(text.position())


def test_no_device_layer_inside_marker(cell, kit):
    for name in DEVICE_LAYERS:
        assert region(cell, kit, name).is_empty(), name


def test_pins_on_left_marker_edge(cell, kit):
    ends = spiral.leads(spiral.SpiralGeometry(**FIRST_CUT))
    pins = region(cell, kit, "IND", "pin")
    labels = texts(cell, kit, "IND", "text")
    assert sorted(labels) == ["LA", "LB"]
    assert "inductor2" in texts(cell, kit, "TEXT")
    for end, own, other in ((ends.la, "TopMetal2", "TopMetal1"), (ends.lb, "TopMetal1", "TopMetal2")):
        box = db.Box(0, round(end.low_um * 1000), 1000, round(end.high_um * 1000))
        assert end.high_um - end.low_um == pytest.approx(5.0)
        assert (pins & db.Region(box)).area() == box.area()
        assert box.contains(labels[end.name].position())
        assert (region(cell, kit, own) & db.Region(box)).area() == box.area()
        assert (region(cell, kit, other) & db.Region(box)).is_empty()
    assert ends.lb.low_um - ends.la.high_um >= 2 * 2.0
    assert pins.bbox().left == 0


def test_shield_reaches_left_edge_at_vss(cell, kit):
    ends = spiral.leads(spiral.SpiralGeometry(**FIRST_CUT))
    assert ends.vss.layer == "Metal1"
    edge = db.Region(db.Box(0, round(ends.vss.low_um * 1000), 5, round(ends.vss.high_um * 1000)))
    assert (region(cell, kit, "Metal1") & edge).area() == edge.area()
    assert region(cell, kit, "Metal1").merged().count() == 1


def test_shield_has_no_closed_loop(cell, kit):
    shield = region(cell, kit, "Metal1")
    centre = db.Point(75000, 75000)
    assert not spiral.closed_loop_around(shield, centre)

    ring = db.Region(db.Box(20000, 20000, 130000, 130000)) - db.Region(db.Box(22000, 22000, 128000, 128000))
    assert spiral.closed_loop_around(ring, centre)
    assert spiral.closed_loop_around(shield + ring, centre)
    assert not spiral.closed_loop_around(ring, db.Point(10000, 10000))


@pytest.mark.parametrize("values, message", [
    ({"turns": 1}, "at least 2 turns"),
    ({"turns": 10}, "d_in"),
    ({"width_um": 1.0}, "TM2.a"),
    ({"space_um": 1.0}, "TM2.b"),
    ({"width_um": 6.0, "space_um": 4.0}, "TM2.bR"),
])
def test_bad_geometry_raises(values, message):
    with pytest.raises(ValueError, match=message):
        spiral.SpiralGeometry(**{**FIRST_CUT, **values})


def test_inner_diameter():
    assert spiral.SpiralGeometry(**FIRST_CUT).inner_um == pytest.approx(130 - 2 * 4 * 5 - 2 * 3 * 2)


def test_deck_reading_of_first_cut(cell, kit):
    # Only the right edge of the core's extent is kept, the full d_out.
    width, space, turns = 5.0, 2.0, 1
    diameter = 130.0 - 2 * (turns - 1) * space - 2 * turns * width
    reading = spiral.deck_reading(cell, kit)
    assert reading["nr_r"] == turns
    for key, hand in (("w", width), ("s", space), ("d", diameter)):
        assert reading[key] == pytest.approx(hand, rel=1e-3), key


def test_missing_layer_raises(kit):
    layers = {key: value for key, value in kit.layers.items() if not key.startswith("TopMetal2.")}
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(KitError, match="TopMetal2"):
        spiral.draw(layout, spiral.SpiralGeometry(**FIRST_CUT), dataclasses.replace(kit, layers=layers))


def test_reading_without_marker_raises(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    bare = layout.create_cell("bare")
    bare.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(0, 0, 5000, 50000))
    with pytest.raises(ValueError, match="no IND marker"):
        spiral.deck_reading(bare, kit)


def test_main_writes_first_cut(tmp_path):
    output = tmp_path / "spiral.gds"
    assert spiral.main([str(output), "--design", str(DESIGN)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == ["spiral"]


@pytest.mark.parametrize("values, message", [
    ({"width_um": 1.995}, "TM2.a"),
    ({"space_um": 1.995}, "TM2.b"),
    ({"width_um": 5.005, "space_um": 4.995}, "TM2.bR"),
    ({"width_um": 5.0, "space_um": 2.0, "outer_um": 160.0}, "TM2.bR"),
    ({"outer_um": 52.0}, "d_in"),
])
def test_just_past_each_limit_raises(values, message):
    with pytest.raises(ValueError, match=message):
        spiral.SpiralGeometry(**{**FIRST_CUT, **values})


# At d_out = 160 um the diagonal sides of a 5 um track run 60.5 um beside the next turn and come
# out 5.003 um wide, so TM2.bR needs 5 um there; 4.995 um is the widest track at 2 um.
@pytest.mark.parametrize("values", [{"width_um": 2.0, "space_um": 2.0}, {"width_um": 4.995, "space_um": 2.0},
                                    {"width_um": 5.005, "space_um": 5.0}])
def test_at_each_limit_draws(values, kit):
    layout = db.Layout()
    layout.dbu = 0.001
    spiral.draw(layout, spiral.SpiralGeometry(**{**FIRST_CUT, "outer_um": 160.0, **values}), kit)


def comb(kit, widths, gaps):
    """Three TopMetal2 bars on a right-hand spine, LA on the top bar and LB on the bottom one."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comb")
    metal = layout.layer(*kit.layer("TopMetal2"))
    bottom, bars = 10000, []
    for index, width in enumerate(widths):
        bars.append((bottom, bottom + width))
        bottom += width + (gaps[index] if index < len(gaps) else 0)
    length = 60000
    for index, (low, high) in enumerate(bars):
        cell.shapes(metal).insert(db.Box(0 if index != 1 else 3000, low, length, high))
    cell.shapes(metal).insert(db.Box(length, bars[0][0], length + 6000, bars[-1][1]))
    cell.shapes(layout.layer(*kit.layer("IND"))).insert(db.Box(0, 0, 80000, bars[-1][1] + 10000))
    for name, (low, high) in (("LB", bars[0]), ("LA", bars[-1])):
        cell.shapes(layout.layer(*kit.layer("IND", "pin"))).insert(db.Box(0, low, 1000, high))
        cell.shapes(layout.layer(*kit.layer("IND", "text"))).insert(db.Text(name, db.Trans(500, (low + high) // 2)))
    cell.shapes(layout.layer(*kit.layer("TEXT"))).insert(db.Text("inductor2", db.Trans(30000, bars[1][0])))
    return layout, cell


@pytest.mark.parametrize("widths, gaps", [((4000, 5000, 5000), (2000, 3000)), ((5000, 5000, 4000), (3000, 2000))],
                         ids=["narrow_first", "narrow_last"])
def test_reading_takes_least_width_and_space_in_either_order(kit, widths, gaps):
    layout, cell = comb(kit, widths, gaps)
    reading = spiral.deck_reading(cell, kit)
    assert reading["w"] == pytest.approx(4.0)
    assert reading["s"] == pytest.approx(2.0)
    assert reading["nr_r"] == 1


def sweep_points():
    """The points of the Greenhouse sweep: d_out = 200 um, s = 5 um, w solved from n and rho."""
    outer, space = 200.0, 5.0
    for shape in ("octagon", "hexagon", "square"):
        for turns in (2, 3, 4, 5):
            for rho in (0.3, 0.4, 0.5, 0.6, 0.7, 0.8):
                inner = outer * (1 - rho) / (1 + rho)
                width = round((outer - inner - 2 * (turns - 1) * space) / (2 * turns) / 0.005) * 0.005
                yield shape, turns, rho, round(width, 3), space, outer


def test_every_sweep_point_draws(kit):
    refused = []
    for shape, turns, rho, width, space, outer in sweep_points():
        layout = db.Layout()
        layout.dbu = 0.001
        try:
            spiral.draw(layout, spiral.SpiralGeometry(turns, width, space, outer, shape, sweep=True), kit)
        except ValueError as error:
            refused.append(f"{shape}, n = {turns}, rho = {rho}, w = {width} um: {error}")
    print(f"{72 - len(refused)} of 72 sweep points drawn")
    print("\n".join(refused))
    assert not refused


# the sweep points with no room for the landing at the inner end
CUT_SHORT = [("octagon", 2, 0.7), ("octagon", 2, 0.8), ("octagon", 3, 0.8), ("hexagon", 2, 0.7), ("hexagon", 2, 0.8),
             ("hexagon", 3, 0.8), ("hexagon", 4, 0.8), ("square", 2, 0.8)]


def sweep_geometry(shape, turns, rho, sweep=True):
    width = next(width for other, count, fill, width, *_ in sweep_points()
                 if (other, count, fill) == (shape, turns, rho))
    return spiral.SpiralGeometry(turns, width, 5.0, 200.0, shape, sweep=sweep)


@pytest.mark.parametrize("shape, turns, rho", CUT_SHORT, ids=str)
def test_cut_short_point_has_no_landing(kit, shape, turns, rho):
    geometry = sweep_geometry(shape, turns, rho)
    assert not geometry.landed
    assert spiral.leads(geometry).lb is None
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    for name in ("TopVia2", "TopMetal1"):
        assert region(cell, kit, name).is_empty(), name
    assert sorted(texts(cell, kit, "IND", "text")) == ["LA"]
    metal = region(cell, kit, "TopMetal2").merged()
    assert metal.count() == 1 and next(metal.each()).holes() == 0


@pytest.mark.parametrize("shape, turns, rho", [("octagon", 2, 0.8), ("square", 2, 0.8)], ids=str)
def test_cut_short_point_is_refused_out_of_the_sweep(shape, turns, rho):
    with pytest.raises(ValueError, match="no side of the inner turn holds the end of the track"):
        sweep_geometry(shape, turns, rho, sweep=False)


def test_landed_sweep_point_keeps_its_vias(kit):
    geometry = sweep_geometry("octagon", 2, 0.6)
    assert geometry.landed
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    assert not region(cell, kit, "TopVia2").is_empty()
    assert sorted(texts(cell, kit, "IND", "text")) == ["LA", "LB"]


@pytest.mark.parametrize("shape, directions", [("octagon", {0, 45, 90, 135}), ("square", {0, 90}),
                                               ("hexagon", {0, 60, 120})])
def test_every_side_keeps_its_direction(kit, shape, directions):
    geometry = spiral.SpiralGeometry(3, 12.05, 5.0, 200.0, shape, sweep=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    seen = set()
    # the lead's cut end on the marker's left edge is the one vertical edge that a hexagon has
    for edge in region(cell, kit, "TopMetal2").merged().edges().each():
        if edge.p1.x == 0 and edge.p2.x == 0:
            continue
        angle = math.degrees(math.atan2(edge.dy(), edge.dx())) % 180
        nearest = min(directions, key=lambda direction: min(abs(angle - direction), 180 - abs(angle - direction)))
        assert min(abs(angle - nearest), 180 - abs(angle - nearest)) < 0.01, f"{shape}: {edge} at {angle} degrees"
        seen.add(nearest)
    assert seen == directions


def test_turns_stay_one_space_apart(kit):
    """No jog: the least space is s exactly, and the deck reads no width under w."""
    geometry = spiral.SpiralGeometry(4, 5.0, 2.0, 130.0)
    assert spiral._plan(geometry).turns_drawn == pytest.approx(4, abs=0.02)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    metal = region(cell, kit, "TopMetal2").merged()
    assert metal.space_check(2000).is_empty()
    assert not metal.space_check(2005).is_empty()
    assert metal.width_check(5000, False, db.Metrics.Projection, None, 10).is_empty()


def test_hexagon_is_for_the_sweep_only(tmp_path):
    with pytest.raises(ValueError, match="sweep only"):
        spiral.SpiralGeometry(3, 12.05, 5.0, 200.0, "hexagon")
    record = tmp_path / "hexagon.toml"
    record.write_text('[spiral]\nturns = 3\nwidth_um = 12.05\nspace_um = 5.0\nouter_um = 200.0\nshape = "hexagon"\n')
    with pytest.raises(ValueError, match="0, 45 and 90 degree"):
        spiral.read_design(record)


@pytest.mark.parametrize("values, message", [
    ({"turns": 2, "width_um": 30.0, "space_um": 5.0, "outer_um": 300.0}, "Slt.c"),
    ({"turns": 2, "width_um": 2.0, "space_um": 2.0, "outer_um": 384.81}, "GFil.i"),
])
def test_just_past_the_range_raises(values, message):
    with pytest.raises(ValueError, match=message):
        spiral.SpiralGeometry(**values)


@pytest.mark.parametrize("values", [{"turns": 2, "width_um": 29.995, "space_um": 5.0, "outer_um": 300.0},
                                    {"turns": 2, "width_um": 2.0, "space_um": 2.0, "outer_um": 384.8}])
def test_at_the_range_edge_draws(values, kit):
    # A 29.995 um track has diagonal sides of 29.9955 um; a 384.8 um spiral of 2 um tracks has
    # its first side's outer edge at 194.4 um, so a marker of exactly 2 x (194.4 + 5.6) = 400 um.
    geometry = spiral.SpiralGeometry(**values)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    assert region(cell, kit, "IND").bbox().width() <= 400000


def test_nine_turns_are_refused():
    assert spiral.TURNS == (2, 8)
    spiral.SpiralGeometry(8, 2.0, 2.0, 100.0)
    with pytest.raises(ValueError, match="the generator draws at most 8 turns"):
        spiral.SpiralGeometry(9, 2.0, 2.0, 100.0)


@pytest.mark.parametrize("values", [(8, 2.0, 2.0, 80.0), (8, 16.0, 5.0, 359.0)], ids=["narrow", "widest"])
def test_eight_turns_draw_with_the_drawn_deck_reading(values, kit):
    turns, width, space, outer = values
    geometry = spiral.SpiralGeometry(*values)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, geometry, kit)
    # the widest track's inner end stops where its landing fits, 7.972 turns in
    assert spiral._plan(geometry).turns_drawn == pytest.approx(turns, abs=0.03)
    assert region(cell, kit, "IND").bbox().width() <= 400000
    assert spiral.deck_reading(cell, kit) == pytest.approx({"w": width, "s": space, "d": outer - 2 * width,
                                                            "nr_r": 1})


# At d_in = 6.1 um the end of a 2 um track stopped 1.645 um past the inner turn's last corner,
# which the projection check passed and the deck's TM2.a did not, at every number of turns.
@pytest.mark.parametrize("turns", [2, 6, 8])
def test_an_end_under_the_least_width_is_refused(turns, kit):
    with pytest.raises(ValueError, match="no side of the inner turn holds the end of the track"):
        spiral.SpiralGeometry(turns, 2.0, 2.0, 6.1 + 8 * turns - 4)
    geometry = spiral.SpiralGeometry(turns, 2.0, 2.0, 7.0 + 8 * turns - 4)
    metal = spiral.spiral_metal(spiral._plan(geometry))
    assert metal.width_check(spiral.to_dbu(kit.drc_rule("TM2_a")), False, db.Metrics.Euclidian).is_empty()


def test_square_reading_keeps_its_right_edge(kit):
    # LA must not touch the extent's bottom edge, or the deck drops every edge: the reading
    # is the right edge, d_out = 100 um, less 2 w.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = spiral.draw(layout, spiral.SpiralGeometry(3, 4.0, 2.0, 100.0, "square"), kit)
    assert spiral.deck_reading(cell, kit) == pytest.approx({"w": 4.0, "s": 2.0, "d": 92.0, "nr_r": 1})


def test_range_corners_draw(tmp_path):
    from cicala.layout import corners
    assert corners.main([str(tmp_path / "gds"), str(tmp_path / "cells")]) == 0
    names = sorted(corner.name for corner in corners.CORNERS)
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == names
    for name in names:
        assert (tmp_path / "cells" / f"{name}.spice").read_text() == \
            (DESIGN.parents[1] / "cells" / "spirals" / f"{name}.spice").read_text()


def test_a_track_whose_diagonal_comes_out_wide_needs_the_wide_space():
    # at w = 5 um an octagon's diagonal sides are drawn 5.003 um wide, a wide line under TM2.bR
    assert spiral.SpiralGeometry(4, 5.0, 5.0, 150.0).diagonal_um == pytest.approx(5.0028, abs=1e-4)
    # the second turn's sides at d_out = 150 um: (150 - 2 x 7) tan(22.5 deg) = 56.3 um, over the 50 um run
    with pytest.raises(ValueError, match="run 56.3 um beside the next turn"):
        spiral.SpiralGeometry(4, 5.0, 2.0, 150.0)
    # at d_out = 130 um they are (130 - 14) tan(22.5 deg) = 48.0 um, under it
    assert spiral.SpiralGeometry(4, 5.0, 2.0, 130.0).side_um(116.0) == pytest.approx(48.05, abs=0.01)
    # 4.995 um stays under 5 um on the diagonal, and a square has no diagonal sides
    assert spiral.SpiralGeometry(4, 4.995, 2.0, 150.0).diagonal_um < 5.0
    assert spiral.SpiralGeometry(4, 5.0, 2.0, 150.0, "square").width_um == 5.0


# what the marker adds around the record's spiral: 8 turns, w = s = 2 um, d_out = 71.5 um

def test_overheads_of_the_record_against_a_hand_calculation():
    geometry = spiral.read_design(DESIGN)
    rows = {row.item: row for row in spiral.overheads(geometry)}
    plan = spiral._plan(geometry)

    # The first side's outer flat lies (d_out + w + s) / 2 = 37.75 um from the centre, and the marker's
    # left edge a margin past it, so the lead spans exactly the margin.
    margin = plan.marker / 2000 - 37.75
    assert rows["LA lead, marker's left edge to the first side"].um == pytest.approx(margin, abs=1e-9)
    assert rows["TopMetal2 to the left edge"].um == pytest.approx(margin, abs=1e-9)

    # Each side steps in by (w + s) / 8 = 0.5 um, so the top, right and bottom flats lie at 37.75 - 1.0 =
    # 36.75, 37.75 - 2.0 = 35.75 and 37.75 - 3.0 = 34.75 um, all on the 5 nm grid with nothing to round. The
    # square marker leaves 1.0, 2.0 and 3.0 um more on those sides.
    for side, extra in (("top", 1.0), ("right", 2.0), ("bottom", 3.0)):
        assert rows[f"TopMetal2 to the {side} edge"].um == pytest.approx(margin + extra, abs=1e-9)
        assert "ray from the marker's centre" in rows[f"TopMetal2 to the {side} edge"].reason

    # the shield reaches 5 um past the winding, and the rest of the margin lies between it and the edge
    assert rows["shield past the winding"].um == 5.0
    assert rows["shield to the marker edge"].um == pytest.approx(margin - 5.0, abs=1e-9)
    assert rows["VSS tap, marker's left edge to the shield"].um == rows["shield to the marker edge"].um
    assert "M1.f" in rows["shield to the marker edge"].reason
    assert "TM2.bR" in rows["TopMetal2 to the left edge"].reason
    assert "pins on the marker's edge" in rows["LA lead, marker's left edge to the first side"].reason


def test_overhead_lines_are_a_table_of_every_row():
    geometry = spiral.read_design(DESIGN)
    lines = spiral.overhead_lines(geometry)
    assert lines[:2] == ["| Item | um | Rule or reason |", "|---|---|---|"]
    assert len(lines) == 2 + len(spiral.overheads(geometry))
    assert all(line.startswith("| ") and line.endswith(" |") and line.count(" | ") == 2 for line in lines[2:])


def test_overheads_refuse_a_garbled_geometry():
    with pytest.raises(ValueError, match="not a SpiralGeometry"):
        spiral.overheads({"turns": 3, "width_um": 2.45, "space_um": 4.95, "outer_um": 173.0})
    garbled = spiral.SpiralGeometry(**FIRST_CUT)
    object.__setattr__(garbled, "space_um", 1.0)
    with pytest.raises(ValueError, match="TM2.b"):
        spiral.overheads(garbled)
    object.__setattr__(garbled, "space_um", 2.0)
    object.__setattr__(garbled, "turns", 3.5)
    with pytest.raises(ValueError, match="whole number"):
        spiral.overheads(garbled)
