"""Spiral model: current-sheet inductance, skin and eddy loss, and the pi subcircuit of the drawn spiral."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import brentq, least_squares

from cicala.kit import KitError, load_kit
from cicala.layout.spiral import DBU_UM, GRID, deck_reading, layer_region

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
# the drawing grid
SNAP_UM = GRID * DBU_UM

# Current-sheet coefficients c1 to c4 (Supplemental Notes on Planar Spiral Inductances, Table 1)
COEFFICIENTS = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagon": (1.09, 2.23, 0.00, 0.17),
    "octagon": (1.07, 2.29, 0.00, 0.19),
}

# the band of the R-L ladder fit
FIT_LOW_HZ = 1e8
FIT_HIGH_HZ = 2e10
FIT_POINTS = 41
# ngspice's TNOM; the process specification's coefficients are taken about 300 K
NOMINAL_C = 27.0


class ModelError(Exception):
    pass


# Inductance

def fill_factor(outer_um, inner_um):
    """rho of eq. 2, from d_out and d_in across flats."""
    if inner_um <= 0:
        raise ModelError(f"d_in = {inner_um} um: must be positive")
    if outer_um <= inner_um:
        raise ModelError(f"d_out = {outer_um} um, d_in = {inner_um} um: d_out must exceed d_in")
    return (outer_um - inner_um) / (outer_um + inner_um)


def sheet_inductance_h(turns, average_um, fill, coefficients):
    """Eq. 1 with the coefficients c1 to c4."""
    if turns < 1:
        raise ModelError(f"turns = {turns}: at least one turn")
    if average_um <= 0:
        raise ModelError(f"d_avg = {average_um} um: must be positive")
    if not 0 < fill < 1:
        raise ModelError(f"rho = {fill}: must lie between 0 and 1")
    c1, c2, c3, c4 = coefficients
    return MU0 * turns ** 2 * average_um * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def current_sheet_h(turns, outer_um, inner_um, shape="octagon"):
    """Inductance in H of a square, hexagonal or octagonal spiral, diameters across flats."""
    if shape not in COEFFICIENTS:
        raise ModelError(f"shape '{shape}': the current sheet knows {', '.join(COEFFICIENTS)}")
    fill = fill_factor(outer_um, inner_um)
    return sheet_inductance_h(turns, (outer_um + inner_um) / 2, fill, COEFFICIENTS[shape])


def polygon_coefficients(sides):
    """c1 to c4 of the general-polygon form (eq. 3) for a regular polygon of `sides` sides.

    Eq. 3 as printed has the prefactor mu n^2 d_avg A_out/(pi d_out^2). Eq. 1 has
    mu n^2 d_avg c1/2, and c1 is the outer area over the area of the inscribed
    circle, A_out/(pi d_out^2/4). So c1/2 = 2 A_out/(pi d_out^2), twice the printed
    prefactor, and the printed form gives half of Table 1 for every shape. We use
    2 A_out/(pi d_out^2). With d_out across flats, A_out = N (d_out/2)^2 tan(pi/N).
    """
    if isinstance(sides, bool) or not isinstance(sides, int) or sides < 3:
        raise ModelError(f"N = {sides}: a polygon has a whole number of at least 3 sides")
    outer_area_over_circle = sides * math.tan(math.pi / sides) / math.pi
    return outer_area_over_circle, 2.46 - 1.56 / sides, 0.0, 0.20 - 1.12 / sides ** 2


def polygon_h(turns, outer_um, inner_um, sides):
    """Inductance in H of a spiral on a regular polygon of any number of sides (eq. 3, corrected)."""
    coefficients = polygon_coefficients(sides)
    fill = fill_factor(outer_um, inner_um)
    return sheet_inductance_h(turns, (outer_um + inner_um) / 2, fill, coefficients)


# Series resistance

def _frequencies(frequency_hz):
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError(f"frequency {frequency_hz} Hz: must be above zero")
    return frequency


def skin_resistance_ohm(length_um, width_um, sheet_ohm, thickness_um, frequency_hz):
    """Eq. 4: a track of sheet resistance sheet_ohm and thickness thickness_um, at frequency_hz."""
    frequency = _frequencies(frequency_hz)
    thickness = thickness_um * 1e-6
    conductivity = 1 / (sheet_ohm * thickness)
    depth = 1 / np.sqrt(np.pi * frequency * MU0 * conductivity)
    return length_um / width_um / (conductivity * depth * -np.expm1(-thickness / depth))


def eddy_formula(conductivity, turns, frequency, average_m, fill, insulation, skin, e=math.e):
    """Eq. 5 in SI units, with z_ins and z_sub already normalised to d_avg. Takes sympy symbols too."""
    return conductivity / (4 * e) * (MU0 * turns * frequency) ** 2 * average_m ** 3 * \
        fill ** 0.7 * insulation ** -0.55 * skin ** 0.1


def eddy_resistance_ohm(turns, average_um, fill, frequency_hz, substrate_ohm_cm, insulation_um):
    """Eq. 5: substrate eddy loss of a spiral insulation_um over a substrate of substrate_ohm_cm."""
    frequency = _frequencies(frequency_hz)
    if substrate_ohm_cm <= 0 or insulation_um <= 0 or average_um <= 0:
        raise ModelError(f"substrate {substrate_ohm_cm} Ohm cm, insulation {insulation_um} um, "
                         f"d_avg {average_um} um: each must be positive")
    conductivity = 1 / (substrate_ohm_cm * 1e-2)
    average = average_um * 1e-6
    skin = 1 / np.sqrt(np.pi * frequency * MU0 * conductivity)
    return eddy_formula(conductivity, turns, frequency, average, fill, insulation_um * 1e-6 / average, skin / average)


@dataclasses.dataclass(frozen=True)
class Loss:
    """Series resistance of one spiral against frequency, lengths in um."""
    track_um: float
    width_um: float
    sheet_ohm: float
    thickness_um: float
    fixed_ohm: float
    turns: int
    average_um: float
    fill: float
    substrate_ohm_cm: float
    insulation_um: float
    # of fixed_ohm, the TopMetal1 underpass, and the temperature coefficients (per K) of it and of the track;
    # the rest of fixed_ohm is the TopVia2 array, for which the kit gives no coefficient
    underpass_ohm: float = 0.0
    metal_tc: float = 0.0
    underpass_tc: float = 0.0

    @property
    def track_dc_ohm(self):
        return self.sheet_ohm * self.track_um / self.width_um

    @property
    def dc_ohm(self):
        return self.track_dc_ohm + self.fixed_ohm

    def metal_ohm(self, frequency_hz):
        return skin_resistance_ohm(self.track_um, self.width_um, self.sheet_ohm, self.thickness_um,
                                   frequency_hz) + self.fixed_ohm

    def ohms_at(self, frequency_hz, temp_c):
        """Eq. 4 with the track's sheet resistance at temp_c, the fixed parts at theirs, and eq. 5."""
        rise = temp_c - NOMINAL_C
        track = skin_resistance_ohm(self.track_um, self.width_um, self.sheet_ohm * (1 + self.metal_tc * rise),
                                    self.thickness_um, frequency_hz)
        return track + self.underpass_ohm * (1 + self.underpass_tc * rise) + \
            (self.fixed_ohm - self.underpass_ohm) + self.eddy_ohm(frequency_hz)

    def eddy_ohm(self, frequency_hz):
        return eddy_resistance_ohm(self.turns, self.average_um, self.fill, frequency_hz,
                                   self.substrate_ohm_cm, self.insulation_um)

    def ohms(self, frequency_hz):
        return self.metal_ohm(frequency_hz) + self.eddy_ohm(frequency_hz)


# R-L ladder

def internal_inductance_h(track_um):
    """Inductance inside a track carrying a uniform current, mu0 l / 8 pi, all that skin effect can take away."""
    return MU0 * track_um * 1e-6 / (8 * math.pi)


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Ls and Rs0 in series with branches of R parallel to L, then fixed resistors.

    Rs0 and the branches' resistors are the TopMetal2 track and carry tc1; fixed holds (name, ohms, tc1)
    of the underpass and the vias.
    """
    series_h: float
    dc_ohm: float
    branches: tuple
    tc1: float = 0.0
    fixed: tuple = ()

    def _scale(self, temp_c):
        return 1 + self.tc1 * (np.asarray(temp_c, float) - NOMINAL_C)

    def resistance_dc(self, temp_c=NOMINAL_C):
        """Resistance at DC, one value for each temperature."""
        rise = np.asarray(temp_c, float) - NOMINAL_C
        return self.dc_ohm * self._scale(temp_c) + sum(ohms * (1 + tc1 * rise) for _, ohms, tc1 in self.fixed)

    def impedance(self, frequency_hz, temp_c=NOMINAL_C):
        omega = 2 * np.pi * _frequencies(frequency_hz)
        if np.ndim(temp_c):
            omega = omega[None, :]
            scale = self._scale(temp_c)[:, None]
            direct = self.resistance_dc(temp_c)[:, None]
        else:
            scale, direct = self._scale(temp_c), self.resistance_dc(temp_c)
        impedance = direct + 1j * omega * self.series_h
        for ohms, henry in self.branches:
            ohms = ohms * scale
            impedance = impedance + ohms * 1j * omega * henry / (ohms + 1j * omega * henry)
        return impedance

    def resistance_ohm(self, frequency_hz, temp_c=NOMINAL_C):
        return self.impedance(frequency_hz, temp_c).real

    def inductance_h(self, frequency_hz, temp_c=NOMINAL_C):
        return self.impedance(frequency_hz, temp_c).imag / (2 * np.pi * _frequencies(frequency_hz))


def fit_ladder(loss, inductance_h, low_hz=FIT_LOW_HZ, high_hz=FIT_HIGH_HZ, points=FIT_POINTS):
    """Ls, Rs0 and one R-L branch of the track that hold the current-sheet inductance and follow eq. 4 plus
    eq. 5 as closely as that allows, with the underpass and the vias as fixed resistors.

    A branch of corner omega_c adds resistance only by giving up inductance, dR = omega_c dL, and skin effect
    can take away no more than the track's internal inductance. So the ladder has the current-sheet L and the
    track's DC resistance at DC, the branch holds the internal inductance, which L loses as f rises, and its
    resistor is fitted to eq. 4. Eq. 4 rises as the square root of f, which no ladder with a flat L follows,
    so the ladder stays under it in band. A second branch lands on the same corner.
    """
    frequency = np.geomspace(low_hz, high_hz, points)
    via_ohm = loss.fixed_ohm - loss.underpass_ohm
    target = loss.ohms(frequency) - loss.fixed_ohm
    internal = internal_inductance_h(loss.track_um)
    if not 0 < internal < inductance_h:
        raise ModelError(f"internal inductance {internal:.3g} H of a {loss.track_um:g} um track against "
                         f"{inductance_h:.3g} H: no ladder")

    def ladder(values):
        return Ladder(inductance_h - internal, loss.track_dc_ohm, ((math.exp(values[0]), internal),), loss.metal_tc,
                      (("Rup", loss.underpass_ohm, loss.underpass_tc), ("Rvia", via_ohm, 0.0)))

    def residuals(values):
        return (ladder(values).resistance_ohm(frequency) - loss.fixed_ohm) / target - 1

    # the branch's corner at 1 GHz, or at 50 GHz
    best = None
    for corner in (1e9, 5e10):
        result = least_squares(residuals, [math.log(2 * np.pi * corner * internal)], method="trf",
                               bounds=([-15], [15]), xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError(f"the R-L ladder fit did not converge: {result.message}")
    return ladder(best.x)


# Capacitance

def edge_fringe_f_per_m(thickness_um, height_um, permittivity):
    """Fringe of one free edge of a line over a plane, in F/m.

    Half of the edge term of Sakurai and Tamaru's line-over-plane fit,
    C/eps = 1.15 w/h + 2.80 (t/h)^0.222.
    """
    return EPSILON0 * permittivity * 1.40 * (thickness_um / height_um) ** 0.222


def substrate_network(area_um2, resistivity_ohm_cm, permittivity):
    """Rsi and Csi under a footprint of area_um2: the spreading resistance of a disc of
    that area on the half-space, and the capacitance that shares its field, R C = rho eps."""
    radius = math.sqrt(area_um2 * 1e-12 / math.pi)
    resistivity = resistivity_ohm_cm * 1e-2
    ohms = resistivity / (4 * radius)
    return ohms, EPSILON0 * permittivity * resistivity / ohms


# Read-back

@dataclasses.dataclass(frozen=True)
class ReadBack:
    """What the model needs of a drawn spiral, measured on its GDS, lengths in um."""
    shape: str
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
    shielded: bool
    reading: dict


def shape_of(region):
    """square, hexagon or octagon, from the directions of a region's edges."""
    directions = set()
    for edge in region.edges().each():
        angle = math.degrees(math.atan2(edge.dy(), edge.dx())) % 180
        directions.add(round(angle / 15) * 15 % 180)
    if directions <= {0, 90}:
        return "square"
    # leads and jogs run at 0 and 90 degrees whichever way the hexagon's flats face
    if directions <= {0, 60, 90, 120} or directions <= {0, 30, 90, 150}:
        return "hexagon"
    if directions <= {0, 45, 90, 135}:
        return "octagon"
    raise ModelError(f"edges at {sorted(directions)} degrees: not a square, hexagon or octagon")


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

    # Gaps of one space between turns are closed, so only free edges keep their fringe. The diagonal sides
    # lie on the 5 nm grid, which widens some of their gaps by a few nanometres, so gaps up to one grid step
    # over the space are closed too; without that a spiral flips to counting every edge.
    half_gap = space // 2 + round(SNAP_UM / dbu)
    footprint = metal.sized(half_gap).sized(-half_gap)

    # A Metal1 shield covers most of the footprint; slots leave about half of it open.
    shield = layer_region(cell, kit, "Metal1").merged() & footprint.hulls()
    shielded = shield.area() >= 0.25 * footprint.hulls().area()

    underpass_width = min(underpass.bbox().width(), underpass.bbox().height())
    overlap = (metal & underpass).merged().not_interacting(vias)
    return ReadBack(
        shape=shape_of(metal),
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
        shielded=shielded,
        reading=deck_reading(cell, kit),
    )


# Model

@dataclasses.dataclass(frozen=True)
class Model:
    spiral: ReadBack
    inductance_h: float
    loss: Loss
    ladder: Ladder
    series_f: float
    shunt_f: float
    substrate_ohm: float = 0.0
    substrate_f: float = 0.0
    # the second reading of each: the Greenhouse sum over the drawn winding, and Magic's
    # extraction of the spiral cell without its fill-block layers
    greenhouse_h: float = None
    magic_f: float = None

    @property
    def resistance_ohm(self):
        return self.loss.dc_ohm

    def _readings(self):
        if self.greenhouse_h is None or self.magic_f is None:
            raise ModelError("the model holds no Greenhouse or Magic reading of the drawn spiral")
        return self.greenhouse_h, self.magic_f

    @property
    def slow_scale(self):
        """Factor on every inductance of the ladder that brings L to the Greenhouse sum."""
        return self._readings()[0] / self.inductance_h

    @property
    def fast_extra_f(self):
        """Shunt capacitance that the fast spiral adds, half at LA and half at LB.

        The fast spiral takes the larger of the two readings, so a Magic reading under the
        model's own leaves the capacitance at the model's.
        """
        return max(self._readings()[1] - self.shunt_f, 0.0)

    def ladder_at(self, spiral_l=0):
        """The R-L ladder, with its inductances at the Greenhouse reading when spiral_l is 1."""
        if spiral_l not in (0, 1):
            raise ModelError(f"spiral_l = {spiral_l}: 0 or 1")
        if not spiral_l:
            return self.ladder
        scale = self.slow_scale
        return dataclasses.replace(self.ladder, series_h=self.ladder.series_h * scale,
                                   branches=tuple((ohms, henry * scale) for ohms, henry in self.ladder.branches))

    def port_impedance(self, frequency_hz, temp_c=NOMINAL_C):
        """Impedance at LA with LB and SUB grounded."""
        omega = 2 * np.pi * _frequencies(frequency_hz)
        admittance = 1 / self.ladder.impedance(frequency_hz, temp_c) + 1j * omega * self.series_f
        shunt = 1 / (1j * omega * self.shunt_f / 2)
        if not self.spiral.shielded:
            shunt = shunt + 1 / (1 / (2 * self.substrate_ohm) + 1j * omega * self.substrate_f / 2)
        return 1 / (admittance + 1 / shunt)

    def quality(self, frequency_hz):
        impedance = self.port_impedance(frequency_hz)
        return impedance.imag / impedance.real

    @property
    def resonance_hz(self):
        """Self-resonance with LB grounded, where the port's reactance turns capacitive."""
        def reactance(frequency):
            return float(self.port_impedance(frequency).imag)
        estimate = 1 / (2 * math.pi * math.sqrt(self.inductance_h * (self.series_f + self.shunt_f / 2)))
        low, high = estimate / 4, estimate * 4
        if reactance(low) <= 0 or reactance(high) >= 0:
            raise ModelError(f"no self-resonance between {low / 1e9:.3g} and {high / 1e9:.3g} GHz")
        return brentq(reactance, low, high, xtol=1e3)


def loss_of(spiral, kit):
    """Series loss of the drawn spiral: TopMetal2 by eq. 4, underpass and vias at DC, eddy by eq. 5, and the
    metals' temperature coefficients from the process specification."""
    top = kit.conductor("TopMetal2")
    underpass = kit.conductor("TopMetal1").sheet_ohm * spiral.underpass_area_um2 / spiral.underpass_width_um ** 2
    vias = kit.via("TopVia2").ohms / spiral.vias
    return Loss(
        track_um=spiral.metal_area_um2 / spiral.width_um,
        width_um=spiral.width_um,
        sheet_ohm=top.sheet_ohm,
        thickness_um=top.thickness_um,
        fixed_ohm=underpass + vias,
        turns=spiral.turns,
        average_um=(spiral.outer_um + spiral.inner_um) / 2,
        fill=fill_factor(spiral.outer_um, spiral.inner_um),
        substrate_ohm_cm=kit.substrate().target_ohm_cm,
        insulation_um=kit.height_um("TopMetal2"),
        underpass_ohm=underpass,
        metal_tc=kit.metal_tc("TopMetal2"),
        underpass_tc=kit.metal_tc("TopMetal1"),
    )


def model_of(spiral, kit):
    inductance = current_sheet_h(spiral.turns, spiral.outer_um, spiral.inner_um, spiral.shape)
    loss = loss_of(spiral, kit)

    # Underpass under the turns, over the TopMetal1 to TopMetal2 oxide
    thickness, permittivity = kit.oxide_between("TopMetal1", "TopMetal2")
    series = EPSILON0 * permittivity * spiral.overlap_area_um2 * 1e-12 / (thickness * 1e-6)

    # Area of the footprint and the fringe of its free edges, over the Metal1 shield or the
    # substrate. The shield's slots are far narrower than its 9.7 um depth, so it is taken as a plane.
    if spiral.shielded:
        height, permittivity = kit.oxide_between("Metal1", "TopMetal2")
    else:
        height, permittivity = kit.oxide_below("TopMetal2")
    area = EPSILON0 * permittivity * spiral.footprint_area_um2 * 1e-12 / (height * 1e-6)
    fringe = edge_fringe_f_per_m(kit.conductor("TopMetal2").thickness_um, height, permittivity) * \
        spiral.footprint_perimeter_um * 1e-6
    substrate = (0.0, 0.0) if spiral.shielded else \
        substrate_network(spiral.footprint_area_um2, loss.substrate_ohm_cm, kit.substrate().permittivity)
    return Model(spiral, inductance, loss, fit_ladder(loss, inductance), series, area + fringe, *substrate)


# Subcircuit

def _si(value):
    return f"{value:.6g}"


def subcircuit(model, source):
    spiral, ladder, reading = model.spiral, model.ladder, model.spiral.reading
    half = _si(model.shunt_f / 2)
    scale = f"(1{model.slow_scale - 1:+.6g}*spiral_l)"
    extra = _si(model.fast_extra_f / 2)
    track_tc = f" tc1={ladder.tc1:.6g}"
    lines = [
        f"* Generated by cicala.spiral from {source}: {spiral.shape}, {spiral.turns} turns, "
        f"w = {spiral.width_um:g} um, s = {spiral.space_um:g} um, d_out = {spiral.outer_um:g} um",
        f"* L = {float(ladder.inductance_h(1e6)) * 1e9:.4g} nH and R = {float(ladder.resistance_dc()):.4g} Ohm at DC, "
        f"{float(ladder.inductance_h(5e9)) * 1e9:.4g} nH and {float(ladder.resistance_ohm(5e9)):.4g} Ohm at 5 GHz, "
        f"at 27 C; Cs = {model.series_f * 1e15:.4g} fF, Cox = {model.shunt_f * 1e15:.4g} fF, "
        f"SRF = {model.resonance_hz / 1e9:.4g} GHz",
        f"* the current sheet gives {model.inductance_h * 1e9:.4g} nH and eq. 4 {float(model.loss.ohms(5e9)):.4g} Ohm "
        f"at 5 GHz; the resistors carry the metals' tc1 of the process specification",
        f"* spiral_l = 1: L = {model.greenhouse_h * 1e9:.4g} nH at DC, the Greenhouse sum over the drawn winding",
        f"* spiral_c = 1: Cox = {(model.shunt_f + model.fast_extra_f) * 1e15:.4g} fF, Magic's extraction "
        f"without the fill-block layers ({model.magic_f * 1e15:.4g} fF) where it is the larger",
        ".param spiral_l=0 spiral_c=0",
        f".subckt inductor2 LA LB SUB w={reading['w']:.6g}u s={reading['s']:.6g}u d={reading['d']:.6g}u "
        f"nr_r={reading['nr_r']} shunt=1",
        f"Ls LA n1 {{{_si(ladder.series_h)}*{scale}}}",
        f"Rs0 n1 n2 {_si(ladder.dc_ohm)}{track_tc}",
    ]
    node = 2
    for index, (ohms, henry) in enumerate(ladder.branches, 1):
        lines += [f"R{index} n{node} n{node + 1} {_si(ohms)}{track_tc}",
                  f"L{index} n{node} n{node + 1} {{{_si(henry)}*{scale}}}"]
        node += 1
    nodes = [f"n{node + index}" for index in range(len(ladder.fixed))] + ["LB"]
    for (name, ohms, tc1), first, second in zip(ladder.fixed, nodes, nodes[1:]):
        lines.append(f"{name} {first} {second} {_si(ohms)}" + (f" tc1={tc1:.6g}" if tc1 else ""))
    lines += [
        f"Cs LA LB {_si(model.series_f)}",
        "* the fast spiral's extra capacitance stands whatever shunt is, since the extracted",
        "* netlist sets shunt=0 and carries Cox1 and Cox2 as plain elements",
        f"Cfast1 LA SUB {{spiral_c*{extra}}}",
        f"Cfast2 LB SUB {{spiral_c*{extra}}}",
    ]
    if spiral.shielded:
        lines += [f"Cox1 LA SUB {{shunt*{half}}}", f"Cox2 LB SUB {{shunt*{half}}}"]
    else:
        # shunt = 0 leaves the substrate nodes on a resistance a billion times Rsi
        ohms, farads = _si(2 * model.substrate_ohm), _si(model.substrate_f / 2)
        for index, terminal in ((1, "LA"), (2, "LB")):
            lines += [f"Cox{index} {terminal} sub{index} {{shunt*{half}}}",
                      f"Csi{index} sub{index} SUB {{shunt*{farads}}}",
                      f"Rsi{index} sub{index} SUB {{{ohms}/max(shunt, 1e-9)}}"]
    lines.append(".ends inductor2")
    return "\n".join(lines) + "\n"


def shunt_elements(model):
    """The shunt capacitors as (name, terminal, value in F), for a netlist that sets shunt=0."""
    if not model.spiral.shielded:
        raise ModelError("the substrate network of a spiral without a shield has no plain-element form yet")
    half = model.shunt_f / 2
    return [("Cox1", "LA", half), ("Cox2", "LB", half)]


def with_readings(model, cell, kit, folder):
    """The model with the Greenhouse sum and Magic's capacitance of the drawn cell; Magic works in folder."""
    from cicala import greenhouse, magic

    try:
        winding = greenhouse.read_cell(cell, kit).winding
        magic_f = magic.spiral_capacitance(cell, kit, folder)
    except (greenhouse.GreenhouseError, magic.MagicError) as error:
        raise ModelError(str(error)) from None
    return dataclasses.replace(model, greenhouse_h=greenhouse.total_h(winding), magic_f=magic_f)


def load_spiral(gds, kit, cell_name="spiral", readings=None):
    """The model of the spiral in a GDS file, with both second readings when readings names a folder for Magic."""
    path = Path(gds)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell_name):
        raise ModelError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    model = model_of(read_back(cell, kit), kit)
    return model if readings is None else with_readings(model, cell, kit, readings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.spiral",
                                     description="Write the inductor2 subcircuit of the spiral drawn in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    output = Path(options.output)
    try:
        model = load_spiral(options.gds, load_kit(), readings=output.parent / "magic")
    except (ModelError, KitError, ValueError) as error:
        print(f"spiral model: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(subcircuit(model, options.gds))
    print(f"{output}: L = {model.inductance_h * 1e9:.4g} nH, R = {model.resistance_ohm:.4g} Ohm, "
          f"Cs = {model.series_f * 1e15:.4g} fF, Cox = {model.shunt_f * 1e15:.4g} fF, "
          f"SRF = {model.resonance_hz / 1e9:.4g} GHz; Greenhouse L = {model.greenhouse_h * 1e9:.4g} nH, "
          f"Magic's Cox = {model.magic_f * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
