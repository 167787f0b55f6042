import re
from pathlib import Path

import klayout.db as db
import pytest

from cicala.design import load_design
from cicala.kit import load_kit
from cicala.layout import core, top

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/tia150.sized.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("views")
    top.write(RECORD, folder)
    core.load_library(kit)
    layout = db.Layout()
    layout.read(str(folder / "tia.gds"))
    return layout


def schematic_fingers(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("XM"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            fingers = int(values["ng"])
            found[line.split()[0][1:]] = (round(float(values["w"]) / fingers, 6), fingers)
    return found


def layout_fingers(layout, kit):
    """Finger width and count of each nmos in tia_core, measured on the gates that the PCells drew."""
    cell = layout.cell("tia_core")
    found = []
    for instance in cell.each_inst():
        if instance.cell.name.startswith("nmos"):
            def region(name):
                return db.Region(instance.cell.begin_shapes_rec(layout.layer(*kit.layer(name))))
            gates = (region("GatPoly") & region("Activ")).merged()
            heights = {polygon.bbox().height() for polygon in gates.each()}
            assert len(heights) == 1
            found.append((heights.pop() / 1000, gates.count()))
    return sorted(found)


def test_record_schematic_and_layout_agree_on_fingers(built, kit):
    design = load_design(RECORD, kit)
    record = {name: (device.finger_width_um, device.fingers) for name, device in design.transistors.items()}
    assert schematic_fingers(ROOT / "cells/tia_core.spice") == record
    assert layout_fingers(built, kit) == sorted(record.values())


def test_fingers_mismatch_is_seen(tmp_path, built, kit):
    # one finger more on M1 at the same total width must not pass
    text = re.sub(r"ng=(\d+)", lambda found: f"ng={int(found[1]) + 1}", (ROOT / "cells/tia_core.spice").read_text(),
                  count=1)
    path = tmp_path / "tia_core.spice"
    path.write_text(text)
    design = load_design(RECORD, kit)
    record = {name: (device.finger_width_um, device.fingers) for name, device in design.transistors.items()}
    assert schematic_fingers(path) != record


def test_top_holds_both_cells_abutted(built, kit):
    cell = built.cell("tia")
    names = sorted(instance.cell.name for instance in cell.each_inst())
    assert names == ["spiral", "tia_core"]
    assert built.cell("tia_core").bbox().right == 0
    assert built.cell("spiral").bbox().left == 0


def test_top_labels_ports_on_metal(built, kit):
    cell = built.cell("tia")
    labels = {}
    for metal in top.LABEL_METALS:
        index = built.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(built.layer(*kit.layer(metal))))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.position()
                if metal_region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count():
                    labels[shape.text.string] = metal
    assert set(labels) == set(top.PORTS)


def test_top_has_no_wiring_of_its_own(built, kit):
    cell = built.cell("tia")
    for metal in top.LABEL_METALS:
        index = built.find_layer(*kit.layer(metal))
        if index is not None:
            assert cell.shapes(index).is_empty(), metal
