import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cicala import candidates, crossings, optimise

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "designs" / "tia150.toml"
# the first cut of the design review as the optimiser's variables
FIRST_CUT = {"m1_finger_width_um": 2.0, "m1_fingers": 30, "m1_length_um": 0.13, "m3_finger_width_um": 2.0,
             "m3_fingers": 30, "m3_length_um": 0.13, "rl_ohms": 200.0, "rl_width_um": 4.0, "rf_ohms": 450.0,
             "rf_width_um": 2.0, "rd_ohms": 100.0, "rd_width_um": 4.0, "spiral_turns": 4, "spiral_width_um": 4.0,
             "spiral_space_um": 2.0, "spiral_outer_um": 120.0}


@pytest.fixture(scope="module")
def inputs():
    return optimise.load_inputs(INPUTS)


def edited(tmp_path, old, new):
    text = INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# constraints

@pytest.mark.parametrize("bound, limit, past, inside", [
    ("min", 55.05, 55.04, 55.06),
    ("max", 8.91, 8.92, 8.90),
])
def test_constraint_just_past_and_just_inside(bound, limit, past, inside):
    held = crossings.Limit("figure", bound, limit, "unit")
    assert optimise.violation(held, [past, 60 if bound == "min" else 1]) > 0
    assert optimise.violation(held, [inside, 60 if bound == "min" else 1]) <= 0


def test_violation_takes_the_worst_member_in_either_order():
    low = crossings.Limit("ac.bw_ghz", "min", 5.5, "GHz")
    assert optimise.violation(low, [5.0, 6.0]) == optimise.violation(low, [6.0, 5.0]) == pytest.approx(0.5 / 5.5)
    high = crossings.Limit("op.idd_ma", "max", 9.0, "mA")
    assert optimise.violation(high, [9.9, 8.0]) == optimise.violation(high, [8.0, 9.9]) == pytest.approx(0.9 / 9.0)


def test_a_transimpedance_shortfall_is_weighed_in_ohms():
    held = crossings.Limit("ac.zt_db", "min", 55.0, "dBOhm")
    # 1 dB under is 10.9 percent fewer ohms, so it weighs as a 10.9 percent bandwidth shortfall
    assert optimise.violation(held, [54.0]) == pytest.approx(1 - 10 ** (-1 / 20))
    bandwidth = crossings.Limit("ac.bw_ghz", "min", 5.0, "GHz")
    assert optimise.violation(held, [54.0]) == pytest.approx(optimise.violation(bandwidth, [5.0 * 10 ** (-1 / 20)]))


def test_a_value_that_is_not_a_number_is_refused():
    with pytest.raises(optimise.SizingError):
        optimise.violation(crossings.Limit("ac.zt_db", "min", 55, "dBOhm"), [56.0, math.nan])


def test_guard_then_margin_tighten_each_row(inputs):
    evaluator_bounds = optimise.bounds_of(inputs)
    held = {figure: optimise.held(limit, inputs.guard.get(figure), inputs.margin.get(figure))
            for figure, limit in evaluator_bounds.items()}
    # 54 dBOhm + 1 dB + 0.05 dB, 5 GHz x 1.1 x 1.01, 10 mA x 0.9 x 0.99
    assert held["ac.zt_db"].value == pytest.approx(55.05)
    assert held["ac.bw_ghz"].value == pytest.approx(5.555)
    assert held["op.idd_ma"].value == pytest.approx(8.91)
    assert held["ac.peaking_db"].value == pytest.approx(1.15)
    assert held[optimise.HEADROOM].value == pytest.approx(0.2)
    # at the crossings: 54 dBOhm + 0.3 dB + 0.05 dB, 5 GHz x 1.04 x 1.01, 10 mA x 0.99
    crossing = {figure: optimise.held(limit, inputs.crossing_guard.get(figure), inputs.margin.get(figure))
                for figure, limit in evaluator_bounds.items()}
    assert crossing["ac.zt_db"].value == pytest.approx(54.35)
    assert crossing["ac.bw_ghz"].value == pytest.approx(5.252)
    assert crossing["op.idd_ma"].value == pytest.approx(9.9)


def test_a_bandwidth_target_over_the_limit_replaces_it(inputs):
    bounds = optimise.bounds_of(optimise.load_inputs(INPUTS, bandwidth_ghz=7.0))
    assert bounds["ac.bw_ghz"].value == 7.0
    assert optimise.bounds_of(inputs)["ac.bw_ghz"].value == 5.0


# picks

def evaluation(area, feasible=True, sizes=None):
    found = optimise.Evaluation(sizes or {"area": area}, {}, area, {}, {"ac.zt_db": -0.1 if feasible else 0.1})
    return found


def test_best_is_the_least_feasible_area_in_either_order():
    small, large, infeasible = evaluation(100.0), evaluation(200.0), evaluation(50.0, feasible=False)
    assert optimise.best([large, small, infeasible], 1) == [1]
    assert optimise.best([small, large, infeasible], 1) == [0]
    assert optimise.best([infeasible, small, large], 5) == [1, 2]


def test_the_refinement_steps_from_the_least_area_or_the_least_violation():
    small, large = evaluation(100.0), evaluation(200.0)
    near, far = evaluation(50.0, feasible=False), evaluation(40.0, feasible=False)
    far.constraints = {"ac.zt_db": 0.5, "ac.bw_ghz": 0.2}
    assert optimise.incumbent([large, near, small]) == 2
    assert optimise.incumbent([small, near, large]) == 0
    assert optimise.incumbent([far, near]) == 1
    assert optimise.incumbent([near, far]) == 0
    broken = optimise.Evaluation({}, {}, error="not drawn: no room")
    with pytest.raises(optimise.SizingError):
        optimise.incumbent([broken])


def test_best_takes_one_design_an_area():
    assert optimise.best([evaluation(100.0, sizes={"rf_ohms": 700.0}), evaluation(100.2, sizes={"rf_ohms": 699.0}),
                          evaluation(120.0)], 2) == [0, 2]


def result(drawn):
    return candidates.Result(Path("record.toml"), Path("folder"), {"tt": {}}, drawn)


def test_smallest_passing_drawn_area_in_either_order():
    miss = [candidates.Miss("tt", "ac.zt_db", 53.0, 55.0, "miss")]
    assert optimise.smallest_passing([result(300.0), result(200.0)], [[], []]) == 1
    assert optimise.smallest_passing([result(200.0), result(300.0)], [[], []]) == 0
    assert optimise.smallest_passing([result(200.0), result(300.0)], [miss, []]) == 1
    assert optimise.smallest_passing([result(200.0), result(300.0)], [miss, miss]) is None


# inputs

@pytest.mark.parametrize("old, new, words", [
    ("spiral_turns = [2, 6]", "spiral_turns = [2, 8]", "2 to 6 turns"),
    ("spiral_width_um = [2.0, 8.0]", "spiral_width_um = [1.5, 8.0]", "TM2.a"),
    ("finger_width_um = [1.0, 2.0, 4.0]", "finger_width_um = [0.25, 2.0]", "under 0.3 um"),
    ("length_um = [0.13, 0.18, 0.25]", "length_um = [0.1, 0.13]", "outside 0.13"),
    ("rf_width_um = [0.5, 4.0]", "rf_width_um = [0.3, 4.0]", "Rppd.a"),
    ("spiral_outer_um = [80.0, 200.0]", "spiral_outer_um = [80.0, 500.0]", "GFil.i"),
])
def test_a_range_outside_the_generator_is_refused(tmp_path, old, new, words):
    with pytest.raises(optimise.SizingError, match=words):
        optimise.load_inputs(edited(tmp_path, old, new))


@pytest.mark.parametrize("old", ["seed = 20261225\n", "photodiode_ff = 150\n", "refine = 1500\n",
                                 "[guard]\nbandwidth = { relative = 0.10 }\n"])
def test_a_missing_input_is_refused(tmp_path, old):
    with pytest.raises(optimise.SizingError, match="has no"):
        optimise.load_inputs(edited(tmp_path, old, ""))


def test_a_made_up_kit_is_refused(tmp_path):
    with pytest.raises(optimise.SizingError, match="nokit"):
        optimise.load_inputs(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


def test_the_hexagon_is_refused(tmp_path):
    with pytest.raises(optimise.SizingError, match="hexagon"):
        optimise.load_inputs(edited(tmp_path, 'spiral_shape = "octagon"', 'spiral_shape = "hexagon"'))


@pytest.mark.parametrize("value", ["-150", '"many"', "nan"])
def test_a_photodiode_that_is_not_a_positive_number_is_refused(tmp_path, value):
    with pytest.raises(optimise.SizingError, match="photodiode_ff"):
        optimise.load_inputs(edited(tmp_path, "photodiode_ff = 150", f"photodiode_ff = {value}"))


def test_garbled_inputs_are_refused(tmp_path):
    path = tmp_path / "inputs.toml"
    path.write_text("name = \n")
    with pytest.raises(optimise.SizingError):
        optimise.load_inputs(path)


# records

def test_the_record_reads_back_as_written(inputs, tmp_path):
    sizes = {"m1_finger_width_um": 2.0, "m1_fingers": 30, "m1_length_um": 0.13, "m3_finger_width_um": 4.0,
             "m3_fingers": 12, "m3_length_um": 0.18, "rl_ohms": 200.0, "rl_width_um": 3.1, "rf_ohms": 450.0,
             "rf_width_um": 1.2, "rd_ohms": 90.0, "rd_width_um": 2.5, "spiral_turns": 3,
             "spiral_width_um": 3.05, "spiral_space_um": 2.1, "spiral_outer_um": 110.5}
    path = tmp_path / "x.sized.toml"
    path.write_text(optimise.record_text(optimise.record_of(inputs, sizes), ["Generated by a test."]))
    from cicala.design import load_design
    design = load_design(path)
    assert path.read_text().startswith("# Generated by a test.")
    assert design.transistors["M3"].fingers == 12 and design.transistors["M3"].length_um == 0.18
    assert design.resistors["RD"].ohms == 90.0 and design.resistors["RL"].width_um == 3.1
    assert design.spiral == {"shape": "octagon", "turns": 3, "width_um": 3.05, "space_um": 2.1, "outer_um": 110.5}


# a short sizing: the tables that make tables builds, the fast model only

@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:optimiser:short_sizing")
def test_a_short_sizing_meets_its_own_fast_model(inputs):
    evaluator = optimise.Evaluator(inputs)
    found = optimise.search(inputs, evaluator, trials=SHORT_TRIALS, progress=lambda line: None)
    picks = optimise.best(found.evaluations, 1)
    assert picks, "no feasible design in the short sizing"
    kept = found.evaluations[picks[0]]
    again = evaluator(kept.sizes)
    specified = np.array([corner.kind == "spec" for corner in evaluator.corners])
    for figure in evaluator.held:
        values = np.asarray(again.figures[figure.split(".")[1]])
        for limit, chosen in ((evaluator.held[figure], values[specified]),
                              (evaluator.crossing_held[figure], values[~specified])):
            assert limit.holds(chosen.min() if limit.bound == "min" else chosen.max()), figure
    assert again.area_um2 == kept.area_um2 < 50000


SHORT_TRIALS = 800


# The kept area should not hang on the seed. Three other seeds, one process each.
SEEDS = (1, 2, 3)
SEED_SPREAD = 0.15


def least_area(seed):
    import dataclasses
    inputs = dataclasses.replace(optimise.load_inputs(INPUTS), seed=seed)
    found = optimise.search(inputs, optimise.Evaluator(inputs), progress=lambda line: None)
    picks = optimise.best(found.evaluations, 1)
    return found.evaluations[picks[0]].area_um2 if picks else math.inf


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:optimiser:seed_spread")
def test_the_kept_area_does_not_hang_on_the_seed():
    import concurrent.futures
    import multiprocessing
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(SEEDS), mp_context=context) as pool:
        areas = list(pool.map(least_area, SEEDS))
    assert max(areas) <= min(areas) * (1 + SEED_SPREAD), f"least areas {areas} um2 for seeds {SEEDS}"


def test_the_guard_holds_at_the_corners_and_the_limit_at_the_crossings():
    corner = crossings.Limit("ac.zt_db", "min", 55.05, "dBOhm")
    crossing = crossings.Limit("ac.zt_db", "min", 54.05, "dBOhm")
    specified = [True, False]
    assert optimise.split_violation(corner, crossing, [55.1, 54.1], specified) <= 0
    assert optimise.split_violation(corner, crossing, [55.0, 54.1], specified) > 0
    assert optimise.split_violation(corner, crossing, [55.1, 54.0], specified) > 0
    # the same values on the other members
    assert optimise.split_violation(corner, crossing, [54.1, 55.1], specified) > 0
    with pytest.raises(optimise.SizingError):
        optimise.split_violation(corner, crossing, [55.1], specified)


def test_a_design_over_the_area_limit_is_infeasible(inputs):
    evaluator = optimise.Evaluator(inputs)
    # a 200 um spiral whose block is over 50,000 um2
    sizes = dict(FIRST_CUT, rf_ohms=630.0, rd_ohms=61.0, spiral_turns=2, spiral_width_um=4.0,
                 spiral_space_um=2.0, spiral_outer_um=200.0)
    found = evaluator(sizes)
    assert found.area_um2 > 50000
    assert found.constraints[optimise.AREA] > 0 and not found.feasible
    assert evaluator(FIRST_CUT).constraints[optimise.AREA] < 0


def test_a_step_stays_inside_the_ranges_and_on_the_grid(inputs):
    import random
    stepper = random.Random(1)
    sizes = dict(FIRST_CUT)
    for _ in range(300):
        sizes = optimise.step_from(sizes, inputs, stepper)
        for key in ("rl_ohms", "rf_width_um", "spiral_outer_um", "m3_fingers"):
            low, high = inputs.ranges[key]
            assert low <= sizes[key] <= high
        assert sizes["m1_length_um"] in inputs.ranges["length_um"]
        assert abs(sizes["spiral_outer_um"] / 0.5 - round(sizes["spiral_outer_um"] / 0.5)) < 1e-9
    again = random.Random(1)
    assert optimise.step_from(dict(FIRST_CUT), inputs, again) == optimise.step_from(
        dict(FIRST_CUT), inputs, random.Random(1))


def test_a_drawn_area_over_the_limit_is_a_miss(inputs):
    evaluator = optimise.Evaluator(inputs)
    figures = {name: {"ac.zt_db": 60.0, "ac.bw_ghz": 8.0, "ac.peaking_db": 0.0, "noise.in_rms_ua": 0.5,
                      "op.idd_ma": 5.0, optimise.HEADROOM: 0.5} for name in evaluator.names}
    inside = candidates.Result(Path("r.toml"), Path("f"), figures, 49999.0)
    past = candidates.Result(Path("r.toml"), Path("f"), figures, 50001.0)
    assert optimise.judged(inside, evaluator) == []
    assert [miss.figure for miss in optimise.judged(past, evaluator)] == [optimise.AREA]


def test_the_crossings_keep_room_for_mismatch(inputs):
    evaluator = optimise.Evaluator(inputs)
    figures = {name: {"ac.zt_db": 60.0, "ac.bw_ghz": 8.0, "ac.peaking_db": 0.0, "noise.in_rms_ua": 0.5,
                      "op.idd_ma": 5.0, optimise.HEADROOM: 0.5} for name in evaluator.names}
    figures["ss_hot_bcs"]["ac.zt_db"] = 54.2  # over the limit, inside the 0.3 dB room
    misses = optimise.judged(candidates.Result(Path("r.toml"), Path("f"), figures, 20000.0), evaluator)
    assert [(miss.member, miss.figure) for miss in misses] == [("ss_hot_bcs", "ac.zt_db")]
    figures["ss_hot_bcs"]["ac.zt_db"] = 54.31
    assert optimise.judged(candidates.Result(Path("r.toml"), Path("f"), figures, 20000.0), evaluator) == []
