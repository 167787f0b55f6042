"""Greenhouse inductance of a planar spiral, summed over its straight segments.

Every segment is a filament on its centre line. All filaments are taken as coplanar,
and the 2.8 um between TopMetal2 and TopMetal1 is left out. Equation numbers are those
of the thesis Design, Modeling and Realization of Spiral Inductor, section 2.2.
"""

import dataclasses
import math
from pathlib import Path

import klayout.db as db

MU0_OVER_4PI = 1e-7  # H/m (mu0/(2 pi) = 2e-7 H/m is the thesis's 2 nH/cm)
UM = 1e-6

# denominators of the five printed terms of eq. 2.2.4
GMD_SERIES = (12, 60, 168, 360, 660)

# Snapping to the 5 nm grid can push a shared end one step past its neighbour.
# We let collinear pieces overlap by up to that step before calling it an error.
OVERLAP_UM = 0.005


class GreenhouseError(ValueError):
    pass


def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise GreenhouseError(f"{name} = {value}: must be positive and finite")


@dataclasses.dataclass(frozen=True)
class Segment:
    """A straight filament carrying current from `start` to `end`, points in um."""

    start: tuple
    end: tuple
    width_um: float
    thickness_um: float
    layer: str = "TopMetal2"

    def __post_init__(self):
        for name in ("start", "end"):
            point = tuple(float(value) for value in getattr(self, name))
            if len(point) != 2 or not all(math.isfinite(value) for value in point):
                raise GreenhouseError(f"{name} = {getattr(self, name)}: needs two finite coordinates in um")
            object.__setattr__(self, name, point)
        _check_positive("width", self.width_um)
        _check_positive("thickness", self.thickness_um)
        if self.length_um == 0:
            raise GreenhouseError(f"segment at {self.start} has zero length")

    @property
    def length_um(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        length = self.length_um
        return ((self.end[0] - self.start[0]) / length, (self.end[1] - self.start[1]) / length)


# Self and GMD

def self_inductance_h(length_um, width_um, thickness_um):
    """Eq. 2.2.1, which holds for wires longer than about twice their cross-section."""
    _check_positive("length", length_um)
    _check_positive("width", width_um)
    _check_positive("thickness", thickness_um)
    ratio = (width_um + thickness_um) / length_um
    return 2 * MU0_OVER_4PI * length_um * UM * (math.log(2 / ratio) + 0.5 + ratio / 3)


def gmd_um(distance_um, width_um):
    """Eq. 2.2.4 for two side-by-side strips of one width, centre lines `distance_um` apart."""
    _check_positive("distance", distance_um)
    _check_positive("width", width_um)
    if width_um > distance_um:
        raise GreenhouseError(f"d = {distance_um} um, w = {width_um} um: the strips overlap and "
                              f"the series of eq. 2.2.4 diverges")
    ratio = (width_um / distance_um) ** 2
    return distance_um * math.exp(-sum(ratio ** order / denominator
                                       for order, denominator in enumerate(GMD_SERIES, start=1)))


# Mutual inductance

def _dot(u, v):
    return u[0] * v[0] + u[1] * v[1]


def _cross(u, v):
    return u[0] * v[1] - u[1] * v[0]


def _parallel_antiderivative(u, distance):
    if distance == 0:
        # limit as D goes to 0, less the |u| ln D part, which cancels over the four ends
        return abs(u) * (math.log(2 * abs(u)) - 1) if u else 0.0
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def _parallel_h(a, b):
    along_a, along_b = a.direction, b.direction
    sign = 1.0 if _dot(along_a, along_b) > 0 else -1.0

    # common axis on the bisector, running with a
    x, y = along_a[0] + sign * along_b[0], along_a[1] + sign * along_b[1]
    norm = math.hypot(x, y)
    axis = (x / norm, y / norm)
    normal = (-axis[1], axis[0])

    a_first, a_last = _dot(axis, a.start), _dot(axis, a.end)
    b_first, b_last = _dot(axis, b.start), _dot(axis, b.end)
    if sign < 0:
        b_first, b_last = b_last, b_first
    middle_a = ((a.start[0] + a.end[0]) / 2, (a.start[1] + a.end[1]) / 2)
    middle_b = ((b.start[0] + b.end[0]) / 2, (b.start[1] + b.end[1]) / 2)
    offset = abs(_dot(normal, (middle_b[0] - middle_a[0], middle_b[1] - middle_a[1])))

    # Unequal widths go into eq. 2.2.4 as their rms, which keeps its w^2/(12 d^2) term exact.
    # Pieces closer than that run end to end in one wire, and we use the filament distance there.
    width = math.sqrt((a.width_um ** 2 + b.width_um ** 2) / 2)
    overlap = min(a_last, b_last) - max(a_first, b_first)
    if offset >= width:
        distance = gmd_um(offset, width)
    elif overlap > OVERLAP_UM:
        raise GreenhouseError(f"segments {a.start}-{a.end} and {b.start}-{b.end} overlap "
                              f"over {overlap:.4g} um at {offset:.4g} um apart")
    else:
        distance = offset

    total = (_parallel_antiderivative(a_last - b_first, distance)
             + _parallel_antiderivative(a_first - b_last, distance)
             - _parallel_antiderivative(a_first - b_first, distance)
             - _parallel_antiderivative(a_last - b_last, distance))
    return sign * MU0_OVER_4PI * UM * total


# The inclined pairs use the double antiderivative of the Neumann integral for two
# coplanar lines. For filaments that meet at an end it reduces to the formula in
# Grover's Inductance Calculations.

def _inclined_term(x, y, cosine, sine):
    # the limit on the crossing line is zero
    if abs(x) < 1e-12:
        return 0.0
    return x * math.asinh((y - x * cosine) / (abs(x) * sine))


def _inclined_h(a, b):
    along_a, along_b = a.direction, b.direction
    cosine = _dot(along_a, along_b)
    turn = _cross(along_a, along_b)
    sine = abs(turn)

    # ends measured from the crossing of the two lines
    gap = (b.start[0] - a.start[0], b.start[1] - a.start[1])
    a_first = -_cross(gap, along_b) / turn
    b_first = -_cross(gap, along_a) / turn
    a_last = a_first + a.length_um
    b_last = b_first + b.length_um

    def antiderivative(s, t):
        return _inclined_term(s, t, cosine, sine) + _inclined_term(t, s, cosine, sine)

    total = (antiderivative(a_last, b_last) - antiderivative(a_first, b_last)
             - antiderivative(a_last, b_first) + antiderivative(a_first, b_first))
    return MU0_OVER_4PI * UM * cosine * total


def _order(segment):
    return segment.start, segment.end, segment.width_um, segment.thickness_um, segment.layer


def mutual_h(a, b, angle_tolerance=1e-3):
    """Mutual inductance in H of two segments, positive when their currents run the same way.

    Lines within `angle_tolerance` rad of parallel take the parallel-filament integral at
    the GMD of eq. 2.2.4, and every other pair takes the inclined-filament closed form.
    Note that a pair just past the tolerance loses the GMD correction, a step of about
    w^2/(12 d^2) in ln D.
    """
    if not (math.isfinite(angle_tolerance) and 0 <= angle_tolerance < math.pi / 4):
        raise GreenhouseError(f"angle tolerance {angle_tolerance} rad: must lie in [0, pi/4)")

    # A fixed order makes M(a, b) and M(b, a) the same float.
    if _order(b) < _order(a):
        a, b = b, a

    along_a, along_b = a.direction, b.direction
    angle = math.atan2(abs(_cross(along_a, along_b)), abs(_dot(along_a, along_b)))
    if angle <= angle_tolerance:
        return _parallel_h(a, b)
    return _inclined_h(a, b)


# Sum

def parts_h(segments, angle_tolerance=1e-3):
    """L_0, M_+ and M_- of eq. 2.2.5 in H, over ordered pairs, so L_T = L_0 + M_+ - M_-."""
    segments = list(segments)
    if not segments:
        raise GreenhouseError("no segments to sum")

    own = sum(self_inductance_h(segment.length_um, segment.width_um, segment.thickness_um)
              for segment in segments)
    positive = negative = 0.0
    for i, first in enumerate(segments):
        for second in segments[i + 1:]:
            mutual = mutual_h(first, second, angle_tolerance)
            if mutual > 0:
                positive += 2 * mutual
            else:
                negative -= 2 * mutual
    return own, positive, negative


def total_h(segments, angle_tolerance=1e-3):
    """Greenhouse inductance in H of segments in series."""
    own, positive, negative = parts_h(segments, angle_tolerance)
    return own + positive - negative


# Read-back

# Edges count as parallel within this angle, since snapping to the 5 nm grid tilts them.
EDGE_ANGLE = 2e-3
# A pair faces across one track when its distance is the least one within this share.
WIDTH_SHARE = 0.01
WIDTH_FLOOR_UM = 0.02


@dataclasses.dataclass(frozen=True)
class Reading:
    """A spiral read back from GDS: its winding from the outer to the inner end, and the rest.
    A sweep spiral cut short of its landing has no underpass, and its winding runs to the track's end."""
    cell: str
    shape: str
    centre: tuple
    lead: Segment
    winding: tuple
    underpass: tuple

    @property
    def landed(self):
        return bool(self.underpass)

    @property
    def width_um(self):
        return min(segment.width_um for segment in self.winding)

    @property
    def turns(self):
        """Turns, from the clockwise angle that the winding's centre line sweeps around the centre."""
        swept = 0.0
        for segment in self.winding:
            a = (segment.start[0] - self.centre[0], segment.start[1] - self.centre[1])
            b = (segment.end[0] - self.centre[0], segment.end[1] - self.centre[1])
            swept -= math.atan2(_cross(a, b), _dot(a, b))
        return swept / (2 * math.pi)

    @property
    def pitch_um(self):
        """Least distance between parallel pieces of the winding that carry current the same way."""
        best = math.inf
        for i, first in enumerate(self.winding):
            for second in self.winding[i + 1:]:
                if _cross(first.direction, second.direction) ** 2 > EDGE_ANGLE ** 2 or \
                        _dot(first.direction, second.direction) < 0:
                    continue
                normal = (-first.direction[1], first.direction[0])
                offset = abs(_dot(normal, (second.start[0] - first.start[0], second.start[1] - first.start[1])))
                if offset > first.width_um:
                    best = min(best, offset)
        if best == math.inf:
            raise GreenhouseError(f"cell {self.cell}: no two turns run side by side, so there is no pitch")
        return best

    @property
    def average_um(self):
        """d_avg: twice the centre line's distance from the centre, averaged over the angle it sweeps."""
        weighted = swept = 0.0
        for segment in self.winding:
            a = (segment.start[0] - self.centre[0], segment.start[1] - self.centre[1])
            b = (segment.end[0] - self.centre[0], segment.end[1] - self.centre[1])
            angle = abs(math.atan2(_cross(a, b), _dot(a, b)))
            weighted += abs(_cross(segment.direction, a)) * angle
            swept += angle
        return 2 * weighted / swept

    def diameters_um(self):
        """d_out and d_in across flats as drawn, from d_avg and n w + (n - 1) s."""
        turns, width = self.turns, self.width_um
        span = turns * width + (turns - 1) * (self.pitch_um - width)
        return self.average_um + span, self.average_um - span


def _open(path):
    path = Path(path)
    if not path.is_file():
        raise GreenhouseError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GreenhouseError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GreenhouseError(f"{path}: {len(tops)} top cells, the read-back takes one")
    return layout, tops[0]


def _region(cell, kit, name):
    index = cell.layout().find_layer(*kit.layer(name, "drawing"))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _pairs(region, dbu):
    """Centre lines of a region's tracks: each edge with the antiparallel edge that faces it across metal."""
    edges = []
    for polygon in region.each():
        if polygon.holes():
            raise GreenhouseError("a track closes on itself, so it is no spiral")
        points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        edges += list(zip(points, points[1:] + points[:1]))

    found = []
    for i, (a1, a2) in enumerate(edges):
        length = math.dist(a1, a2)
        along = ((a2[0] - a1[0]) / length, (a2[1] - a1[1]) / length)
        # hulls run clockwise, so the metal lies to the right of every edge
        inward = (along[1], -along[0])
        facing = []
        for j, (b1, b2) in enumerate(edges):
            if j == i:
                continue
            other = math.dist(b1, b2)
            back = ((b2[0] - b1[0]) / other, (b2[1] - b1[1]) / other)
            if _dot(along, back) > -math.cos(EDGE_ANGLE):
                continue
            distance = _dot(inward, ((b1[0] + b2[0]) / 2 - a1[0], (b1[1] + b2[1]) / 2 - a1[1]))
            if distance <= 0:
                continue
            first, last = sorted((_dot(along, (b1[0] - a1[0], b1[1] - a1[1])),
                                  _dot(along, (b2[0] - a1[0], b2[1] - a1[1]))))
            if min(last, length) - max(first, 0.0) <= 0:
                continue
            facing.append((distance, j))
        if facing:
            least = min(distance for distance, _ in facing)
            for distance, j in facing:
                if distance <= least + max(WIDTH_SHARE * least, WIDTH_FLOOR_UM):
                    found.append((i, j, distance))

    # Every track is drawn at one width: the distance that most of the edge length faces
    # across. Pairs at any other distance span two tracks or a cut end.
    if not found:
        return []
    share = {}
    for i, j, distance in found:
        (a1, a2) = edges[i]
        key = round(distance / max(WIDTH_FLOOR_UM, WIDTH_SHARE * distance))
        share[key] = share.get(key, 0.0) + math.dist(a1, a2)
    common = max(share, key=share.get)
    width = min(distance for i, j, distance in found
                if round(distance / max(WIDTH_FLOOR_UM, WIDTH_SHARE * distance)) == common)
    found = [pair for pair in found if abs(pair[2] - width) <= max(WIDTH_SHARE * width, WIDTH_FLOOR_UM)]
    kept = {(i, j) for i, j, _ in found}
    segments = []
    for i, j, distance in found:
        if i > j and (j, i) in kept:
            continue
        (a1, a2), (b1, b2) = edges[i], edges[j]
        start = ((a1[0] + b2[0]) / 2, (a1[1] + b2[1]) / 2)
        end = ((a2[0] + b1[0]) / 2, (a2[1] + b1[1]) / 2)
        segments.append((start, end, distance))
    return segments


def _chain(pieces, origin, tolerance, thickness, layer):
    """Order undirected pieces into one path from the piece that touches `origin`."""
    pieces = list(pieces)
    path, here = [], origin
    while pieces:
        for index, (start, end, width) in enumerate(pieces):
            if math.dist(start, here) <= tolerance:
                break
            if math.dist(end, here) <= tolerance:
                start, end = end, start
                break
        else:
            break
        pieces.pop(index)
        path.append(Segment(start, end, width, thickness, layer))
        here = end
    return path, pieces


def _cut(path, point):
    """The path cut at its nearest approach to `point`, where the vias take the current down."""
    best = None
    for index, segment in enumerate(path):
        along = segment.direction
        reach = _dot(along, (point[0] - segment.start[0], point[1] - segment.start[1]))
        reach = min(max(reach, 0.0), segment.length_um)
        foot = (segment.start[0] + along[0] * reach, segment.start[1] + along[1] * reach)
        if best is None or math.dist(foot, point) < best[0] - 1e-9:
            best = (math.dist(foot, point), index, reach, foot)
    _, index, reach, foot = best
    if reach <= 0:
        return path[:index]
    return path[:index] + [dataclasses.replace(path[index], end=foot)]


def read_spiral(path, kit):
    """Read the spiral of a GDS back into segments: TopMetal2 and TopMetal1 inside the IND
    marker, joined by the TopVia2 array, with both leads ending on the marker's left edge.
    TopMetal2 alone, with neither TopMetal1 nor TopVia2, is a sweep spiral cut short of its
    landing, read to the end of its track."""
    _, cell = _open(path)
    return read_cell(cell, kit, path)


def read_cell(cell, kit, path=None):
    """read_spiral of a cell already in memory; path only names it in errors."""
    path = path or f"cell {cell.name}"
    dbu = cell.layout().dbu
    marker = _region(cell, kit, "IND")
    if marker.count() != 1:
        raise GreenhouseError(f"{path}: {marker.count()} IND markers, the read-back takes one")
    box = marker.bbox()
    spiral = _region(cell, kit, "TopMetal2") & marker
    underpass = _region(cell, kit, "TopMetal1") & marker
    vias = _region(cell, kit, "TopVia2") & marker
    landed = not (underpass.is_empty() and vias.is_empty())
    layers = [("TopMetal2", spiral)]
    if landed:
        layers += [("TopMetal1", underpass), ("TopVia2", vias)]
    for name, region in layers:
        if region.is_empty():
            raise GreenhouseError(f"{path}: no {name} inside the IND marker")
    if spiral.count() != 1:
        raise GreenhouseError(f"{path}: TopMetal2 inside the marker is {spiral.count()} pieces, not one spiral")

    pieces = _pairs(spiral, dbu)
    if not pieces:
        raise GreenhouseError(f"{path}: no two edges of TopMetal2 face each other across a track")
    width = min(width for *_, width in pieces)
    tolerance = max(0.02 * width, 0.05)
    left = box.left * dbu
    thickness = kit.conductor("TopMetal2").thickness_um

    # LA: the piece that ends on the marker's left edge
    ends = [piece for piece in pieces if abs(min(piece[0][0], piece[1][0]) - left) <= tolerance]
    if len(ends) != 1:
        raise GreenhouseError(f"{path}: {len(ends)} TopMetal2 tracks end on the marker's left edge, not one")
    start = ends[0][0] if abs(ends[0][0][0] - left) <= tolerance else ends[0][1]
    path_pieces, left_over = _chain(pieces, start, tolerance, thickness, "TopMetal2")
    if left_over:
        raise GreenhouseError(f"{path}: {len(left_over)} TopMetal2 pieces are not on the track from LA, "
                              f"the first at {left_over[0][0]}")
    if len(path_pieces) < 3:
        raise GreenhouseError(f"{path}: the track from LA has {len(path_pieces)} pieces, too few for a spiral")
    centre = (box.center().x * dbu, box.center().y * dbu)
    shape = _shape(path, path_pieces)
    if not landed:
        return Reading(cell.name, shape, centre, path_pieces[0], tuple(path_pieces[1:]), ())
    via_box = vias.bbox()
    via_centre = (via_box.center().x * dbu, via_box.center().y * dbu)
    winding = _cut(path_pieces[1:], via_centre)

    # underpass, from the vias out to the marker's edge
    low_pieces = _pairs(underpass, dbu)
    low_thickness = kit.conductor("TopMetal1").thickness_um
    nearest = min((math.dist(end, via_centre), end) for start, stop, _ in low_pieces for end in (start, stop))[1]
    low_path, left_over = _chain(low_pieces, nearest, tolerance, low_thickness, "TopMetal1")
    if left_over or not low_path:
        raise GreenhouseError(f"{path}: the TopMetal1 underpass is not one track from the vias")
    first = low_path[0]
    along = first.direction
    reach = _dot(along, (via_centre[0] - first.start[0], via_centre[1] - first.start[1]))
    low_path[0] = dataclasses.replace(first, start=(first.start[0] + along[0] * reach,
                                                    first.start[1] + along[1] * reach))

    return Reading(cell.name, shape, centre, path_pieces[0], tuple(winding), tuple(low_path))


def _shape(path, pieces):
    """square, hexagon or octagon, from the directions of the track's centre line; a cut end
    may leave an edge at another angle, so the edges themselves are not asked."""
    directions = set()
    for segment in pieces:
        angle = math.degrees(math.atan2(segment.direction[1], segment.direction[0])) % 180
        directions.add(round(angle / 15) * 15 % 180)
    for shape, allowed in (("square", {0, 90}), ("hexagon", {0, 60, 120}), ("octagon", {0, 45, 90, 135})):
        if directions <= allowed:
            return shape
    raise GreenhouseError(f"{path}: centre line at {sorted(directions)} degrees: not a square, hexagon or octagon")
