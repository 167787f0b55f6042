import re
from pathlib import Path

import numpy as np
import pytest

from cicala import candidates, fastmodel_range, fastmodel_report, gmid
from cicala.corners import load_corner_set
from cicala.fastmodel_range import RangeError
from cicala.kit import load_kit, read_rppd_model

PROJECT = Path(__file__).resolve().parents[1]
DESIGNS = PROJECT / "tests/cases/range_designs.toml"
FIGURES = PROJECT / "tests/cases/range_figures.csv"
WIRING = PROJECT / "designs/wiring.toml"
LISTED = fastmodel_range.read_list(DESIGNS)

# designs outside a target, listed on signoff/pending as cicala:tests:fastmodel:DESIGN
MISSES = {
    "range02": "Zt +1.15 dB at tt and +1.77 dB at ff_cold, with M3 in triode",
    "range03": "Zt +1.11, +0.39 and +1.49 dB at tt, ss_hot and ff_cold, with M3 in triode",
    "range21": "BW -6.1 percent at tt and -7.6 percent at ss_hot, on a response that falls 0.67 and 0.90 dB per GHz at -3 dB",
    "range22": "Zt +1.60, +1.26 and +1.61 dB at tt, ss_hot and ff_cold, with M3 in triode",
}


@pytest.fixture(scope="module")
def solved(tables):
    return fastmodel_range.fast_figures(LISTED, tables, WIRING)


@pytest.fixture(scope="module")
def extracted():
    return fastmodel_range.read_figures(FIGURES, LISTED.designs)


def case(name):
    if name not in MISSES:
        return name
    return pytest.param(name, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss cicala:tests:fastmodel:{name}: {MISSES[name]}"))


# Every design against its extracted run

@pytest.mark.parametrize("name", [case(name) for name in LISTED.designs])
def test_design_against_the_extracted_block(solved, extracted, name):
    figures, errors = extracted
    assert name not in errors, f"{name} has no extracted figures: {errors[name]}"
    rows = fastmodel_report.compare(LISTED.members, solved[name][1], figures[name])
    held = [row for row in rows if row[1] in ("zt_db", "bw_ghz")]
    assert len(held) == 2 * len(LISTED.members)
    for member, figure, value, reference, gap, kind, target, within in held:
        print(f"{name} {member} {figure}: fast {value:.4g}, extracted {reference:.4g}, difference {gap:+.3f} {kind}")
    assert all(row[7] for row in held)


def test_list_spans_the_range():
    assert len(LISTED.designs) == 30
    assert LISTED.members == ["tt", "ss_hot", "ff_cold"]
    turns = {sizes["spiral_turns"] for sizes in LISTED.designs.values()}
    assert turns == {2, 3, 4, 5, 6}


# Worst design and spread

@pytest.mark.parametrize("order", [(0.1, -0.4), (-0.4, 0.1)])
def test_worst_design_both_orders(order):
    rows = [("a", "tt", "bw_ghz", 5.0, 5.0, order[0], "percent", 5.0, True),
            ("b", "ss_hot", "bw_ghz", 5.0, 5.0, order[1], "percent", 5.0, True)]
    design, member, gap, _, _ = fastmodel_report.worst_designs(rows)["bw_ghz"]
    assert gap == -0.4
    assert (design, member) == (("b", "ss_hot") if order[1] == -0.4 else ("a", "tt"))


def test_spread_keeps_the_sign_of_the_median():
    rows = [(name, "tt", figure, 1.0, 1.0, gap, kind, target, abs(gap) <= target)
            for name, gap in (("a", -1.0), ("b", -2.0), ("c", 3.0))
            for figure, _, kind, target in fastmodel_report.TARGETS]
    median, percentile, outside, count = fastmodel_report.spread(rows)["zt_db"]
    assert median == -1.0
    assert percentile == pytest.approx(2.8)
    assert (outside, count) == (3, 3)


# Figures file

def _rewritten(tmp_path, change):
    path = tmp_path / "figures.csv"
    path.write_text(change(FIGURES.read_text()))
    return path


def test_missing_and_garbled_figures_file(tmp_path):
    with pytest.raises(RangeError, match="no such file"):
        fastmodel_range.read_figures(tmp_path / "none.csv")
    garbled = _rewritten(tmp_path, lambda text: re.sub(r"^(range05,tt,ac\.zt_db),.*$", r"\1,fifty", text, flags=re.M))
    with pytest.raises(RangeError, match="cannot read the row 'range05,tt,ac.zt_db,fifty'"):
        fastmodel_range.read_figures(garbled)
    short = _rewritten(tmp_path, lambda text: re.sub(r"^(range05,tt,ac\.zt_db),.*$", r"\1", text, flags=re.M))
    with pytest.raises(RangeError, match="has 3 fields, not 4"):
        fastmodel_range.read_figures(short)


def test_missing_column(tmp_path, solved):
    heading = _rewritten(tmp_path, lambda text: text.replace("design,member,figure,value", "design,member,figure"))
    with pytest.raises(RangeError, match="no 'design,member,figure,value' heading"):
        fastmodel_range.read_figures(heading)
    figures, _ = fastmodel_range.read_figures(FIGURES)
    del figures["range05"]["ss_hot"]["ac.bw_ghz"]
    with pytest.raises(fastmodel_report.ReportError, match="ss_hot has no extracted ac.bw_ghz"):
        fastmodel_report.compare(LISTED.members, solved["range05"][1], figures["range05"])


def test_design_with_no_figures(tmp_path):
    path = _rewritten(tmp_path, lambda text: re.sub(r"^range07,.*\n", "", text, flags=re.M))
    with pytest.raises(RangeError, match="no figures and no error for the designs range07"):
        fastmodel_range.read_figures(path, LISTED.designs)
    failed = _rewritten(tmp_path, lambda text: re.sub(r"^range07,.*\n", "", text, flags=re.M)
                        + 'range07,,error,"sim: ac at tt printed no ac.bw_ghz, see logs"\n')
    _, errors = fastmodel_range.read_figures(failed, LISTED.designs)
    assert errors == {"range07": "sim: ac at tt printed no ac.bw_ghz, see logs"}


# One design by hand

def _falling_root(function, low, high):
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return 0.5 * (low + high)


def test_supply_current_by_hand(solved, tables):
    # range13 at tt: both branches solved again from the tt table and the rppd model, outside the fast model
    circuit, figures = solved["range13"]
    design = circuit.design
    table = gmid.load(gmid.table_path(tables, "sg13_lv_nmos", "mos_tt", 27.0))
    rppd = read_rppd_model(load_kit().root, "typ")
    ohms = {name: rppd.ohms(resistor.length_um, resistor.width_um, 27.0) for name, resistor in design.resistors.items()}
    m1, m3 = design.transistors["M1"], design.transistors["M3"]

    def current(device, vds, vgs):
        return table.lookup_many("id_w", device.length_um, device.finger_width_um, np.array([vds]),
                                 np.array([vgs]))[0] * device.width_um * 1e-6

    # M1's gate sits at its drain through RF, which carries no DC
    vx = _falling_root(lambda v: (1.2 - v) / ohms["RL"] - current(m1, v, v), 0.1, 1.2)
    # the spiral at 27 C, its DC resistance of the kit's sheet resistances
    load = ohms["RD"] + circuit.spiral.model.loss.dc_ohm
    vout = _falling_root(lambda v: (1.2 - v) / load - current(m3, v, vx), 0.1, 1.2)
    hand = ((1.2 - vx) / ohms["RL"] + (1.2 - vout) / load) * 1e3
    print(f"range13 tt: X {vx:.4f} V, OUT {vout:.4f} V, IDD {hand:.3f} mA by hand, {figures['idd_ma'][0]:.3f} mA fast")
    assert circuit.names[0] == "tt"
    assert figures["idd_ma"][0] == pytest.approx(hand, rel=0.005)


def test_a_list_that_draws_the_same_again_is_left_as_it_is():
    text = DESIGNS.read_text()
    moved = text.replace("# commit", "# commit 0000000,", 1)
    assert fastmodel_range.uncommented(moved) == fastmodel_range.uncommented(text)
    assert fastmodel_range.uncommented(text.replace("seed = 20261225", "seed = 1")) != \
        fastmodel_range.uncommented(text)


def test_the_run_asks_for_no_mismatch_samples(tmp_path, monkeypatch):
    # the sizing's mismatch cases include members that the range's corner set does not hold
    asked = {}

    def check_all(records, folder, workers, corner_set, cases=candidates.MISMATCH_CASES):
        asked.update(records=records, cases=cases)
        return []

    monkeypatch.setattr(candidates, "check_all", check_all)
    assert fastmodel_range.run(LISTED, tmp_path, 1) == []
    assert asked["cases"] == () and len(asked["records"]) == len(LISTED.designs)
    assert [member.name for member in load_corner_set(tmp_path / "corners.toml")] == list(LISTED.members)
