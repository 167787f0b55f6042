import klayout.db as db
import pytest

from cicala.kit import load_kit
from cicala.layout import corners
from cicala.rules import spacing
from cicala.rules.layout import Flat, RuleError


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def um(value):
    return int(round(value * 1000))


def write(path, kit, shapes):
    """shapes: (layer name, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, *box in shapes:
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*(um(value) for value in box)))
    layout.write(str(path))
    return path


def finding(path, kit, rule, **options):
    found = {item.rule: item for item in spacing.measure(Flat(path, kit=kit), **options)}
    return found[rule]


# wide classes

@pytest.mark.parametrize("space, holds", [(0.215, False), (0.225, True)])
def test_metal1_space_beside_a_wide_line(tmp_path, kit, space, holds):
    path = write(tmp_path / "m1.gds", kit, [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.31 + space, 1, 0.51 + space, 3)])
    result = finding(path, kit, "M1.e")
    assert result.value == pytest.approx(space, abs=1e-6)
    assert result.limit == kit.drc_rule("M1_e")
    assert result.holds is holds
    assert result.where == pytest.approx((0.31 + space / 2, 2.0), abs=0.001)
    assert ("under the limit" in result.note) is not holds


@pytest.mark.parametrize("space, holds", [(4.9, False), (5.1, True)])
def test_topmetal2_space_inside_the_inductor_marker(tmp_path, kit, space, holds):
    path = write(tmp_path / "tm2.gds", kit, [("TopMetal2", 0, 0, 5.1, 60), ("IND", -10, -10, 20, 70),
                                             ("TopMetal2", 5.1 + space, 4, 7.1 + space, 55)])
    result = finding(path, kit, "TM2.bR")
    assert result.value == pytest.approx(space, abs=1e-6)
    assert result.holds is holds
    assert "inside the inductor marker" in result.note


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, holds", [(0.59, False), (0.61, True)])
def test_space_beside_a_ten_micron_line(tmp_path, kit, layer, rule, space, holds):
    path = write(tmp_path / "f.gds", kit, [(layer, 0, 0, 10.1, 10.1), (layer, 10.1 + space, 0, 11.1 + space, 10.1)])
    result = finding(path, kit, rule)
    assert result.value == pytest.approx(space, abs=1e-6)
    assert result.limit == 0.6
    assert result.holds is holds


def test_a_narrow_line_is_not_in_the_wide_class(tmp_path, kit):
    path = write(tmp_path / "narrow.gds", kit, [("Metal1", 0, 0, 0.29, 5), ("Metal1", 0.49, 0, 0.69, 5)])
    result = finding(path, kit, "M1.e")
    assert result.where is None
    assert result.value == pytest.approx(0.22 + spacing.SEARCH_UM)
    assert result.note == "no Metal1 line wider than 0.3 um"


def test_a_short_run_is_not_in_the_wide_class(tmp_path, kit):
    path = write(tmp_path / "short.gds", kit, [("Metal1", 0, 0, 0.31, 5), ("Metal1", 0.51, 1, 0.71, 1.99)])
    result = finding(path, kit, "M1.e")
    assert result.where is None
    assert result.note == "no space under 2.22 um beside a wide line"


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_the_smaller_of_two_spaces(tmp_path, kit, order):
    near, far = ("Metal2", 0.65, 0, 0.85, 5), ("Metal2", -0.6, 0, -0.4, 5)
    pair = [near, far] if order == "near first" else [far, near]
    path = write(tmp_path / "two.gds", kit, [("Metal2", 0, 0, 0.4, 5), *pair])
    result = finding(path, kit, "M2.e")
    assert result.value == pytest.approx(0.25, abs=1e-6)
    assert result.where == pytest.approx((0.525, 2.5), abs=0.001)


# The kit's deck runs these shielded and finds neither; we want both.

def test_two_wide_lines_side_by_side(tmp_path, kit):
    path = write(tmp_path / "both.gds", kit, [("Metal1", 0, 0, 0.4, 5), ("Metal1", 0.6, 0, 1.0, 5)])
    assert finding(path, kit, "M1.e").value == pytest.approx(0.2, abs=1e-6)


def test_notch_in_one_polygon(tmp_path, kit):
    path = write(tmp_path / "notch.gds", kit, [("Metal1", 0, 0, 0.4, 5), ("Metal1", 0, 0, 1.0, 0.4),
                                               ("Metal1", 0.6, 0, 1.0, 5)])
    result = finding(path, kit, "M1.e")
    assert result.value == pytest.approx(0.2, abs=1e-6)
    assert not result.holds


# errors

def test_empty_layout(tmp_path, kit):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RuleError, match="empty"):
        Flat(tmp_path / "empty.gds", kit=kit)


def test_file_that_is_not_gds(tmp_path, kit):
    (tmp_path / "text.gds").write_text("not a layout\n")
    with pytest.raises(RuleError, match="not a readable GDS"):
        Flat(tmp_path / "text.gds", kit=kit)


def test_missing_required_layer(tmp_path, kit):
    path = write(tmp_path / "m1.gds", kit, [("Metal1", 0, 0, 0.31, 5)])
    flat = Flat(path, kit=kit)
    assert len(spacing.measure(flat)) == 11
    with pytest.raises(RuleError, match="no Metal2.drawing shapes"):
        spacing.measure(flat, layers=("Metal1",), required=("Metal2",))


def test_layer_without_a_wide_rule(tmp_path, kit):
    path = write(tmp_path / "m1.gds", kit, [("Metal1", 0, 0, 0.31, 5)])
    with pytest.raises(RuleError, match="TopMetal1"):
        spacing.measure(Flat(path, kit=kit), layers=("TopMetal1",))


# real layouts

@pytest.fixture(scope="module")
def tia(tia_gds):
    return tia_gds


def test_metal1_space_on_tia_against_a_hand_measurement(tia, kit):
    flat = Flat(tia, "tia", kit=kit)
    metal1 = flat.region("Metal1")

    # Merged Metal1 of tia printed with klayout, in um: the VSS rail (-20.095, 37.825; -9.325, 38.825) across
    # the guard ring, 1.0 um high so wide, and above it the 0.3 um strip (-18.220, 39.195; -9.800, 39.495),
    # which runs beside the rail for its whole length, 18.220 - 9.800 = 8.42 um. The space between them is
    # 39.195 - 38.825 = 0.370 um.
    rail = db.Box(um(-20.095), um(37.825), um(-9.325), um(38.825))
    strip = db.Box(um(-18.220), um(39.195), um(-9.800), um(39.495))
    assert (db.Region(rail) - metal1).is_empty(), "the rail has moved: measure it again"
    assert (db.Region(strip) ^ metal1.interacting(db.Region(strip))).is_empty(), "the strip has moved: measure it again"
    hand = 39.195 - 38.825

    result = finding(tia, kit, "M1.e", layers=("Metal1",), required=("Metal1",))
    assert result.value == pytest.approx(hand, abs=0.01)
    assert result.where == pytest.approx(((-18.220 - 9.800) / 2, (38.825 + 39.195) / 2), abs=0.001)
    assert result.holds


@pytest.mark.parametrize("name", ["spiral_n2_w30_open", "spiral_n6_w20_full"])
def test_wide_spiral_turns_inside_the_marker(tmp_path, kit, name):
    corner = next(corner for corner in corners.CORNERS if corner.name == name)
    corners.write(corner, kit, tmp_path, tmp_path)
    result = finding(tmp_path / f"{name}.gds", kit, "TM2.bR", required=("TopMetal2",))
    assert result.where is not None
    assert result.value == pytest.approx(corner.space_um, abs=0.01)
    assert "inside the inductor marker" in result.note
    assert result.holds
