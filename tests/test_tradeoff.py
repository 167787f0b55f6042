import math
from pathlib import Path

import numpy as np
import pytest

from cicala import candidates, design, optimise, tradeoff

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = [ROOT / "designs" / "tia150.toml", ROOT / "designs" / "tia300.toml"]
RECORD = ROOT / "designs" / "tia300.sized.toml"


def figures(**members):
    """{member: {figure: value}} from member=(bw, zt, noise, idd)."""
    return {member: dict(zip(("ac.bw_ghz", "ac.zt_db", "noise.in_rms_ua", "op.idd_ma"), values))
            for member, values in members.items()}


# worst over the members

def test_the_worst_of_each_row_in_either_order():
    first = figures(tt=(6.0, 56.0, 0.60, 8.0), ss_hot=(5.5, 55.0, 0.70, 7.0))
    second = figures(ss_hot=(5.5, 55.0, 0.70, 7.0), tt=(6.0, 56.0, 0.60, 8.0))
    for table in (first, second):
        worst = tradeoff.worst_of(table)
        assert worst["ac.bw_ghz"] == (5.5, "ss_hot")
        assert worst["ac.zt_db"] == (55.0, "ss_hot")
        assert worst["noise.in_rms_ua"] == (0.70, "ss_hot")
        assert worst["op.idd_ma"] == (8.0, "tt")


def test_a_member_without_a_figure_or_no_member_is_refused():
    table = figures(tt=(6.0, 56.0, 0.60, 8.0))
    del table["tt"]["op.idd_ma"]
    with pytest.raises(tradeoff.TradeoffError, match="op.idd_ma at tt"):
        tradeoff.worst_of(table)
    with pytest.raises(tradeoff.TradeoffError, match="no members"):
        tradeoff.worst_of({})


# pooled trials, and the design of greatest bandwidth when none is feasible

def test_the_reach_is_the_least_bandwidth_shortfall_that_meets_the_rest_in_either_order():
    near = {"ac.bw_ghz": 0.05, "ac.zt_db": -0.01}
    far = {"ac.bw_ghz": 0.20, "ac.zt_db": -0.01}
    nearer_but_short = {"ac.bw_ghz": 0.01, "ac.zt_db": 0.02}
    assert tradeoff.reach_of([far, near, nearer_but_short]) == 1
    assert tradeoff.reach_of([near, far, nearer_but_short]) == 0
    assert tradeoff.reach_of([nearer_but_short]) is None
    assert tradeoff.reach_of([]) is None


@pytest.fixture(scope="module")
def evaluators():
    return {target: optimise.Evaluator(optimise.load_inputs(CONFIGURATIONS[0], target)) for target in (6.0, 7.0)}


def specified(evaluator):
    return np.array([corner.kind == "spec" for corner in evaluator.base])


def trial(evaluator, search_ghz, index, area, corner_ghz, crossing_ghz=None):
    """A trial whose every other constraint holds, with the given bandwidth at the corners and crossings."""
    count = len(evaluator.names)
    bandwidth = np.where(specified(evaluator), corner_ghz, crossing_ghz or corner_ghz + 1)
    figures = {"zt_db": np.full(count, 57.0), "bw_ghz": bandwidth, "peaking_db": np.zeros(count),
               "in_rms_ua": np.full(count, 0.6), "idd_ma": np.full(count, 8.0), "m3_headroom_v": np.full(count, 0.5),
               "level_db": np.full(count, 2.0)}
    constraints = {figure: -0.5 for figure in evaluator.bounds}
    constraints["tia.area_um2"] = -0.1
    return tradeoff.Trial(search_ghz, index, {"name": f"t{index}"}, area, figures, constraints, {"spiral_turns": 4})


def no_cube_misses(item):
    return []


def spec_room(evaluator):
    """The greatest measured bandwidth room of a specification's corner or its spiral readings."""
    return max(evaluator.room_at(index, "ac.bw_ghz") or 0.0 for index, base in enumerate(evaluator.base)
               if base.kind == "spec")


def test_only_the_bandwidth_constraint_moves_with_the_target(evaluators):
    found = trial(evaluators[7.0], 7.0, 1, 100.0, 7.0)
    at_six, at_seven = (tradeoff.at_target(found, evaluators[target]) for target in (6.0, 7.0))
    # 7 GHz at the corners against the target plus the largest room, or the guard of 10 percent, and the
    # margin of 1 percent, as a fraction of the target
    room = spec_room(evaluators[6.0])
    assert at_six["ac.bw_ghz"] == pytest.approx((max(6.0 + room, 6.6) * 1.01 - 7.0) / 6.0, rel=1e-9)
    assert at_seven["ac.bw_ghz"] == pytest.approx((max(7.0 + room, 7.7) * 1.01 - 7.0) / 7.0, rel=1e-9)
    assert {key: value for key, value in at_six.items() if key != "ac.bw_ghz"} == \
        {key: value for key, value in at_seven.items() if key != "ac.bw_ghz"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_target_takes_the_least_area_of_every_search_in_either_order(evaluators, order):
    own = trial(evaluators[6.0], 6.0, 5, 300.0, 7.0)
    other = trial(evaluators[6.0], 7.0, 9, 200.0, 7.1)
    pooled = [(own, other)[index] for index in order]
    choice = tradeoff.choose(pooled, evaluators[6.0], 5, no_cube_misses)
    assert [item.area_um2 for item in choice.picks] == [200.0, 300.0]
    assert choice.picks[0].search_ghz == 7.0 and choice.feasible == 2 and choice.reach is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_an_unmeetable_target_takes_the_trial_of_greatest_bandwidth_in_either_order(evaluators, order):
    slow = trial(evaluators[7.0], 7.0, 1, 100.0, 6.0)
    fast = trial(evaluators[7.0], 6.0, 2, 400.0, 6.9)
    choice = tradeoff.choose([(slow, fast)[index] for index in order], evaluators[7.0], 5, no_cube_misses)
    assert choice.picks == [] and choice.feasible == 0
    assert choice.reach is fast
    # 6.9 GHz at the corners meets the target less the largest room, or over the guard, with the margin
    room = spec_room(evaluators[7.0])
    assert choice.reach_ghz == pytest.approx(min(6.9 / 1.01 - room, 6.9 / 1.111), rel=1e-6)


def test_the_reached_target_is_the_one_that_the_design_just_meets(evaluators):
    reached = tradeoff.choose([trial(evaluators[7.0], 7.0, 1, 100.0, 6.6, 7.2)], evaluators[7.0], 5,
                              no_cube_misses).reach_ghz
    # the room of the slowest corner, or the guard of 10 percent, and the margin of 1 percent, worked out on paper
    room = spec_room(evaluators[7.0])
    assert reached == pytest.approx(min(6.6 / 1.01 - room, 6.6 / 1.111), rel=1e-6)
    again = optimise.Evaluator(optimise.load_inputs(CONFIGURATIONS[0], reached))
    held = again.member_bounds["ac.bw_ghz"][specified(again)]
    assert held.max() == pytest.approx(6.6, rel=1e-6)


# rows

def empty_row():
    return tradeoff.Row("tia300", 300.0, 9.0, False, "")


def reach_result(tmp_path):
    found = figures(tt=(6.4, 57.0, 0.6, 8.0), ss_hot=(5.9, 55.2, 0.7, 7.0))
    for values in found.values():
        values.update({"ac.peaking_db": 0.5, "op.m3_headroom_v": 0.5})
    return candidates.Result(tmp_path / "tia300_9ghz_trial12.toml", tmp_path, found, 30000.0)


@pytest.fixture(scope="module")
def evaluator():
    return optimise.Evaluator(optimise.load_inputs(CONFIGURATIONS[1], 9.0))


def test_an_unmeetable_target_gives_the_design_of_greatest_bandwidth(tmp_path, evaluator):
    record = design.tomllib.loads(RECORD.read_text())
    reach = tradeoff.Trial(8.0, 12, record, 29000.0, {"bw_ghz": np.array([6.4, 5.9])}, {})
    choice = tradeoff.Choice([], 0, 400, reach, 5.3, ["transimpedance is 55.06 dBOhm at ss_hot_bcs"])
    row = tradeoff.row_of(empty_row(), choice, [reach_result(tmp_path)], evaluator)
    assert not row.met
    assert row.words.startswith("not met: no trial meets it")
    assert "trial 12 of the search at 8 GHz" in row.words
    assert "5.30 GHz" in row.words and "transimpedance" in row.words
    assert "its extracted runs have 2 misses, the first: ac.bw_ghz at tt is 6.4 GHz, against at least 9 GHz" \
        in row.words
    line = tradeoff.table_lines([row])[2]
    assert "**not met**" in line and "(30,000)" in line
    assert "5.90 (ss_hot)" in line
    assert row.inductance_nh > 1


def test_a_target_with_no_design_at_all_says_so_and_shows_no_area(evaluator):
    row = tradeoff.row_of(empty_row(), tradeoff.Choice([], 0, 400), [], evaluator)
    assert not row.met and row.words.startswith("not met: none of the 400 modelled trials")
    cells = [cell.strip() for cell in tradeoff.table_lines([row])[2].split("|")[1:-1]]
    assert cells[2] == "**not met**"
    assert cells[3:] == ["none"] * 11
    assert "0" not in cells[3:]


def test_no_candidate_passing_after_extraction_is_not_met(tmp_path, evaluator):
    record = design.tomllib.loads(RECORD.read_text())
    picks = [tradeoff.Trial(9.0, 1, record, 29000.0, {}, {}), tradeoff.Trial(9.0, 2, record, 29100.0, {}, {})]
    broken = candidates.Result(tmp_path / "b.toml", tmp_path, error="extract: exited with 1")
    row = tradeoff.row_of(empty_row(), tradeoff.Choice(picks, 2, 400), [broken, reach_result(tmp_path)], evaluator)
    assert not row.met
    assert row.words.startswith("not met after extraction: none of 2 candidates passes; candidate 2")
    assert row.drawn_area_um2 == 30000.0


def test_a_target_that_is_not_positive_is_refused(tmp_path):
    assert tradeoff.main([str(tmp_path / "t.md"), "--plot", str(tmp_path / "t.png"), "--targets", "5", "-1"]) == 1
    assert not (tmp_path / "t.md").exists()


# the photodiode of a configuration

@pytest.mark.parametrize("inputs", CONFIGURATIONS, ids=lambda path: path.stem)
@pytest.mark.parametrize("value", [None, "-300", "0", '"large"', "nan"])
def test_a_photodiode_that_is_missing_or_not_a_positive_number_is_refused(tmp_path, inputs, value):
    text = inputs.read_text()
    line = next(line for line in text.splitlines() if line.startswith("photodiode_ff = "))
    path = tmp_path / inputs.name
    path.write_text(text.replace(line + "\n", "" if value is None else f"photodiode_ff = {value}\n"))
    with pytest.raises(optimise.SizingError, match="photodiode_ff"):
        optimise.load_inputs(path)


@pytest.mark.parametrize("value", ["-300.0", "0.0", '"large"', "nan", "inf"])
def test_a_record_with_a_bad_photodiode_is_refused(tmp_path, value):
    text = RECORD.read_text().replace("photodiode_ff = 300.0", f"photodiode_ff = {value}")
    path = tmp_path / "record.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="photodiode_ff"):
        design.load_design(path)


def test_the_benches_take_the_photodiode_of_the_record():
    deck = (ROOT / "benches" / "ac.sp").read_text()
    loaded = candidates.loaded_bench(deck, {"photodiode_ff": 300.0, "load_ff": 100.0}, "ac.sp")
    assert "\nCpd in 0 300f\n" in loaded and "\nCload out 0 100f\n" in loaded
    assert "150f" not in loaded
    with pytest.raises(candidates.CandidateError, match="photodiode_ff"):
        candidates.loaded_bench(deck, {"photodiode_ff": math.nan, "load_ff": 100.0}, "ac.sp")
    with pytest.raises(candidates.CandidateError, match="photodiode_ff"):
        candidates.loaded_bench(deck, {"load_ff": 100.0}, "ac.sp")
    with pytest.raises(candidates.CandidateError, match="0 lines set Cpd"):
        candidates.loaded_bench(deck.replace("Cpd in 0 150f\n", ""), {"photodiode_ff": 300.0, "load_ff": 100.0},
                                "ac.sp")
    with pytest.raises(candidates.CandidateError, match="2 lines set Cpd"):
        candidates.loaded_bench(deck + "Cpd in 0 150f\n", {"photodiode_ff": 300.0, "load_ff": 100.0}, "ac.sp")


def test_a_binding_constraint_names_the_member_and_the_value_held_there():
    evaluator = optimise.Evaluator(optimise.load_inputs(CONFIGURATIONS[0], 7.0))
    count = len(evaluator.names)
    values = {"zt_db": np.full(count, 57.0), "bw_ghz": np.full(count, 6.0), "peaking_db": np.zeros(count),
              "in_rms_ua": np.full(count, 0.6), "idd_ma": np.full(count, 8.0), "m3_headroom_v": np.full(count, 0.5)}
    values["level_db"] = np.full(count, 2.0)
    crossing = list(evaluator.specified).index(False)
    values["zt_db"][crossing] = 54.36
    constraints = {figure: -0.5 for figure in evaluator.bounds}
    constraints["ac.zt_db"] = -0.001
    words = tradeoff.binding_words(values, constraints, evaluator)
    # the crossing holds 54 dBOhm plus 0.3 of room and 0.05 of margin
    assert words == [f"transimpedance is 54.36 dBOhm at {evaluator.names[crossing]}, against 54.35 held there"]
    values["zt_db"][crossing] = 57.0
    values["zt_db"][1] = 55.06
    assert tradeoff.binding_words(values, constraints, evaluator) == [
        f"transimpedance is 55.06 dBOhm at {evaluator.names[1]}, against 55.05 held there"]
    constraints["ac.zt_db"] = -0.03
    assert tradeoff.binding_words(values, constraints, evaluator) == []


def test_a_design_of_greatest_bandwidth_that_meets_the_bare_target_says_so(tmp_path, evaluator):
    record = design.tomllib.loads(RECORD.read_text())
    reach = tradeoff.Trial(8.0, 12, record, 29000.0, {"bw_ghz": np.array([9.4, 9.2])}, {})
    values = {"ac.zt_db": 55.0, "ac.bw_ghz": 9.1, "ac.peaking_db": 0.5, "noise.in_rms_ua": 0.8, "op.idd_ma": 9.0,
              "op.m3_headroom_v": 0.5}
    result = candidates.Result(tmp_path / "r.toml", tmp_path, {"tt": values, "ss_hot": dict(values)}, 30000.0)
    row = tradeoff.row_of(empty_row(), tradeoff.Choice([], 0, 400, reach, 8.2, []), [result], evaluator)
    assert not row.met
    assert "no other constraint lies within 2 percent" in row.words
    assert "its extracted runs meet every limit at every member" in row.words
    result.figures["ss_hot"]["ac.bw_ghz"] = 8.99
    row = tradeoff.row_of(empty_row(), tradeoff.Choice([], 0, 400, reach, 8.2, []), [result], evaluator)
    assert "1 misses, the first: ac.bw_ghz at ss_hot is 8.99 GHz, against at least 9 GHz" in row.words
