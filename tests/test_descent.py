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
    # once at every level and once before the trim, and again for each re-solve of a level whose result the
    # cheap reading holds and the toy refuses (from 88 um to under 90 um)
    refused = [level for level in found.levels if 88.0 <= level.outer_um < 90.0]
    assert refused
    assert len(calibrated) == len(found.levels) + 1 + descent.RECALIBRATIONS * len(refused)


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


def test_a_refused_level_is_solved_again_from_a_fit_at_its_result():
    # d_out must stay under 96 um, which the cheap reading puts at 120 um wherever it was fitted over 110 um
    # and reads right where it was fitted lower; the start at 118 um misses, so its level moves d_out itself.
    fitted = []

    def ceiling(sizes, at_um):
        found = toy(sizes)
        found.constraints["ceiling"] = (sizes["spiral_outer_um"] - at_um) / 100
        return found

    def cheap(sizes):
        return ceiling(sizes, 120 if fitted and fitted[-1] > 110 else 96)

    found = descent.descend({"spiral_outer_um": 118.0, "fingers": 20}, cheap, AXES, cap=400, first_step_um=16.0,
                            calibrate=lambda sizes: fitted.append(sizes["spiral_outer_um"]),
                            verify=lambda sizes: ceiling(sizes, 96))
    assert len(fitted) > 1 and fitted[0] == 118.0 and 96 < fitted[1] <= 110
    assert found.kept is not None and found.kept.sizes["spiral_outer_um"] == 90.0


# the toy with turns: each turn over two lowers the d_out that the reach needs by 6 um, and a spiral whose inner
# diameter falls under 20 um cannot be drawn
def turned(sizes):
    inner = sizes["spiral_outer_um"] - 2 * (sizes["spiral_turns"] * sizes["spiral_width_um"] +
                                            (sizes["spiral_turns"] - 1) * sizes["spiral_space_um"])
    if inner < 20:
        return Toy(dict(sizes), {}, math.nan, error="not drawn")
    need = 90 + (sizes["fingers"] - 7) ** 2 / 2 - 6 * (sizes["spiral_turns"] - 2)
    return Toy(dict(sizes), {"reach": (need - sizes["spiral_outer_um"]) / 100,
                             "current": (sizes["fingers"] - 18) / 20}, sizes["spiral_outer_um"] ** 2)


TURNED = [descent.Axis("spiral_outer_um", 50.0, 120.0, 0.5), descent.Axis("fingers", 0, 20),
          descent.Axis("spiral_turns", 2, 5), descent.Axis("spiral_width_um", 2.0, 8.0, 0.05),
          descent.Axis("spiral_space_um", 2.0, 10.0, 0.05)]


def test_a_missed_level_tries_one_more_turn():
    # Another turn at the same track and space leaves no inner diameter, so only a narrower track takes it.
    start = {"spiral_outer_um": 100.0, "fingers": 7, "spiral_turns": 2, "spiral_width_um": 8.0,
             "spiral_space_um": 6.0}
    assert turned(dict(start, spiral_outer_um=88.0, spiral_turns=3)).error
    found = descent.descend(start, turned, TURNED, cap=2000, first_step_um=8.0)
    assert found.kept is not None, found.stop
    # five turns reach 72 um; with two turns the least is 90 um
    assert found.kept.sizes["spiral_turns"] == 5
    assert found.kept.sizes["spiral_outer_um"] == 72.0


def test_one_more_turn_keeps_the_inner_diameter():
    sizes = {"spiral_outer_um": 100.0, "spiral_turns": 4, "spiral_width_um": 4.0, "spiral_space_um": 3.0}
    more = descent.more_turns(sizes, TURNED)
    assert more["spiral_turns"] == 5
    # 4 x 4 + 3 x 3 = 25 um of winding a side before, 5 w + 4 s after, on the 0.05 um grid
    assert 5 * more["spiral_width_um"] + 4 * more["spiral_space_um"] == pytest.approx(25.0, abs=0.5)
    assert more["spiral_width_um"] / more["spiral_space_um"] == pytest.approx(4 / 3, rel=0.02)
    assert descent.more_turns(dict(sizes, spiral_turns=5), TURNED) is None
    assert descent.more_turns(sizes, AXES) is None
    # the narrowed track and space stop at their least
    least = descent.more_turns(dict(sizes, spiral_width_um=2.0, spiral_space_um=2.0), TURNED)
    assert (least["spiral_width_um"], least["spiral_space_um"]) == (2.0, 2.0)


def test_a_narrowed_winding_keeps_the_inner_diameter():
    sizes = {"spiral_outer_um": 100.0, "spiral_turns": 4, "spiral_width_um": 4.0, "spiral_space_um": 3.0}
    found = descent.narrowed(sizes, 99.5, TURNED)
    assert found["spiral_outer_um"] == 99.5
    # 25 um of winding a side must lose at least 0.25 um, so each is rounded down, not to the nearest step
    assert 4 * found["spiral_width_um"] + 3 * found["spiral_space_um"] <= 24.75
    assert found["spiral_width_um"] < 4.0 and found["spiral_space_um"] < 3.0
    assert descent.narrowed(dict(sizes, spiral_width_um=2.0, spiral_space_um=2.0), 90.0, TURNED)["spiral_width_um"] == 2.0
    assert descent.narrowed(sizes, 99.5, AXES) is None
