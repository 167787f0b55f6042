"""Fast model of tia: the bias point from the gm/ID tables, then nodal analysis over frequency.

Every member of a corner set is solved at once. Transistors are their small-signal models from
the tables at the bias that the circuit sets, the rppd resistors are the kit's r3_cmc values at
their corner and temperature, the spiral is cicala's model of the geometry that the generator
draws, and each net carries the wiring capacitance fitted to the latest extraction of tia_core.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from cicala import gmid, wiring
from cicala.corners import SPIRALS, CornerError, load_corner_set
from cicala.design import DesignError, load_design
from cicala.kit import KitError, load_kit, read_rppd_model

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NODES = ("IN", "X", "OUT", "PK")
IN, X, OUT, PK = range(4)
# the ac bench's sweep: ac dec 100 1e8 5e10
AC_HZ = 10 ** (8 + np.arange(0, int(math.floor(100 * math.log10(5e10 / 1e8))) + 1) / 100)
NOISE_LOW_HZ, NOISE_HIGH_HZ, NOISE_POINTS = 1e6, 5e9, 400
# the ac bench's level_db: height over the -3 dB line at 5 GHz
LEVEL_HZ = 5e9
# 1.2 V over 2^26 leaves 18 nV
BISECTIONS = 26

class FastModelError(Exception):
    pass


# Tables

class Stack:
    """One transistor's table planes over (VDS, VGS), one plane a member of the corner set."""

    def __init__(self, tables, length_um, finger_width_um):
        first = tables[0]
        for table in tables[1:]:
            if not (np.array_equal(table.vds_v, first.vds_v) and np.array_equal(table.vgs_v, first.vgs_v)):
                raise FastModelError(f"{table.path}: its VDS or VGS axis differs from {first.path}")
        self.vds = np.asarray(first.vds_v, float)
        self.vgs = np.asarray(first.vgs_v, float)
        self.sources = [str(table.path) for table in tables]
        self.planes = {}
        for quantity in ("id_w", "gm_id", "gm_gds", "cgg_w", "cgd_w", "cdd_w", "gamma", "vdss"):
            planes = []
            for table in tables:
                try:
                    planes.append(np.asarray(table.plane(quantity, length_um, finger_width_um), float))
                except gmid.GmidError as error:
                    raise FastModelError(str(error)) from None
            self.planes[quantity] = np.stack(planes)

    def __call__(self, quantity, vds, vgs, names):
        """Bilinear in VDS and VGS, one point a member; a point off the axes is an error."""
        return self.at(vds, vgs, names)(quantity)

    def at(self, vds, vgs, names):
        """Every quantity at one point a member, with the interpolation weights found once."""
        vds, vgs = np.asarray(vds, float), np.asarray(vgs, float)
        row, row_above, across, off_vds = gmid.bracket(self.vds, vds)
        column, column_above, up, off_vgs = gmid.bracket(self.vgs, vgs)
        outside = off_vds | off_vgs
        if outside.any():
            index = int(np.flatnonzero(outside)[0])
            raise FastModelError(f"{names[index]}: VDS {vds[index]:.3f} V, VGS {vgs[index]:.3f} V is outside the "
                                 f"tables ({self.vds[0]:g} to {self.vds[-1]:g} V, {self.vgs[0]:g} to "
                                 f"{self.vgs[-1]:g} V)")
        member = np.arange(len(vds))
        corners = ((row, column, (1 - across) * (1 - up)), (row_above, column, across * (1 - up)),
                   (row, column_above, (1 - across) * up), (row_above, column_above, across * up))

        def value(quantity):
            plane = self.planes[quantity]
            values = sum(weight * plane[member, i, j] for i, j, weight in corners)
            if not np.all(np.isfinite(values)):
                index = int(np.flatnonzero(~np.isfinite(values))[0])
                raise FastModelError(f"{names[index]}: the table's {quantity} is not finite at VDS "
                                     f"{vds[index]:.3f} V, VGS {vgs[index]:.3f} V")
            return values
        return value


def load_tables(folder, device, corners):
    tables = []
    for corner in corners:
        path = gmid.table_path(folder, device, corner.mos_corner, corner.temp_c)
        try:
            table = gmid.load(path)
        except gmid.GmidError as error:
            raise FastModelError(f"{corner.name}: {error}") from None
        tables.append(table)
    return tables


# Circuit

@dataclasses.dataclass
class Spiral:
    """The spiral seen from PK with LA on VDD, which is AC ground."""
    model: object

    def dc_ohm(self, temp_c):
        """Resistance at DC, one value for each temperature."""
        return self.model.ladder.resistance_dc(np.asarray(temp_c, float))

    def admittance(self, frequency_hz, reading="model", temp_c=27.0):
        """At cicala's model, the slow spiral or the fast one, with the metal at temp_c.

        The model and the slow spiral are the subcircuit's ladder, whose inductances spiral_l = 1 scales to
        the Greenhouse sum. The fast spiral has the current sheet flat across the band, where the ladder gives
        up the track's internal inductance, with the ladder's resistance and Magic's capacitance.
        """
        if reading not in SPIRALS:
            raise FastModelError(f"unknown spiral reading '{reading}'")
        omega = 2 * np.pi * frequency_hz
        model = self.model
        if reading == "fast":
            series = model.ladder.resistance_ohm(frequency_hz, temp_c) + 1j * omega * model.inductance_h
        else:
            series = model.ladder_at(1 if reading == "slow" else 0).impedance(frequency_hz, temp_c)
        shunt = model.shunt_f / 2 + (model.fast_extra_f / 2 if reading == "fast" else 0.0)
        return 1 / series + 1j * omega * (model.series_f + shunt)

    def admittances(self, frequency_hz, readings, temps_c):
        """One row a member, shape (members, frequencies)."""
        rows = {(reading, temp): self.admittance(frequency_hz, reading, temp)
                for reading, temp in set(zip(readings, temps_c))}
        return np.stack([rows[key] for key in zip(readings, temps_c)])


def spiral_of(design, kit, readings=False, magic_ratio=None, magic_estimate=None):
    """cicala's model of the spiral that the generator draws from the record, with the Greenhouse
    and Magic readings of the drawn cell when readings is true.

    A search passes magic_ratio or magic_estimate (a shunt_estimate.Fit): Magic's reading is then
    that many times the model's own shunt capacitance, or the estimate from the drawn TopMetal2,
    which spares a Magic run of 0.4 s at every trial.
    """
    import tempfile

    import klayout.db as db

    from cicala.layout import spiral as drawing
    from cicala.spiral import ModelError, model_of, read_back, with_readings

    layout = db.Layout()
    layout.dbu = drawing.DBU_UM
    cell = drawing.draw(layout, drawing.geometry_of(design.spiral, design.path), kit)
    drawn = read_back(cell, kit)
    model = model_of(drawn, kit)
    if readings and (magic_ratio is not None or magic_estimate is not None):
        from cicala import greenhouse, shunt_estimate

        if magic_estimate is not None:
            try:
                magic_f = shunt_estimate.estimate_f(cell, kit, drawn.space_um, magic_estimate)
            except shunt_estimate.EstimateError as error:
                raise FastModelError(f"the estimate of Magic's capacitance: {error}") from None
        elif not magic_ratio > 0:
            raise FastModelError(f"Magic's ratio over the model's capacitance is {magic_ratio}, not positive")
        else:
            magic_f = magic_ratio * model.shunt_f
        try:
            winding = greenhouse.read_cell(cell, kit).winding
        except greenhouse.GreenhouseError as error:
            raise FastModelError(f"the spiral's Greenhouse reading: {error}") from None
        model = dataclasses.replace(model, greenhouse_h=greenhouse.total_h(winding), magic_f=magic_f)
    elif readings:
        try:
            with tempfile.TemporaryDirectory(prefix="cicala-magic-") as folder:
                model = with_readings(model, cell, kit, folder)
        except ModelError as error:
            raise FastModelError(f"the spiral's second readings: {error}") from None
    return Spiral(model)


@dataclasses.dataclass
class Circuit:
    """A design at every member of a corner set, ready to solve."""
    design: object
    corners: list
    m1: Stack
    m3: Stack
    resistors: dict
    spiral: Spiral
    wiring_ground: dict
    wiring_coupling: dict
    wiring_source: str

    @property
    def names(self):
        return [corner.name for corner in self.corners]


def prepare(design, corners, tables, estimate, kit=None, cache=None, magic_ratio=None, magic_estimate=None):
    """Everything that does not change with the bias: tables, resistors, spiral and wiring.

    A sizing passes the same cache dict to every call, so tables, planes, rppd models and
    spiral models are read once; it must not be shared between corner sets or table folders.
    """
    if not corners:
        raise FastModelError("the corner set is empty")
    kit = kit or load_kit()
    cache = {} if cache is None else cache

    def kept(key, make):
        if key not in cache:
            cache[key] = make()
        return cache[key]

    stacks = {}
    for name in ("M1", "M3"):
        device = design.transistors[name]
        loaded = kept(("tables", device.model), lambda: load_tables(tables, device.model, corners))
        stacks[name] = kept(("stack", device.model, device.length_um, device.finger_width_um),
                            lambda: Stack(loaded, device.length_um, device.finger_width_um))

    models = {res: kept(("rppd", res), lambda: read_rppd_model(kit.root, res))
              for res in sorted({corner.res for corner in corners})}
    resistors = {}
    for name in ("RL", "RF", "RD"):
        resistor = design.resistors[name]
        ohms = np.array([models[corner.res].ohms(resistor.length_um, resistor.width_um, corner.temp_c)
                         for corner in corners])
        farads = np.array([models[corner.res].end_farads(resistor.length_um, resistor.width_um)
                           for corner in corners])
        resistors[name] = (ohms, farads)

    ground, coupling = estimate.farads(design.transistors["M1"].width_um, design.transistors["M3"].width_um)
    # The Greenhouse sum and Magic's run are made only for a corner set that asks for them.
    geometry = tuple(sorted(design.spiral.items()))
    readings = any(corner.spiral != "model" for corner in corners)
    spiral = kept(("spiral", geometry, readings, magic_ratio, magic_estimate),
                  lambda: spiral_of(design, kit, readings, magic_ratio, magic_estimate))
    return Circuit(design, list(corners), stacks["M1"], stacks["M3"], resistors, spiral,
                   ground, coupling, estimate.source())


# Bias

def _bisect(function, low, high, names, what):
    """The root of a falling function between two bounds, for every member at once."""
    low, high = np.array(low, float), np.array(high, float)
    at_low, at_high = function(low), function(high)
    bad = ~((at_low > 0) & (at_high < 0))
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise FastModelError(f"{names[index]}: no {what} between {low[index]:.3f} and {high[index]:.3f} V")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        rising = function(middle) > 0
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return 0.5 * (low + high)


@dataclasses.dataclass
class Bias:
    vx: np.ndarray
    vout: np.ndarray
    i1: np.ndarray
    i3: np.ndarray
    vdss3: np.ndarray


def bias(circuit):
    """IN and X at the core's VGS, then OUT from the drop across RD and the spiral."""
    names = circuit.names
    vdd = np.array([corner.vdd for corner in circuit.corners])
    m1, m3 = circuit.design.transistors["M1"], circuit.design.transistors["M3"]
    rl = circuit.resistors["RL"][0]
    load = circuit.resistors["RD"][0] + circuit.spiral.dc_ohm([corner.temp_c for corner in circuit.corners])
    floor = np.full(len(names), max(circuit.m1.vds[0], circuit.m1.vgs[0]))
    top = np.minimum(vdd, min(circuit.m1.vds[-1], circuit.m1.vgs[-1]))

    def core(v):
        return (vdd - v) / rl - circuit.m1("id_w", v, v, names) * m1.width_um * 1e-6

    vx = _bisect(core, floor, top, names, "bias of X (the core's VGS)")

    def post(v):
        return vdd - v - circuit.m3("id_w", v, vx, names) * m3.width_um * 1e-6 * load

    floor3 = np.full(len(names), circuit.m3.vds[0])
    vout = _bisect(post, floor3, np.minimum(vdd, circuit.m3.vds[-1]), names, "bias of OUT")
    return Bias(vx, vout, (vdd - vx) / rl, (vdd - vout) / load, circuit.m3("vdss", vout, vx, names))


# Small signal

def small_signal(stack, device, vds, vgs, names):
    width = device.width_um * 1e-6
    table = stack.at(vds, vgs, names)
    current = table("id_w") * width
    gm = table("gm_id") * current
    return {"gm": gm, "gds": gm / table("gm_gds"), "cgg": table("cgg_w") * width, "cgd": table("cgd_w") * width,
            "cdd": table("cdd_w") * width, "gamma": table("gamma")}


class Network:
    """Nodal admittance of every member at every frequency, shape (members, frequencies, nodes, nodes)."""

    def __init__(self, members, frequency_hz, nodes):
        self.frequency = np.asarray(frequency_hz, float)
        self.omega = 2 * np.pi * self.frequency
        self.matrix = np.zeros((members, len(self.frequency), nodes, nodes), complex)
        self.noise = []

    def _column(self, value):
        value = np.asarray(value)
        return value[:, None] if value.ndim == 1 else value

    def admittance(self, first, second, value):
        """Between two nodes, or from a node to ground where second is None."""
        value = self._column(value)
        self.matrix[:, :, first, first] += value
        if second is not None:
            self.matrix[:, :, second, second] += value
            self.matrix[:, :, first, second] -= value
            self.matrix[:, :, second, first] -= value

    def conductance(self, first, second, siemens):
        self.admittance(first, second, self._column(siemens))

    def capacitance(self, first, second, farads):
        self.admittance(first, second, 1j * self.omega * self._column(farads))

    def transconductance(self, drain, gate, siemens):
        """Current gm v(gate) from drain to ground."""
        self.matrix[:, :, drain, gate] += self._column(siemens)

    def noise_current(self, first, second, density):
        """A noise current of one-sided density (A^2/Hz) between two nodes, or to ground."""
        self.noise.append((first, second, self._column(density) * np.ones_like(self.omega)))

    def solve(self, node):
        """Voltage at every node for 1 A into `node`."""
        source = np.zeros(self.matrix.shape[-1], complex)
        source[node] = 1
        return np.linalg.solve(self.matrix, np.broadcast_to(source, self.matrix.shape[:-1])[..., None])[..., 0]

    def transfer_to(self, node):
        """Voltage at `node` for 1 A into each node, by the adjoint network."""
        source = np.zeros(self.matrix.shape[-1], complex)
        source[node] = 1
        adjoint = np.swapaxes(self.matrix, -1, -2)
        return np.linalg.solve(adjoint, np.broadcast_to(source, adjoint.shape[:-1])[..., None])[..., 0]

    def output_noise(self, node):
        """One-sided noise density (V^2/Hz) at a node from every noise current."""
        transfer = self.transfer_to(node)
        total = np.zeros(self.matrix.shape[:2])
        for first, second, density in self.noise:
            gain = transfer[..., first] - (transfer[..., second] if second is not None else 0)
            total += np.abs(gain) ** 2 * density
        return total


def network(circuit, state, frequency_hz):
    """The tia at its bias point, with its noise sources."""
    design, corners = circuit.design, circuit.corners
    names = circuit.names
    kelvin = np.array([corner.temp_c for corner in corners]) + KELVIN
    thermal = 4 * BOLTZMANN * kelvin
    net = Network(len(corners), frequency_hz, len(NODES))

    net.capacitance(IN, None, np.full(len(corners), design.photodiode_ff * 1e-15))
    net.capacitance(OUT, None, np.full(len(corners), design.load_ff * 1e-15))

    # resistors, each with its terminal capacitance to the substrate
    for name, plus, minus in (("RL", None, X), ("RF", X, IN), ("RD", PK, OUT)):
        ohms, farads = circuit.resistors[name]
        if plus is None:
            net.conductance(minus, None, 1 / ohms)
        else:
            net.conductance(plus, minus, 1 / ohms)
            net.capacitance(plus, None, farads)
        net.capacitance(minus, None, farads)
        net.noise_current(minus, plus, thermal / ohms)

    # transistors
    for stack, device, gate, drain, vds in ((circuit.m1, design.transistors["M1"], IN, X, state.vx),
                                            (circuit.m3, design.transistors["M3"], X, OUT, state.vout)):
        values = small_signal(stack, device, vds, state.vx, names)
        net.transconductance(drain, gate, values["gm"])
        net.conductance(drain, None, values["gds"])
        net.capacitance(gate, None, values["cgg"] - values["cgd"])
        net.capacitance(gate, drain, values["cgd"])
        net.capacitance(drain, None, values["cdd"] - values["cgd"])
        net.noise_current(drain, None, thermal * values["gamma"] * values["gm"])

    # spiral, LA on VDD
    spiral = circuit.spiral.admittances(net.frequency, [corner.spiral for corner in corners],
                                        [corner.temp_c for corner in corners])
    net.admittance(PK, None, spiral)
    net.noise_current(PK, None, thermal[:, None] * spiral.real)

    # wiring
    for name, farads in circuit.wiring_ground.items():
        net.capacitance(NODES.index(name), None, np.full(len(corners), farads))
    for (first, second), farads in circuit.wiring_coupling.items():
        net.capacitance(NODES.index(first), NODES.index(second), np.full(len(corners), farads))
    return net


def _bandwidth(frequency, level_db, names):
    """First frequency above the first point where the response is 3 dB under it, as the ac bench's meas."""
    below = level_db - level_db[:, :1] + 3
    found = np.empty(len(level_db))
    for index, row in enumerate(below):
        crossing = np.flatnonzero((row[:-1] > 0) & (row[1:] <= 0))
        if not len(crossing):
            raise FastModelError(f"{names[index]}: no -3 dB point below {frequency[-1] / 1e9:g} GHz")
        k = crossing[0]
        found[index] = frequency[k] + (frequency[k + 1] - frequency[k]) * row[k] / (row[k] - row[k + 1])
    return found


def height(frequency, level_db, up_to_hz):
    """Least height of each response over its -3 dB line from the first frequency up to up_to_hz."""
    if not frequency[0] < up_to_hz <= frequency[-1]:
        raise FastModelError(f"{up_to_hz / 1e9:g} GHz is outside the sweep")
    above = level_db - level_db[:, :1] + 3
    inside = frequency < up_to_hz
    at_end = np.array([np.interp(np.log(up_to_hz), np.log(frequency), row) for row in above])
    return np.minimum(above[:, inside].min(axis=1), at_end)


def solve(circuit, level_hz=LEVEL_HZ):
    """Every figure at every member, with the bias point."""
    names = circuit.names
    state = bias(circuit)

    ac = network(circuit, state, AC_HZ)
    zt = np.abs(ac.solve(IN)[..., OUT])
    level = 20 * np.log10(zt)
    figures = {"zt_db": level[:, 0], "peaking_db": np.max(level, axis=1) - level[:, 0],
               "bw_ghz": _bandwidth(AC_HZ, level, names) / 1e9,
               "level_db": height(AC_HZ, level, level_hz)}

    frequency = np.linspace(NOISE_LOW_HZ, NOISE_HIGH_HZ, NOISE_POINTS)
    noise = network(circuit, state, frequency)
    gain = np.abs(noise.solve(IN)[..., OUT]) ** 2
    density = noise.output_noise(OUT) / gain
    figures["in_rms_ua"] = np.sqrt(np.trapezoid(density, frequency, axis=1)) * 1e6

    figures["idd_ma"] = (state.i1 + state.i3) * 1e3
    figures["m3_headroom_v"] = state.vout - state.vdss3
    return figures, state


def worst(names, values, sense):
    """The member with the least value of a 'min' row or the greatest of a 'max' row."""
    values = np.asarray(values, float)
    if len(values) != len(names) or not len(values):
        raise FastModelError("worst needs one value a member")
    if not np.all(np.isfinite(values)):
        raise FastModelError(f"a value is not finite: {values}")
    if sense == "min":
        index = int(np.argmin(values))
    elif sense == "max":
        index = int(np.argmax(values))
    else:
        raise FastModelError(f"unknown sense '{sense}'")
    return names[index], float(values[index])


def evaluate(design_path, tables, estimate_path, corner_set_path=None, kit=None, spiral=None):
    """Load, prepare and solve: the figures at every member of the corner set, each member at the spiral
    reading that spiral names, or at its own."""
    design = load_design(design_path)
    corners = load_corner_set(corner_set_path) if corner_set_path else load_corner_set()
    if spiral is not None:
        if spiral not in SPIRALS:
            raise FastModelError(f"unknown spiral reading '{spiral}' (one of {', '.join(SPIRALS)})")
        corners = [dataclasses.replace(corner, spiral=spiral) for corner in corners]
    circuit = prepare(design, corners, tables, wiring.load(estimate_path), kit)
    figures, state = solve(circuit)
    return circuit, figures, state


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.fastmodel",
                                     description="Figures of a tia design at every member of the corner set.")
    parser.add_argument("design")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--wiring", default="designs/wiring.toml")
    parser.add_argument("--corners", default=None, help="corner set (default designs/corners.toml)")
    parser.add_argument("--spiral", choices=SPIRALS, help="every member at this spiral reading")
    options = parser.parse_args(argv)
    try:
        circuit, figures, state = evaluate(options.design, options.tables, options.wiring, options.corners,
                                           spiral=options.spiral)
    except (FastModelError, gmid.GmidError, wiring.WiringError, CornerError, DesignError, KitError) as error:
        print(f"fastmodel: {error}", file=sys.stderr)
        return 1
    print(f"wiring: {circuit.wiring_source}")
    print(f"{'member':16s} {'zt_db':>7s} {'bw_ghz':>7s} {'peak_db':>7s} {'in_ua':>6s} {'idd_ma':>7s} "
          f"{'vx_v':>6s} {'vout_v':>6s} {'head_v':>6s}")
    for index, name in enumerate(circuit.names):
        print(f"{name:16s} {figures['zt_db'][index]:7.2f} {figures['bw_ghz'][index]:7.3f} "
              f"{figures['peaking_db'][index]:7.3f} {figures['in_rms_ua'][index]:6.3f} "
              f"{figures['idd_ma'][index]:7.3f} {state.vx[index]:6.3f} {state.vout[index]:6.3f} "
              f"{figures['m3_headroom_v'][index]:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
