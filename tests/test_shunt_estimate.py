import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from cicala import magic, shunt_estimate
from cicala.kit import load_kit
from cicala.layout import spiral as drawing

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "designs" / "shunt_estimate.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def two_tracks(kit, space_um, layout):
    """Two TopMetal2 tracks 10 um wide and 100 um long, side by side, in the layout."""
    layout.dbu = drawing.DBU_UM
    cell = layout.create_cell("tracks")
    metal = layout.layer(*kit.layer("TopMetal2"))
    cell.shapes(metal).insert(db.Box(0, 0, 10000, 100000))
    right = 10000 + round(space_um * 1000)
    cell.shapes(metal).insert(db.Box(right, 0, right + 10000, 100000))
    return cell


def test_the_features_of_two_tracks_by_hand(kit):
    layout = db.Layout()
    area, free, facing, facing_space = shunt_estimate.features(two_tracks(kit, 3.0, layout), kit, 3.0)
    # 2 x 10 x 100 um2; two facing edges of 100 um; the rest of 2 x 220 um of perimeter is free
    assert area == pytest.approx(2000.0)
    assert facing == pytest.approx(200.0)
    assert free == pytest.approx(240.0)
    assert facing_space == pytest.approx(600.0)


def test_tracks_wider_apart_than_the_space_do_not_face(kit):
    layout = db.Layout()
    _, free, facing, _ = shunt_estimate.features(two_tracks(kit, 6.0, layout), kit, 3.0)
    assert facing == 0.0 and free == pytest.approx(440.0)


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:shunt_estimate:record_spiral")
def test_the_estimate_against_magic_on_the_record_spiral(kit):
    fit = shunt_estimate.load(FIT)
    layout = db.Layout()
    layout.dbu = drawing.DBU_UM
    geometry = drawing.read_design(ROOT / "designs" / "tia150.sized.toml")
    cell = drawing.draw(layout, geometry, kit)
    estimated = shunt_estimate.estimate_f(cell, kit, geometry.space_um, fit)
    with tempfile.TemporaryDirectory() as folder:
        extracted = magic.spiral_capacitance(cell, kit, folder)
    # within the worst error of the fit's held-out spirals, which is far under a factor of 2
    assert fit.worst < 0.2
    assert abs(estimated / extracted - 1) <= fit.worst, (estimated, extracted)


def test_a_missing_or_garbled_fit_is_refused(tmp_path):
    with pytest.raises(shunt_estimate.EstimateError):
        shunt_estimate.load(tmp_path / "absent.toml")
    text = FIT.read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace("area_um2 =", "plate ="))
    with pytest.raises(shunt_estimate.EstimateError):
        shunt_estimate.load(broken)
    broken.write_text(text.replace("count =", "count = [\n"))
    with pytest.raises(shunt_estimate.EstimateError):
        shunt_estimate.load(broken)
    lines = [line if not line.startswith("area_um2 =") else "area_um2 = nan" for line in text.splitlines()]
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(shunt_estimate.EstimateError):
        shunt_estimate.load(broken)


def test_a_space_that_is_not_positive_is_refused(kit):
    layout = db.Layout()
    with pytest.raises(shunt_estimate.EstimateError):
        shunt_estimate.features(two_tracks(kit, 3.0, layout), kit, 0.0)
