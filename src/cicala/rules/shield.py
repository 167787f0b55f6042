"""The patterned ground shield on the flattened layout: present, covering the spiral, slotted as planned,
every finger on the VSS port through metal, and no VSS metal closing a loop around the spiral's centre."""

import dataclasses

import klayout.db as db

from cicala.layout import spiral as drawing
from cicala.rules.layout import Finding, RuleError

RULE = "shield"
COVERAGE = 0.90
# a slot is a gap of at most this between parallel Metal1 edges that run side by side for longer than RUN_UM
SLOT_UM = 1.25 * drawing.SLOT_UM
RUN_UM = 2.5
# the widest track and space of the generator's range, for the footprint's outline
TRACK_UM = 30.0
SPACE_UM = 6.0
# a finger is Metal1 narrower than this; the spines and the VSS strap are wider
FINGER_UM = 1.5 * drawing.FINGER_UM
# conductors and the cuts between them, bottom up
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")
METALS = STACK[::2]


@dataclasses.dataclass(frozen=True)
class Cut:
    """A piece of shield metal that does not reach the VSS port."""
    fingers: int
    area_um2: float
    where: tuple


def marker_of(flat):
    marker = flat.region("IND")
    if marker.count() != 1:
        raise RuleError(f"{flat.path}: {marker.count()} IND markers in {flat.cell.name}, where the rule reads one")
    return marker


def footprint(flat, marker):
    """The area that the winding encloses: its turns closed across their spaces, the centre filled, and the
    leads, narrower than any winding, opened away."""
    winding = flat.region("TopMetal2") & marker
    if winding.is_empty():
        raise RuleError(f"{flat.path}: no TopMetal2 inside the marker")
    gap, lead = flat.to_dbu(SPACE_UM / 2) + 1, flat.to_dbu(TRACK_UM / 2) + 1
    closed = winding.sized(gap).sized(-gap).hulls()
    return closed.sized(-lead).sized(lead).merged()


def closed(region, width_um, flat):
    half = flat.to_dbu(width_um / 2) + 1
    return region.sized(half).sized(-half).merged()


def slots(region, dbu):
    """The slots of a shield: facing Metal1 edges at most SLOT_UM apart along a run over RUN_UM."""
    reach = int(round(SLOT_UM / dbu))
    pairs = region.space_check(reach, False, db.Metrics.Projection, None, int(round(RUN_UM / dbu)), None)
    return pairs.count()


def fingers(region, dbu):
    """The Metal1 strips narrower than FINGER_UM and longer than RUN_UM."""
    half = int(round(FINGER_UM / dbu / 2))
    thin = region - region.sized(-half).sized(half)
    run = int(round(RUN_UM / dbu))
    return sum(1 for piece in thin.each() if max(piece.bbox().width(), piece.bbox().height()) > run)


def connectivity(flat):
    """The metal stack of the layout, connected through its cuts."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat.layout, flat.cell, []))
    layers = {}
    for name in STACK:
        index = flat.layout.find_layer(*flat.kit.layer(name))
        if index is None:
            index = flat.layout.layer(*flat.kit.layer(name))
        layers[name] = extractor.make_layer(index, name)
    for name in METALS:
        extractor.connect(layers[name])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def port_net(flat, extractor, layers, port):
    """The net under the port's label, found on the metal that carries the label."""
    for name in METALS:
        for point in flat.texts(name).get(port, []):
            net = extractor.probe_net(layers[name], db.DPoint(*flat.um(point)))
            if net is not None:
                return net
    raise RuleError(f"{flat.path}: no {port} label on metal in {flat.cell.name}, so the shield's net is unknown")


def inner_point(polygon):
    """A point inside a polygon: the mean of the corners of its first convex part."""
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def net_region(extractor, layers, net):
    found = db.Region()
    for name in METALS:
        found += extractor.shapes_of_net(net, layers[name], True)
    return found.merged()


def measure(flat, geometry, port="VSS"):
    """Findings of the shield rule on a flattened layout; geometry is the spiral's design, for its plan."""
    dbu = flat.dbu
    marker = marker_of(flat)
    area = footprint(flat, marker)
    shield = flat.region("Metal1", required=False) & marker
    centre = marker.bbox().center()
    where = flat.um(centre)
    found = []

    # coverage, with the slots closed
    covered = (closed(shield, SLOT_UM, flat) & area).area() / area.area() if not shield.is_empty() else 0.0
    found.append(Finding(RULE, "coverage of the spiral's footprint", 100 * covered, 100 * COVERAGE, "min", "percent",
                         where, f"footprint {area.area() * dbu * dbu:,.0f} um2"))
    if shield.is_empty():
        found.append(Finding(RULE, "slots", 0, 1, "min", "", where, "no Metal1 inside the marker"))
        return found

    # slots against the plan
    planned = slots(drawing.planned_shield(geometry), drawing.DBU_UM)
    counted = slots(shield, dbu)
    found.append(Finding(RULE, "slots", counted, planned, "min", "", where,
                         f"{fingers(shield, dbu)} fingers drawn, {fingers(drawing.planned_shield(geometry), drawing.DBU_UM)}"
                         " planned"))

    # every piece on the port's net
    extractor, layers = connectivity(flat)
    ground = port_net(flat, extractor, layers, port)
    cuts = []
    for piece in shield.each():
        inside = db.Region(piece)
        net = extractor.probe_net(layers["Metal1"], db.DPoint(*flat.um(inner_point(piece))))
        if net is None or net.cluster_id != ground.cluster_id:
            cuts.append(Cut(fingers(inside, dbu), inside.area() * dbu * dbu, flat.um(piece.bbox().center())))
    cut_fingers = sum(cut.fingers for cut in cuts)
    words = "; ".join(f"{cut.fingers} fingers, {cut.area_um2:.1f} um2 at ({cut.where[0]:.2f}, {cut.where[1]:.2f})"
                      for cut in cuts)
    found.append(Finding(RULE, f"fingers cut from {port}", cut_fingers, 0, "max", "",
                         cuts[0].where if cuts else None,
                         f"{len(cuts)} shield pieces off the {port} net" + (f": {words}" if words else "")))

    # loops of the port's metal around the centre, on any mix of layers
    loops = loops_around(net_region(extractor, layers, ground), centre)
    found.append(Finding(RULE, f"loops of {port} metal around the centre", loops, 0, "max", "", where,
                         f"{port} metal of every layer seen from above, so two crossing shapes with no cut between "
                         "them count as joined"))
    return found


def loops_around(region, centre):
    """Holes of the merged metal that hold the centre, and metal over the centre, which is a plate that
    carries eddy current; seen from above, metal of different layers that overlaps counts as joined."""
    count = 0
    for polygon in region.merged().each():
        if polygon.inside(centre):
            count += 1
        count += sum(1 for index in range(polygon.holes())
                     if db.Polygon(list(polygon.each_point_hole(index))).inside(centre))
    return count
