import pytest

from cicala.magic import MagicError, capacitors, extract, total

EXTRACTED = """* SPICE3 file created from spiral.ext - technology: ihp-sg13g2

C0 m1_0_1000# SPIRAL 17.7194f
C1 SPIRAL sub 8.0979f
C2 m1_0_1000# sub 0.38818p
"""


def test_units_and_totals(tmp_path):
    path = tmp_path / "spiral.spice"
    path.write_text(EXTRACTED)
    found = capacitors(path)
    assert found[2] == ("m1_0_1000#", "sub", pytest.approx(0.38818e-12, rel=1e-9, abs=0))
    assert total(found, "SPIRAL") * 1e15 == pytest.approx(17.7194 + 8.0979, rel=1e-9)
    assert total(found, "sub") * 1e15 == pytest.approx(8.0979 + 388.18, rel=1e-9)


def test_unknown_node_and_garbled_line(tmp_path):
    path = tmp_path / "spiral.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(MagicError, match="SHIELD"):
        total(capacitors(path), "SHIELD")
    path.write_text(EXTRACTED + "C3 SPIRAL sub many\n")
    with pytest.raises(MagicError, match=":6:"):
        capacitors(path)


def test_missing_files(tmp_path):
    with pytest.raises(MagicError, match="no such file"):
        capacitors(tmp_path / "none.spice")
    with pytest.raises(MagicError, match="no such file"):
        extract(tmp_path / "none.gds", "spiral", tmp_path / "magic")


def test_unreadable_gds(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(MagicError, match="did not extract"):
        extract(path, "spiral", tmp_path / "magic")


def test_a_floating_net_is_read_and_other_comments_fail(tmp_path):
    # what Magic wrote for the spiral cell without its shield
    path = tmp_path / "spiral.spice"
    path.write_text("C0 SPIRAL sub 64.3973f **FLOATING\n")
    assert total(capacitors(path), "SPIRAL") * 1e15 == pytest.approx(64.3973, rel=1e-9)
    path.write_text("C0 SPIRAL sub 64.3973f **SHORTED\n")
    with pytest.raises(MagicError, match=":1:"):
        capacitors(path)


def test_spiral_capacitance_without_fill_blocks(tmp_path):
    import klayout.db as db

    from cicala.kit import load_kit
    from cicala.layout import spiral as drawing
    from cicala.magic import spiral_capacitance

    kit = load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.draw(layout, drawing.SpiralGeometry(4, 5.0, 2.0, 130.0), kit)
    # the first-cut spiral: 89.4 fF without the fill-block layers, 26.3 fF with them
    assert spiral_capacitance(cell, kit, tmp_path) * 1e15 == pytest.approx(89.4, rel=0.01)
    assert any(layout.find_layer(*kit.layer(name, "nofill")) is not None for name in drawing.NOFILL)
