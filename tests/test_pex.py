import re
from pathlib import Path

import klayout.db as db
import pytest

from cicala.kit import load_kit
from cicala.layout import top
from cicala.pex import PexError, core_subcircuit, nets_at_leads, write
from cicala.spiral import model_of, read_back

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/tia150.sized.toml"
CORE = Path(__file__).resolve().parent / "cases" / "tia_core_extracted.spice"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    top.write(RECORD, folder)
    return folder / "tia.gds"


@pytest.fixture(scope="module")
def composed(gds, tmp_path_factory):
    output = tmp_path_factory.mktemp("pex") / "tia.spice"
    write(gds, CORE, output)
    return output.read_text()


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def test_spiral_lands_on_vdd_and_pk(gds, kit):
    layout = read(gds)
    assert nets_at_leads(layout, layout.cell("tia"), kit) == {"LA": "VDD", "LB": "PK"}


def test_each_spiral_capacitor_appears_once(composed, gds, kit):
    layout = read(gds)
    model = model_of(read_back(layout.cell("spiral"), kit), kit)
    instances = [line for line in composed.splitlines() if " inductor2 " in line]
    assert len(instances) == 1
    assert instances[0].startswith("XL1 VDD PK VSS inductor2 ") and instances[0].endswith(" shunt=0")

    # Each half of the model's shunt capacitance stands once, as a plain capacitor
    half = model.shunt_f / 2
    capacitors = [line.split() for line in composed.splitlines() if line[:1] == "C"]
    spiral = [fields for fields in capacitors if abs(float(fields[3]) - half) < 1e-3 * half]
    assert sorted((fields[1], fields[2]) for fields in spiral) == [("PK", "VSS"), ("VDD", "VSS")]
    assert len({fields[0] for fields in capacitors}) == len(capacitors)


def test_core_is_copied_whole(composed):
    _, body = core_subcircuit(CORE)
    assert "\n".join(body) in composed
    assert "Xcore IN OUT PK VDD VSS tia_core" in composed


def test_unlabelled_pin_is_refused(gds, kit):
    layout = read(gds)
    labels = layout.find_layer(*kit.layer("IND", "text"))
    for cell in layout.each_cell():
        cell.shapes(labels).clear()
    with pytest.raises(PexError, match="LA"):
        nets_at_leads(layout, layout.cell("tia"), kit)


def test_lead_on_unlabelled_metal_is_refused(gds, kit):
    # Without the core's labels the LA pin still lands on metal, but on no named net
    layout = read(gds)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        index = layout.find_layer(*kit.layer(name, "text"))
        if index is not None:
            for cell in layout.each_cell():
                cell.shapes(index).clear()
    with pytest.raises(PexError, match="labelled net"):
        nets_at_leads(layout, layout.cell("tia"), kit)


def test_missing_and_garbled_core(tmp_path, gds):
    with pytest.raises(PexError, match="no such file"):
        write(gds, tmp_path / "none.spice", tmp_path / "tia.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* tia_core\nX0 x IN VSS VSS sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(PexError, match="subckt tia_core"):
        write(gds, garbled, tmp_path / "tia.spice")


def test_core_without_a_lead_net_is_refused(tmp_path, gds):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(re.sub(r"\bPK\b", "PEAK", CORE.read_text()))
    with pytest.raises(PexError, match="PK"):
        write(gds, renamed, tmp_path / "tia.spice")


def test_core_ends_at_its_own_ends_line(tmp_path):
    later = tmp_path / "later.spice"
    later.write_text(CORE.read_text() + "\n.subckt other A B\nR1 A B 1k\n.ends\n")
    ports, body = core_subcircuit(later)
    assert body == core_subcircuit(CORE)[1]
    assert not any(line.startswith("R1 A B") for line in body)
