"""The cell tia_core: the TIA's transistors, resistors, taps and wiring, drawn from the sized record."""

import argparse
import dataclasses
import math
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from cicala.design import load_design
from cicala.kit import load_kit

CELL = "tia_core"
LIBRARY = "SG13_dev"
DESIGN = "designs/tia150.sized.toml"
PCELL_CODE = "libs.tech/klayout/python"

GRID = 5  # nm

# placement, in um
KEEP_OUT_UM = 5.0  # device layers stay this far left of the spiral's marker at x = 0
PAD_LENGTH_UM = 4.5
EDGE_GAP_UM = 0.5  # stack metals under a pad stop short of the edge
TAP_UM = 1.0
TAP_GAP_UM = 0.6  # tap Activ to transistor Activ
RESISTOR_GAP_UM = 0.6  # tap Activ to a resistor's outline
BAR_UM = 0.4  # gate poly bar over the finger ends
BAR_GAP_UM = 0.32  # gate bar to the tap between the transistors
RF_GAP_UM = 0.5  # gate bar to the feedback resistor
COLUMN_GAP_UM = 0.8  # transistors to the resistor column
STACK_GAP_UM = 0.5  # between the two resistors of the column
DRAIN_TOP_UM = 0.2  # drain straps end this far under the Activ top
STUB_UM = 0.6
STUB_PITCH_UM = 4.0
TRUNK_UM = 4.0  # VSS from the ring to the shield's lead

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "nBuLay", "ThickGateOx", "SalBlock",
                 "PolyRes", "EXTBlock", "RES", "Substrate", "Recog", "HeatTrans", "HeatRes")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LABELS = ("IN", "OUT", "PK", "VDD", "VSS")


class LayoutError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Lead:
    layer: str
    bottom_um: float
    top_um: float


@dataclasses.dataclass(frozen=True)
class Pads:
    """Where the spiral's leads end on the core's right edge."""

    la: Lead = Lead("TopMetal2", 50.0, 55.0)  # to VDD
    lb: Lead = Lead("TopMetal1", 40.0, 45.0)  # to PK
    shield: Lead = Lead("Metal1", 0.0, 10.0)  # to VSS


@dataclasses.dataclass(frozen=True)
class ViaRule:
    name: str
    lower: str
    upper: str
    size: int
    space: int
    array_space: int  # arrays of at least 3 x 3
    enclosure: int  # by either metal, on every side


@dataclasses.dataclass(frozen=True)
class Rules:
    contact: int
    contact_space: int
    contact_in_activ: int
    contact_in_poly: int
    metal1_endcap: int
    psd_over_activ: int
    width: dict
    space: dict
    vias: dict


def nm(um):
    return round(um * 1000)


def snap(value, up=False):
    return (math.ceil if up else math.floor)(value / GRID) * GRID


def read_rules(kit):
    def rule(key):
        return nm(kit.drc_rule(key))

    vias = {}
    for index in range(1, 5):
        key = "V1" if index == 1 else "Vn"
        # Every via gets the endcap enclosure on all four sides, so either rule of the pair holds.
        enclosure = max(rule(f"{key}_c1"), rule("Mn_c"))
        vias[f"Via{index}"] = ViaRule(f"Via{index}", METALS[index - 1], METALS[index], rule(f"{key}_a"),
                                      rule(f"{key}_b"), rule(f"{key}_b1"), enclosure)
    vias["TopVia1"] = ViaRule("TopVia1", "Metal5", "TopMetal1", rule("TV1_a"), rule("TV1_b"), rule("TV1_b"),
                              max(rule("TV1_c"), rule("TV1_d")))
    vias["TopVia2"] = ViaRule("TopVia2", "TopMetal1", "TopMetal2", rule("TV2_a"), rule("TV2_b"), rule("TV2_b"),
                              max(rule("TV2_c"), rule("TV2_d")))
    width = {"Metal1": rule("M1_a"), "TopMetal1": rule("TM1_a"), "TopMetal2": rule("TM2_a")}
    space = {"Metal1": rule("M1_e"), "TopMetal1": rule("TM1_b"), "TopMetal2": rule("TM2_b")}
    for name in METALS[1:5]:
        width[name], space[name] = rule("Mn_a"), rule("Mn_e")
    return Rules(rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c"), rule("Cnt_d"), rule("M1_c1"), rule("pSD_c1"),
                 width, space, vias)


def load_library(kit):
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    folder = kit.root / PCELL_CODE
    for path in (folder, folder / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # Bytecode goes to a scratch folder, so nothing is written into the kit.
    if sys.pycache_prefix is None:
        sys.pycache_prefix = str(Path(tempfile.gettempdir()) / "cicala-pycache")
    import pya  # noqa: F401  the kit's PCell code imports KLayout under this name
    # The kit's loader writes each pre-processed module to one fixed name in the
    # temporary folder and removes it after loading, so two builds that load it at
    # once remove each other's file. Each load gets a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="cicala-pycell-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise LayoutError(f"{folder}: the PCell code did not register the library {LIBRARY}")
    return library


def grid_array(box, size, space, array_space=None):
    """Squares of one size, centred in box and on the grid, as many as fit."""
    def count(length, gap):
        return max(0, (length + gap) // (size + gap))

    if box.empty() or box.width() < size or box.height() < size:
        raise LayoutError(f"no {size} nm square fits in {box}")
    columns, rows = count(box.width(), space), count(box.height(), space)
    if array_space and columns >= 3 and rows >= 3:
        space = array_space
        columns, rows = count(box.width(), space), count(box.height(), space)
    if not columns or not rows:
        raise LayoutError(f"no {size} nm square fits in {box}")
    pitch = size + space
    left = snap(box.left + (box.width() - columns * pitch + space) / 2)
    bottom = snap(box.bottom + (box.height() - rows * pitch + space) / 2)
    return [db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)
            for column in range(columns) for row in range(rows)]


def merged_boxes(cell, layer):
    return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layer)).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def size_text(um):
    return f"{round(um, 6):g}u"


@dataclasses.dataclass
class Nmos:
    cell: db.Cell
    trans: db.Trans
    activ: db.Box
    strips: list  # source and drain Metal1, left to right
    gates: list

    def moved(self, dx, dy):
        shift = db.Trans(dx - self.activ.left, dy - self.activ.bottom)
        return Nmos(self.cell, shift * self.trans, shift * self.activ, [shift * box for box in self.strips],
                    [shift * box for box in self.gates])


@dataclasses.dataclass
class Rppd:
    cell: db.Cell
    trans: db.Trans
    outline: db.Box
    heads: list  # Metal1 of both contacts, left or bottom first


class Canvas:
    """Shapes of the cell, moved by trans, with the routed metal kept per net for the short check."""

    def __init__(self, layout, cell, kit):
        self.layout, self.cell, self.kit = layout, cell, kit
        self.trans = db.Trans()
        self.nets = {}

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layer(name, purpose))

    def box(self, name, box, net=None):
        box = self.trans * box
        self.cell.shapes(self.index(name)).insert(box)
        if net and name in METALS:
            self.nets.setdefault((name, net), db.Region()).insert(box)

    def place(self, cell, trans):
        self.cell.insert(db.CellInstArray(cell.cell_index(), self.trans * trans))

    def label(self, name, net, box):
        box = self.trans * box
        self.cell.shapes(self.index(name, "pin")).insert(box)
        self.cell.shapes(self.index(name, "text")).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    def check_shorts(self, rules):
        for (layer, net), region in self.nets.items():
            half = rules.space[layer] // 2
            for (other_layer, other), other_region in self.nets.items():
                if other_layer != layer or other <= net:
                    continue
                if not (region.sized(half + GRID) & other_region.sized(half)).is_empty():
                    raise LayoutError(f"{net} and {other} come closer than {rules.space[layer]} nm on {layer}")


def make_nmos(layout, kit, transistor):
    # One PCell instance per transistor, with ng = fingers.
    cell = layout.create_cell("nmos", LIBRARY, {"model": transistor.model, "w": size_text(transistor.width_um),
                                                "l": size_text(transistor.length_um), "ng": str(transistor.fingers)})
    activ = merged_boxes(cell, layout.layer(*kit.layer("Activ")))
    strips = merged_boxes(cell, layout.layer(*kit.layer("Metal1")))
    gates = merged_boxes(cell, layout.layer(*kit.layer("GatPoly")))
    if len(activ) != 1 or len(gates) != transistor.fingers or len(strips) != transistor.fingers + 1:
        raise LayoutError(f"{transistor.name}: the nmos PCell drew {len(gates)} gates and {len(strips)} contact strips "
                          f"for {transistor.fingers} fingers")
    finger, length = activ[0].height(), gates[0].width()
    if finger != nm(transistor.finger_width_um) or length != nm(transistor.length_um):
        raise LayoutError(f"{transistor.name}: the nmos PCell drew fingers of {finger} nm by {length} nm, "
                          f"not {transistor.finger_width_um} um by {transistor.length_um} um")
    return Nmos(cell, db.Trans(), activ[0], strips, gates)


def make_rppd(layout, kit, resistor, trans):
    cell = layout.create_cell("rppd", LIBRARY, {"w": size_text(resistor.width_um), "l": size_text(resistor.length_um),
                                                "b": "0"})
    bodies = merged_boxes(cell, layout.layer(*kit.layer("PolyRes")))
    heads = merged_boxes(cell, layout.layer(*kit.layer("Metal1")))
    if len(bodies) != 1 or len(heads) != 2:
        raise LayoutError(f"{resistor.name}: the rppd PCell drew {len(bodies)} bodies and {len(heads)} contacts")
    body = bodies[0]
    if (body.width(), body.height()) != (nm(resistor.width_um), nm(resistor.length_um)):
        raise LayoutError(f"{resistor.name}: the rppd PCell drew a body of {body.width()} nm by {body.height()} nm, "
                          f"not {resistor.width_um} um by {resistor.length_um} um")
    heads = sorted((trans * head for head in heads), key=lambda box: (box.left, box.bottom))
    return Rppd(cell, trans, trans * cell.bbox(), heads)


def moved_rppd(resistor, dx, dy):
    shift = db.Trans(dx, dy)
    return Rppd(resistor.cell, shift * resistor.trans, shift * resistor.outline, [shift * head for head in resistor.heads])


def draw_tap(canvas, box):
    """A ptap1 PCell over the box, with Metal1 over all of it for the VSS routing."""
    tie = canvas.layout.create_cell("ptap1", LIBRARY, {"w": size_text(box.width() / 1000), "l": size_text(box.height() / 1000)})
    activ = merged_boxes(tie, canvas.index("Activ"))
    if len(activ) != 1 or (activ[0].width(), activ[0].height()) != (box.width(), box.height()):
        raise LayoutError(f"ptap1 drew {activ} for a tie of {box}")
    canvas.place(tie, db.Trans(box.left - activ[0].left, box.bottom - activ[0].bottom))
    canvas.box("Metal1", box, "VSS")


# The ptap1 PCell centres its contacts by the rules of its own table (Cnt.a, Cnt.b, Cnt.c, a 5 nm grid),
# so where two ties abut, the contacts of both ends can come closer than Cnt.b.
TIE_CONTACT = 160
TIE_CONTACT_SPACE = 180
TIE_CONTACT_IN_ACTIV = 70


def tie_end(length):
    """Space in nm from the nearer end of a ptap1 tie of this length to its first contact."""
    pitch = TIE_CONTACT + TIE_CONTACT_SPACE
    count = (length - 2 * TIE_CONTACT_IN_ACTIV + TIE_CONTACT_SPACE + 1) // pitch
    if count < 1:
        raise LayoutError(f"a ptap1 tie {length} nm long holds no contact")
    spare = length - (count * pitch - TIE_CONTACT_SPACE + 2 * TIE_CONTACT_IN_ACTIV)
    return TIE_CONTACT_IN_ACTIV + (spare // 2) // GRID * GRID


def abutting(length, width, longer):
    """The nearest tie length to length, stepping up or down, whose end contacts keep Cnt.b from those of a
    tie width wide that it abuts end on."""
    step = GRID if longer else -GRID
    for _ in range((TIE_CONTACT + TIE_CONTACT_SPACE) // GRID + 1):
        if tie_end(length) + tie_end(width) >= TIE_CONTACT_SPACE:
            return length
        length += step
    raise LayoutError(f"no ptap1 tie near {length} nm keeps its contacts clear of a {width} nm tie")


def ring_height(inner_top, tap):
    """Height of the guard ring over an inner top, so that its sides' contacts clear the bottom and top ties."""
    return abutting(snap(inner_top + tap, up=True) - 2 * tap, tap, longer=True) + 2 * tap


def draw_ring(canvas, outer, width):
    """Four ties that meet at the corners; the sides stop where the bottom and top begin."""
    inner = outer.enlarged(-width, -width)
    draw_tap(canvas, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    draw_tap(canvas, db.Box(outer.left, inner.top, outer.right, outer.top))
    draw_tap(canvas, db.Box(outer.left, inner.bottom, inner.left, inner.top))
    draw_tap(canvas, db.Box(inner.right, inner.bottom, outer.right, inner.top))


def draw_vias(canvas, rules, name, box, net):
    rule = rules.vias[name]
    for via in grid_array(box.enlarged(-rule.enclosure, -rule.enclosure), rule.size, rule.space, rule.array_space):
        canvas.box(name, via)
    canvas.box(rule.lower, box, net)
    canvas.box(rule.upper, box, net)


def draw_stack(canvas, rules, lead, net):
    """A pad of the lead's metal on the edge and a via stack from it down to Metal2."""
    top = METALS.index(lead.layer)
    pad = db.Box(-nm(PAD_LENGTH_UM), nm(lead.bottom_um), 0, nm(lead.top_um))
    inner = db.Box(pad.left, pad.bottom, -nm(EDGE_GAP_UM), pad.top)
    if top < 1:
        raise LayoutError(f"the lead of {net} is on {lead.layer}, under the routing metal")
    for name in METALS[1:top + 1]:
        if pad.height() < rules.width[name]:
            raise LayoutError(f"the lead of {net} is {pad.height()} nm high, "
                              f"under the {name} width of {rules.width[name]} nm")
    for index in range(1, top):
        via = next(rule for rule in rules.vias.values() if rule.lower == METALS[index])
        draw_vias(canvas, rules, via.name, inner, net)
    canvas.box(lead.layer, pad, net)
    return inner


def drain_vias(canvas, rules, strip, bottom, top, net):
    """Via1 up a drain strip, with the strip widened to enclose them."""
    rule = rules.vias["Via1"]
    center = strip.center().x
    keep = db.Box(center - rule.size // 2, max(strip.bottom, bottom) + rule.enclosure,
                  center + rule.size // 2, min(strip.top, top) - rule.enclosure)
    vias = grid_array(keep, rule.size, rule.space)
    for via in vias:
        canvas.box("Via1", via)
    column = db.Box(vias[0].left, vias[0].bottom, vias[-1].right, vias[-1].top)
    canvas.box("Metal1", column.enlarged(nm(0.01), rule.enclosure), net)


def gate_bar(canvas, rules, device, net):
    """Poly bar over the top finger ends with a contact on every finger; returns its Metal1 strip."""
    poly_top = device.gates[0].top
    bar = db.Box(device.gates[0].left - nm(0.1), poly_top - nm(0.05),
                 device.gates[-1].right + nm(0.1), poly_top + nm(BAR_UM))
    canvas.box("GatPoly", bar)
    middle = poly_top + nm(BAR_UM) // 2
    half = rules.contact // 2
    for gate in device.gates:
        canvas.box("Cont", db.Box(gate.center().x - half, middle - half, gate.center().x + half, middle + half))
    strip = db.Box(device.gates[0].center().x - half - rules.metal1_endcap, middle - half - rules.contact_in_poly,
                   device.gates[-1].center().x + half + rules.metal1_endcap, middle + half + rules.contact_in_poly)
    canvas.box("Metal1", strip, net)
    return strip


def sources_down(canvas, device, floor):
    for strip in device.strips[0::2]:
        canvas.box("Metal1", db.Box(strip.left, floor, strip.right, strip.bottom), "VSS")


def head_vias(canvas, rules, head, metal2, net):
    overlap = head & metal2
    if overlap.empty():
        raise LayoutError(f"the {net} route misses its resistor contact")
    draw_vias(canvas, rules, "Via1", overlap, net)


def landing(head, strap, reach):
    """Metal2 at a resistor contact that meets the strap and covers reach of the contact, or all of it."""
    reach = min(head.height(), reach)
    if head.bottom >= strap.top:
        return db.Box(head.left, strap.bottom, head.right, head.bottom + reach)
    if head.top <= strap.bottom:
        return db.Box(head.left, head.top - reach, head.right, strap.top)
    top = min(head.top, max(strap.top, max(head.bottom, strap.bottom) + reach))
    return db.Box(head.left, min(max(head.bottom, strap.bottom), top - reach), head.right, top)


def draw_core(layout, design, kit, pads=Pads()):
    """Draw tia_core into layout, its right edge at x = 0, and return the cell."""
    if layout.cells() == 0:
        layout.dbu = 0.001
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"tia_core is drawn in 1 nm units, and the layout has {layout.dbu} um")
    if layout.has_cell(CELL):
        raise LayoutError(f"the layout already holds a cell {CELL}")
    if pads.la.bottom_um < pads.lb.top_um and pads.lb.bottom_um < pads.la.top_um:
        raise LayoutError(f"the leads LA ({pads.la.bottom_um} to {pads.la.top_um} um) and LB "
                          f"({pads.lb.bottom_um} to {pads.lb.top_um} um) overlap")
    load_library(kit)
    rules = read_rules(kit)
    cell = layout.create_cell(CELL)
    canvas = Canvas(layout, cell, kit)

    # devices
    upper = make_nmos(layout, kit, design.transistors["M1"])
    lower = make_nmos(layout, kit, design.transistors["M3"])
    turned = db.Trans(db.Trans.R90)
    feedback = make_rppd(layout, kit, design.resistors["RF"], db.Trans())
    load = make_rppd(layout, kit, design.resistors["RL"], turned)
    drain = make_rppd(layout, kit, design.resistors["RD"], turned)

    # rows, from the ring's lower left corner
    tap, tap_gap = nm(TAP_UM), nm(TAP_GAP_UM)
    left = tap + tap_gap
    lower_y = tap + tap_gap
    lower_bar = lower_y + lower.gates[0].top
    middle_tap = lower_bar + nm(BAR_UM) + nm(BAR_GAP_UM)
    upper_y = middle_tap + tap + tap_gap
    upper_bar = upper_y + upper.gates[0].top
    feedback_y = upper_bar + nm(BAR_UM) + nm(RF_GAP_UM)

    # resistor column: RL's outer contact clears the stack under LB, which faces RD's
    column = left + max(upper.activ.width(), lower.activ.width()) + nm(COLUMN_GAP_UM)
    drain_y = tap + nm(RESISTOR_GAP_UM)
    facing = drain_y + drain.heads[1].center().y - drain.outline.bottom
    clear = facing + (nm(pads.lb.top_um) - nm(pads.lb.bottom_um)) // 2 + nm(STACK_GAP_UM)
    load_y = max(drain_y + drain.outline.height() + nm(STACK_GAP_UM),
                 upper_y + (upper.activ.height() - load.outline.height()) // 2,
                 clear - (load.heads[1].bottom - load.outline.bottom))
    inner_top = max(feedback_y + feedback.outline.height(), load_y + load.outline.height()) + nm(RESISTOR_GAP_UM)
    inner_right = column + max(load.outline.width(), drain.outline.width()) + nm(RESISTOR_GAP_UM)
    width, height = snap(inner_right + tap, up=True), ring_height(inner_top, tap)
    lower = lower.moved(left, lower_y)
    upper = upper.moved(left, upper_y)
    feedback = moved_rppd(feedback, left - feedback.outline.left, feedback_y - feedback.outline.bottom)
    drain = moved_rppd(drain, column - drain.outline.left, drain_y - drain.outline.bottom)
    load = moved_rppd(load, column - load.outline.left, load_y - load.outline.bottom)

    # The ring's right side keeps out of the marker. With LB under LA the block is mirrored, so RD still faces LB.
    x0 = -nm(KEEP_OUT_UM) - nm(0.1) - width
    middle_lb = snap((nm(pads.lb.bottom_um) + nm(pads.lb.top_um)) / 2)
    if pads.la.bottom_um >= pads.lb.top_um:
        canvas.trans = db.Trans(x0, middle_lb - facing)
    else:
        canvas.trans = db.Trans(db.Trans.M0, x0, middle_lb + facing)
    block = canvas.trans
    for device in (lower, upper):
        canvas.place(device.cell, device.trans)
    for resistor in (feedback, load, drain):
        canvas.place(resistor.cell, resistor.trans)

    # guard ring and the tap between the transistors
    ring = db.Box(0, 0, width, height)
    draw_ring(canvas, ring, tap)
    # The tap between the transistors abuts the ring's left side, so it is shortened until its first contact
    # clears the side's. It must still reach the last source strip.
    middle_length = abutting(max(lower.activ.right, upper.activ.right) + nm(0.2) - tap, tap, longer=False)
    middle = db.Box(tap, middle_tap, tap + middle_length, middle_tap + tap)
    last_source = max(device.strips[0::2][-1].left for device in (lower, upper))
    if middle.right <= last_source:
        raise LayoutError(f"the tap between the transistors ends at {middle.right} nm, short of the last source at {last_source} nm")
    draw_tap(canvas, middle)

    # sources
    sources_down(canvas, lower, tap - nm(0.1))
    sources_down(canvas, upper, middle.top - nm(0.1))

    # drains on Metal2 straps
    straps = {}
    for device, net in ((lower, "OUT"), (upper, "X")):
        top = device.activ.top - (nm(DRAIN_TOP_UM) if net == "OUT" else 0)
        for strip in device.strips[1::2]:
            drain_vias(canvas, rules, strip, device.activ.bottom, top, net)
        straps[net] = db.Box(device.strips[1].left - nm(0.1), device.activ.bottom, device.activ.right, top)

    # gates
    input_strip = gate_bar(canvas, rules, upper, "IN")
    x_strip = gate_bar(canvas, rules, lower, "X")

    # X: drain strap down to the post-stage gate, up to RF
    span = x_strip.width() - nm(STUB_UM)
    stubs = max(2, round(span / nm(STUB_PITCH_UM)) + 1)
    for number in range(stubs):
        stub_left = snap(x_strip.left + number * span / (stubs - 1))
        stub = db.Box(stub_left, x_strip.bottom, stub_left + nm(STUB_UM), straps["X"].bottom + nm(0.3))
        canvas.box("Metal2", stub, "X")
        draw_vias(canvas, rules, "Via1", stub & x_strip, "X")
    top_head = feedback.heads[1]
    riser = db.Box(top_head.left, straps["X"].top - nm(0.3), top_head.right, top_head.top)
    canvas.box("Metal2", riser, "X")
    head_vias(canvas, rules, top_head, riser, "X")

    # IN: gate strip up to the bottom contact of RF
    bottom_head = feedback.heads[0]
    canvas.box("Metal1", db.Box(bottom_head.left, input_strip.bottom, bottom_head.right, bottom_head.top), "IN")

    # OUT and X straps reach the inner contacts of RD and RL
    for net, resistor in (("OUT", drain), ("X", load)):
        head, strap = resistor.heads[0], straps[net]
        canvas.box("Metal2", db.Box(strap.left, strap.bottom, head.right, strap.top), net)
        joint = landing(head, strap, nm(1.0))
        canvas.box("Metal2", joint, net)
        head_vias(canvas, rules, head, joint, net)

    # labels
    canvas.label("Metal1", "IN", db.Box(input_strip.left, input_strip.bottom, input_strip.left + input_strip.height(),
                                        input_strip.top))
    canvas.label("Metal2", "OUT", straps["OUT"].enlarged(-nm(0.1), -nm(0.1)))
    for net, resistor in (("VDD", load), ("PK", drain)):
        head = resistor.heads[1]
        canvas.label("Metal2", net, db.Box(head.right + nm(0.2), head.bottom, head.right + nm(1.0), head.top))
    canvas.label("Metal1", "VSS", db.Box(0, 0, tap, tap))

    # spiral leads: VDD from RL, PK from RD, VSS from the ring
    canvas.trans = db.Trans()
    for lead, resistor, net in ((pads.la, load, "VDD"), (pads.lb, drain, "PK")):
        inner = draw_stack(canvas, rules, lead, net)
        head = block * resistor.heads[1]
        strap = db.Box(head.left, head.bottom, inner.right, head.top)
        canvas.box("Metal2", strap, net)
        canvas.box("Metal2", db.Box(inner.left, min(head.bottom, inner.bottom), inner.right, max(head.top, inner.top)), net)
        head_vias(canvas, rules, head, strap, net)
    draw_shield_lead(canvas, pads.shield, block * ring)

    canvas.check_shorts(rules)
    return cell


def draw_shield_lead(canvas, shield, ring):
    """Metal1 from the ring to the shield's lead: a trunk past the ring's corner, or straight across its side."""
    if shield.layer != "Metal1":
        raise LayoutError(f"the shield's lead is on {shield.layer}; tia_core joins it on Metal1")
    tap = nm(TAP_UM)
    bottom, top = nm(shield.bottom_um), nm(shield.top_um)
    trunk_right = -nm(PAD_LENGTH_UM) - nm(0.1)
    if top <= ring.bottom + tap:
        trunk = db.Box(trunk_right - nm(TRUNK_UM), bottom, trunk_right, ring.bottom + tap)
    elif bottom >= ring.top - tap:
        trunk = db.Box(trunk_right - nm(TRUNK_UM), ring.top - tap, trunk_right, top)
    else:
        trunk = db.Box(ring.right - tap, bottom, trunk_right, top)
    canvas.box("Metal1", trunk, "VSS")
    canvas.box("Metal1", db.Box(trunk.left, bottom, 0, top), "VSS")


def write_core(path, design_path=DESIGN, pads=Pads()):
    kit = load_kit()
    design = load_design(design_path, kit)
    layout = db.Layout()
    cell = draw_core(layout, design, kit, pads)
    layout.write(str(path))
    return cell.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.layout.core", description="Write the GDS of tia_core.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--design", type=Path, default=Path(DESIGN))
    arguments = parser.parse_args(argv)
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    box = write_core(arguments.gds, arguments.design)
    print(f"{arguments.gds}: {CELL}, {box.width():g} um x {box.height():g} um")


if __name__ == "__main__":
    main()
