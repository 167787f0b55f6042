import dataclasses
import math

import pytest

from cicala import descent


@dataclasses.dataclass
class Toy:
    """A design of the small case: d_out and one integer variable."""
    sizes: dict
    constraints: dict
    area_um2: float
    error: str = None

    @property
    def feasible(self):
        return self.error is None and all(value <= 0 for value in self.constraints.values())


# the spiral needs d_out of at least 90 um plus half the square of x's distance from 7
def toy(sizes):
    outer, x = sizes["spiral_outer_um"], sizes["fingers"]
    need = 90 + (x - 7) ** 2 / 2
    return Toy(dict(sizes), {"reach": (need - outer) / 100, "current": (x - 18) / 20}, outer * outer + x)


AXES = [descent.Axis("spiral_outer_um", 80.0, 120.0, 0.5), descent.Axis("fingers", 0, 20)]


def enumerated_least():
    grid = [80.0 + 0.5 * step for step in range(81)]
    return min(outer for outer in grid for x in range(21) if toy({"spiral_outer_um": outer, "fingers": x}).feasible)


@pytest.mark.parametrize("start", [{"spiral_outer_um": 120.0, "fingers": 15},
                                   {"spiral_outer_um": 104.5, "fingers": 2},
                                   {"spiral_outer_um": 95.0, "fingers": 20}])
def test_the_descent_stops_at_the_least_feasible_outer_diameter(start):
    least = enumerated_least()
    assert least == 90.0
    found = descent.descend(start, toy, AXES, cap=400, first_step_um=16.0)
    assert found.kept is not None, found.stop
    assert found.kept.sizes["spiral_outer_um"] == least
    assert found.kept.sizes["fingers"] == 7
    assert "grid" in found.stop
    # the level under the least was tried and missed
    assert any(level.outer_um == least - 0.5 and not level.feasible for level in found.levels)


def test_an_infeasible_start_is_resolved_with_the_outer_diameter_free():
    # a resonance that no other variable moves keeps d_out at 110 um or under
    def resonant(sizes):
        found = toy(sizes)
        found.constraints["resonance"] = (sizes["spiral_outer_um"] - 110) / 100
        return found

    found = descent.descend({"spiral_outer_um": 118.0, "fingers": 20}, resonant, AXES, cap=400, first_step_um=16.0)
    assert not found.evaluations[0].feasible and found.evaluations[0].sizes["spiral_outer_um"] == 118.0
    assert found.kept.sizes["spiral_outer_um"] == 90.0


def test_a_level_holds_only_where_the_deciding_reading_holds():
    # the cheap reading needs 2 um less than the toy, so it would stop at 88 um
    def cheap(sizes):
        found = toy(sizes)
        found.constraints["reach"] -= 0.02
        return found

    calibrated = []
    found = descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, cheap, AXES, cap=400, first_step_um=16.0,
                            calibrate=calibrated.append, verify=toy)
    assert found.kept.sizes["spiral_outer_um"] == 90.0
    assert found.kept.constraints["reach"] == pytest.approx(0.0)
    # once at every level and once before the trim
    assert len(calibrated) == len(found.levels) + 1


def test_no_feasible_design_is_reported_without_an_area():
    def never(sizes):
        found = toy(sizes)
        found.constraints["blocked"] = 0.5
        return found

    found = descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, never, AXES, cap=400, first_step_um=16.0)
    assert found.kept is None and math.isnan(found.area_um2)
    assert "no feasible design" in found.stop


def test_the_cap_ends_the_descent():
    calls = []

    def counted(sizes):
        calls.append(sizes)
        return toy(sizes)

    found = descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, counted, AXES, cap=12, first_step_um=16.0)
    assert len(calls) == len(found.evaluations) <= 12
    assert found.kept is None or found.kept.sizes["spiral_outer_um"] > 90.0


def test_a_design_is_evaluated_once():
    calls = []

    def counted(sizes):
        calls.append(tuple(sorted(sizes.items())))
        return toy(sizes)

    descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, counted, AXES, cap=400, first_step_um=16.0)
    assert len(calls) == len(set(calls))


def test_the_descent_refuses_a_step_under_the_grid_and_axes_without_the_outer_diameter():
    with pytest.raises(descent.DescentError):
        descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, toy, AXES, cap=400, first_step_um=0.25)
    with pytest.raises(descent.DescentError):
        descent.descend({"fingers": 15}, toy, AXES[1:], cap=400, first_step_um=16.0)
    with pytest.raises(descent.DescentError):
        descent.descend({"spiral_outer_um": 120.0, "fingers": 15}, toy, AXES, cap=0, first_step_um=16.0)


def test_a_design_that_cannot_be_drawn_has_no_margin():
    assert descent.margin_of(Toy({}, {}, math.nan, error="not drawn")) == -math.inf
    assert descent.margin_of(Toy({}, {"a": -0.2, "b": 0.1}, 1.0)) == pytest.approx(-0.1)
    assert descent.margin_of(Toy({}, {"a": 0.1, "b": -0.2}, 1.0)) == pytest.approx(-0.1)


def test_moves_stay_on_the_grid_and_inside_the_range():
    outer = descent.Axis("spiral_outer_um", 80.0, 120.0, 0.5)
    assert outer.moves(80.0, 0.1) == [88.0]
    assert outer.moves(100.0, 0.0) == [99.5, 100.5]
    assert descent.Axis("fingers", 0, 20).moves(20, 0.0) == [19]
    assert descent.Axis("length_um", choices=(0.13, 0.18, 0.25)).moves(0.13, 0.5) == [0.18]
