"""Area of the top cell tia from the sizes of a design record, without drawing it."""

import argparse
import dataclasses
import functools
import sys

from cicala.design import DesignError, load_design
from cicala.layout import core, spiral, top
from cicala.layout.core import nm

# SG13_dev PCell figures, in nm
GATE_PITCH = 380  # Activ per finger, over L
ACTIV_ENDS = 300
GATE_OVERHANG = 180  # gate poly past the finger
RPPD_SIDE = 200  # outline past the body's sides
RPPD_END = 610  # outline past the body's ends
HEAD_SIDE = 20  # contact Metal1 inside the body's sides
HEAD_NEAR, HEAD_FAR = 130, 430  # contact Metal1 from the body's end
TAP_OVERHANG = 30  # ptap1 cell past its Activ

TRANSISTORS = ("M1", "M3")
RESISTORS = ("RF", "RL", "RD")


class AreaError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Area:
    width_um: float
    height_um: float
    area_um2: float
    core_width_um: float
    core_height_um: float
    marker_um: float


@dataclasses.dataclass(frozen=True)
class SpiralCell:
    pads: core.Pads
    marker: int
    extent: tuple  # left, bottom, right, top in nm


def nmos(transistor):
    """Activ width and height of the nmos PCell, and the gates' top over the Activ's bottom, in nm."""
    finger = nm(transistor.finger_width_um)
    return transistor.fingers * (nm(transistor.length_um) + GATE_PITCH) + ACTIV_ENDS, finger, finger + GATE_OVERHANG


def rppd(resistor):
    """Outline and the lower and upper contact of the rppd PCell, not turned, as (left, bottom, right, top) in nm."""
    width, length = nm(resistor.width_um), nm(resistor.length_um)
    outline = (-RPPD_SIDE, -RPPD_END, width + RPPD_SIDE, length + RPPD_END)
    heads = ((HEAD_SIDE, -HEAD_FAR, width - HEAD_SIDE, -HEAD_NEAR),
             (HEAD_SIDE, length + HEAD_NEAR, width - HEAD_SIDE, length + HEAD_FAR))
    return outline, heads


def ring(design, lead_height):
    """Width and height of the ring and the centre of RD's outer contact over the ring's bottom, in nm,
    for an LB lead lead_height high."""
    tap, tap_gap = nm(core.TAP_UM), nm(core.TAP_GAP_UM)
    upper, lower = nmos(design.transistors["M1"]), nmos(design.transistors["M3"])
    feedback, load, drain = (rppd(design.resistors[name]) for name in RESISTORS)

    # rows
    middle_tap = tap + tap_gap + lower[2] + nm(core.BAR_UM) + nm(core.BAR_GAP_UM)
    upper_y = middle_tap + tap + tap_gap
    feedback_y = upper_y + upper[2] + nm(core.BAR_UM) + nm(core.RF_GAP_UM)
    feedback_height = feedback[0][3] - feedback[0][1]

    # RL and RD are turned by 90 degrees, so their x becomes y and their outer contact is the lower one
    column = tap + tap_gap + max(upper[0], lower[0]) + nm(core.COLUMN_GAP_UM)
    drain_y = tap + nm(core.RESISTOR_GAP_UM)
    (drain_outline, drain_heads), (load_outline, load_heads) = drain, load
    facing = drain_y + (drain_heads[0][0] + drain_heads[0][2]) // 2 - drain_outline[0]
    clear = facing + lead_height // 2 + nm(core.STACK_GAP_UM)
    load_height = load_outline[2] - load_outline[0]
    load_y = max(drain_y + drain_outline[2] - drain_outline[0] + nm(core.STACK_GAP_UM),
                 upper_y + (upper[1] - load_height) // 2,
                 clear - (load_heads[0][0] - load_outline[0]))
    inner_top = max(feedback_y + feedback_height, load_y + load_height) + nm(core.RESISTOR_GAP_UM)
    length = max(load_outline[3] - load_outline[1], drain_outline[3] - drain_outline[1])
    inner_right = column + length + nm(core.RESISTOR_GAP_UM)
    return core.snap(inner_right + tap, up=True), core.ring_height(inner_top, tap), facing


def core_extent(design, pads):
    """The ring and the bounding box of tia_core, as (left, bottom, right, top) in nm."""
    width, height, facing = ring(design, nm(pads.lb.top_um) - nm(pads.lb.bottom_um))
    left = -nm(core.KEEP_OUT_UM) - nm(0.1) - width
    middle_lb = core.snap((nm(pads.lb.bottom_um) + nm(pads.lb.top_um)) / 2)
    # LA under LB mirrors the block, so RD's outer contact still faces LB
    if pads.la.bottom_um >= pads.lb.top_um:
        bottom = middle_lb - facing
    else:
        bottom = middle_lb + facing - height
    box = (left, bottom, left + width, bottom + height)

    # pads and the shield's trunk
    leads = (pads.la, pads.lb, pads.shield)
    lowest = min([bottom - TAP_OVERHANG] + [nm(lead.bottom_um) for lead in leads])
    highest = max([box[3] + TAP_OVERHANG] + [nm(lead.top_um) for lead in leads])
    outer = left - TAP_OVERHANG
    tap = nm(core.TAP_UM)
    if nm(pads.shield.top_um) <= bottom + tap or nm(pads.shield.bottom_um) >= box[3] - tap:
        outer = min(outer, -nm(core.PAD_LENGTH_UM) - nm(0.1) - nm(core.TRUNK_UM))
    return box, (outer, lowest, 0, highest)


@functools.lru_cache(maxsize=1024)
def spiral_of(table, source):
    """The spiral's leads and extent for a record's [spiral] items, or the generator's refusal as a string."""
    try:
        geometry = spiral.geometry_of(dict(table), source)
        plan = spiral._plan(geometry)
        pads = top.pads_of(spiral.leads(geometry))
    except ValueError as error:
        return str(error)

    # The marker holds the shield and the turns, but the extent takes them in case it ever does not.
    centre, reach = plan.centre, plan.reach + spiral.to_dbu(spiral.SHIELD_OVERHANG_UM)
    winding = plan.winding.bbox()
    extent = (min(0, centre - reach, centre + winding.left), min(0, centre - reach, centre + winding.bottom),
              max(plan.marker, centre + reach, centre + winding.right),
              max(plan.marker, centre + reach, centre + winding.top))
    return SpiralCell(pads, plan.marker, extent)


def estimate(design):
    missing = [name for name in TRANSISTORS if name not in design.transistors]
    missing += [name for name in RESISTORS if name not in design.resistors]
    if missing:
        raise AreaError(f"{design.path}: the record has no {', '.join(missing)}")
    found = spiral_of(tuple(sorted(design.spiral.items())), design.path)
    if isinstance(found, str):
        raise AreaError(found)

    box, extent = core_extent(design, found.pads)
    left, bottom = min(extent[0], found.extent[0]), min(extent[1], found.extent[1])
    right, top_edge = max(extent[2], found.extent[2]), max(extent[3], found.extent[3])
    width, height = right - left, top_edge - bottom
    um = spiral.DBU_UM
    return Area(round(width * um, 3), round(height * um, 3), round(width * height * um * um, 6),
                round((box[2] - box[0]) * um, 3), round((box[3] - box[1]) * um, 3), round(found.marker * um, 3))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.area", description="Estimate the area of the top cell tia.")
    parser.add_argument("design")
    options = parser.parse_args(argv)
    try:
        area = estimate(load_design(options.design))
    except (DesignError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"tia: {area.width_um:g} um x {area.height_um:g} um, {area.area_um2:.0f} um2; "
          f"ring {area.core_width_um:g} um x {area.core_height_um:g} um, marker {area.marker_um:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
