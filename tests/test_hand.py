import copy
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from cicala import hand, optimise

INPUTS = Path(__file__).resolve().parents[1] / "designs" / "tia150.toml"


@pytest.fixture(scope="module")
def evaluator(tables):
    return optimise.Evaluator(optimise.load_inputs(INPUTS), tables=tables)


def test_the_hand_core_draws_the_current_and_sits_at_the_gate_voltage_it_chose(evaluator):
    # The fast model's bias solve is a second reading of the hand design's operating point: the supply current
    # at tt must be the held current over the spread, and X must sit at the VGS the core was sized at.
    made = hand.design(evaluator, 6)
    found = evaluator(made.sizes)
    assert found.error is None
    typical = evaluator.names.index("tt")
    wanted_ma = evaluator.member_bounds["op.idd_ma"][typical] / hand.CURRENT_SPREAD
    assert found.figures["idd_ma"][typical] == pytest.approx(wanted_ma, rel=0.15)
    vgs = float(made.steps[0].split("VGS ")[1].split(" V")[0])
    design = optimise.design_of(optimise.record_of(evaluator.inputs, made.sizes), INPUTS, evaluator.rppd)
    circuit = optimise.fastmodel.prepare(design, evaluator.members, evaluator.tables, evaluator.wiring, evaluator.kit,
                                         evaluator.cache, magic_estimate=evaluator.estimate)
    state = optimise.fastmodel.bias(circuit)
    assert float(state.vx[typical]) == pytest.approx(vgs, abs=0.04)


@pytest.mark.parametrize("turns", [6, 8])
def test_the_hand_spiral_is_the_least_that_reaches_the_bandwidth(evaluator, turns):
    made = hand.design(evaluator, turns)
    typical = evaluator.names.index("tt")
    held = evaluator.member_bounds["ac.bw_ghz"][typical]
    assert "the most that it reaches" not in made.steps[-1]
    assert evaluator(made.sizes).figures["bw_ghz"][typical] >= held
    step = evaluator.inputs.steps["spiral_outer_um"]
    least = evaluator.inputs.ranges["spiral_outer_um"][0]
    smaller = made.sizes["spiral_outer_um"] - 4 * step
    # at the range's least d_out no smaller spiral is searched
    if smaller < least:
        assert made.sizes["spiral_outer_um"] == least
        return
    found = evaluator(dict(made.sizes, spiral_outer_um=smaller))
    assert found.error is not None or found.figures["bw_ghz"][typical] < held


@dataclasses.dataclass
class Found:
    figures: dict
    error: str = None


class Scan:
    """An evaluator whose typical bandwidth at each d_out is given, with no peaking."""

    def __init__(self, evaluator, bandwidths):
        self.inputs = dataclasses.replace(evaluator.inputs, ranges=dict(evaluator.inputs.ranges,
                                                                        spiral_outer_um=[60.0, 60.0 + len(bandwidths) - 1]),
                                          steps=dict(evaluator.inputs.steps, spiral_outer_um=1.0))
        self.names = ["tt"]
        self.member_bounds = {"ac.bw_ghz": np.array([5.5]), "ac.peaking_db": np.array([1.2])}
        self.bandwidths = bandwidths

    def __call__(self, sizes):
        bandwidth = self.bandwidths[round(sizes["spiral_outer_um"] - 60.0)]
        if bandwidth is None:
            return Found({}, "not drawn")
        return Found({"bw_ghz": np.array([bandwidth]), "peaking_db": np.array([0.0])})


@pytest.mark.parametrize("bandwidths, outer", [([4.0, 6.0, 5.0, 7.0], 61.0), ([7.0, 5.0, 6.0, 4.0], 60.0),
                                               ([None, 5.0, 5.6, 5.2], 62.0)])
def test_the_spiral_scan_takes_the_least_d_out_that_reaches(evaluator, bandwidths, outer):
    sizes, words = hand.spiral(Scan(evaluator, bandwidths), {}, 5)
    assert sizes["spiral_outer_um"] == outer and "the most" not in words


@pytest.mark.parametrize("bandwidths, outer", [([4.0, 5.0, 4.5], 61.0), ([5.0, 4.5, 4.0], 60.0)])
def test_where_none_reaches_the_scan_takes_the_greatest_bandwidth(evaluator, bandwidths, outer):
    sizes, words = hand.spiral(Scan(evaluator, bandwidths), {}, 5)
    assert sizes["spiral_outer_um"] == outer and "the most that it reaches" in words


def test_no_drawable_spiral_is_an_error(evaluator):
    with pytest.raises(hand.HandError, match="can be drawn"):
        hand.spiral(Scan(evaluator, [None, None]), {}, 5)


def test_a_missing_or_garbled_table_is_an_error(evaluator, tmp_path):
    with pytest.raises(hand.HandError, match="no such table"):
        hand.design(_with_tables(evaluator, tmp_path), 5)
    (tmp_path / "sg13_lv_nmos_mos_tt_27C.npz").write_text("not a table")
    with pytest.raises(hand.HandError):
        hand.design(_with_tables(evaluator, tmp_path), 5)


def test_a_corner_set_without_the_typical_member_is_an_error(evaluator):
    class Renamed:
        names = ["ss_hot"]
    with pytest.raises(hand.HandError, match="no member tt"):
        hand.design(Renamed(), 5)


def _with_tables(evaluator, folder):
    moved = copy.copy(evaluator)
    moved.tables = folder
    return moved


def test_a_core_gain_out_of_reach_is_an_error(evaluator):
    # a photodiode of 100 pF asks a gain that no gate voltage gives
    heavy = _with_tables(evaluator, evaluator.tables)
    heavy.inputs = dataclasses.replace(evaluator.inputs, photodiode_ff=1e5)
    with pytest.raises(hand.HandError, match="gain"):
        hand.design(heavy, 5)
