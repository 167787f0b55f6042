"""The `spiral` cell: octagonal TopMetal2 spiral, TopMetal1 underpass, Metal1 shield and inductor marker."""

import argparse
import dataclasses
import functools
import math
import numbers
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from cicala.kit import KitError, load_kit

DBU_UM = 0.001
GRID = 5
ROOT2 = math.sqrt(2.0)

# marker edge to the spiral's outer flats, so also the lead length
MARGIN_UM = 10.0
SHIELD_OVERHANG_UM = 5.0
SPINE_UM = 2.0
# Slots wider than the Metal1 minimum keep the shield's own footprint under the
# 60 percent global Metal1 density (M1.k).
FINGER_UM = 1.0
SLOT_UM = 0.8
VSS_WIDTH_UM = 5.0
PIN_LENGTH_UM = 1.0

NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# layers that the kit's LVS deck cuts out of the inductor core (ind_exc)
EXCLUDED = (("GatPoly", "drawing"), ("GatPoly", "filler"), ("nSD", "drawing"), ("nBuLay", "drawing"),
            ("ThickGateOx", "drawing"), ("EmWind", "drawing"), ("EmWiHV", "drawing"), ("SalBlock", "drawing"),
            ("PolyRes", "drawing"), ("MIM", "drawing"), ("EXTBlock", "drawing"), ("RES", "drawing"),
            ("Activ", "mask"), ("Recog", "diode"), ("Recog", "esd"), ("Substrate", "drawing"))


def to_dbu(um):
    return round(um / DBU_UM)


def floor_grid(value):
    return math.floor(value / GRID) * GRID


def ceil_grid(value):
    return math.ceil(value / GRID) * GRID


def on_grid(um, step=GRID):
    return abs(um / DBU_UM - round(um / DBU_UM / step) * step) < 1e-6


@functools.lru_cache(maxsize=None)
def _default_kit():
    return load_kit()


@dataclasses.dataclass(frozen=True)
class SpiralGeometry:
    turns: int
    width_um: float
    space_um: float
    outer_um: float
    shape: str = "octagon"

    def __post_init__(self):
        self.check(_default_kit())

    @property
    def inner_um(self):
        """d_in across flats."""
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.space_um

    def check(self, kit):
        if self.shape != "octagon":
            raise ValueError(f"shape '{self.shape}': only 'octagon' is drawn")
        if isinstance(self.turns, bool) or not isinstance(self.turns, numbers.Integral) or self.turns < 2:
            raise ValueError(f"turns = {self.turns}: the spiral needs a whole number of at least 2 turns")
        for name, value, step in (("width_um", self.width_um, GRID), ("space_um", self.space_um, GRID),
                                  ("outer_um", self.outer_um, 2 * GRID)):
            if not on_grid(value, step):
                raise ValueError(f"{name} = {value}: not a multiple of {step * DBU_UM * 1000:g} nm")

        # The DRC deck's TM2.a and TM2.b, not the ITF's WMIN and SMIN: both give 2.0 um for
        # TopMetal2, but on TopMetal1 the ITF says 1.5 um where the deck checks 1.64 um.
        min_width, min_space = kit.drc_rule("TM2_a"), kit.drc_rule("TM2_b")
        if self.width_um < min_width:
            raise ValueError(f"width_um = {self.width_um}: under the TopMetal2 minimum width of {min_width} um (TM2.a)")
        if self.space_um < min_space:
            raise ValueError(f"space_um = {self.space_um}: under the TopMetal2 minimum space of {min_space} um (TM2.b)")
        wide, wide_space = kit.drc_rule("TM2_bR_w"), kit.drc_rule("TM2_bR")
        if self.width_um > wide and self.space_um < wide_space:
            raise ValueError(f"width_um = {self.width_um} with space_um = {self.space_um}: TopMetal2 wider than "
                             f"{wide} um needs a space of at least {wide_space} um (TM2.bR)")

        if self.inner_um <= 0:
            raise ValueError(f"d_in = {self.inner_um:.3f} um: {self.turns} turns of {self.width_um} um at "
                             f"{self.space_um} um do not fit in d_out = {self.outer_um} um")
        _plan(self)


@dataclasses.dataclass(frozen=True)
class Plan:
    """Spiral coordinates in dbu, relative to the spiral's centre unless named otherwise."""
    centre: int
    marker: int
    width: int
    space: int
    half: tuple
    diagonal_outer: tuple
    diagonal_inner: tuple
    steps: tuple

    @property
    def pitch(self):
        return self.width + self.space

    def step(self, index):
        """Bottom of jog `index`; -1 is the LA lead and turns - 1 the via landing."""
        return self.steps[index + 1]


@functools.lru_cache(maxsize=None)
def _plan(geometry):
    turns = geometry.turns
    width, space = to_dbu(geometry.width_um), to_dbu(geometry.space_um)
    pitch = width + space
    outer = to_dbu(geometry.outer_um)

    # Diagonals on x + y = c with c on the grid, rounded inward so that no turn is
    # narrower than w and no gap closer than s.
    half = [outer // 2 - k * pitch for k in range(turns)]
    diagonal_outer, diagonal_inner = [], []
    diagonal = round(half[0] * ROOT2 / GRID) * GRID
    for k in range(turns):
        if k:
            diagonal = floor_grid(diagonal_inner[-1] - space * ROOT2)
        diagonal_outer.append(diagonal)
        diagonal_inner.append(floor_grid(diagonal - width * ROOT2))
    flats = [diagonal_inner[k] - (half[k] - width) for k in range(turns)]
    if min(flats) <= 0:
        raise ValueError(f"d_in = {geometry.inner_um:.3f} um leaves no straight side on the inner turn")

    # Turn k needs its inner left flat over [step k - 1, step k + w].
    low = max(-flats[k] - (k - 1) * pitch for k in range(turns))
    high = min(flats[k] - k * pitch - width for k in range(turns))
    if low > high:
        raise ValueError(f"no room on the left flats for the lead, {turns - 1} jogs and the via landing at a "
                         f"pitch of {pitch * DBU_UM:g} um: d_in = {geometry.inner_um:.3f} um is too small")
    first = floor_grid((low + high) / 2)
    steps = tuple(first + k * pitch for k in range(-1, turns))

    margin = to_dbu(MARGIN_UM)
    return Plan(margin + outer // 2, outer + 2 * margin, width, space, tuple(half), tuple(diagonal_outer),
                tuple(diagonal_inner), steps)


def _octagon(half, diagonal):
    corner = diagonal - half
    points = [(half, corner), (corner, half), (-corner, half), (-half, corner),
              (-half, -corner), (-corner, -half), (corner, -half), (half, -corner)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def spiral_metal(plan):
    """TopMetal2 of the spiral and the LA lead, one piece."""
    turns, width = len(plan.half), plan.width
    metal = db.Region()
    for k in range(turns):
        metal += db.Region(_octagon(plan.half[k], plan.diagonal_outer[k])) - \
            db.Region(_octagon(plan.half[k] - width, plan.diagonal_inner[k]))
    cuts = db.Region()
    for k in range(turns):
        cuts.insert(db.Box(-plan.half[k], plan.step(k - 1) + width, -plan.half[k] + width, plan.step(k)))
    metal -= cuts
    for k in range(turns - 1):
        metal.insert(db.Box(-plan.half[k], plan.step(k), -plan.half[k + 1] + width, plan.step(k) + width))
    metal.insert(db.Box(-plan.centre, plan.step(-1), -plan.half[0] + width, plan.step(-1) + width))
    return metal.merged()


def via_landing(plan):
    inner = plan.half[-1]
    return db.Box(-inner, plan.step(len(plan.half) - 1), -inner + plan.width,
                  plan.step(len(plan.half) - 1) + plan.width)


def underpass(plan):
    landing = via_landing(plan)
    return db.Box(-plan.centre, landing.bottom, landing.right, landing.top)


def via_array(plan, kit):
    size, gap = to_dbu(kit.drc_rule("TV2_a")), to_dbu(kit.drc_rule("TV2_b"))
    enclosure = to_dbu(max(kit.drc_rule("TV2_c"), kit.drc_rule("TV2_d")))
    count = (plan.width - 2 * enclosure + gap) // (size + gap)
    if count < 1:
        raise ValueError(f"a {plan.width * DBU_UM} um landing holds no TopVia2")
    landing = via_landing(plan)
    start = floor_grid((plan.width - count * size - (count - 1) * gap) / 2)
    vias = db.Region()
    for row in range(count):
        for column in range(count):
            x = landing.left + start + column * (size + gap)
            y = landing.bottom + start + row * (size + gap)
            vias.insert(db.Box(x, y, x + size, y + size))
    return vias


def shield_metal(plan):
    """Metal1 shield: fingers in four quadrants on spines broken at the top right corner."""
    reach = plan.half[0] + to_dbu(SHIELD_OVERHANG_UM)
    spine, finger, slot = to_dbu(SPINE_UM), to_dbu(FINGER_UM), to_dbu(SLOT_UM)

    # Fingers end at least slot/sqrt(2) from the diagonals, so fingers of neighbouring
    # quadrants keep a full slot between them.
    offset = ceil_grid(slot / ROOT2)
    band = 2 * (reach - spine - slot)
    count = (band + slot) // (finger + slot)
    first = -reach + spine + slot + floor_grid((band - count * finger - (count - 1) * slot) / 2)
    left = db.Region()
    for index in range(count):
        bottom = first + index * (finger + slot)
        top = bottom + finger
        end = -(max(abs(bottom), abs(top)) + offset)
        if end - (-reach + spine) >= 2 * finger:
            left.insert(db.Box(-reach, bottom, end, top))
    metal = db.Region()
    for rotation in range(4):
        metal += left.transformed(db.Trans(rotation, False, 0, 0))

    # Spines, broken at the top right corner
    metal.insert(db.Box(-reach, -reach, -reach + spine, reach))
    metal.insert(db.Box(-reach, -reach, reach, -reach + spine))
    metal.insert(db.Box(reach - spine, -reach, reach, reach))
    metal.insert(db.Box(-reach, reach - spine, reach - spine - slot, reach))

    # VSS to the marker edge
    metal.insert(db.Box(-plan.centre, -reach, -reach + spine, -reach + to_dbu(VSS_WIDTH_UM)))
    return metal.merged()


def closed_loop_around(region, point):
    """True when a hole of the merged region encloses the point, so a loop of metal runs around it."""
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if hole.inside(point):
                return True
    return False


@dataclasses.dataclass(frozen=True)
class LeadEnd:
    name: str
    layer: str
    low_um: float
    high_um: float


@dataclasses.dataclass(frozen=True)
class Leads:
    """Lead ends on the marker's left edge (x = 0); the marker is a square from the origin."""
    marker_um: float
    la: LeadEnd
    lb: LeadEnd
    vss: LeadEnd


def leads(geometry):
    # Both leads leave the left flat well inside the spiral's height, so the left edge of
    # the core's extent is the only one that touches a port and the deck's d is
    # d_out - 2 (nr_r - 1) s - 2 nr_r w. LA is kept below LB because the deck numbers
    # the ports by their lower left corner, which makes LA the first terminal.
    plan = _plan(geometry)

    def end(name, layer, low, width):
        return LeadEnd(name, layer, round(low * DBU_UM, 3), round((low + width) * DBU_UM, 3))

    return Leads(round(plan.marker * DBU_UM, 3),
                 end("LA", "TopMetal2", plan.centre + plan.step(-1), plan.width),
                 end("LB", "TopMetal1", plan.centre + plan.step(len(plan.half) - 1), plan.width),
                 end("VSS", "Metal1", plan.centre - plan.half[0] - to_dbu(SHIELD_OVERHANG_UM),
                     to_dbu(VSS_WIDTH_UM)))


def draw(layout, geometry, kit):
    """Draw the cell `spiral` into the layout and return it."""
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise ValueError(f"layout dbu is {layout.dbu} um, the spiral is drawn at {DBU_UM} um")
    if layout.has_cell("spiral"):
        raise ValueError("the layout already holds a cell 'spiral'")
    geometry.check(kit)

    def layer(name, purpose="drawing"):
        return layout.layer(*kit.layer(name, purpose))

    top_metal2, top_metal1, top_via2 = layer("TopMetal2"), layer("TopMetal1"), layer("TopVia2")
    metal1, marker, pin, label, text = layer("Metal1"), layer("IND"), layer("IND", "pin"), \
        layer("IND", "text"), layer("TEXT")
    nofill = [layer(name, "nofill") for name in NOFILL]

    plan = _plan(geometry)
    cell = layout.create_cell("spiral")
    centre = db.Trans(plan.centre, plan.centre)

    cell.shapes(top_metal2).insert(spiral_metal(plan).transformed(centre))
    cell.shapes(top_metal1).insert(db.Region(underpass(plan)).transformed(centre))
    cell.shapes(top_via2).insert(via_array(plan, kit).transformed(centre))
    cell.shapes(metal1).insert(shield_metal(plan).transformed(centre))

    # Marker, fill blocks, pins and names
    outline = db.Box(0, 0, plan.marker, plan.marker)
    cell.shapes(marker).insert(outline)
    for index in nofill:
        cell.shapes(index).insert(outline)
    pin_length = to_dbu(PIN_LENGTH_UM)
    ends = leads(geometry)
    for end in (ends.la, ends.lb):
        low, high = to_dbu(end.low_um), to_dbu(end.high_um)
        cell.shapes(pin).insert(db.Box(0, low, pin_length, high))
        cell.shapes(label).insert(db.Text(end.name, db.Trans(pin_length // 2, (low + high) // 2)))
    cell.shapes(text).insert(db.Text("inductor2", db.Trans(plan.centre, plan.centre)))
    return cell


def layer_region(cell, kit, name, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(cell, kit, name, purpose, pattern):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index)).with_match(pattern, False)


def _case_free(word):
    return "".join(f"[{letter.lower()}{letter.upper()}]" for letter in word)


def deck_reading(cell, kit=None):
    """w, s, d and nr_r as the kit's LVS deck reads them (calc_ind_params), in um."""
    kit = kit or _default_kit()
    dbu = cell.layout().dbu
    marker = layer_region(cell, kit, "IND").merged()
    if marker.is_empty():
        raise ValueError(f"cell {cell.name} has no IND marker")
    if marker.count() != 1:
        raise ValueError(f"cell {cell.name} has {marker.count()} IND markers, deck_reading takes one")
    if marker.interacting(_texts(cell, kit, "TEXT", "drawing", _case_free("inductor2") + "*")).is_empty():
        raise ValueError(f"cell {cell.name}: no text inductor2 on TEXT inside the marker")

    excluded = db.Region()
    for name, purpose in EXCLUDED:
        excluded += layer_region(cell, kit, name, purpose)

    def metal(name):
        return (layer_region(cell, kit, name) + layer_region(cell, kit, name, "filler")) - layer_region(cell, kit, name, "slit")

    top_metal2 = metal("TopMetal2")
    core_all = (top_metal2 + metal("TopMetal1")).merged() & marker
    core_all -= excluded
    ports = (layer_region(cell, kit, "IND", "pin") & core_all).interacting(marker.edges())
    la = ports.interacting(_texts(cell, kit, "IND", "text", _case_free("LA")))
    lb = ports.interacting(_texts(cell, kit, "IND", "text", _case_free("LB")))
    if la.count() != 1 or lb.count() != 1:
        raise ValueError(f"cell {cell.name}: {la.count()} LA and {lb.count()} LB ports on the marker edge, "
                         "the deck needs one of each")
    core = core_all.interacting(la, 1).interacting(lb, 1)
    if core.is_empty():
        raise ValueError(f"cell {cell.name}: no TopMetal1/TopMetal2 core joins LA to LB")
    measured = top_metal2 & core
    if measured.is_empty():
        raise ValueError(f"cell {cell.name}: no TopMetal2 in the inductor core")

    longest = max(edge.length() for edge in marker.edges().each())
    selected = measured.merged() & marker

    # Same calls as get_width_val and get_space_val. The deck's space_check(d, proj)
    # passes proj as whole_edges, so its space is a Euclidian check on whole edges.
    widths = [pair.distance() for pair in
              selected.width_check(longest, metrics=db.Metrics.Projection, min_projection=10).each()]
    widths = [value for value in widths if value != 0]
    spaces = [pair.distance() for pair in selected.space_check(longest, True).each()]
    width = min(widths) if widths else 0
    space = min(spaces) if spaces else 0

    # The deck drops the extent edges that touch a port and then every edge touching
    # those, so the two edges that meet the left one at its corners go as well.
    turns = measured.merged().count()
    extent = core.extents().edges()
    touching = extent.interacting(la + lb)
    free = extent.not_interacting(touching)
    diameter = free.length() - 2 * (turns - 1) * space - 2 * turns * width
    diameter = max(diameter, 0)
    return {"w": width * dbu, "s": space * dbu, "d": diameter * dbu, "nr_r": turns}


def geometry_of(section, source):
    """The geometry of a record's [spiral] table; source names the record in errors."""
    if not isinstance(section, dict):
        raise ValueError(f"{source}: no [spiral] table")
    for key in ("turns", "width_um", "space_um", "outer_um"):
        if key not in section:
            raise ValueError(f"{source}: [spiral] has no {key}")
    return SpiralGeometry(section["turns"], float(section["width_um"]), float(section["space_um"]),
                          float(section["outer_um"]), section.get("shape", "octagon"))


def read_design(path):
    return geometry_of(tomllib.loads(Path(path).read_text()).get("spiral"), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.layout.spiral",
                                     description="Write the spiral cell of a sized design as GDS.")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--design", default="designs/tia150.sized.toml", help="sized design record")
    args = parser.parse_args(argv)

    try:
        geometry = read_design(args.design)
        kit = load_kit()
        layout = db.Layout()
        layout.dbu = DBU_UM
        cell = draw(layout, geometry, kit)
        reading = deck_reading(cell, kit)
    except (OSError, ValueError, KitError, tomllib.TOMLDecodeError) as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 1
    layout.write(args.output)
    print(f"spiral: {args.output} w={reading['w']:.3f} s={reading['s']:.3f} d={reading['d']:.3f} "
          f"nr_r={reading['nr_r']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
