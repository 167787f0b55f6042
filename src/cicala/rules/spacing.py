"""Smallest space beside a wide line on Metal1 to Metal5 and TopMetal2, against the kit's wide-line rules."""

import dataclasses
import math

import klayout.db as db

from cicala.rules.layout import Finding, RuleError

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# how far past the limit the separation looks, so that a class that holds still gives its figure
SEARCH_UM = 2.0


@dataclasses.dataclass(frozen=True)
class WideClass:
    rule: str
    key: str
    layer: str

    def values(self, kit):
        return kit.drc_rule(self.key), kit.drc_rule(f"{self.key}_w"), kit.drc_rule(f"{self.key}_cr")


def classes(layer):
    if layer == "Metal1":
        return [WideClass("M1.e", "M1_e", layer), WideClass("M1.f", "M1_f", layer)]
    if layer in LAYERS[1:5]:
        number = layer[-1]
        return [WideClass(f"M{number}.e", "Mn_e", layer), WideClass(f"M{number}.f", "Mn_f", layer)]
    return [WideClass("TM2.bR", "TM2_bR", layer)]


def measure(flat, layers=LAYERS, required=()):
    """One finding a class and layer; a layer named in `required` must hold shapes."""
    wanted = set(layers) | set(required)
    unknown = sorted(wanted - set(LAYERS))
    if unknown:
        raise RuleError(f"no wide-line spacing rule for {', '.join(unknown)}; the rule covers {', '.join(LAYERS)}")
    inductor = flat.region("IND", required=False)

    findings = []
    for layer in (name for name in LAYERS if name in wanted):
        metal = flat.region(layer, required=layer in required)
        for wide_class in classes(layer):
            findings.append(_measure_class(flat, metal, inductor, wide_class))
    return findings


def _measure_class(flat, metal, inductor, wide_class):
    limit, width, run = wide_class.values(flat.kit)
    search = limit + SEARCH_UM
    figure = f"smallest space beside a line wider than {width:g} um over a run above {run:g} um"

    # wide part of the metal, as the kit's deck opens it by half the width
    half = flat.to_dbu(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(wide_class.rule, figure + ", at least", search, limit, "min", "um",
                       note=f"no {wide_class.layer} line wider than {width:g} um")

    # The kit's deck runs this shielded, which hides the space between two wide lines and every
    # notch of one merged polygon (a spiral's turns), so we run it transparent. Whole edges keep
    # the vertices on the grid, and the gaps are worked out in floating point, because a pair's
    # own distance is rounded to the database unit.
    pairs = metal.separation_check(wide, flat.to_dbu(search), True, db.Region.Euclidian, None,
                                   flat.to_dbu(run) + flat.to_dbu(0.001), None, False)
    if pairs.is_empty():
        return Finding(wide_class.rule, figure + ", at least", search, limit, "min", "um",
                       note=f"no space under {search:g} um beside a wide line")

    gaps = sorted(_gap(pair.first, pair.second) for pair in pairs.each())
    spaces = [round(gap * flat.dbu, 6) for gap, _, _ in gaps]
    where = db.Point(round(gaps[0][1]), round(gaps[0][2]))
    notes = []
    under = sum(1 for space in spaces if space < limit)
    if under:
        notes.append(f"{under} edge pairs under the limit")
    if inductor.interacting(db.Region(db.Box(where, where).enlarged(1))).count():
        notes.append("inside the inductor marker")
    return Finding(wide_class.rule, figure, spaces[0], limit, "min", "um", flat.um(where), "; ".join(notes))


def _gap(first, second):
    """Least distance between two edges that do not cross, and the middle of the gap there, in dbu."""
    ax, ay, bx, by = first.p1.x, first.p1.y, first.p2.x, first.p2.y
    cx, cy, dx, dy = second.p1.x, second.p1.y, second.p2.x, second.p2.y
    ux, uy = bx - ax, by - ay
    length2 = ux * ux + uy * uy

    # parallel edges: the middle of their common run
    if length2 and ux * (dy - cy) - uy * (dx - cx) == 0:
        start = ((cx - ax) * ux + (cy - ay) * uy) / length2
        end = ((dx - ax) * ux + (dy - ay) * uy) / length2
        low, high = max(0.0, min(start, end)), min(1.0, max(start, end))
        if low <= high:
            middle = (low + high) / 2
            x, y = ax + middle * ux, ay + middle * uy
            near_x, near_y = _closest(x, y, cx, cy, dx, dy)
            return math.hypot(x - near_x, y - near_y), (x + near_x) / 2, (y + near_y) / 2

    # otherwise the end point that comes closest to the other edge
    candidates = []
    for x, y, other in ((ax, ay, (cx, cy, dx, dy)), (bx, by, (cx, cy, dx, dy)),
                        (cx, cy, (ax, ay, bx, by)), (dx, dy, (ax, ay, bx, by))):
        near_x, near_y = _closest(x, y, *other)
        candidates.append((math.hypot(x - near_x, y - near_y), (x + near_x) / 2, (y + near_y) / 2))
    return min(candidates)


def _closest(x, y, sx, sy, ex, ey):
    ux, uy = ex - sx, ey - sy
    length2 = ux * ux + uy * uy
    if not length2:
        return sx, sy
    t = min(1.0, max(0.0, ((x - sx) * ux + (y - sy) * uy) / length2))
    return sx + t * ux, sy + t * uy
