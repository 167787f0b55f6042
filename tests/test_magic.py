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
