from pathlib import Path

import pytest

from cicala.candidates import SPIRAL_CASES, CandidateError, Result, check, judge, judge_mismatch, read_sim
from cicala.rooms import Drop
from cicala.corners import load_corner_set
from cicala.crossings import COLUMNS, Limit

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = (Path(__file__).resolve().parent / "cases" / "candidates_sim_output.txt").read_text()
KEPT = ("tt", "ss_hot", "ff_cold", "ss_hot_bcs")


@pytest.fixture(scope="module")
def members():
    return load_corner_set()


def kept(members):
    return [member for member in members if member.name in KEPT]


# simulation output

def test_every_figure_of_every_member(members):
    figures = read_sim(OUTPUT, 1, kept(members))
    assert list(figures) == list(KEPT)
    for values in figures.values():
        assert {figure for figure, _, _ in COLUMNS} <= set(values)
    assert figures["ss_hot_bcs"]["ac.zt_db"] == 53.319
    assert figures["tt"]["op.m3_headroom_v"] == 0.67461


def test_member_with_no_line_is_an_error(members):
    with pytest.raises(CandidateError, match="ss_cold"):
        read_sim(OUTPUT, 1, kept(members) + [member for member in members if member.name == "ss_cold"])
    without = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("noise ff_cold:"))
    with pytest.raises(CandidateError, match="noise at ff_cold"):
        read_sim(without, 1, kept(members))


def test_garbled_value_is_an_error(members):
    garbled = OUTPUT.replace("bw_ghz=7.5952,", "bw_ghz=7.59x2,")
    with pytest.raises(CandidateError, match="bw_ghz=7.59x2"):
        read_sim(garbled, 1, kept(members))


@pytest.mark.parametrize("output, returncode", [
    (OUTPUT, 2),
    (OUTPUT.replace("Extracted netlists", "Schematics"), 1),
])
def test_failed_or_schematic_run_is_an_error(members, output, returncode):
    with pytest.raises(CandidateError):
        read_sim(output, returncode, kept(members))


# judgement

@pytest.mark.parametrize("limit, guard, inside, past", [
    (Limit("ac.bw_ghz", "min", 5, "GHz"), ("relative", 0.10), 5.51, 5.49),
    (Limit("ac.zt_db", "min", 54, "dBOhm"), ("absolute", 1.0), 55.01, 54.99),
    (Limit("noise.in_rms_ua", "max", 1.2, "uA"), ("relative", 0.10), 1.07, 1.09),
    (Limit("ac.peaking_db", "max", 1.5, "dB"), ("absolute", 0.3), 1.19, 1.21),
    (Limit("op.idd_ma", "max", 10, "mA"), None, 9.99, 10.01),
])
def test_just_inside_and_just_past_each_guarded_bound(limit, guard, inside, past):
    bounds = {limit.figure: limit}
    guards = {limit.figure: guard} if guard else {}
    result = Result(Path("tia.toml"), Path("."), {"tt": {limit.figure: inside}, "ss_hot": {limit.figure: past}})
    misses = judge(result, bounds, guards)
    assert [(miss.member, miss.figure, miss.value) for miss in misses] == [("ss_hot", limit.figure, past)]


def test_result_with_an_error_is_never_a_pass():
    result = Result(Path("tia.toml"), Path("."), error="extract: signoff extract exited with 2")
    assert judge(result, {"op.idd_ma": Limit("op.idd_ma", "max", 10, "mA")})


# slow: draws, extracts and simulates the first-cut record at every member and 40 mismatch samples at
# ss_hot, about a minute, against make schematics pex and signoff sim of the same record in a clone of
# 37b4241 with the spiral model that holds the current sheet in band (53.362 dBOhm at ss_hot_bcs, 7.1175 GHz
# at tt)
def test_first_cut_record_against_its_signed_off_build(tmp_path):
    result = check(ROOT / "tests" / "cases" / "first_cut.sized.toml", tmp_path / "first_cut", cases=("ss_hot",))
    assert result.error is None
    assert sorted(result.figures) == sorted([member.name for member in load_corner_set()] + list(SPIRAL_CASES))
    assert result.figures["ss_hot_bcs"]["ac.zt_db"] == pytest.approx(53.362, rel=0.005)
    assert result.figures["tt"]["ac.bw_ghz"] == pytest.approx(7.1175, rel=0.005)
    assert result.drawn_area_um2 > 0
    # the nominal line of the mismatch run is the same run as the corner's own
    drop = result.mismatch["ss_hot"]["ac.bw_ghz"]
    assert drop.nominal == pytest.approx(result.figures["ss_hot"]["ac.bw_ghz"], rel=1e-4)
    assert drop.samples == 40 and drop.worst < drop.nominal and drop.sample is not None
    assert list(result.mismatch) == ["ss_hot"]


def test_a_mismatch_sample_under_the_limit_is_a_miss():
    bounds = {"ac.bw_ghz": Limit("ac.bw_ghz", "min", 5.0, "GHz"), "ac.zt_db": Limit("ac.zt_db", "min", 54, "dBOhm")}
    drops = {"ac.bw_ghz": Drop("ss_hot", "ac.bw_ghz", 5.9, 5.01, 0.2, 40, 8),
             "ac.zt_db": Drop("ss_hot", "ac.zt_db", 56.0, 55.7, 0.2, 40, 3)}
    result = Result(Path("r.toml"), Path("f"), {"ss_hot": {}}, 1.0, mismatch={"ss_hot": drops})
    assert judge_mismatch(result, bounds, ("ss_hot",)) == []
    drops["ac.bw_ghz"] = Drop("ss_hot", "ac.bw_ghz", 5.9, 4.99, 0.2, 40, 8)
    misses = judge_mismatch(result, bounds, ("ss_hot",))
    assert [(miss.member, miss.figure) for miss in misses] == [("ss_hot", "ac.bw_ghz")]
    assert "sample 8 of 40" in misses[0].text
    assert [miss.text for miss in judge_mismatch(result, bounds, ("ss_hot", "tt"))] == [
        misses[0].text, "no mismatch report at tt"]


def test_the_guard_holds_only_at_the_guarded_members():
    bounds = {"ac.bw_ghz": Limit("ac.bw_ghz", "min", 5.0, "GHz")}
    found = Result(Path("r.toml"), Path("f"), {"tt": {"ac.bw_ghz": 5.2}, "ss_hot_bcs": {"ac.bw_ghz": 5.2}}, 1.0)
    misses = judge(found, bounds, {"ac.bw_ghz": ("relative", 0.10)}, {"tt"})
    assert [miss.member for miss in misses] == ["tt"]
    misses = judge(found, bounds, {"ac.bw_ghz": ("relative", 0.10)}, {"ss_hot_bcs"})
    assert [miss.member for miss in misses] == ["ss_hot_bcs"]
