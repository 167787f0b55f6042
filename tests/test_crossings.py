import dataclasses
import tomllib
from pathlib import Path

import pytest

from cicala.corners import load_corner_set
from cicala.crossings import (CONFIG, CrossingsError, Limit, configuration, exit_status, limits, load_config,
                              parse_printed, read_figures, required, worst)

ROOT = Path(__file__).resolve().parents[1]
FIGURES = Path(__file__).resolve().parent / "cases" / "extracted_figures.csv"

# what signoff sim printed for op at ss_hot in the run that wrote extracted_figures.csv
PRINTED_OP_SS_HOT = "op ss_hot: idd_ma=6.7771, m3_headroom_v=0.64498"


@pytest.fixture(scope="module")
def members():
    return load_corner_set()


@pytest.fixture(scope="module")
def bounds():
    return limits(load_config(CONFIG))


# scratch configuration

def test_each_crossing_once_and_no_specification_corner_twice(members):
    text, added = configuration(members)
    written = tomllib.loads(text)
    specified = [corner["name"] for corner in tomllib.loads((ROOT / written["include"]).read_text())["corner"]]
    own = [corner["name"] for corner in written["corner"]]

    # the sign-off corners outside the corner set (the spiral's two readings) are written after the members
    extra = [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]
             if corner["name"] not in {member.name for member in members}]
    assert extra == ["ss_hot_slow_spiral", "ff_cold_fast_spiral"]

    assert written["name"] != "tia"
    assert own == [member.name for member in members if member.kind == "crossing"] + extra
    assert [member.name for member in added] == own[:len(own) - len(extra)]
    assert sorted(own + specified) == sorted([member.name for member in members] + extra)
    assert len(own + specified) == len(set(own + specified)) == 19


def test_configuration_keeps_the_sign_off_cells_and_benches(members):
    written = tomllib.loads(configuration(members)[0])
    original = tomllib.loads((ROOT / CONFIG).read_text())
    for key in ("spice", "cell"):
        assert written[key] == original[key]
    # the decks, without the command benches, which read the sign-off build's own layout
    assert written["bench"] == [bench for bench in original["bench"] if "deck" in bench]
    assert [bench["name"] for bench in original["bench"] if "deck" not in bench] == ["inductance"]
    assert "fault" not in written and "rebuilt" not in written


def test_specification_corner_that_differs_is_an_error(members):
    changed = [dataclasses.replace(member, temp_c=27.0) if member.name == "ss_hot" else member for member in members]
    with pytest.raises(CrossingsError, match="ss_hot .*temp"):
        configuration(changed)


def test_missing_configuration_is_an_error(members, tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        configuration(members, tmp_path / "absent.toml")


# limits

@pytest.mark.parametrize("figure, inside, past", [
    ("ac.zt_db", 54.01, 53.99),
    ("ac.bw_ghz", 5.01, 4.99),
    ("ac.peaking_db", 1.49, 1.51),
    ("noise.in_rms_ua", 1.19, 1.21),
    ("op.idd_ma", 9.99, 10.01),
    ("op.m3_headroom_v", 0.201, 0.199),
])
def test_just_inside_and_just_past_each_limit(bounds, figure, inside, past):
    assert bounds[figure].holds(inside)
    assert not bounds[figure].holds(past)


def test_worst_is_least_under_a_min_and_greatest_under_a_max():
    least = Limit("ac.bw_ghz", "min", 5, "GHz")
    greatest = Limit("op.idd_ma", "max", 10, "mA")
    assert worst({"ss_cold": 5.9, "ff_hot": 7.6}, least) == ("ss_cold", 5.9)
    assert worst({"ss_cold": 7.6, "ff_hot": 5.9}, least) == ("ff_hot", 5.9)
    assert worst({"ss_cold": 4.4, "ff_hot": 6.6}, greatest) == ("ff_hot", 6.6)
    assert worst({"ss_cold": 6.6, "ff_hot": 4.4}, greatest) == ("ss_cold", 6.6)


# printed lines and files

def test_printed_line_is_read():
    assert parse_printed(PRINTED_OP_SS_HOT, "op", "ss_hot") == {"op.idd_ma": "6.7771", "op.m3_headroom_v": "0.64498"}


def test_missing_figure_is_an_error():
    found = parse_printed("op ss_hot: idd_ma=4.8053", "op", "ss_hot")
    with pytest.raises(CrossingsError, match="m3_headroom_v"):
        required(found, "op", "ss_hot")


@pytest.mark.parametrize("text", [
    "op ss_hot: ngspice: Error: no such vector gate_v; see run.log",
    "op ss_hot: idd_ma=none, m3_headroom_v=0.68989",
    "op ss_hot: idd_ma=4.8053, m3_headroom_v=nan",
    "row supply_current, met: 4.805319 mA (at most 10) at ss_hot",
    PRINTED_OP_SS_HOT + "\n" + PRINTED_OP_SS_HOT,
])
def test_garbled_printed_line_is_an_error(text):
    with pytest.raises(CrossingsError, match="op at ss_hot"):
        parse_printed(text, "op", "ss_hot")


def test_a_missed_row_is_a_result_and_a_failed_run_is_not():
    missed = ("ac x: zt_db=53.319\nrow transimpedance, missed: 53.31866 dBOhm (at least 54) at x\n"
              "row peaking, met: 0.4 dB (at most 1.5) at x")
    broken = "ac x: ngspice: Error\nrow transimpedance, not measured: 1 of 1 runs gave no value"
    assert exit_status(missed, 0) is None
    assert exit_status(missed, 1) is None
    assert "exited with 1" in exit_status(broken, 1)
    assert "exited with 1" in exit_status("ac x: zt_db=56.0", 1)
    assert "exited with 2" in exit_status("SIGNOFF ERROR: there is no corner x", 2)


def test_missing_figures_file_is_an_error(tmp_path):
    with pytest.raises(CrossingsError, match="no such file"):
        read_figures(tmp_path / "absent.csv")


@pytest.mark.parametrize("body", ["member,figure,value\ntt,ac.zt_db,fifty", "member,figure,value\ntt,ac.zt_db",
                                  "tt,ac.zt_db,56.0"])
def test_garbled_figures_file_is_an_error(tmp_path, body):
    path = tmp_path / "figures.csv"
    path.write_text("# commit 0000000\n" + body + "\n")
    with pytest.raises(CrossingsError, match="figures.csv"):
        read_figures(path)


# hand check of the committed figures

def test_committed_figures_match_the_printed_line():
    printed = parse_printed(PRINTED_OP_SS_HOT, "op", "ss_hot")
    committed = read_figures(FIGURES)["ss_hot"]
    for figure, value in printed.items():
        assert committed[figure] == float(value)
