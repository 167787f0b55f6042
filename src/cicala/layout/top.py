"""The top cell tia: tia_core and spiral abutted at the marker's left edge, with the port labels."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cicala.design import load_design
from cicala.kit import load_kit
from cicala.layout import core, spiral

PORTS = ("IN", "OUT", "VDD", "VSS")
LABEL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def pads_of(ends):
    return core.Pads(la=core.Lead(ends.la.layer, ends.la.low_um, ends.la.high_um),
                     lb=core.Lead(ends.lb.layer, ends.lb.low_um, ends.lb.high_um),
                     shield=core.Lead(ends.vss.layer, ends.vss.low_um, ends.vss.high_um))


def core_labels(cell, kit):
    """Texts of the top ports in tia_core, by metal, in the core's own coordinates."""
    layout, found = cell.layout(), []
    for metal in LABEL_METALS:
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in PORTS:
                found.append((metal, shape.text))
    missing = set(PORTS) - {text.string for _, text in found}
    if missing:
        raise ValueError(f"tia_core has no label for {', '.join(sorted(missing))}")
    return found


def draw_top(layout, design, kit):
    geometry = spiral.geometry_of(design.spiral, design.path)
    spiral_cell = spiral.draw(layout, geometry, kit)
    core_cell = core.draw_core(layout, design, kit, pads_of(spiral.leads(geometry)))
    top = layout.create_cell("tia")

    # Both cells share the origin: the core ends and the marker starts at x = 0.
    top.insert(db.CellInstArray(core_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(spiral_cell.cell_index(), db.Trans()))
    for metal, text in core_labels(core_cell, kit):
        top.shapes(layout.layer(*kit.layer(metal, "text"))).insert(text)
    return top


def write(design_path, folder):
    kit = load_kit()
    design = load_design(design_path, kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_top(layout, design, kit)
    layout.write(str(folder / "tia.gds"))
    for name in ("tia_core", "spiral"):
        cell = layout.cell(name)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
    return top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.layout.top", description="Write tia, tia_core and spiral as GDS.")
    parser.add_argument("design")
    parser.add_argument("folder")
    options = parser.parse_args(argv)
    box = write(options.design, options.folder)
    print(f"{options.folder}/tia.gds: tia, {box.width():g} um x {box.height():g} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
