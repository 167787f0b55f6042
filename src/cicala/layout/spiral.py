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

# The outer rim's fringe lands on the shield only where the shield reaches past the winding.
SHIELD_OVERHANG_UM = 5.0
SPINE_UM = 2.0
# Slots wider than the Metal1 minimum keep the shield's own footprint under the
# 60 percent global Metal1 density (M1.k).
FINGER_UM = 1.0
SLOT_UM = 0.8
VSS_WIDTH_UM = 5.0
PIN_LENGTH_UM = 1.0

# least and most turns drawn
TURNS = (2, 8)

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


def round_grid(value):
    return round(value / GRID) * GRID


def ceil_grid(value):
    return math.ceil(value / GRID) * GRID


def on_grid(um, step=GRID):
    return abs(um / DBU_UM - round(um / DBU_UM / step) * step) < 1e-6


@functools.lru_cache(maxsize=None)
def _default_kit():
    return load_kit()


def margin_um(kit):
    """Marker edge to the first side's outer flat, so also the lead's length: the larger of TM2.bR from a wide
    TopMetal2 line outside the marker and the shield's overhang with the widest Metal1 space (M1.f) to one."""
    return max(kit.drc_rule("TM2_bR"), SHIELD_OVERHANG_UM + kit.drc_rule("M1_f"))


@dataclasses.dataclass(frozen=True)
class SpiralGeometry:
    turns: int
    width_um: float
    space_um: float
    outer_um: float
    shape: str = "octagon"
    sweep: bool = False

    def __post_init__(self):
        self.check(_default_kit())

    @property
    def landed(self):
        """True when the inner end lands on TopVia2 and the underpass; only a sweep spiral may not."""
        return _plan(self).landed

    @property
    def diagonal_um(self):
        """Width of the diagonal sides as drawn: up to a grid step wider than w."""
        return ceil_grid(to_dbu(self.width_um) * ROOT2) / ROOT2 * DBU_UM

    def side_um(self, across_um):
        """Side length of the shape at a distance across flats."""
        return across_um * math.tan(math.pi / SHAPES[self.shape][0])

    @property
    def inner_um(self):
        """d_in across flats."""
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.space_um

    def check(self, kit):
        if self.shape not in SHAPES:
            raise ValueError(f"shape '{self.shape}': the generator draws {', '.join(SHAPES)}")
        if self.shape not in RECORD_SHAPES and not self.sweep:
            raise ValueError(f"shape '{self.shape}': drawn for the Greenhouse sweep only, because TopMetal2 "
                             "takes only 0, 45 and 90 degree edges")
        least, most = TURNS
        if isinstance(self.turns, bool) or not isinstance(self.turns, numbers.Integral) or self.turns < least:
            raise ValueError(f"turns = {self.turns}: the spiral needs a whole number of at least {least} turns")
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
        # An octagon's diagonal sides come out up to a grid step wider than w, so a 5 um track is
        # a wide line there. It needs the wide space where it runs beside the next turn for more
        # than the rule's run, which the second turn's outer side bounds.
        wide, wide_space, run = kit.drc_rule("TM2_bR_w"), kit.drc_rule("TM2_bR"), kit.drc_rule("TM2_bR_cr")
        if self.width_um > wide and self.space_um < wide_space:
            raise ValueError(f"width_um = {self.width_um} with space_um = {self.space_um}: TopMetal2 wider than "
                             f"{wide} um needs a space of at least {wide_space} um (TM2.bR)")
        beside = self.side_um(self.outer_um - 2 * (self.width_um + self.space_um))
        if self.shape == "octagon" and self.diagonal_um > wide and self.space_um < wide_space and beside > run:
            raise ValueError(f"width_um = {self.width_um} with space_um = {self.space_um}: the diagonal sides are "
                             f"drawn {self.diagonal_um:.4f} um wide and run {beside:.1f} um beside the next turn, "
                             f"so they need a space of at least {wide_space} um (TM2.bR)")

        if self.inner_um <= 0:
            raise ValueError(f"d_in = {self.inner_um:.3f} um: {self.turns} turns of {self.width_um} um at "
                             f"{self.space_um} um do not fit in d_out = {self.outer_um} um")
        if self.turns > most:
            raise ValueError(f"turns = {self.turns}: the generator draws at most {most} turns")
        plan = _plan(self)
        if self.sweep:
            return

        widest = kit.drc_rule("Slt_c")
        diagonal = self.diagonal_um
        if (self.shape == "octagon" and diagonal > widest) or self.width_um > widest:
            raise ValueError(f"width_um = {self.width_um}: the diagonal sides are {diagonal:.4f} um wide, over the "
                             f"{widest} um that TopMetal2 may have without slits (Slt.c)")
        largest = kit.drc_rule("GFil_i")
        if plan.marker * DBU_UM > largest:
            raise ValueError(f"d_out = {self.outer_um} um: the marker and its fill blocks are {plan.marker * DBU_UM} um "
                             f"wide, over the {largest} um of a GatPoly nofill block (GFil.i)")


# Sides of each shape: their count and the outward normal of the first side, in degrees.
# The winding runs clockwise from the outer end, so each next normal turns by -360/N.
SHAPES = {"square": (4, 180.0), "hexagon": (6, 210.0), "octagon": (8, 180.0)}
# shapes that a design record may ask for; the hexagon's 60 degree edges are for the sweep only
RECORD_SHAPES = ("square", "octagon")
ANGLE_STEPS = 24


@dataclasses.dataclass(frozen=True)
class Line:
    """Points p with p . normal = offset, in dbu."""
    normal: tuple
    offset: float


def crossing(first, second):
    (ax, ay), (bx, by) = first.normal, second.normal
    det = ax * by - ay * bx
    if abs(det) < 1e-9:
        raise ValueError("parallel lines do not cross")
    return ((first.offset * by - second.offset * ay) / det, (ax * second.offset - bx * first.offset) / det)


def horizontal(y):
    return Line((0.0, 1.0), float(y))


@dataclasses.dataclass(frozen=True)
class Side:
    outer: Line
    inner: Line

    @property
    def centre(self):
        return Line(self.outer.normal, (self.outer.offset + self.inner.offset) / 2)

    @property
    def rising(self):
        """True when the winding runs along this side with y growing."""
        return -self.outer.normal[0] > 1e-9


def _sides(geometry, count):
    """Edge lines of the first `count` sides, from the outer end inward."""
    sides_per_turn, first = SHAPES[geometry.shape]
    width, pitch = to_dbu(geometry.width_um), to_dbu(geometry.width_um + geometry.space_um)

    # Side 0's outer edge sits at (d_out + pitch) / 2, so the outer edge's mean across flats is d_out.
    outer0 = round_grid((to_dbu(geometry.outer_um) + pitch) / 2)
    diagonal_width = ceil_grid(width * ROOT2)
    diagonal_pitch = diagonal_width + ceil_grid(to_dbu(geometry.space_um) * ROOT2)
    sides = []
    for index in range(count):
        step, turn = index % sides_per_turn, index // sides_per_turn
        angle = math.radians(first - step * 360.0 / sides_per_turn)
        normal = (round(math.cos(angle), 12), round(math.sin(angle), 12))
        distance = outer0 - step * pitch / sides_per_turn
        if abs(normal[0]) < 1e-9 or abs(normal[1]) < 1e-9:
            outer = round_grid(distance) - turn * pitch
            inner = outer - width
        elif abs(abs(normal[0]) - abs(normal[1])) < 1e-9:
            # 45 degree lines: x +- y = c with c on the grid, so every crossing with an
            # axis line is a grid point; the ceilings keep width and space at least w and s.
            outer = (round_grid(distance * ROOT2) - turn * diagonal_pitch) / ROOT2
            inner = outer - diagonal_width / ROOT2
        else:
            outer = distance - turn * pitch
            inner = outer - width
        sides.append(Side(Line(normal, float(outer)), Line(normal, float(inner))))
    return outer0, sides


def _point(xy):
    return db.Point(round_grid(xy[0]), round_grid(xy[1]))


@dataclasses.dataclass(frozen=True)
class Plan:
    """The drawn spiral in dbu, centred on the origin."""
    geometry: object
    outer0: int
    width: int
    space: int
    last: int
    winding: db.Region
    lead_low: int
    landing: db.Box
    start_point: tuple
    end_point: tuple
    path: tuple
    margin: int
    reach: int

    @property
    def pitch(self):
        return self.width + self.space

    @property
    def landed(self):
        """False where the sweep cut the inner end short: no TopVia2, no underpass and no LB."""
        return not self.landing.empty()

    @property
    def centre(self):
        return self.reach + self.margin

    @property
    def marker(self):
        return 2 * self.centre

    @property
    def turns_drawn(self):
        """Turns from the outer end to the inner end, from the clockwise angle that the centre line sweeps."""
        swept = 0.0
        for (ax, ay), (bx, by) in zip(self.path, self.path[1:]):
            swept -= math.atan2(ax * by - ay * bx, ax * bx + ay * by)
        return swept / (2 * math.pi)

    def lead(self):
        return db.Box(-self.centre, self.lead_low, round_grid(self.start_point[0]), self.lead_low + self.width)

    def underpass(self):
        if not self.landed:
            raise ValueError(f"the inner end of {self.geometry} is cut short of its landing, so it has no underpass")
        return db.Box(-self.centre, self.landing.bottom, self.landing.right, self.landing.top)


def _near(errors, point, radius):
    box = db.Box(point.x - radius, point.y - radius, point.x + radius, point.y + radius)
    return [pair for pair in errors.each() if pair.bbox().overlaps(box)]


def _clip(polygon, normal, offset):
    """The part of a convex polygon (float points) where p . normal <= offset."""
    kept = []
    for here, there in zip(polygon, polygon[1:] + polygon[:1]):
        a = here[0] * normal[0] + here[1] * normal[1] - offset
        b = there[0] * normal[0] + there[1] * normal[1] - offset
        if a <= 0:
            kept.append(here)
        if (a < 0 < b) or (b < 0 < a):
            t = a / (a - b)
            kept.append((here[0] + t * (there[0] - here[0]), here[1] + t * (there[1] - here[1])))
    return kept


def _dot(normal, point):
    return normal[0] * point[0] + normal[1] * point[1]


def _mitre(sides, index):
    """The line through the outer and inner corners of side index with the next side, with
    its normal along the winding, so side index lies where p . normal <= offset."""
    outer = crossing(sides[index].outer, sides[index + 1].outer)
    inner = crossing(sides[index].inner, sides[index + 1].inner)
    normal = (inner[1] - outer[1], outer[0] - inner[0])
    length = math.hypot(*normal)
    normal = (normal[0] / length, normal[1] / length)
    along = (sides[index].outer.normal[1], -sides[index].outer.normal[0])
    if normal[0] * along[0] + normal[1] * along[1] < 0:
        normal = (-normal[0], -normal[1])
    return normal, normal[0] * outer[0] + normal[1] * outer[1]


def _side(sides, index, start_y, face):
    """One side of the track between its mitres, the start face and the end face (a Line, the
    track kept where p . normal <= offset), as grid points."""
    side = sides[index]
    reach = 8.0 * abs(side.outer.offset) + 8.0 * abs(sides[0].outer.offset)
    polygon = [(-reach, -reach), (reach, -reach), (reach, reach), (-reach, reach)]
    polygon = _clip(polygon, side.outer.normal, side.outer.offset)
    polygon = _clip(polygon, (-side.inner.normal[0], -side.inner.normal[1]), -side.inner.offset)
    if index:
        normal, offset = _mitre(sides, index - 1)
        polygon = _clip(polygon, (-normal[0], -normal[1]), -offset)
    else:
        polygon = _clip(polygon, (0.0, -1.0), -float(start_y))
    polygon = _clip(polygon, *_mitre(sides, index))
    if face is not None:
        polygon = _clip(polygon, face.normal, face.offset)
    # Corners shared with a neighbour snap to one grid point, so that no seam opens where
    # a slope off the 45 degree grid rounds the two copies apart.
    normal = sides[1].outer.normal
    exact = min(abs(normal[0]), abs(normal[1])) < 1e-9 or abs(abs(normal[0]) - abs(normal[1])) < 1e-9
    corners = []
    if not exact:
        corners = [_point(crossing(sides[k].outer, sides[k + 1].outer)) for k in (index - 1, index) if k >= 0]
        corners += [_point(crossing(sides[k].inner, sides[k + 1].inner)) for k in (index - 1, index) if k >= 0]
    points = []
    for xy in polygon:
        point = _point(xy)
        for corner in corners:
            if abs(corner.x - xy[0]) <= 2 * GRID and abs(corner.y - xy[1]) <= 2 * GRID:
                point = corner
        if not points or point != points[-1]:
            points.append(point)
    if len(points) > 1 and points[0] == points[-1]:
        points.pop()
    return points if len(points) >= 3 else None


def _track(sides, lead_low, last, tail, face):
    """The TopMetal2 track up to side `last`, its last `tail` sides cut by the face, as one
    region, or None where it folds over itself."""
    region, area = db.Region(), 0
    for index in range(last + 1):
        points = _side(sides, index, lead_low, face if index > last - tail else None)
        if points is None:
            continue
        polygon = db.SimplePolygon(points, True)
        region.insert(polygon)
        area += polygon.area()
    region.merge()
    width = abs(sides[0].outer.offset - sides[0].inner.offset)
    if region.count() != 1 or abs(region.area() - area) > (last + 1) * 4 * width * GRID:
        return None
    return region


@dataclasses.dataclass(frozen=True)
class _End:
    """Where the winding stops: a horizontal face at `face_y` across side `last`, or for the
    fullest sweep spirals across the last `tail` sides."""
    last: int
    face_y: int
    tail: int = 1

    @property
    def face(self):
        return horizontal(self.face_y)

    def winding(self, sides, lead_low):
        return _track(sides, lead_low, self.last, self.tail, self.face)

    def landing(self, sides, lead_low, width):
        """The w x w square under the end, right-aligned on the last piece of track at the face."""
        for index in range(self.last, self.last - self.tail, -1):
            points = _side(sides, index, lead_low, self.face)
            if points is None:
                continue
            piece = db.Region(db.SimplePolygon(points, True))
            piece &= db.Region(db.Box(piece.bbox().left, self.face_y - width, piece.bbox().right, self.face_y))
            if not piece.is_empty():
                right = piece.bbox().right
                return db.Box(right - width, self.face_y - width, right, self.face_y)
        return db.Box()


@dataclasses.dataclass(frozen=True)
class _Cut:
    """Sweep only: the winding stops on a face across side `last`, with no landing."""
    last: int
    face: Line
    tail: int = 1

    def winding(self, sides, lead_low):
        return _track(sides, lead_low, self.last, self.tail, self.face)

    def end_point(self, sides):
        return crossing(sides[self.last].centre, self.face)


class _Trial:
    """Draws one placement of both ends and lists what breaks the drawn width and space."""

    def __init__(self, geometry, sides, outer0):
        self.geometry, self.sides, self.outer0 = geometry, sides, outer0
        self.width, self.space = to_dbu(geometry.width_um), to_dbu(geometry.space_um)
        self.margin = to_dbu(margin_um(_default_kit()))

    def start_point(self, lead_low):
        return crossing(self.sides[0].centre, horizontal(lead_low + self.width / 2))

    def lead(self, lead_low):
        return db.Box(-(self.outer0 + self.margin), lead_low, round_grid(self.start_point(lead_low)[0]),
                      lead_low + self.width)

    def errors(self, end, lead_low):
        winding = end.winding(self.sides, lead_low)
        if winding is None:
            return None
        metal = (winding + db.Region(self.lead(lead_low))).merged()
        width, space = self.width, self.space

        # Width as the deck reads it (projection metric), so that its w is the drawn one. The
        # projection passes an end face that stops just past the inner turn's last corner, where
        # a 2 um track came out 1.645 um across at d_in = 6.1 um, so TM2.a is also checked the
        # way the DRC deck does it.
        if not self.geometry.sweep:
            least = to_dbu(_default_kit().drc_rule("TM2_a"))
            return metal.width_check(width, False, db.Metrics.Projection, None, 10) + metal.space_check(space) + \
                metal.width_check(least, False, db.Metrics.Euclidian)

        # Sweep only: the hexagon's vertices snap by up to half a grid step, and faces that
        # meet a side at 45 or 60 degrees are neither a width nor a space.
        slack = 4 * GRID
        return metal.width_check(width - slack, False, db.Metrics.Projection, 40, 10) + \
            metal.space_check(space - slack, False, db.Metrics.Euclidian, 40)


def _ends(geometry, sides, width):
    """Candidate inner ends, best first."""
    last = SHAPES[geometry.shape][0] * geometry.turns

    # A face across the first side of turn n, a full landing past its first corner where
    # the side is long enough, else as near that corner as the width allows.
    if sides[last].rising:
        below, above = sides[last - 1], sides[last + 1]
        low = max(crossing(below.inner, sides[last].inner)[1], crossing(below.outer, sides[last].outer)[1])
        high = min(crossing(above.inner, sides[last].inner)[1], crossing(above.outer, sides[last].outer)[1])
        low, high = ceil_grid(low) + GRID, floor_grid(high)
        if high > low:
            top = min(low + width, high)
            for step in range(ANGLE_STEPS + 1):
                yield _End(last, top - round_grid(step * (top - low) / ANGLE_STEPS))
    if not geometry.sweep:
        return

    # Sweep spirals too full for that: the face cuts back across the last two sides, or
    # across the sides of the last quarter turn.
    for tail in range(2, SHAPES[geometry.shape][0] // 4 + 2):
        top = ceil_grid(max(crossing(sides[last].outer, sides[last + 1].outer)[1],
                            crossing(sides[last].inner, sides[last + 1].inner)[1]))
        bottom = floor_grid(min(crossing(sides[last - tail].outer, sides[last - tail + 1].outer)[1],
                                crossing(sides[last - tail].inner, sides[last - tail + 1].inner)[1]))
        for step in range(1, 2 * ANGLE_STEPS):
            yield _End(last, top - round_grid(step * (top - bottom) / (2 * ANGLE_STEPS)), tail=tail)


# Slants of the cut face from square to its side, in degrees. The hexagon's put the face on
# one of its own directions, and the others keep it on the 45 degree grid.
SLANTS = {"square": (0, 45, -45), "hexagon": (0, 30, -30), "octagon": (0, 45, -45)}


def _cuts(geometry, sides):
    """Sweep only: ends on a face across one side that leaves the track a full w wide, from the
    first side of turn n + 1 back over a turn, furthest along first."""
    sides_per_turn = SHAPES[geometry.shape][0]
    last = sides_per_turn * geometry.turns
    for index in range(last, last - sides_per_turn, -1):
        side = sides[index]
        along = (side.outer.normal[1], -side.outer.normal[0])
        points = _side(sides, index, 0, None)
        if points is None:
            continue
        reach = [_dot(along, (point.x, point.y)) for point in points]
        low, high = min(reach), max(reach)
        ahead, behind = _mitre(sides, index), _mitre(sides, index - 1)
        for step in range(1, 2 * ANGLE_STEPS):
            middle = crossing(side.centre, Line(along, high - step * (high - low) / (2 * ANGLE_STEPS)))
            for slant in SLANTS[geometry.shape]:
                angle = math.radians(slant)
                normal = (round(along[0] * math.cos(angle) - along[1] * math.sin(angle), 12),
                          round(along[0] * math.sin(angle) + along[1] * math.cos(angle), 12))
                offset = _dot(normal, middle)
                # faces at 0, 45 and 90 degrees cross the sides on grid points
                if abs(normal[0]) < 1e-9 or abs(normal[1]) < 1e-9:
                    offset = round_grid(offset)
                elif abs(abs(normal[0]) - abs(normal[1])) < 1e-9:
                    offset = round_grid(offset * ROOT2) / ROOT2
                face = Line(normal, float(offset))

                # Both ends of the face lie between the side's mitres, or the track tapers to a
                # wedge there, which the sweep's width check passes because of its angle limit.
                ends = (crossing(face, side.outer), crossing(face, side.inner))
                if all(_dot(ahead[0], point) <= ahead[1] + GRID and _dot(behind[0], point) >= behind[1] - GRID
                       for point in ends):
                    yield _Cut(index, face)


@functools.lru_cache(maxsize=None)
def _plan(geometry):
    sides_per_turn = SHAPES[geometry.shape][0]
    width, space = to_dbu(geometry.width_um), to_dbu(geometry.space_um)
    pitch = width + space
    outer0, sides = _sides(geometry, sides_per_turn * geometry.turns + 3)
    trial = _Trial(geometry, sides, outer0)
    far = -(outer0 + 2 * pitch)
    before = Line(sides[sides_per_turn - 1].centre.normal, sides[sides_per_turn - 1].centre.offset + pitch)
    corner = crossing(before, sides[0].centre)[1]
    reason = "no side of the inner turn holds the end of the track"

    # The deck measures d on the core's extent less the edges that touch a pin, and those
    # that touch them, so LA's pin must not touch the extent's bottom edge as well.
    floor = -outer0
    if not geometry.sweep:
        floor = max(floor, min(crossing(sides[k].outer, sides[k + 1].outer)[1]
                               for k in range(1, sides_per_turn)) + GRID)

    def settle(end, landing, end_point, lead_low):
        """The plan with the outer end at lead_low or the first place below it that keeps its space."""
        while lead_low >= floor:
            errors = trial.errors(end, lead_low)
            if errors is not None and errors.is_empty():
                start_point = trial.start_point(lead_low)
                path = [start_point] + [crossing(sides[k].centre, sides[k + 1].centre)
                                        for k in range(end.last - end.tail + 1)]
                winding = end.winding(sides, lead_low)

                # half the side of the square that holds every turn; a hexagon's vertices lie past its flats
                box = winding.bbox()
                reach = max(outer0, ceil_grid(max(-box.left, box.right, -box.bottom, box.top)))
                return Plan(geometry, outer0, width, space, end.last, winding, lead_low, landing, start_point,
                            end_point, tuple(path + [end_point]), trial.margin, reach)
            lead_low -= ceil_grid(pitch / sides_per_turn)
        return None

    for end in _ends(geometry, sides, width):
        errors = trial.errors(end, far)
        if errors is None:
            continue
        landing = end.landing(sides, far, width)
        end_point = (landing.center().x, landing.center().y)
        if landing.empty() or _near(errors, landing.center(), 2 * pitch):
            continue

        # Outer end: at the same angle as the inner end where LA's pin can still sit a space
        # below LB's, but not below the first side's own corner unless LB's pin needs it, so
        # that the first side does not grow past the outline. Lower, until the start face
        # keeps its space.
        highest = floor_grid(landing.bottom - space - width)
        lead_low = highest
        if end_point[0] < 0:
            ray = Line((-end_point[1], end_point[0]), 0.0)
            same_angle = crossing(sides[0].centre, ray)[1] - width / 2
            lead_low = min(lead_low, max(same_angle, corner - width / 2, -outer0))
        lead_low = min(max(floor_grid(lead_low), ceil_grid(floor)), highest)
        plan = settle(end, landing, end_point, lead_low)
        if plan is not None:
            return plan
        reason = "the outer end finds no place on the first side that keeps its space"

    # The sweep's fullest spirals have no room for the landing. Their Greenhouse comparison
    # covers the winding only, so the track stops on the furthest face that keeps it w wide
    # and s clear, with no underpass, and the outer end starts at the first side's own corner
    # or as near it as the outline allows.
    if geometry.sweep:
        for end in _cuts(geometry, sides):
            errors = trial.errors(end, far)
            if errors is None or not errors.is_empty():
                continue
            plan = settle(end, db.Box(), end.end_point(sides), floor_grid(max(corner - width / 2, -outer0)))
            if plan is not None:
                return plan
    raise ValueError(f"d_in = {geometry.inner_um:.3f} um at a pitch of {pitch * DBU_UM:g} um: {reason}")


def spiral_metal(plan):
    """TopMetal2 of the spiral and the LA lead, one piece."""
    return (plan.winding + db.Region(plan.lead())).merged()


def via_array(plan, kit):
    """TopVia2 under the inner end, where TopMetal2 and the underpass both enclose them."""
    size, gap = to_dbu(kit.drc_rule("TV2_a")), to_dbu(kit.drc_rule("TV2_b"))
    enclosure = to_dbu(max(kit.drc_rule("TV2_c"), kit.drc_rule("TV2_d")))
    underpass = plan.underpass()
    inside = (plan.winding & db.Region(plan.landing) & db.Region(underpass)).sized(-enclosure)
    count = (plan.width - 2 * enclosure + gap) // (size + gap)
    start = floor_grid((plan.width - count * size - (count - 1) * gap) / 2)
    vias = db.Region()
    for row in range(count):
        for column in range(count):
            x = underpass.right - plan.width + start + column * (size + gap)
            y = underpass.bottom + start + row * (size + gap)
            vias.insert(db.Box(x, y, x + size, y + size))
    vias = vias.inside(inside)
    if vias.is_empty():
        raise ValueError(f"the inner end of a {plan.width * DBU_UM} um track holds no TopVia2")
    return vias


def shield_metal(plan):
    """The Metal1 that the cell draws for the shield: the planned shield."""
    return shield_plan(plan)


def planned_shield(geometry):
    """The shield as planned for a geometry, centred at the origin, for the rules to count its slots."""
    return shield_plan(_plan(geometry))


def shield_plan(plan):
    """Metal1 shield: fingers in four quadrants on spines broken at the top right corner."""
    reach = plan.reach + to_dbu(SHIELD_OVERHANG_UM)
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
    """Lead ends on the marker's left edge (x = 0); the marker is a square from the origin.
    A sweep spiral cut short of its landing has no LB."""
    marker_um: float
    la: LeadEnd
    lb: LeadEnd | None
    vss: LeadEnd


def leads(geometry):
    # Both leads leave the first side of the outer and of the inner turn on the left, so the
    # left edge of the core's extent is the only one that touches a port and the deck's d is
    # d_out - 2 (nr_r - 1) s - 2 nr_r w. LA is kept below LB because the deck numbers the
    # ports by their lower left corner, which makes LA the first terminal.
    plan = _plan(geometry)

    def end(name, layer, low, width):
        return LeadEnd(name, layer, round(low * DBU_UM, 3), round((low + width) * DBU_UM, 3))

    lead = plan.lead()
    lb = None
    if plan.landed:
        underpass = plan.underpass()
        lb = end("LB", "TopMetal1", plan.centre + underpass.bottom, underpass.height())
    return Leads(round(plan.marker * DBU_UM, 3),
                 end("LA", "TopMetal2", plan.centre + lead.bottom, lead.height()),
                 lb,
                 end("VSS", "Metal1", plan.centre - plan.reach - to_dbu(SHIELD_OVERHANG_UM),
                     to_dbu(VSS_WIDTH_UM)))


@dataclasses.dataclass(frozen=True)
class Overhead:
    item: str
    um: float
    reason: str


def overheads(geometry):
    """Every micrometre that the marker adds around the drawn spiral, with its rule or reason."""
    if not isinstance(geometry, SpiralGeometry):
        raise ValueError(f"{geometry!r} is not a SpiralGeometry")
    kit = _default_kit()
    geometry.check(kit)
    plan = _plan(geometry)

    def um(dbu):
        return round(dbu * DBU_UM, 3)

    winding = plan.winding.bbox()
    shield = shield_plan(plan)
    shield_reach = shield.bbox().top
    margin = um(plan.centre - plan.outer0)
    wide, wide_width, wide_run = kit.drc_rule("TM2_bR"), kit.drc_rule("TM2_bR_w"), kit.drc_rule("TM2_bR_cr")
    metal1, metal1_width, metal1_run = kit.drc_rule("M1_f"), kit.drc_rule("M1_f_w"), kit.drc_rule("M1_f_cr")
    height = kit.isolation_um("Metal1", "TopMetal2")

    rest = round(um(plan.centre - shield_reach) - metal1, 3)
    rows = [
        Overhead("LA lead, marker's left edge to the first side", um(plan.centre - plan.outer0),
                 "spans the margin, because the kit's LVS takes the inductor's pins on the marker's edge"),
        Overhead("shield past the winding", um(shield_reach - plan.reach),
                 f"the outer rim's fringe, {height:.2f} um over Metal1, ends on the shield, which the model "
                 "takes as a plane past the free edges (the coverage rule counts the footprint only)"),
        Overhead("shield to the marker edge", um(plan.centre - shield_reach),
                 f"M1.f: Metal1 outside the marker wider than {metal1_width:g} um needs {metal1:g} um from the "
                 f"shield over a run of more than {metal1_run:g} um"
                 + (f", and the margin leaves {rest:g} um more" if rest > 0 else "")),
        Overhead("VSS tap, marker's left edge to the shield", um(plan.centre - shield_reach),
                 "the shield's lead across that space to tia_core's VSS pad on the marker's edge"),
        Overhead("TopMetal2 to the left edge", um(plan.centre + winding.left),
                 f"the margin, the larger of TM2.bR (TopMetal2 outside the marker wider than {wide_width:g} um "
                 f"needs {wide:g} um over a run of more than {wide_run:g} um, which the deck checks from outside "
                 f"IND only) and the shield's overhang with M1.f ({SHIELD_OVERHANG_UM + metal1:g} um)"),
    ]
    for side, space in (("top", plan.centre - winding.top), ("right", plan.centre - winding.right),
                        ("bottom", plan.centre + winding.bottom)):
        loose = round(um(space) - margin, 3)
        rows.append(Overhead(f"TopMetal2 to the {side} edge", um(space),
                             f"the margin and {loose:g} um more, because the marker is a square centred on the "
                             "spiral, whose model reads the turns along a ray from the marker's centre"
                             if loose > 0 else "the margin"))
    return tuple(rows)


def overhead_lines(geometry):
    """overheads() as the lines of a markdown table."""
    lines = ["| Item | um | Rule or reason |", "|---|---|---|"]
    lines += [f"| {row.item} | {row.um:g} | {row.reason} |" for row in overheads(geometry)]
    return lines


def draw(layout, geometry, kit, name="spiral"):
    """Draw the spiral as a new cell `name` in the layout and return it."""
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise ValueError(f"layout dbu is {layout.dbu} um, the spiral is drawn at {DBU_UM} um")
    if layout.has_cell(name):
        raise ValueError(f"the layout already holds a cell '{name}'")
    geometry.check(kit)

    def layer(name, purpose="drawing"):
        return layout.layer(*kit.layer(name, purpose))

    top_metal2, top_metal1, top_via2 = layer("TopMetal2"), layer("TopMetal1"), layer("TopVia2")
    metal1, marker, pin, label, text = layer("Metal1"), layer("IND"), layer("IND", "pin"), \
        layer("IND", "text"), layer("TEXT")
    nofill = [layer(name, "nofill") for name in NOFILL]

    plan = _plan(geometry)
    cell = layout.create_cell(name)
    centre = db.Trans(plan.centre, plan.centre)

    cell.shapes(top_metal2).insert(spiral_metal(plan).transformed(centre))
    if plan.landed:
        cell.shapes(top_metal1).insert(db.Region(plan.underpass()).transformed(centre))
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
        if end is None:
            continue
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
    shape = section.get("shape", "octagon")
    if shape not in RECORD_SHAPES:
        raise ValueError(f"{source}: [spiral] shape '{shape}': a design may use {' or '.join(RECORD_SHAPES)}, "
                         "because TopMetal2 takes only 0, 45 and 90 degree edges")
    return SpiralGeometry(section["turns"], float(section["width_um"]), float(section["space_um"]),
                          float(section["outer_um"]), shape)


def read_design(path):
    return geometry_of(tomllib.loads(Path(path).read_text()).get("spiral"), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.layout.spiral",
                                     description="Write the spiral cell of a sized design as GDS, or list what its marker adds.")
    parser.add_argument("output", nargs="?", help="GDS file to write")
    parser.add_argument("--design", default="designs/tia150.sized.toml", help="sized design record")
    parser.add_argument("--overheads", action="store_true",
                        help="print what the marker adds around the spiral, with the rule or reason for each, "
                             "as a markdown table")
    args = parser.parse_args(argv)
    if args.output is None and not args.overheads:
        parser.error("give a GDS file to write, --overheads, or both")

    try:
        geometry = read_design(args.design)
        if args.overheads:
            print("\n".join(overhead_lines(geometry)))
        if args.output is None:
            return 0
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
