"""LU.b in full: every point of N+ outside NWell within reach of a substrate tie."""

import dataclasses
import math

import klayout.db as db

from cicala.kit import KitError
from cicala.rules.layout import Finding, RuleError

RULE = "LU.b"
SIDES = 256


@dataclasses.dataclass(frozen=True)
class Reach:
    """One N+ area, its box in um, and the distance in um from its farthest point (`where`) to the nearest tie."""
    box: tuple
    distance: float
    where: tuple


def pwell(flat):
    chip = db.Region(flat.cell.bbox())
    digisub = flat.region("DigiSub", required=False)
    gap = digisub - digisub.sized(-flat.to_dbu(0.001))
    return chip - flat.region("PWell", "block", required=False) - flat.region("NWell", required=False) - gap


def n_plus(flat, well):
    active = flat.region("Activ")
    blocked = flat.region("pSD", required=False) + flat.region("nSD", "block", required=False)
    return ((active - blocked) & well).merged()


def ties(flat, well):
    return (flat.region("Activ") & flat.region("pSD", required=False) & well).merged()


def disc(radius):
    points = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(edges, inside, radius):
    """The ties grown by a disc: the ties themselves and every edge swept by the disc."""
    shape = disc(radius)
    return inside + db.Region([shape.minkowski_sum(edge, False) for edge in edges.each()])


def inner_point(region):
    largest = max(region.each(), key=lambda polygon: polygon.area())
    centre = largest.bbox().center()
    return centre if largest.inside(centre) else next(largest.each_point_hull())


def reach(flat, area, tied):
    """Bisection on the radius of the disc that grows the ties until they cover the area.

    The disc is a 256-gon with its vertices on the circle, rounded to the grid, so the smallest covering
    radius (found on a 1 dbu step) lies between the true distance less 0.7 nm and the true distance plus
    radius * (1 - cos(pi/256)) + 1.7 nm, that is within 4 nm at 20 um. The axis vertices are exact, so a
    Manhattan layout drawn at exactly the limit holds. A klayout Minkowski sum of the whole tie region with
    the 256-gon gives the same shapes but ran about 200 times slower on a test ring than sweeping the edges.
    """
    box = area.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    anchors = [next(polygon.each_point_hull()) for polygon in tied.each()]

    # Any tie vertex bounds the distance by its farthest area corner; the nearest such bound sets the search.
    bound = min(max(corner.distance(anchor) for corner in corners) for anchor in anchors)
    high = math.ceil(bound / math.cos(math.pi / SIDES)) + 4
    near = tied & db.Region(box.enlarged(high, high))
    edges = near.edges()

    low, rest = 0, area
    while high - low > 1:
        middle = (low + high) // 2
        left = area - grown(edges, near, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return round(high * flat.dbu, 6), flat.um(inner_point(rest))


def distances(flat):
    """Every N+ area outside NWell with its farthest distance to a tie, largest first."""
    well = pwell(flat)
    areas = n_plus(flat, well)
    tied = ties(flat, well)
    found = []
    for polygon in areas.each():
        area = db.Region(polygon)
        box = polygon.bbox().to_dtype(flat.dbu)
        if tied.is_empty():
            distance, where = math.inf, flat.um(inner_point(area))
        else:
            distance, where = reach(flat, area, tied)
        found.append(Reach((box.left, box.bottom, box.right, box.top), distance, where))
    return sorted(found, key=lambda item: -item.distance)


def measure(flat):
    """The largest distance over the N+ areas; a layout with none has nothing to measure, which is an error
    here, so a caller that expects none asks distances() first."""
    try:
        limit = flat.kit.drc_rule("LU_b")
    except KitError as error:
        raise RuleError(str(error)) from None
    figure = "distance from N+ to the nearest substrate tie"
    found = distances(flat)
    if not found:
        raise RuleError(f"{flat.path}: no N+ area outside NWell in {flat.cell.name}, so LU.b has nothing to measure")
    worst = found[0]
    note = f"largest over {len(found)} N+ areas"
    if math.isinf(worst.distance):
        note += ", and the layout holds no substrate tie"
    return Finding(RULE, figure, worst.distance, limit, "max", "um", worst.where, note)
