import dataclasses
import itertools
import shutil
from pathlib import Path

import numpy as np
import pytest

from cicala import cube, fastmodel, gmid, wiring
from cicala.corners import SPIRALS, CornerError, Cube, member
from cicala.crossings import CONFIG, Limit, limits, load_config
from cicala.design import load_design

PROJECT = Path(__file__).resolve().parents[1]
CORNER_SET = PROJECT / "designs/corners.toml"
RECORD = PROJECT / "designs/tia150.sized.toml"
WIRING = PROJECT / "designs/wiring.toml"
CUBE_TABLE = """[cube]
processes = ["tt", "ss", "ff", "sf", "fs"]
temperatures = [-40, 27, 85]
supplies = [1.14, 1.2, 1.26]
passives = ["wcs", "typ", "bcs"]
"""


@pytest.fixture(scope="module")
def cube_tables(tables):
    """build/tables, which must hold every process and temperature pair of the cube."""
    missing = sorted({gmid.table_path(tables, "sg13_lv_nmos", point.mos_corner, point.temp_c).name
                      for point in cube.load_cube().points} - {path.name for path in tables.glob("*.npz")})
    if missing:
        pytest.fail(f"{tables} has no {', '.join(missing)}: run make tables")
    return tables


@pytest.fixture(scope="module")
def evaluated(cube_tables):
    return cube.evaluate(load_design(RECORD), cube.load_cube().points, cube_tables, wiring.load(WIRING))


# the cube

def test_cube_has_every_point_once_with_its_name():
    points = cube.load_cube().points
    names = [point.name for point in points]
    assert len(points) == len(set(names)) == 135
    assert {"ss_85C_1.14V_wcs", "tt_27C_1.2V_typ", "ff_-40C_1.26V_bcs", "fs_85C_1.2V_typ"} <= set(names)
    expected = itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40.0, 27.0, 85.0), (1.14, 1.2, 1.26),
                                 ("wcs", "typ", "bcs"))
    assert [(point.process, point.temp_c, point.vdd, point.res) for point in points] == list(expected)
    assert all(point.kind == "cube" and point.res == point.cap and point.spiral == "model" for point in points)
    assert {(point.mos_corner, point.temp_c) for point in points} == {
        (f"mos_{process}", temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 27.0, 85.0)}


def _corner_set(tmp_path, table):
    text = CORNER_SET.read_text()
    assert CUBE_TABLE in text
    path = tmp_path / "corners.toml"
    path.write_text(text.replace(CUBE_TABLE, table))
    return path


@pytest.mark.parametrize("table, message", [
    ("", r"no \[cube\] table"),
    (CUBE_TABLE.replace("[cube]", "[[cube]]"), r"\[cube\] is not a table"),
    ("[cube]\nprocesses = [\"tt\"\n", "corners.toml: Unclosed array"),
    (CUBE_TABLE.replace('supplies = [1.14, 1.2, 1.26]\n', ""), "has no supplies"),
    (CUBE_TABLE + "voltages = [1.2]\n", "unknown keys voltages"),
    (CUBE_TABLE.replace('"sf"', '"xx"'), "unknown process corner 'xx'"),
    (CUBE_TABLE.replace('"bcs"]', '"max"]'), "unknown passive corner 'max'"),
    (CUBE_TABLE.replace("85]", "150]"), "temperatures holds 150 C, outside the low-voltage devices' range"),
    (CUBE_TABLE.replace("1.26]", "1.8]"), "supplies holds 1.8 V, outside the low-voltage devices' range"),
    (CUBE_TABLE.replace("[1.14, 1.2, 1.26]", '"1.2"'), "supplies must be a list of numbers"),
    (CUBE_TABLE.replace('["wcs", "typ", "bcs"]', "[]"), "passives must be a list of corner names"),
    (CUBE_TABLE.replace('"ff"', '"tt"'), "processes lists a value more than once"),
])
def test_missing_or_garbled_cube_table_is_an_error(tmp_path, table, message):
    with pytest.raises(CornerError, match=message):
        cube.load_cube(_corner_set(tmp_path, table))


def test_sizing_tables_need_the_cube(tmp_path):
    corner_set = _corner_set(tmp_path, "")
    design = tmp_path / "design.toml"
    design.write_text((PROJECT / "designs/tia150.toml").read_text().replace(
        'corner_set = "designs/corners.toml"', f'corner_set = "{corner_set}"'))
    with pytest.raises(gmid.GmidError, match=r"no \[cube\] table"):
        gmid.sizing_runs(design)


# worst pick

@pytest.mark.parametrize("values, bound, expected", [
    ([54.2, 53.9], "min", 1),
    ([53.9, 54.2], "min", 0),
    ([9.1, 10.2], "max", 1),
    ([10.2, 9.1], "max", 0),
])
def test_worst_pick_both_orders(values, bound, expected):
    points = cube.load_cube().points[:2]
    limit = Limit("ac.zt_db" if bound == "min" else "op.idd_ma", bound, 54.0 if bound == "min" else 10.0, "")
    assert cube.worst(points, values, limit) == (points[expected], values[expected])


def test_worst_pick_refuses_nan():
    points = cube.load_cube().points[:2]
    with pytest.raises(CornerError, match=f"at {points[1].name}, model spiral is not finite"):
        cube.worst(points, [5.0, float("nan")], Limit("ac.bw_ghz", "min", 5.0, "GHz"))


# the record through the tables

def test_every_point_at_every_reading(evaluated, cube_tables):
    members, figures = evaluated
    assert [member.spiral for member in members] == [reading for reading in SPIRALS for _ in range(135)]
    assert all(np.all(np.isfinite(values)) and len(values) == 405 for values in figures.values())

    # the cube's point at ss_hot, model spiral, is the corner set's member
    circuit = fastmodel.prepare(load_design(RECORD), [member("ss_hot")], cube_tables, wiring.load(WIRING))
    alone, _ = fastmodel.solve(circuit)
    index = [item.name for item in members].index("ss_85C_1.2V_wcs")
    for key, values in alone.items():
        assert figures[key][index] == pytest.approx(values[0], rel=1e-9), key


def _copy_tables(source, folder, left_out=None):
    for path in source.glob("*.npz"):
        if path.name != left_out:
            shutil.copy(path, folder / path.name)


def test_missing_table_of_a_cube_point(tmp_path, cube_tables):
    # sf at -40 C is a pair of the cube only
    _copy_tables(cube_tables, tmp_path, "sg13_lv_nmos_mos_sf_-40C.npz")
    with pytest.raises(fastmodel.FastModelError, match=r"sf_-40C_1.14V_wcs: .*no such table"):
        cube.evaluate(load_design(RECORD), cube.load_cube().points, tmp_path, wiring.load(WIRING))


def test_garbled_table_of_a_cube_point(tmp_path, cube_tables):
    _copy_tables(cube_tables, tmp_path)
    (tmp_path / "sg13_lv_nmos_mos_tt_85C.npz").write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(fastmodel.FastModelError, match=r"tt_85C_1.14V_wcs: .*not a readable table"):
        cube.evaluate(load_design(RECORD), cube.load_cube().points, tmp_path, wiring.load(WIRING))


# report

@pytest.mark.parametrize("transimpedance, misses", [(53.99, True), (54.01, False)])
def test_report_names_the_run_and_marks_a_miss(tmp_path, transimpedance, misses):
    small = Cube(tmp_path / "corners.toml", ("ss",), (85.0,), (1.14,), ("wcs", "bcs"))
    members = [dataclasses.replace(point, spiral=reading) for reading in SPIRALS for point in small.points]
    figures = {"zt_db": np.full(6, 55.0), "bw_ghz": np.full(6, 6.0), "peaking_db": np.full(6, 0.2),
               "in_rms_ua": np.full(6, 0.7), "idd_ma": np.full(6, 7.0), "m3_headroom_v": np.full(6, 0.5)}
    # ss_85C_1.14V_bcs at the slow spiral
    figures["zt_db"][3] = transimpedance
    found = cube.rows(members, figures, limits(load_config(CONFIG)))
    command = "python -m cicala.cube designs/tia150.sized.toml --doc doc/cube.md"
    text = cube.report(small, members, found, "designs/tia150.sized.toml", command, "abc1234",
                       "2026-12-25 12:00 UTC", 1.0, {"ss_85C_1.14V_wcs": "ss_hot_low"})
    lines = text.splitlines()

    assert lines[0].startswith("<!-- Generated by `make cube`") and command in lines[0]
    assert f"Run: commit abc1234, 2026-12-25 12:00 UTC, `{command}`" in text
    assert "6 evaluations" in text and "fast-model figures with no guard band and no mismatch" in text
    assert "6.000 at ss_85C_1.14V_wcs (ss_hot_low), every reading" in text
    if misses:
        assert "**53.99** (misses) at ss_85C_1.14V_bcs, slow spiral" in text
        assert "1 of the 2 points miss a row" in text
        assert "| Transimpedance (dBOhm) | 1 | 1 | ss_85C_1.14V_bcs 53.99 (slow spiral) |" in text
        assert "MISSES at 1 point" in cube.printed(found)
    else:
        assert "(misses)" not in text and "Every point meets every row at every reading." in text
        assert "MISSES" not in cube.printed(found)


def test_a_missing_corner_set_is_an_error(tmp_path):
    with pytest.raises(CornerError, match="corners.toml: no such file"):
        cube.load_cube(tmp_path / "corners.toml")
