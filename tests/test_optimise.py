import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cicala import candidates, crossings, descent, optimise, rooms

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


@pytest.fixture(scope="module")
def evaluator(inputs):
    return optimise.Evaluator(inputs)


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
    # 54 dBOhm + 1 dB + 0.05 dB, 5 GHz x 1.1 x 1.01, 10 mA x 0.9 x 0.99, 1.5 dB - 0.3 dB - 0.12 dB
    assert held["ac.zt_db"].value == pytest.approx(55.05)
    assert held["ac.bw_ghz"].value == pytest.approx(5.555)
    assert held["op.idd_ma"].value == pytest.approx(8.91)
    assert held["ac.peaking_db"].value == pytest.approx(1.08)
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
    ("spiral_turns = [2, 8]", "spiral_turns = [2, 9]", "2 to 8 turns"),
    ("spiral_width_um = [2.0, 8.0]", "spiral_width_um = [1.5, 8.0]", "TM2.a"),
    ("finger_width_um = [1.0, 2.0, 4.0]", "finger_width_um = [0.25, 2.0]", "under 0.3 um"),
    ("length_um = [0.13, 0.18, 0.25]", "length_um = [0.1, 0.13]", "outside 0.13"),
    ("rf_width_um = [0.5, 4.0]", "rf_width_um = [0.3, 4.0]", "Rppd.a"),
    ("spiral_outer_um = [60.0, 200.0]", "spiral_outer_um = [60.0, 500.0]", "GFil.i"),
])
def test_a_range_outside_the_generator_is_refused(tmp_path, old, new, words):
    with pytest.raises(optimise.SizingError, match=words):
        optimise.load_inputs(edited(tmp_path, old, new))


@pytest.mark.parametrize("old", ["seed = 20261225\n", "photodiode_ff = 150\n", "study_refine = 200\n",
                                 "descent_cap = 9000\n", "descent_step_um = 4.0\n",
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

def test_a_short_sizing_meets_its_own_fast_model(inputs, evaluator):
    found = optimise.search(inputs, evaluator, FIRST_CUT["spiral_turns"], trials=SHORT_TRIALS,
                            progress=lambda line: None)
    start = optimise.study_start(found)
    assert start is not None, "no trial of the short study could be modelled"
    ran = optimise.descent_of(inputs, [found.evaluations[index].sizes for index in start.choices], optimise.TABLES,
                              optimise.WIRING, None, None)
    assert ran.kept is not None, f"no feasible design in the short sizing: {ran.stop}"
    again = evaluator(ran.kept.sizes)
    for figure, limit in evaluator.bounds.items():
        values = np.asarray(again.figures[figure.split(".")[1]])
        held = evaluator.member_bounds[figure]
        assert np.all(values >= held if limit.bound == "min" else values <= held), figure
    assert again.area_um2 == ran.kept.area_um2 < 50000


SHORT_TRIALS = 800


# Seed spread: the kept areas of make benchmark's five seeds, read from doc/sizing.md, within 3 percent.
SEED_SPREAD = 0.03


def test_the_kept_area_does_not_hang_on_the_seed():
    areas = benchmark_areas((ROOT / "doc" / "sizing.md").read_text())
    assert len(areas) == 5, f"doc/sizing.md gives {len(areas)} seeds' kept areas, make benchmark runs five"
    assert all(area is not None for area in areas.values()), f"a seed kept no design: {areas}"
    assert max(areas.values()) <= min(areas.values()) * (1 + SEED_SPREAD), f"kept areas {areas} um2"


def benchmark_areas(text):
    """{seed: kept area or None} from the seed-spread section of the sizing report."""
    lines = text.split("\n")
    if "## Seed spread" not in lines:
        raise AssertionError("doc/sizing.md has no seed-spread section; make benchmark writes it")
    areas = {}
    for line in lines[lines.index("## Seed spread"):]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[0].isdigit():
            areas[int(cells[0])] = None if cells[1].startswith("none") else float(cells[1].replace(",", ""))
    return areas


def test_the_benchmark_areas_are_read_as_written():
    section = "## Seed spread\n\n| Seed | Kept area (um2) | Sizing (s) | Sizing and tables (s) |\n|---|---|---|---|\n" \
              "| 1 | 30,100 | 500 | 600 |\n| 2 | none (no feasible trial) | 400 | 500 |\n"
    assert benchmark_areas("# Sizing\n\n" + section) == {1: 30100.0, 2: None}
    with pytest.raises(AssertionError):
        benchmark_areas("# Sizing\n")


# The descent alone from five fixed starts of different turn counts and widths ends within 3 percent of their
# least area; one worker each, as many at a time as there are cores, up to five.
STARTS = ROOT / "tests" / "cases" / "descent_starts.toml"


def descended(sizes):
    inputs = optimise.load_inputs(INPUTS)
    ran = optimise.descent_of(inputs, [sizes], optimise.TABLES, optimise.WIRING, None, None)
    return ran.area_um2 if ran.kept is not None else math.inf, ran.stop


@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:optimise:five_start_descent")
def test_five_starts_descend_to_one_least_area():
    import concurrent.futures
    import multiprocessing
    import os
    import tomllib
    starts = tomllib.loads(STARTS.read_text())["start"]
    assert len(starts) == 5 and len({start["spiral_turns"] for start in starts}) >= 3
    context = multiprocessing.get_context("spawn")
    workers = min(len(starts), os.cpu_count() or 1)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        found = list(pool.map(descended, starts))
    areas = [area for area, _ in found]
    assert all(math.isfinite(area) for area in areas), f"a descent found no design: {found}"
    assert max(areas) <= min(areas) * (1 + SEED_SPREAD), f"areas {areas} um2 from the five starts"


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


def test_a_design_over_the_area_limit_is_infeasible(evaluator):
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


def extracted(evaluator, area_um2=20000.0):
    """An extracted candidate that meets every row at every member and in every mismatch sample."""
    figures = {name: {"ac.zt_db": 60.0, "ac.bw_ghz": 8.0, "ac.peaking_db": 0.0, "noise.in_rms_ua": 0.5,
                      "op.idd_ma": 5.0, optimise.HEADROOM: 0.5} for name in evaluator.names[:len(evaluator.corners)]}
    for name in candidates.SPIRAL_CASES:
        figures[name] = dict(figures["tt"])
    mismatch = {case: {figure: rooms.Drop(case, figure, nominal, nominal - 0.3, 0.1, 40, 1)
                       for figure, nominal in (("ac.zt_db", 60.0), ("ac.bw_ghz", 8.0), ("ac.level_db", 2.0))}
                for case in evaluator.cases}
    return candidates.Result(Path("r.toml"), Path("f"), figures, area_um2, mismatch=mismatch)


def test_a_drawn_area_over_the_limit_is_a_miss(evaluator):
    assert optimise.judged(extracted(evaluator, 49999.0), evaluator) == []
    assert [miss.figure for miss in optimise.judged(extracted(evaluator, 50001.0), evaluator)] == [optimise.AREA]


def test_the_crossings_keep_room_for_mismatch(evaluator):
    result = extracted(evaluator)
    result.figures["ss_hot_bcs"]["ac.zt_db"] = 54.2  # over the limit, inside the 0.3 dB room
    misses = optimise.judged(result, evaluator)
    assert [(miss.member, miss.figure) for miss in misses] == [("ss_hot_bcs", "ac.zt_db")]
    result.figures["ss_hot_bcs"]["ac.zt_db"] = 54.31
    assert optimise.judged(result, evaluator) == []


# mismatch, the level guard and the cube

def test_a_candidate_that_fails_one_mismatch_sample_is_not_kept(evaluator):
    small, large = extracted(evaluator, 15000.0), extracted(evaluator, 16000.0)
    small.mismatch["ss_hot_slow_spiral"]["ac.bw_ghz"] = rooms.Drop("ss_hot_slow_spiral", "ac.bw_ghz", 5.48, 4.999,
                                                                  0.25, 40, 8)
    verdicts = [optimise.judged(result, evaluator) for result in (small, large)]
    assert [(miss.member, miss.figure) for miss in verdicts[0]] == [("ss_hot_slow_spiral", "ac.bw_ghz")]
    assert "sample 8" in verdicts[0][0].text
    assert optimise.smallest_passing([small, large], verdicts) == 1
    # just inside the row
    small.mismatch["ss_hot_slow_spiral"]["ac.bw_ghz"] = rooms.Drop("ss_hot_slow_spiral", "ac.bw_ghz", 5.48, 5.001,
                                                                  0.25, 40, 8)
    assert optimise.judged(small, evaluator) == []


def test_a_missing_mismatch_report_is_found(evaluator):
    results = [extracted(evaluator), extracted(evaluator)]
    assert optimise.missing_mismatch(results, evaluator.cases) is None
    del results[1].mismatch["ss_hot_low"]
    assert optimise.missing_mismatch(results, evaluator.cases) == "candidate 2 has no mismatch report at ss_hot_low"
    assert [miss.text for miss in optimise.judged(results[1], evaluator)] == ["no mismatch report at ss_hot_low"]
    broken = candidates.Result(Path("r.toml"), Path("f"), error="mismatch at tt: exited with 2")
    assert optimise.missing_mismatch([broken], evaluator.cases).startswith("candidate 1: mismatch at tt")


def test_a_missing_mismatch_report_fails_the_sizing(inputs, evaluator, monkeypatch, tmp_path):
    import argparse
    search = optimise.Search([optimise.Evaluation(dict(FIRST_CUT), optimise.record_of(inputs, FIRST_CUT), 20000.0,
                                                  {}, {})], 1.0, "a test", FIRST_CUT["spiral_turns"])
    found = optimise.Exploration([search], [], [], {"studies": 1.0, "descents": 0.0}, 1)
    lacking = extracted(evaluator)
    del lacking.mismatch["ss_hot"]
    monkeypatch.setattr(optimise, "Evaluator", lambda *arguments, **keywords: evaluator)
    monkeypatch.setattr(optimise, "explore", lambda *arguments, **keywords: found)
    monkeypatch.setattr(optimise, "pick_candidates", lambda *arguments: ([0], []))
    monkeypatch.setattr(candidates, "check_all", lambda *arguments, **keywords: [lacking])
    options = argparse.Namespace(tables=optimise.TABLES, wiring=optimise.WIRING, workers=1)
    with pytest.raises(optimise.SizingError, match="no mismatch report at ss_hot"):
        optimise.size(inputs, options, tmp_path, ["a test"], progress=lambda line: None)


def test_the_level_guard_just_inside_and_just_past_its_line(evaluator):
    level = evaluator.bounds[optimise.LEVEL]
    held = evaluator.member_bounds[optimise.LEVEL]
    index = evaluator.names.index("ss_hot_slow_spiral")
    # the room measured at ss_hot_slow_spiral and the fast model's margin
    assert held[index] == pytest.approx(evaluator.rooms.of("ss_hot_slow_spiral", optimise.LEVEL) + 0.05)
    values = held + 0.5
    values[index] = held[index] + 0.001
    assert optimise.member_violation(level, held, values) < 0
    values[index] = held[index] - 0.001
    assert optimise.member_violation(level, held, values) == pytest.approx(0.001)


def test_a_spiral_reading_takes_its_members_room(evaluator):
    bandwidth = evaluator.member_bounds["ac.bw_ghz"]
    names = evaluator.names
    room = evaluator.rooms.of("ss_hot_low", "ac.bw_ghz")
    assert bandwidth[names.index("ss_hot_low_slow_spiral")] == bandwidth[names.index("ss_hot_low")]
    assert bandwidth[names.index("ss_hot_low")] == pytest.approx(max(5.0 + room, 5.0 * 1.04) * 1.01)
    # a crossing without samples keeps its 4 percent
    assert bandwidth[names.index("ss_cold_slow_spiral")] == pytest.approx(5.0 * 1.04 * 1.01)


@pytest.mark.parametrize("guard, room, expected", [
    (("relative", 0.10), 0.85, 5.85),  # the room is tighter
    (("relative", 0.10), 0.3, 5.5),  # the guard is tighter
    (None, None, 5.0),
])
def test_the_tighter_of_guard_and_room_then_the_margin(guard, room, expected):
    limit = crossings.Limit("ac.bw_ghz", "min", 5.0, "GHz")
    assert optimise.member_bound(limit, guard, room, None) == pytest.approx(expected)
    assert optimise.member_bound(limit, guard, room, ("relative", 0.01)) == pytest.approx(expected * 1.01)
    current = crossings.Limit("op.idd_ma", "max", 10.0, "mA")
    assert optimise.member_bound(current, None, 0.2, None) == pytest.approx(9.8)


def evaluations_of(areas_and_turns):
    return [optimise.Evaluation({"spiral_turns": turns}, {}, area, {}, {"ac.zt_db": -0.1})
            for area, turns in areas_and_turns]


def test_a_candidate_that_misses_one_cube_point_is_rejected():
    found = evaluations_of([(100.0, 6), (110.0, 6), (120.0, 5), (130.0, 6)])
    miss = optimise.CubeMiss("ss_85C_1.14V_bcs", "slow", "ac.zt_db", 53.9, 54.05)
    picks, rejected = optimise.pick_candidates(found, 2, lambda item: [miss] if item is found[0] else [])
    assert picks == [1, 2]
    assert rejected == [(0, [miss])]


def test_candidates_come_from_two_turn_counts_where_two_are_feasible():
    found = evaluations_of([(100.0, 6), (110.0, 6), (120.0, 6), (130.0, 5), (140.0, 6)])
    picks, _ = optimise.pick_candidates(found, 3, lambda item: [])
    assert picks == [0, 1, 3]
    # in the other order of areas the second turn count is among the least already
    found = evaluations_of([(130.0, 6), (110.0, 6), (120.0, 6), (100.0, 5), (140.0, 6)])
    picks, _ = optimise.pick_candidates(found, 3, lambda item: [])
    assert picks == [3, 1, 2]
    only = evaluations_of([(100.0, 6), (110.0, 6)])
    assert optimise.pick_candidates(only, 3, lambda item: [])[0] == [0, 1]


def test_the_record_misses_the_cube_at_the_high_supply(evaluator):
    import tomllib
    record = tomllib.loads((ROOT / "tests" / "cases" / "record_f9c5d8f.sized.toml").read_text())
    misses = optimise.cube_misses_of(evaluator, record)
    # 10.07 mA at ff, 85 C, 1.26 V with bcs passives, over 10 mA (the fast model's margin adds 1 percent)
    current = [miss for miss in misses if miss.figure == "op.idd_ma"]
    assert current and {miss.point for miss in current} >= {"ff_85C_1.26V_bcs"}
    assert all(miss.value > miss.bound for miss in current)


def test_a_trial_that_misses_takes_the_estimate_of_magics_capacitance(evaluator):
    from cicala import fastmodel
    from cicala.design import design_of
    runs = evaluator.magic_runs
    found = evaluator(FIRST_CUT)
    assert not found.feasible and evaluator.magic_runs == runs
    design = design_of(found.record, evaluator.inputs.path, evaluator.rppd)
    fast = evaluator.names.index("ff_cold_fast_spiral")
    estimated = fastmodel.prepare(design, [evaluator.members[fast]], evaluator.tables, evaluator.wiring, evaluator.kit,
                                  magic_estimate=evaluator.estimate)
    assert found.figures["peaking_db"][fast] == pytest.approx(fastmodel.solve(estimated)[0]["peaking_db"][0],
                                                              abs=1e-9)


def test_a_trial_that_holds_is_solved_again_with_magics_reading(evaluator, monkeypatch):
    from cicala import fastmodel
    from cicala.design import design_of
    # every trial taken as holding, so that the first solve is followed by Magic's
    monkeypatch.setattr(evaluator, "constraints_of", lambda figures: {"ac.zt_db": -1.0})
    runs = evaluator.magic_runs
    found = evaluator(FIRST_CUT)
    assert evaluator.magic_runs == runs + 1
    design = design_of(found.record, evaluator.inputs.path, evaluator.rppd)
    fast = evaluator.names.index("ff_cold_fast_spiral")
    # a second solve of the fast spiral alone, which reads Magic on the drawn cell
    again = fastmodel.solve(fastmodel.prepare(design, [evaluator.members[fast]], evaluator.tables, evaluator.wiring,
                                              evaluator.kit))[0]
    assert found.figures["peaking_db"][fast] == pytest.approx(again["peaking_db"][0], abs=1e-9)
    plain = evaluator.names.index("ff_cold")
    assert found.figures["peaking_db"][fast] > found.figures["peaking_db"][plain]


def test_a_missed_constraint_names_its_case_and_held_value(evaluator):
    found = evaluator(FIRST_CUT)
    words = optimise.missed_words(found, evaluator)
    missed = [figure for figure, value in found.constraints.items() if value > 0]
    assert missed and len(words) == len(missed)
    for line in words:
        assert "against" in line or "violation" in line


# the spiral's self-resonance

def test_the_resonance_constraint_just_inside_and_just_past(evaluator):
    limit = evaluator.resonance_limit
    # 3.5 times the 5 GHz target
    assert limit.value == pytest.approx(17.5) and limit.bound == "min"
    assert optimise.violation(limit, [17.51]) < 0 < optimise.violation(limit, [17.49])


def test_the_resonance_takes_the_fast_spirals_capacitance(evaluator):
    import dataclasses
    from cicala.design import design_of
    from cicala.fastmodel import spiral_of
    design = design_of(optimise.record_of(evaluator.inputs, FIRST_CUT), evaluator.inputs.path, evaluator.rppd)
    model = spiral_of(design, evaluator.kit, True).model
    own = model.resonance_hz / 1e9
    larger = dataclasses.replace(model, magic_f=model.shunt_f * 4)
    # four times the shunt capacitance, of which the port sees half, against the series inductance
    by_hand = 1 / (2 * math.pi * math.sqrt(model.inductance_h * (model.series_f + 2 * model.shunt_f))) / 1e9
    assert optimise.resonance_ghz(larger) < own
    assert optimise.resonance_ghz(larger) == pytest.approx(by_hand, rel=0.25)
    smaller = dataclasses.replace(model, magic_f=model.shunt_f / 2)
    assert optimise.resonance_ghz(smaller) == pytest.approx(own)


def test_the_record_reads_back_as_the_optimisers_variables(inputs):
    import tomllib
    record = tomllib.loads((ROOT / "tests" / "cases" / "record_f9c5d8f.sized.toml").read_text())
    sizes = optimise.sizes_of(record)
    assert optimise.record_of(inputs, sizes)["devices"] == record["devices"]
    assert optimise.within(sizes, inputs)
    assert not optimise.within(dict(sizes, m1_fingers=500), inputs)
    assert not optimise.within(dict(sizes, m1_length_um=0.15), inputs)


# the rerun of a sizing whose candidates all miss

def round_of(evaluator, results):
    count = len(evaluator.names)
    figures = {key: np.full(count, value) for key, value in (("zt_db", 60.0), ("bw_ghz", 8.0), ("peaking_db", 0.0),
                                                              ("in_rms_ua", 0.5), ("idd_ma", 5.0),
                                                              ("m3_headroom_v", 0.5), ("level_db", 2.0))}
    figures["bw_ghz"][evaluator.names.index("ss_cold")] = 5.6
    found = optimise.Search([optimise.Evaluation(dict(FIRST_CUT), {}, 20000.0 + index, figures, {})
                             for index in range(len(results))], 1.0, "a test")
    verdicts = [optimise.judged(result, evaluator) for result in results]
    return optimise.Round(1, evaluator, found, list(range(len(results))), [], results, verdicts)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_rerun_raises_the_room_of_a_case_that_missed_a_sample(evaluator, order):
    wide, narrow = extracted(evaluator), extracted(evaluator)
    wide.mismatch["ss_hot"]["ac.bw_ghz"] = rooms.Drop("ss_hot", "ac.bw_ghz", 6.0, 4.9, 0.1, 40, 8)
    narrow.mismatch["ss_hot"]["ac.bw_ghz"] = rooms.Drop("ss_hot", "ac.bw_ghz", 6.0, 5.6, 0.1, 40, 3)
    sizing_round = round_of(evaluator, [(wide, narrow)[index] for index in order])
    measured, extra, words = optimise.raised_rooms(sizing_round)
    # the greatest drop of the candidates, 6.0 - 4.9 GHz, whichever candidate shows it
    assert measured.of("ss_hot", "ac.bw_ghz") == pytest.approx(1.1)
    assert measured.of("tt", "ac.bw_ghz") == evaluator.rooms.of("tt", "ac.bw_ghz")
    assert extra == {}
    assert [line.split(":")[0] for line in words] == ["Bandwidth at ss_hot"]
    assert "sample 8" in optimise.none_holds(sizing_round) and "ss_hot" in optimise.none_holds(sizing_round)


def test_the_rerun_adds_the_fast_models_overestimate_where_a_nominal_run_missed(evaluator):
    short = extracted(evaluator)
    # 5.1 GHz extracted at ss_cold against the 5.2 GHz held there, where the fast model read 5.6 GHz
    short.figures["ss_cold"]["ac.bw_ghz"] = 5.1
    sizing_round = round_of(evaluator, [short])
    measured, extra, words = optimise.raised_rooms(sizing_round)
    assert extra == {("ss_cold", "ac.bw_ghz"): pytest.approx(0.5)}
    assert measured.drops == evaluator.rooms.drops
    again = optimise.Evaluator(evaluator.inputs, measured=measured, extra=extra)
    index = again.names.index("ss_cold")
    assert again.member_bounds["ac.bw_ghz"][index] == pytest.approx((5.0 + 0.5) * 1.01)
    assert optimise.none_holds(sizing_round).startswith("candidate 1: ac.bw_ghz at ss_cold is 5.1 GHz")


# the two stages' outcomes

def outcome(label, area):
    return optimise.Outcome(label, area, 100, 1.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_least_of_the_studies_is_picked_in_either_order(order):
    outcomes = [outcome("3 turns", 31000.0), outcome("4 turns", 29500.0), outcome("5 turns", None)]
    picked = optimise.least_of([outcomes[index] for index in order])
    assert picked.label == "4 turns" and picked.area_um2 == 29500.0


def test_no_feasible_study_gives_no_least_and_a_garbled_area_fails():
    assert optimise.least_of([outcome("2 turns", None), outcome("8 turns", None)]) is None
    with pytest.raises(optimise.SizingError):
        optimise.least_of([outcome("2 turns", math.nan), outcome("3 turns", 30000.0)])


def toy_search(turns, areas):
    """A study whose trials have these areas, None for a trial that misses a constraint."""
    evaluations = []
    for area in areas:
        constraints = {"ac.bw_ghz": -0.1 if area is not None else 0.2}
        evaluations.append(optimise.Evaluation({"spiral_turns": turns, "spiral_outer_um": 150.0}, {}, area or 40000.0,
                                               {}, constraints))
    return optimise.Search(evaluations, 1.0, "toy sampler", turns)


def test_a_study_with_no_feasible_trial_is_reported_as_such(inputs):
    studies = [toy_search(3, [None, None]), toy_search(4, [None, 31000.0, 30500.0])]
    assert optimise.study_outcome(studies[0]).area_um2 is None
    assert optimise.study_outcome(studies[1]).area_um2 == 30500.0
    starts = [optimise.study_start(study) for study in studies]
    assert not starts[0].feasible and starts[1].feasible and starts[1].index == 2
    runs = [descent.Descent({}, [], [], None, "no feasible design near the start, with d_out free", 2.0),
            descent.Descent({}, [], [], studies[1].evaluations[2], "the step fell under the grid", 3.0)]
    found = optimise.Exploration(studies, starts, runs, {"studies": 1.0, "descents": 2.0}, 2)
    lines = optimise.search_lines(found, inputs)
    row = next(line for line in lines if line.startswith("| 3 |"))
    assert "no feasible design" in row and "40,000" not in row
    assert next(line for line in lines if line.startswith("| 4 |")).split("|")[4].strip() == "30,500"
    assert any("The least feasible area is 30,500 um2" in line for line in lines)


def test_the_seed_spread_section_is_carried_and_nothing_else():
    text = "# Sizing\n\n## Inputs\n\nold\n\n## Seed spread\n\n| Seed | Kept area (um2) |\n| 1 | 30,100 |\n\n## Run\n\nx\n"
    assert optimise.section_of(text, optimise.SEED_SPREAD) == ["## Seed spread", "", "| Seed | Kept area (um2) |",
                                                               "| 1 | 30,100 |", ""]
    assert optimise.section_of("# Sizing\n\n## Inputs\n", optimise.SEED_SPREAD) == []
