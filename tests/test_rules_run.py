from pathlib import Path

import klayout.db as db
import pytest

from cicala.kit import load_kit
from cicala.rules.__main__ import main

RECORD = Path(__file__).resolve().parents[1] / "designs" / "tia150.sized.toml"


@pytest.fixture(scope="module")
def built(tia_gds):
    return tia_gds


def run(tmp_path, *arguments):
    return main(["--record", str(RECORD), "--build", str(tmp_path / "rules"), *arguments])


def test_the_block_passes_and_its_report_has_every_section(built, tmp_path, capsys):
    assert run(tmp_path, "--gds", str(built), "--only", "tia") == 0
    report = (tmp_path / "rules" / "tia.txt").read_text()
    for section in ("## shield", "## latchup", "## spacing"):
        assert section in report
    assert "every rule holds on 1 layouts" in capsys.readouterr().out


def test_a_broken_limit_fails_the_run(built, tmp_path, capsys):
    kit = load_kit()
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell("tia")
    cell.flatten(True)
    metal1 = layout.layer(*kit.layer("Metal1"))
    marker = db.Region(cell.shapes(layout.layer(*kit.layer("IND"))))
    kept = db.Region(cell.shapes(metal1)) - marker
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(kept)
    layout.write(str(tmp_path / "bare.gds"))
    assert run(tmp_path, "--gds", str(tmp_path / "bare.gds"), "--only", "tia") == 1
    assert "rules: FAIL tia shield: coverage of the spiral's footprint" in capsys.readouterr().out


def test_a_missing_layout_fails_the_run(tmp_path, capsys):
    assert run(tmp_path, "--spirals", str(tmp_path), "--only", "spiral_n2_w2_open") == 1
    out = capsys.readouterr().out
    assert "rules: FAIL spiral_n2_w2_open:" in out and "no such file" in out


def test_an_unknown_layout_is_refused(tmp_path, capsys):
    assert run(tmp_path, "--only", "nokit") == 1
    assert "no layout nokit" in capsys.readouterr().err
