"""First spiral model: current-sheet inductance, DC resistance and shunt capacitance of the drawn spiral."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from cicala.kit import KitError, load_kit
from cicala.layout.spiral import deck_reading, layer_region

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# Current-sheet coefficients c1 to c4 (Supplemental Notes on Planar Spiral Inductances, Table 1)
COEFFICIENTS = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagon": (1.09, 2.23, 0.00, 0.17),
    "octagon": (1.07, 2.29, 0.00, 0.19),
}


class ModelError(Exception):
    pass


def current_sheet_h(turns, outer_um, inner_um, shape="octagon"):
    """Inductance in H from eq. 1 of the notes, diameters across flats."""
    if shape not in COEFFICIENTS:
        raise ModelError(f"shape '{shape}': the current sheet knows {', '.join(COEFFICIENTS)}")
    if turns <= 0:
        raise ModelError(f"turns = {turns}: must be positive")
    if inner_um <= 0 or outer_um <= inner_um:
        raise ModelError(f"d_out = {outer_um} um, d_in = {inner_um} um: need d_out > d_in > 0")
    c1, c2, c3, c4 = COEFFICIENTS[shape]
    average = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def edge_fringe_f_per_m(thickness_um, height_um, permittivity):
    """Fringe of one free edge of a line over a plane, in F/m.

    Half of the edge term of Sakurai and Tamaru's line-over-plane fit,
    C/eps = 1.15 w/h + 2.80 (t/h)^0.222.
    """
    return EPSILON0 * permittivity * 1.40 * (thickness_um / height_um) ** 0.222


@dataclasses.dataclass(frozen=True)
class ReadBack:
    """What the model needs of a drawn spiral, measured on its GDS, lengths in um."""
    turns: int
    width_um: float
    space_um: float
    outer_um: float
    inner_um: float
    metal_area_um2: float
    footprint_area_um2: float
    footprint_perimeter_um: float
    underpass_area_um2: float
    underpass_width_um: float
    overlap_area_um2: float
    vias: int
    reading: dict


def read_back(cell, kit):
    """Measure the spiral in `cell`: turns, width and space along a ray from the centre to the right."""
    dbu = cell.layout().dbu
    marker = layer_region(cell, kit, "IND").merged()
    if marker.count() != 1:
        raise ModelError(f"cell {cell.name}: {marker.count()} IND markers, the model reads one")
    box = marker.bbox()
    metal = layer_region(cell, kit, "TopMetal2").merged() & marker
    underpass = layer_region(cell, kit, "TopMetal1").merged() & marker
    vias = layer_region(cell, kit, "TopVia2").merged() & marker
    if metal.is_empty() or underpass.is_empty() or vias.is_empty():
        raise ModelError(f"cell {cell.name}: the spiral needs TopMetal2, TopMetal1 and TopVia2 inside the marker")

    # The right flats cross the ray once a turn, away from both leads.
    centre = box.center()
    ray = db.Region(db.Box(centre.x, centre.y, box.right, centre.y + 1))
    crossings = sorted((piece.bbox().left, piece.bbox().right) for piece in (metal & ray).merged().each())
    if not crossings:
        raise ModelError(f"cell {cell.name}: no TopMetal2 right of the centre")
    widths = {right - left for left, right in crossings}
    spaces = {crossings[k + 1][0] - crossings[k][1] for k in range(len(crossings) - 1)}
    if len(widths) != 1 or len(spaces) > 1:
        raise ModelError(f"cell {cell.name}: turns of unequal width or space along the ray, "
                         f"widths {sorted(w * dbu for w in widths)}, spaces {sorted(s * dbu for s in spaces)}")
    width = widths.pop()
    space = spaces.pop() if spaces else 0

    # Gaps of one space between turns are closed, so only free edges keep their fringe.
    half_gap = space // 2 + 1
    footprint = metal.sized(half_gap).sized(-half_gap)

    underpass_width = min(underpass.bbox().width(), underpass.bbox().height())
    overlap = (metal & underpass).merged().not_interacting(vias)
    return ReadBack(
        turns=len(crossings),
        width_um=width * dbu,
        space_um=space * dbu,
        outer_um=2 * (crossings[-1][1] - centre.x) * dbu,
        inner_um=2 * (crossings[0][0] - centre.x) * dbu,
        metal_area_um2=metal.area() * dbu ** 2,
        footprint_area_um2=footprint.area() * dbu ** 2,
        footprint_perimeter_um=footprint.perimeter() * dbu,
        underpass_area_um2=underpass.area() * dbu ** 2,
        underpass_width_um=underpass_width * dbu,
        overlap_area_um2=overlap.area() * dbu ** 2,
        vias=vias.count(),
        reading=deck_reading(cell, kit),
    )


@dataclasses.dataclass(frozen=True)
class Model:
    spiral: ReadBack
    inductance_h: float
    resistance_ohm: float
    series_f: float
    shunt_f: float

    @property
    def resonance_hz(self):
        """Self-resonance with LB grounded: Ls against Cs and the LA half of the shunt capacitance."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance_h * (self.series_f + self.shunt_f / 2)))


def model_of(spiral, kit):
    inductance = current_sheet_h(spiral.turns, spiral.outer_um, spiral.inner_um, "octagon")

    # DC resistance: the TopMetal2 track by squares, the TopMetal1 underpass and the via array
    track = kit.conductor("TopMetal2").sheet_ohm * spiral.metal_area_um2 / spiral.width_um ** 2
    underpass = kit.conductor("TopMetal1").sheet_ohm * spiral.underpass_area_um2 / spiral.underpass_width_um ** 2
    vias = kit.via("TopVia2").ohms / spiral.vias

    # Underpass under the turns, over the TopMetal1 to TopMetal2 oxide
    thickness, permittivity = kit.oxide_between("TopMetal1", "TopMetal2")
    series = EPSILON0 * permittivity * spiral.overlap_area_um2 * 1e-12 / (thickness * 1e-6)

    # Area of the footprint and the fringe of its free edges, over the Metal1 shield. The
    # shield's slots are far narrower than its 9.7 um depth, so it is taken as a plane.
    height, permittivity = kit.oxide_between("Metal1", "TopMetal2")
    area = EPSILON0 * permittivity * spiral.footprint_area_um2 * 1e-12 / (height * 1e-6)
    fringe = edge_fringe_f_per_m(kit.conductor("TopMetal2").thickness_um, height, permittivity) * \
        spiral.footprint_perimeter_um * 1e-6
    return Model(spiral, inductance, track + underpass + vias, series, area + fringe)


def _si(value):
    return f"{value:.6g}"


def subcircuit(model, source):
    reading = model.spiral.reading
    shunt = _si(model.shunt_f / 2)
    lines = [
        f"* Generated by cicala.spiral from {source}: {model.spiral.turns} turns, w = {model.spiral.width_um:g} um, "
        f"s = {model.spiral.space_um:g} um, d_out = {model.spiral.outer_um:g} um",
        f"* L = {model.inductance_h * 1e9:.4g} nH, R = {model.resistance_ohm:.4g} Ohm, Cs = {model.series_f * 1e15:.4g} fF, "
        f"Cox = {model.shunt_f * 1e15:.4g} fF, SRF = {model.resonance_hz / 1e9:.4g} GHz",
        f".subckt inductor2 LA LB SUB w={reading['w']:.6g}u s={reading['s']:.6g}u d={reading['d']:.6g}u "
        f"nr_r={reading['nr_r']} shunt=1",
        f"Ls LA mid {_si(model.inductance_h)}",
        f"Rs mid LB {_si(model.resistance_ohm)}",
        f"Cs LA LB {_si(model.series_f)}",
        f"Cox1 LA SUB {{shunt*{shunt}}}",
        f"Cox2 LB SUB {{shunt*{shunt}}}",
        ".ends inductor2",
    ]
    return "\n".join(lines) + "\n"


def shunt_elements(model):
    """The shunt capacitors as (name, terminal, value in F), for a netlist that sets shunt=0."""
    half = model.shunt_f / 2
    return [("Cox1", "LA", half), ("Cox2", "LB", half)]


def load_spiral(gds, kit, cell_name="spiral"):
    path = Path(gds)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell_name):
        raise ModelError(f"{path}: no cell {cell_name}")
    return model_of(read_back(layout.cell(cell_name), kit), kit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.spiral",
                                     description="Write the inductor2 subcircuit of the spiral drawn in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        model = load_spiral(options.gds, load_kit())
    except (ModelError, KitError, ValueError) as error:
        print(f"spiral model: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(subcircuit(model, options.gds))
    print(f"{output}: L = {model.inductance_h * 1e9:.4g} nH, R = {model.resistance_ohm:.4g} Ohm, "
          f"Cs = {model.series_f * 1e15:.4g} fF, Cox = {model.shunt_f * 1e15:.4g} fF, "
          f"SRF = {model.resonance_hz / 1e9:.4g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
