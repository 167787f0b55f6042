"""Least-area sizing of tia: optuna over the fast model at every member of the corner set, then the best
feasible designs drawn, extracted and simulated, and the smallest that holds its guard bands kept."""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import multiprocessing
import random
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import optuna

from cicala import area, candidates, crossings, descent, fastmodel, fastmodel_report, hand, rooms, shunt_estimate, wiring
from cicala.corners import SPIRALS, CornerError, load_corner_set
from cicala.design import DesignError, design_of, load_design
from cicala.kit import KitError, load_kit, read_rppd
from cicala.layout import spiral as drawing
from cicala.spiral import ModelError

ROOT = Path(__file__).resolve().parents[2]
WIRING = "designs/wiring.toml"
# the estimate of Magic's spiral capacitance that the search's first pass takes
SHUNT_ESTIMATE = "designs/shunt_estimate.toml"
TABLES = "build/tables"

# the specification's rows that the sizing holds, by name
ROWS = {"transimpedance": "ac.zt_db", "bandwidth": "ac.bw_ghz", "peaking": "ac.peaking_db",
        "noise": "noise.in_rms_ua", "supply_current": "op.idd_ma"}
AREA = "tia.area_um2"
HEADROOM = crossings.HEADROOM_FIGURE
# the spiral's self-resonance with LB grounded, at the fast spiral's capacitance
RESONANCE = "spiral.srf_ghz"
# height of the response over its -3 dB line up to the bandwidth target; the line itself is the limit
LEVEL = "ac.level_db"
GUARDED = dict(ROWS, level=LEVEL)
SAMPLERS = ("tpe",)
RANGE_KEYS = ("finger_width_um", "length_um", "m1_fingers", "m3_fingers", "rl_ohms", "rl_width_um", "rf_ohms",
              "rf_width_um", "rd_ohms", "rd_width_um", "spiral_turns", "spiral_width_um", "spiral_space_um",
              "spiral_outer_um")
STEP_KEYS = ("ohms", "resistor_width_um", "spiral_width_um", "spiral_space_um", "spiral_outer_um")
PROGRESS_EVERY = 250
# relative step of a continuous variable in the refinement
REFINE_SIGMA = 0.08
# a transistor's length in the PCell and the tables' reach
LENGTH_UM = (0.13, 0.5)


class SizingError(Exception):
    pass


# inputs

@dataclasses.dataclass(frozen=True)
class Inputs:
    path: Path
    name: str
    kit: str
    photodiode_ff: float
    load_ff: float
    corner_set: Path
    limits: Path
    bandwidth_ghz: float
    core: str
    shape: str
    sampler: str
    seed: int
    study_trials: int  # trials of the study of each turn count
    study_refine: int  # its last trials, which step from the least feasible area
    descent_cap: int  # evaluations of one descent
    descent_step_um: float  # the descent's first step of d_out
    candidates: int
    guard: dict  # figure: (kind, amount), at the specification's corners
    crossing_guard: dict  # at the crossings, for mismatch
    margin: dict
    headroom_v: float
    ranges: dict
    steps: dict
    rooms: Path = None  # the measured room for mismatch
    resonance_over_bandwidth: float = 4.0  # the spiral's least self-resonance, in bandwidth targets


def _need(table, key, where, path):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{path}: {where} has no {key}")
    return table[key]


def _number(value, name, path, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: {name} = {value!r} is not a number")
    if integer and value != int(value):
        raise SizingError(f"{path}: {name} = {value!r} is not a whole number")
    return int(value) if integer else float(value)


def _guards(table, where, path, every=True):
    found = {}
    for row, figure in GUARDED.items():
        if (not every or row == "level") and row not in table:
            continue
        entry = _need(table, row, where, path)
        if not isinstance(entry, dict) or len(entry) != 1 or next(iter(entry)) not in candidates.GUARD_KINDS:
            raise SizingError(f"{path}: [{where}] {row} must be {{ relative = X }} or {{ absolute = X }}")
        kind, amount = next(iter(entry.items()))
        amount = _number(amount, f"[{where}] {row}", path)
        if amount < 0:
            raise SizingError(f"{path}: [{where}] {row} is negative")
        found[figure] = (kind, amount)
    unknown = sorted(set(table) - set(GUARDED))
    if unknown:
        raise SizingError(f"{path}: [{where}] has no row {', '.join(unknown)} in the specification")
    return found


def check_ranges(ranges, path, kit):
    """Each variable's range inside what the generator, the PCells and the tables can draw."""
    def span(key, integer=False):
        value = ranges[key]
        if not isinstance(value, list) or len(value) != 2:
            raise SizingError(f"{path}: [range] {key} must be [least, greatest]")
        low, high = (_number(item, f"[range] {key}", path, integer) for item in value)
        if low > high:
            raise SizingError(f"{path}: [range] {key} runs from {low} down to {high}")
        return low, high

    checked = {}
    for key in ("finger_width_um", "length_um"):
        values = ranges[key]
        if not isinstance(values, list) or not values:
            raise SizingError(f"{path}: [range] {key} must be a list of the tables' values")
        checked[key] = tuple(sorted(_number(item, f"[range] {key}", path) for item in values))
    for finger in checked["finger_width_um"]:
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SizingError(f"{path}: [range] finger_width_um {finger} is under 0.3 um or off the 10 nm grid, "
                              "where the nmos PCell draws no contacts")
    for length in checked["length_um"]:
        if not LENGTH_UM[0] <= length <= LENGTH_UM[1]:
            raise SizingError(f"{path}: [range] length_um {length} is outside {LENGTH_UM[0]} to {LENGTH_UM[1]} um")

    for key in ("m1_fingers", "m3_fingers", "spiral_turns"):
        checked[key] = span(key, integer=True)
    for key in RANGE_KEYS:
        if key not in checked:
            checked[key] = span(key)
    for key in ("m1_fingers", "m3_fingers"):
        if checked[key][0] < 1:
            raise SizingError(f"{path}: [range] {key} starts under one finger")
    for key in ("rl_ohms", "rf_ohms", "rd_ohms"):
        if checked[key][0] <= 0:
            raise SizingError(f"{path}: [range] {key} is not positive")
    narrowest = kit.drc_rule("Rppd_a")
    for key in ("rl_width_um", "rf_width_um", "rd_width_um"):
        if checked[key][0] < narrowest:
            raise SizingError(f"{path}: [range] {key} starts under the rppd width of {narrowest} um (Rppd.a)")

    # the generator's own limits at the range's extremes
    least_turns, most_turns = drawing.TURNS
    if checked["spiral_turns"][0] < least_turns or checked["spiral_turns"][1] > most_turns:
        raise SizingError(f"{path}: [range] spiral_turns {list(checked['spiral_turns'])} is outside the "
                          f"generator's {least_turns} to {most_turns} turns")
    least_width, least_space = kit.drc_rule("TM2_a"), kit.drc_rule("TM2_b")
    widest = kit.drc_rule("Slt_c")
    if checked["spiral_width_um"][0] < least_width or checked["spiral_width_um"][1] >= widest:
        raise SizingError(f"{path}: [range] spiral_width_um {list(checked['spiral_width_um'])} is outside the "
                          f"generator's {least_width} um (TM2.a) to under {widest} um (Slt.c)")
    if checked["spiral_space_um"][0] < least_space:
        raise SizingError(f"{path}: [range] spiral_space_um starts under {least_space} um (TM2.b)")
    try:
        drawing.SpiralGeometry(2, checked["spiral_width_um"][0], checked["spiral_space_um"][1],
                               checked["spiral_outer_um"][1])
    except ValueError as error:
        raise SizingError(f"{path}: [range] spiral_outer_um {checked['spiral_outer_um'][1]} um: {error}") from None
    return checked


def load_inputs(path, bandwidth_ghz=None):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    kit_name = _need(table, "kit", "the inputs", path)
    try:
        kit = load_kit(kit_name)
    except KitError as error:
        raise SizingError(f"{path}: kit '{kit_name}': {error}") from None
    shape = _need(table, "spiral_shape", "the inputs", path)
    if shape not in drawing.RECORD_SHAPES:
        raise SizingError(f"{path}: spiral_shape '{shape}': a record may use {' or '.join(drawing.RECORD_SHAPES)}, "
                          "because TopMetal2 takes only 0, 45 and 90 degree edges")
    core = _need(table, "core", "the inputs", path)
    if core != "common_source":
        raise SizingError(f"{path}: core '{core}': the sizing draws the common-source core only")

    search = _need(table, "optimiser", "the inputs", path)
    sampler = _need(search, "sampler", "[optimiser]", path)
    if sampler not in SAMPLERS:
        raise SizingError(f"{path}: [optimiser] sampler '{sampler}' is not one of {', '.join(SAMPLERS)}")
    trials = _number(_need(search, "study_trials", "[optimiser]", path), "[optimiser] study_trials", path,
                     integer=True)
    count = _number(_need(search, "candidates", "[optimiser]", path), "[optimiser] candidates", path, integer=True)
    refine = _number(_need(search, "study_refine", "[optimiser]", path), "[optimiser] study_refine", path,
                     integer=True)
    cap = _number(_need(search, "descent_cap", "[optimiser]", path), "[optimiser] descent_cap", path, integer=True)
    first_step = _number(_need(search, "descent_step_um", "[optimiser]", path), "[optimiser] descent_step_um", path)
    if trials < 1 or count < 1 or cap < 1:
        raise SizingError(f"{path}: [optimiser] needs at least one trial, one candidate and one descent evaluation")
    if not 0 <= refine < trials:
        raise SizingError(f"{path}: [optimiser] study_refine = {refine} is not from 0 to under the {trials} trials")

    ranges = _need(table, "range", "the inputs", path)
    for key in RANGE_KEYS:
        _need(ranges, key, "[range]", path)
    steps = _need(table, "step", "the inputs", path)
    for key in STEP_KEYS:
        if _number(_need(steps, key, "[step]", path), f"[step] {key}", path) <= 0:
            raise SizingError(f"{path}: [step] {key} is not positive")

    checked = check_ranges(ranges, path, kit)
    photodiode = _number(_need(table, "photodiode_ff", "the inputs", path), "photodiode_ff", path)
    load = _number(_need(table, "load_ff", "the inputs", path), "load_ff", path)
    if photodiode <= 0 or load <= 0:
        raise SizingError(f"{path}: photodiode_ff and load_ff must be positive")
    target = _number(bandwidth_ghz if bandwidth_ghz is not None else _need(table, "bandwidth_ghz", "the inputs", path),
                     "bandwidth_ghz", path)
    if target <= 0:
        raise SizingError(f"{path}: the bandwidth target {target} GHz is not positive")
    headroom = _number(_need(_need(table, "headroom", "the inputs", path), "min_v", "[headroom]", path),
                       "[headroom] min_v", path)
    resonance = _number(_need(_need(table, "spiral", "the inputs", path), "resonance_over_bandwidth", "[spiral]", path),
                        "[spiral] resonance_over_bandwidth", path)
    if resonance <= 0:
        raise SizingError(f"{path}: [spiral] resonance_over_bandwidth is not positive")

    return Inputs(path, str(_need(table, "name", "the inputs", path)), kit_name, photodiode, load,
                  Path(_need(table, "corner_set", "the inputs", path)), Path(_need(table, "limits", "the inputs", path)),
                  target, core, shape, sampler,
                  _number(_need(search, "seed", "[optimiser]", path), "[optimiser] seed", path, integer=True),
                  trials, refine, cap, first_step, count, _guards(_need(table, "guard", "the inputs", path), "guard", path),
                  _guards(_need(table, "crossing_guard", "the inputs", path), "crossing_guard", path, every=False),
                  _guards(_need(table, "model_margin", "the inputs", path), "model_margin", path), headroom,
                  checked, {key: float(steps[key]) for key in STEP_KEYS},
                  Path(_need(table, "rooms", "the inputs", path)), resonance)


VARIABLES = ("m1_finger_width_um", "m1_fingers", "m1_length_um", "m3_finger_width_um", "m3_fingers", "m3_length_um",
             "rl_ohms", "rl_width_um", "rf_ohms", "rf_width_um", "rd_ohms", "rd_width_um", "spiral_turns",
             "spiral_width_um", "spiral_space_um", "spiral_outer_um")


def project_path(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def bounds_of(inputs):
    """The limit of each figure that the sizing holds: the specification's, the bandwidth target and the headroom."""
    try:
        found = crossings.limits(crossings.load_config(project_path(inputs.limits)), tuple(ROWS.values()))
    except crossings.CrossingsError as error:
        raise SizingError(f"{inputs.limits}: {error}") from None
    bandwidth = found[ROWS["bandwidth"]]
    if inputs.bandwidth_ghz > bandwidth.value:
        found[bandwidth.figure] = crossings.Limit(bandwidth.figure, "min", inputs.bandwidth_ghz, bandwidth.unit)
    found[HEADROOM] = crossings.Limit(HEADROOM, "min", inputs.headroom_v, "V")
    return found


def area_limit(inputs):
    try:
        return crossings.limits(crossings.load_config(project_path(inputs.limits)), (AREA,))[AREA]
    except crossings.CrossingsError as error:
        raise SizingError(f"{inputs.limits}: {error}") from None


def held(limit, *guards):
    """The limit tightened by each guard in turn."""
    for guard in guards:
        value, _ = candidates.tightened(limit, guard)
        limit = crossings.Limit(limit.figure, limit.bound, value, limit.unit)
    return limit


def violation(limit, values):
    """How far the worst member lies past the limit, as a fraction of it; zero or less holds."""
    values = np.asarray(values, float)
    if not values.size or not np.all(np.isfinite(values)):
        raise SizingError(f"{limit.figure}: no values, or a member's value is not a number")
    worst = values.min() if limit.bound == "min" else values.max()
    bound = limit.value
    if limit.unit == "dBOhm":
        # in ohms, so a shortfall of 1 dB weighs as 11 percent and not as 2 percent of 54
        worst, bound = 10 ** (worst / 20), 10 ** (bound / 20)
    scale = abs(bound) or 1.0
    return (bound - worst) / scale if limit.bound == "min" else (worst - bound) / scale


def split_violation(corner_limit, crossing_limit, values, specified):
    """The larger violation of the corners against their limit and of the crossings against theirs."""
    values, specified = np.asarray(values, float), np.asarray(specified, bool)
    if values.shape != specified.shape or not specified.any():
        raise SizingError(f"{corner_limit.figure}: {values.size} values for {specified.size} members, "
                          f"{int(specified.sum())} of them corners")
    found = violation(corner_limit, values[specified])
    if not specified.all():
        found = max(found, violation(crossing_limit, values[~specified]))
    return found


# designs

def record_of(inputs, sizes):
    """The design record of one point of the range."""
    def transistor(prefix):
        return {"model": "sg13_lv_nmos", "finger_width_um": sizes[f"{prefix}_finger_width_um"],
                "fingers": sizes[f"{prefix}_fingers"], "length_um": sizes[f"{prefix}_length_um"]}

    def resistor(prefix):
        return {"model": "rppd", "ohms": sizes[f"{prefix}_ohms"], "width_um": sizes[f"{prefix}_width_um"]}

    return {"name": inputs.name, "photodiode_ff": inputs.photodiode_ff, "load_ff": inputs.load_ff,
            "core": inputs.core,
            "devices": {"M1": transistor("m1"), "M3": transistor("m3"), "RL": resistor("rl"), "RF": resistor("rf"),
                        "RD": resistor("rd")},
            "spiral": {"shape": inputs.shape, "turns": sizes["spiral_turns"], "width_um": sizes["spiral_width_um"],
                       "space_um": sizes["spiral_space_um"], "outer_um": sizes["spiral_outer_um"]}}


def sizes_of(record):
    """The optimiser's variables of a design record, the inverse of record_of."""
    sizes = {}
    for prefix in ("m1", "m3"):
        device = record["devices"][prefix.upper()]
        sizes.update({f"{prefix}_finger_width_um": float(device["finger_width_um"]),
                      f"{prefix}_fingers": int(device["fingers"]), f"{prefix}_length_um": float(device["length_um"])})
    for prefix in ("rl", "rf", "rd"):
        device = record["devices"][prefix.upper()]
        sizes.update({f"{prefix}_ohms": float(device["ohms"]), f"{prefix}_width_um": float(device["width_um"])})
    spiral = record["spiral"]
    sizes.update({"spiral_turns": int(spiral["turns"]), "spiral_width_um": float(spiral["width_um"]),
                  "spiral_space_um": float(spiral["space_um"]), "spiral_outer_um": float(spiral["outer_um"])})
    return sizes


def within(sizes, inputs):
    """Whether every variable lies inside its range, on the tables' axes."""
    ranges = inputs.ranges
    for key in VARIABLES:
        axis = key.split("_", 1)[1]
        if axis in ("finger_width_um", "length_um"):
            if sizes[key] not in ranges[axis]:
                return False
        elif not ranges[key][0] <= sizes[key] <= ranges[key][1]:
            return False
    return True


COMMENTS = {"M1": "core NMOS, gate at IN, drain at X", "M3": "post-stage NMOS, gate at X, drain at OUT",
            "RL": "load of the core, VDD to X", "RF": "feedback, X to IN", "RD": "post-stage load, OUT to PK"}


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def record_text(record, header):
    lines = [f"# {line}" for line in header]
    for key in ("name", "photodiode_ff", "load_ff", "core"):
        lines.append(f"{key} = {_value(record[key])}")
    for name, device in record["devices"].items():
        lines += ["", f"# {COMMENTS[name]}", f"[devices.{name}]"]
        lines += [f"{key} = {_value(value)}" for key, value in device.items()]
    lines += ["", "# peaking spiral, LA at VDD and LB at PK", "[spiral]"]
    lines += [f"{key} = {_value(value)}" for key, value in record["spiral"].items()]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Evaluation:
    sizes: dict
    record: dict
    area_um2: float = math.nan
    figures: dict = None  # fast-model figure: values a member
    constraints: dict = None  # figure: violation
    rows: np.ndarray = None  # each figure's violation at each member, then the constraints that are no member's
    error: str = None
    resonance_ghz: float = math.nan

    @property
    def feasible(self):
        return self.error is None and all(value <= 0 for value in self.constraints.values())


# the spiral readings that the search holds every member at
READINGS = SPIRALS


def reading_name(name, reading):
    """A member at a spiral reading, named as sign-off names its spiral corners (ss_hot_slow_spiral)."""
    return name if reading == "model" else f"{name}_{reading}_spiral"


def resonance_ghz(model):
    """Self-resonance of the spiral with LB grounded, at the fast spiral's capacitance where it has one."""
    extra = model.fast_extra_f if model.greenhouse_h is not None and model.magic_f is not None else 0.0
    return dataclasses.replace(model, shunt_f=model.shunt_f + extra).resonance_hz / 1e9


def member_excess(limit, bounds, values):
    """How far each member lies past its own bound, as a fraction of the limit; zero or less holds."""
    values, bounds = np.asarray(values, float), np.asarray(bounds, float)
    if not values.size or values.shape != bounds.shape:
        raise SizingError(f"{limit.figure}: {values.size} values for {bounds.size} bounds")
    if not np.all(np.isfinite(values)):
        raise SizingError(f"{limit.figure}: a member's value is not a number")
    scale = abs(limit.value) or 1.0
    if limit.unit == "dBOhm":
        # in ohms, so a shortfall of 1 dB weighs as 11 percent and not as 2 percent of 54
        values, bounds, scale = 10 ** (values / 20), 10 ** (bounds / 20), 10 ** (limit.value / 20)
    excess = bounds - values if limit.bound == "min" else values - bounds
    return excess / scale


def member_violation(limit, bounds, values):
    """How far the worst member lies past its own bound, as a fraction of the limit; zero or less holds."""
    return float(member_excess(limit, bounds, values).max())


def member_bound(limit, guard, room, margin):
    """The value held at one member: the tighter of the guard and the room for mismatch, then the fast
    model's margin."""
    guarded, _ = candidates.tightened(limit, guard)
    if room is not None:
        guarded = max(guarded, limit.value + room) if limit.bound == "min" else min(guarded, limit.value - room)
    value, _ = candidates.tightened(crossings.Limit(limit.figure, limit.bound, guarded, limit.unit), margin)
    return value


class Evaluator:
    """The fast model and the area estimate of points of the range, with the tables and spirals read once."""

    def __init__(self, inputs, tables=TABLES, wiring_path=WIRING, measured=None, extra=None, magic=False):
        self.inputs = inputs
        # every trial with Magic's reading of its drawn spiral, not only those that hold with the estimate
        self.magic = magic
        # Magic's reading over the estimate at a spiral that a descent calibrated, or None; while it is
        # set every trial takes the estimate times this and no Magic run
        self.scale = None
        # more room where an earlier round's fast model read a member too well, {(member, figure): amount}
        self.extra = dict(extra or {})
        self.cases = candidates.MISMATCH_CASES
        self.kit = load_kit(inputs.kit)
        self.rppd = read_rppd(self.kit.root)
        try:
            self.corners = load_corner_set(project_path(inputs.corner_set))
        except CornerError as error:
            raise SizingError(str(error)) from None
        self.tables = project_path(tables)
        try:
            self.wiring = wiring.load(project_path(wiring_path))
        except wiring.WiringError as error:
            raise SizingError(str(error)) from None
        try:
            self.rooms = measured if measured is not None else rooms.load_rooms(project_path(inputs.rooms))
        except rooms.RoomError as error:
            raise SizingError(str(error)) from None
        self.bounds = bounds_of(inputs)
        self.bounds[LEVEL] = crossings.Limit(LEVEL, "min", 0.0, "dB")
        self.area_limit = area_limit(inputs)
        self.resonance_limit = crossings.Limit(RESONANCE, "min", inputs.resonance_over_bandwidth *
                                               self.bounds[ROWS["bandwidth"]].value, "GHz")
        self.specified = np.array([corner.kind == "spec" for corner in self.corners])
        if not self.specified.any():
            raise SizingError(f"{inputs.corner_set}: no member of kind spec")
        self.shortest_um = self.kit.drc_rule("Rppd_e")
        self.cache = {}
        try:
            self.estimate = shunt_estimate.load(project_path(SHUNT_ESTIMATE))
        except shunt_estimate.EstimateError as error:
            raise SizingError(str(error)) from None

        # every member at every spiral reading, each with its own bound of each figure
        self.members = [dataclasses.replace(corner, name=reading_name(corner.name, reading), spiral=reading)
                        for reading in READINGS for corner in self.corners]
        self.base = [corner for _ in READINGS for corner in self.corners]
        self.member_bounds = {figure: np.array([self.bound_at(index, figure) for index in range(len(self.members))])
                              for figure in self.bounds}
        self.magic_runs = 0

    def room_at(self, index, figure):
        """The measured room of a member, or of the member that it is a spiral reading of, with any extra."""
        extra = self.extra.get((self.members[index].name, figure))
        found = None
        if figure in rooms.FIGURES:
            found = self.rooms.of(self.members[index].name, figure)
            found = found if found is not None else self.rooms.of(self.base[index].name, figure)
        if extra is not None:
            found = (found or 0.0) + extra
        return found

    def bound_at(self, index, figure):
        inputs = self.inputs
        guards = inputs.guard if self.base[index].kind == "spec" else inputs.crossing_guard
        return member_bound(self.bounds[figure], guards.get(figure), self.room_at(index, figure),
                            inputs.margin.get(figure))

    @property
    def names(self):
        return [member.name for member in self.members]

    def constraints_of(self, figures):
        """{figure: violation} of the fast model's figures at every member."""
        return {figure: float(rows.max()) for figure, rows in self.rows_of(figures).items()}

    def rows_of(self, figures):
        """{figure: violation at each member} of the fast model's figures."""
        return {figure: member_excess(limit, self.member_bounds[figure], figures[figure.split(".")[1]])
                for figure, limit in self.bounds.items()}

    def __call__(self, sizes):
        record = record_of(self.inputs, sizes)
        found = Evaluation(sizes, record)
        try:
            design = design_of(record, self.inputs.path, self.rppd)
            found.area_um2 = area.estimate(design).area_um2
            # The fast spiral first takes the estimate of Magic's capacitance from the drawn TopMetal2;
            # only a trial that holds with it pays the 0.4 s of a Magic run of its drawn spiral.
            circuit = fastmodel.prepare(design, self.members, self.tables, self.wiring, self.kit, self.cache,
                                        magic_estimate=self.estimate)
            if self.scale is not None and not self.magic:
                model = circuit.spiral.model
                circuit = dataclasses.replace(circuit, spiral=fastmodel.Spiral(
                    dataclasses.replace(model, magic_f=self.scale * model.magic_f)))
            figures, _ = fastmodel.solve(circuit, self.inputs.bandwidth_ghz * 1e9)
            if self.magic or (self.scale is None and
                              all(value <= 0 for value in self.constraints_of(figures).values())):
                self.magic_runs += 1
                circuit = fastmodel.prepare(design, self.members, self.tables, self.wiring, self.kit, self.cache)
                figures, _ = fastmodel.solve(circuit, self.inputs.bandwidth_ghz * 1e9)
        except (DesignError, area.AreaError, ValueError) as error:
            found.error = f"not drawn: {error}"
            return found
        except fastmodel.FastModelError as error:
            found.error = f"fast model: {error}"
            return found
        found.figures = figures
        members = self.rows_of(figures)
        found.constraints = {figure: float(rows.max()) for figure, rows in members.items()}
        found.constraints[AREA] = violation(self.area_limit, [found.area_um2])
        try:
            found.resonance_ghz = resonance_ghz(circuit.spiral.model)
        except ModelError as error:
            found.error = f"not drawn: {error}"
            return found
        found.constraints[RESONANCE] = violation(self.resonance_limit, [found.resonance_ghz])
        for name in ("RL", "RF", "RD"):
            shortest = self.shortest_um
            found.constraints[f"{name}.length_um"] = (shortest - design.resistors[name].length_um) / shortest
        found.rows = np.concatenate([rows for rows in members.values()] +
                                    [[value for key, value in found.constraints.items() if key not in members]])
        return found

    def calibrate(self, sizes):
        """Scale the estimate to Magic's reading of this design's spiral, for the trials that follow; returns
        the scale, or None where the spiral cannot be drawn and read."""
        try:
            design = design_of(record_of(self.inputs, sizes), self.inputs.path, self.rppd)
            estimated = fastmodel.prepare(design, self.members, self.tables, self.wiring, self.kit, self.cache,
                                          magic_estimate=self.estimate).spiral.model.magic_f
            read = fastmodel.prepare(design, self.members, self.tables, self.wiring, self.kit,
                                     self.cache).spiral.model.magic_f
        except (DesignError, ValueError, fastmodel.FastModelError):
            self.scale = None
            return None
        self.magic_runs += 1
        self.scale = read / estimated
        return self.scale

    def verified(self, sizes):
        """The design judged with Magic's reading of its own spiral."""
        scale, magic = self.scale, self.magic
        self.magic = True
        try:
            return self(sizes)
        finally:
            self.scale, self.magic = scale, magic


# search

def suggest(trial, inputs, turns):
    ranges, steps = inputs.ranges, inputs.steps
    sizes = {}
    for prefix in ("m1", "m3"):
        sizes[f"{prefix}_finger_width_um"] = trial.suggest_categorical(f"{prefix}_finger_width_um",
                                                                       list(ranges["finger_width_um"]))
        sizes[f"{prefix}_fingers"] = trial.suggest_int(f"{prefix}_fingers", *ranges[f"{prefix}_fingers"])
        sizes[f"{prefix}_length_um"] = trial.suggest_categorical(f"{prefix}_length_um", list(ranges["length_um"]))
    for prefix in ("rl", "rf", "rd"):
        sizes[f"{prefix}_ohms"] = trial.suggest_float(f"{prefix}_ohms", *ranges[f"{prefix}_ohms"], step=steps["ohms"])
        sizes[f"{prefix}_width_um"] = trial.suggest_float(f"{prefix}_width_um", *ranges[f"{prefix}_width_um"],
                                                          step=steps["resistor_width_um"])
    sizes["spiral_turns"] = turns
    for key in ("spiral_width_um", "spiral_space_um", "spiral_outer_um"):
        sizes[key] = trial.suggest_float(key, *ranges[key], step=steps[key])
    return {key: round(value, 6) if isinstance(value, float) else value for key, value in sizes.items()}


def step_from(sizes, inputs, random, fixed=("spiral_turns",)):
    """A neighbour of sizes: one to three variables moved by a small step, inside their ranges; the fixed ones
    stay."""
    ranges, steps = inputs.ranges, inputs.steps
    moved = dict(sizes)
    free = [key for key in VARIABLES if key not in fixed]
    for key in random.sample(free, random.choice((1, 2, 3))):
        axis = key.split("_", 1)[1]
        if axis in ("finger_width_um", "length_um"):
            moved[key] = random.choice(ranges[axis])
        elif key in ("m1_fingers", "m3_fingers", "spiral_turns"):
            low, high = ranges[key]
            moved[key] = min(high, max(low, sizes[key] + random.choice((-3, -2, -1, 1, 2, 3))))
        else:
            low, high = ranges[key]
            step = steps["ohms"] if key.endswith("_ohms") else (
                steps["resistor_width_um"] if key.startswith("r") else steps[key])
            value = sizes[key] * (1 + random.gauss(0, REFINE_SIGMA))
            value = low + round((min(high, max(low, value)) - low) / step) * step
            moved[key] = round(min(high, value), 6)
    return moved


def incumbent(evaluations):
    """The trial to step from: the least feasible area, or the least summed violation while none is feasible."""
    feasible = [index for index, item in enumerate(evaluations) if item.feasible]
    if feasible:
        return min(feasible, key=lambda index: (evaluations[index].area_um2, index))
    modelled = [index for index, item in enumerate(evaluations) if item.error is None]
    if not modelled:
        raise SizingError(f"none of {len(evaluations)} trials could be drawn and modelled")
    return min(modelled, key=lambda index: (sum(max(value, 0) for value in evaluations[index].constraints.values()),
                                            index))


@dataclasses.dataclass
class Search:
    evaluations: list
    seconds: float
    sampler: str
    turns: int = None
    hand: object = None  # the hand design that is its first trial, or None
    hand_error: str = None  # why there is none


def search(inputs, evaluator, turns, trials=None, progress=print, start=None):
    """The study of one turn count: TPE, then steps from the least feasible area; start, when given and of the
    same turn count, is the first trial, and without it the turn count's hand design is."""
    hand_design, hand_error = None, None
    if start is None:
        try:
            hand_design = hand.design(evaluator, turns)
            start = hand_design.sizes
        except hand.HandError as error:
            hand_error = str(error)
    trials = inputs.study_trials if trials is None else trials
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    sampler = optuna.samplers.TPESampler(seed=inputs.seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    evaluations = []
    started = time.monotonic()

    def objective(trial):
        found = evaluator(suggest(trial, inputs, turns))
        evaluations.append(found)
        if found.error:
            # no area for a point that cannot be drawn or modelled: the trial fails and TPE leaves it out
            trial.set_user_attr("error", found.error)
            return math.nan
        for key, value in found.constraints.items():
            trial.set_constraint(key, value)
        return found.area_um2

    # the last trials step from the least feasible area found so far
    stepper = random.Random(inputs.seed)
    tpe_trials = trials - min(round(trials * inputs.study_refine / inputs.study_trials), trials - 1)

    def report(study, trial):
        done = len(evaluations)
        if done % PROGRESS_EVERY == 0 or done == trials:
            feasible = [found.area_um2 for found in evaluations if found.feasible]
            least = f"least area {min(feasible):,.0f} um2" if feasible else "none feasible yet"
            progress(f"size: {turns} turns: {done}/{trials} trials, {len(feasible)} feasible, {least}, "
                     f"{time.monotonic() - started:.0f} s")

    if start is not None and start.get("spiral_turns") == turns:
        study.enqueue_trial({key: value for key, value in start.items() if key != "spiral_turns"})
    study.optimize(objective, n_trials=tpe_trials, n_jobs=1, callbacks=[report], catch=())
    for _ in range(trials - tpe_trials):
        study.enqueue_trial({key: value for key, value in
                             step_from(evaluations[incumbent(evaluations)].sizes, inputs, stepper).items()
                             if key != "spiral_turns"})
        study.optimize(objective, n_trials=1, n_jobs=1, callbacks=[report], catch=())
    name = (f"optuna {optuna.__version__} TPESampler (multivariate, seed {inputs.seed}) for {tpe_trials} trials, "
            f"then {trials - tpe_trials} trials that each step from the least feasible area so far, or from the "
            f"least violation while none is feasible (one to three variables, continuous ones by "
            f"{REFINE_SIGMA * 100:g} percent rms, seed {inputs.seed}), one job")
    return Search(evaluations, time.monotonic() - started, name, turns, hand_design, hand_error)


def axes_of(inputs):
    """The descent's variables: the tables' axes as choices, the rest on their integer or grid steps."""
    ranges, steps = inputs.ranges, inputs.steps
    axes = []
    for key in VARIABLES:
        axis = key.split("_", 1)[1]
        if axis in ("finger_width_um", "length_um"):
            axes.append(descent.Axis(key, choices=tuple(ranges[axis])))
        elif key in ("m1_fingers", "m3_fingers", "spiral_turns"):
            axes.append(descent.Axis(key, *ranges[key]))
        else:
            step = steps["ohms"] if key.endswith("_ohms") else (
                steps["resistor_width_um"] if key.startswith("r") else steps[key])
            axes.append(descent.Axis(key, *ranges[key], step=step))
    return axes


def study_of(inputs, turns, tables, wiring_path, measured, extra, start):
    """One turn count's study in a worker of its own."""
    evaluator = Evaluator(inputs, tables, wiring_path, measured, extra)
    return search(inputs, evaluator, turns, progress=lambda line: print(line, flush=True), start=start)


def descent_of(inputs, choices, tables, wiring_path, measured, extra):
    """One descent in a worker of its own, from the best of the choices with Magic's reading. Within a level
    its trials take the estimate scaled to Magic's reading at the level's start, so that the margin does not
    switch to another capacitance where it crosses zero, and a level's result is judged with Magic's own."""
    evaluator = Evaluator(inputs, tables, wiring_path, measured, extra)
    started = time.monotonic()
    judged = [evaluator.verified(sizes) for sizes in choices]
    best = max(range(len(judged)), key=lambda index: (descent.margin_of(judged[index]), -index))
    found = descent.descend(choices[best], evaluator, axes_of(inputs), inputs.descent_cap - len(choices) + 1,
                            inputs.descent_step_um, calibrate=evaluator.calibrate, verify=evaluator.verified,
                            pairs=FINGERS)
    found.evaluations = [item for index, item in enumerate(judged) if index != best] + found.evaluations
    found.chosen = best
    found.seconds = time.monotonic() - started
    return found


@dataclasses.dataclass
class Start:
    turns: int
    index: int  # of the study's trial that the descent started from
    feasible: bool
    choices: tuple = ()  # the study's trials that the descent chose among


@dataclasses.dataclass
class Exploration:
    """Both stages of one search: the studies, the descents from their best trials, and every evaluation."""
    studies: list
    starts: list
    descents: list
    seconds: dict  # stage: wall seconds
    workers: int

    @functools.cached_property
    def evaluations(self):
        return [item for found in self.studies for item in found.evaluations] + \
            [item for found in self.descents for item in found.evaluations]

    @property
    def sampler(self):
        return self.studies[0].sampler if self.studies else "none"


# each transistor's finger width and finger count, which the descent moves together at the same total width
FINGERS = (("m1_finger_width_um", "m1_fingers"), ("m3_finger_width_um", "m3_fingers"))
# trials of least violation that a study with no feasible trial offers its descent
START_CHOICES = 8


def study_start(found, count=START_CHOICES):
    """The descent's choices in one study: its least feasible area, or its hand design where none is feasible,
    or without one its trials of least summed violation, because the study judged those with the model's
    capacitance and the descent judges them again with Magic's."""
    modelled = [index for index, item in enumerate(found.evaluations) if item.error is None]
    if not modelled:
        return None
    index = incumbent(found.evaluations)
    if found.evaluations[index].feasible:
        return Start(found.turns, index, True, (index,))
    if found.hand is not None and found.evaluations[0].error is None:
        return Start(found.turns, 0, False, (0,))
    order = sorted(modelled, key=lambda item: (sum(max(value, 0) for value in found.evaluations[item].constraints.values()),
                                               item))
    return Start(found.turns, index, False, tuple(order[:count]))


def explore(inputs, tables, wiring_path, workers, measured=None, extra=None, start=None, progress=print):
    """The studies of every turn count, then a descent from each study's best trial, one a worker."""
    context = multiprocessing.get_context("spawn")
    low, high = inputs.ranges["spiral_turns"]
    turns = list(range(low, high + 1))
    seconds = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        started = time.monotonic()
        count = len(turns)
        studies = list(pool.map(study_of, [inputs] * count, turns, [tables] * count, [wiring_path] * count,
                                [measured] * count, [extra] * count, [start] * count))
        seconds["studies"] = time.monotonic() - started
        starts = [found for found in (study_start(study) for study in studies) if found is not None]
        for study in studies:
            feasible = [item.area_um2 for item in study.evaluations if item.feasible]
            progress(f"size: study of {study.turns} turns: " + (f"least feasible area {min(feasible):,.0f} um2"
                                                                  if feasible else "no feasible trial"))
        started = time.monotonic()
        choices = [[studies[turns.index(item.turns)].evaluations[index].sizes for index in item.choices]
                   for item in starts]
        count = len(choices)
        descents = list(pool.map(descent_of, [inputs] * count, choices, [tables] * count, [wiring_path] * count,
                                 [measured] * count, [extra] * count))
        seconds["descents"] = time.monotonic() - started
        for item, found in zip(starts, descents):
            item.index = item.choices[found.chosen]
    for item, found in zip(starts, descents):
        area_words = f"{found.area_um2:,.0f} um2" if found.kept is not None else "no feasible design"
        progress(f"size: descent from the study of {item.turns} turns: {area_words}, "
                 f"{len(found.evaluations)} evaluations; {found.stop}")
    return Exploration(studies, starts, descents, seconds, workers)


def best(evaluations, count):
    """The feasible evaluations of least area, least first, one an area to the square micrometre, so that the
    candidates are different layouts; of equal areas the earlier trial is taken."""
    seen, found = set(), []
    order = sorted((index for index, item in enumerate(evaluations) if item.feasible),
                   key=lambda index: (evaluations[index].area_um2, index))
    for index in order:
        key = round(evaluations[index].area_um2)
        if key in seen:
            continue
        seen.add(key)
        found.append(index)
        if len(found) == count:
            break
    return found


def turns_of(evaluation):
    return evaluation.sizes.get("spiral_turns")


def spread_over_turns(evaluations, indices, count):
    """The first count of indices, least area first, with the best of a second turn count among them when the
    indices hold two turn counts."""
    picks = list(indices[:count])
    if len({turns_of(evaluations[index]) for index in picks}) >= 2:
        return picks
    others = [index for index in indices[count:] if turns_of(evaluations[index]) != turns_of(evaluations[picks[0]])]
    if others and picks:
        picks[-1] = others[0]
    return sorted(picks, key=lambda index: (evaluations[index].area_um2, index))


# the designs that the cube checks before enough candidates pass it
CUBE_CHECKS = 60


def pick_candidates(evaluations, count, cube_misses, checks=CUBE_CHECKS):
    """Candidates that pass the cube, least area first and from two turn counts where the feasible designs
    have two; returns (picks, [(index, misses)] of the designs that the cube rejected)."""
    order = best(evaluations, len(evaluations))
    available = {turns_of(evaluations[index]) for index in order}
    passing, rejected = [], []
    for index in order[:checks]:
        misses = cube_misses(evaluations[index])
        if misses:
            rejected.append((index, misses))
            continue
        passing.append(index)
        turns = {turns_of(evaluations[item]) for item in passing}
        if len(passing) >= count and (len(turns) >= 2 or len(available) < 2):
            break
    return spread_over_turns(evaluations, passing, count), rejected


@dataclasses.dataclass(frozen=True)
class CubeMiss:
    point: str
    reading: str
    figure: str
    value: float
    bound: float

    @property
    def text(self):
        return f"{TITLES.get(self.figure, self.figure).lower()} at {self.point}, {self.reading} spiral, is " \
               f"{self.value:.4g} against {self.bound:.4g}"


def cube_misses_of(evaluator, record):
    """Every point of the cube, at each spiral reading, where the fast model misses a row by its own margin."""
    from cicala import cube
    from cicala.corners import CubeError, load_cube

    try:
        points = load_cube(project_path(evaluator.inputs.corner_set)).points
        design = design_of(record, evaluator.inputs.path, evaluator.rppd)
        members, figures = cube.evaluate(design, points, evaluator.tables, evaluator.wiring, evaluator.kit)
    except (CubeError, DesignError, fastmodel.FastModelError, ValueError) as error:
        raise SizingError(f"the cube: {error}") from None
    found = []
    for figure, _, _ in crossings.COLUMNS:
        limit = evaluator.bounds[figure]
        bound = member_bound(limit, None, None, evaluator.inputs.margin.get(figure))
        values = np.asarray(figures[figure.split(".")[1]], float)
        if not np.all(np.isfinite(values)):
            raise SizingError(f"the cube: {figure} is not a number at some point")
        for member, value in zip(members, values):
            if not (value >= bound if limit.bound == "min" else value <= bound):
                found.append(CubeMiss(member.name, member.spiral, figure, float(value), bound))
    return found


def judged(result, evaluator):
    """Misses of an extracted candidate: the guard band at the corners, the mismatch room at the crossings,
    every mismatch sample at the plain limit, and the drawn area."""
    inputs = evaluator.inputs
    specified = {corner.name for corner in evaluator.corners if corner.kind == "spec"}
    bounds = {figure: limit for figure, limit in evaluator.bounds.items() if figure != LEVEL}
    misses = candidates.judge(result, bounds, inputs.guard, specified, inputs.crossing_guard)
    if evaluator.cases and not result.error:
        misses += candidates.judge_mismatch(result, bounds, evaluator.cases)
    limit = evaluator.area_limit
    if result.drawn_area_um2 is not None and not limit.holds(result.drawn_area_um2):
        misses.append(candidates.Miss("", AREA, result.drawn_area_um2, limit.value,
                                      f"the drawn area is {result.drawn_area_um2:,.0f} um2, against {limit.text}"))
    return misses


def smallest_passing(results, verdicts):
    """Index of the result of least drawn area with no miss, or None."""
    passing = [index for index, result in enumerate(results)
               if not verdicts[index] and result.drawn_area_um2 is not None]
    if not passing:
        return None
    return min(passing, key=lambda index: (results[index].drawn_area_um2, index))


# report

TITLES = {"ac.zt_db": "Transimpedance", "ac.bw_ghz": "Bandwidth", "ac.peaking_db": "Peaking",
          "noise.in_rms_ua": "Noise", "op.idd_ma": "Supply current", HEADROOM: "M3 headroom", AREA: "Area",
          LEVEL: "Height over the -3 dB line", RESONANCE: "Spiral self-resonance",
          "RL.length_um": "RL body length", "RF.length_um": "RF body length", "RD.length_um": "RD body length"}
SIZE_COLUMNS = (("M1", "m1"), ("M3", "m3"))


def _guard_words(guard, unit):
    if guard is None:
        return "none"
    kind, amount = guard
    return f"{amount * 100:g} percent" if kind == "relative" else f"{amount:g} {unit}"


def _limit_words(limit):
    return f"{'at least' if limit.bound == 'min' else 'at most'} {limit.value:.4g} {limit.unit}"


def inputs_lines(inputs, evaluator):
    ranges, steps = inputs.ranges, inputs.steps
    lines = [f"The inputs are `{inputs.path.name}`: a {inputs.photodiode_ff:g} fF photodiode, a "
             f"{inputs.load_ff:g} fF load, the common-source core, an {inputs.shape} spiral, and a bandwidth "
             f"target of {inputs.bandwidth_ghz:g} GHz. Every constraint is held at each of the "
             f"{len(evaluator.corners)} members of `{inputs.corner_set}`: the specification's corners "
             f"({', '.join(_members(evaluator, True))}) and the crossings ({', '.join(_members(evaluator, False))}), "
             "and each member at the three readings of the spiral: cicala's model, the slow spiral (the Greenhouse "
             "inductance) and the fast spiral (the current sheet's inductance flat across the band, and Magic's "
             "capacitance where it is larger), "
             f"{len(evaluator.members)} cases in all.",
             "",
             "| Variable | Range | Step |",
             "|---|---|---|",
             f"| finger width of M1 and M3 | {', '.join(f'{value:g}' for value in ranges['finger_width_um'])} um "
             "| the tables' axis |",
             f"| length of M1 and M3 | {', '.join(f'{value:g}' for value in ranges['length_um'])} um "
             "| the tables' axis |"]
    for key, words in (("m1_fingers", "fingers of M1"), ("m3_fingers", "fingers of M3")):
        lines.append(f"| {words} | {ranges[key][0]} to {ranges[key][1]} | 1 |")
    for prefix, name in (("rl", "RL"), ("rf", "RF"), ("rd", "RD")):
        lines.append(f"| {name} | {ranges[prefix + '_ohms'][0]:g} to {ranges[prefix + '_ohms'][1]:g} Ohm "
                     f"| {steps['ohms']:g} Ohm |")
        lines.append(f"| width of {name} | {ranges[prefix + '_width_um'][0]:g} to "
                     f"{ranges[prefix + '_width_um'][1]:g} um | {steps['resistor_width_um']:g} um |")
    lines.append(f"| spiral turns | {ranges['spiral_turns'][0]} to {ranges['spiral_turns'][1]} | 1 |")
    for key, words in (("spiral_width_um", "spiral track width w"), ("spiral_space_um", "spiral space s"),
                       ("spiral_outer_um", "spiral d_out")):
        lines.append(f"| {words} | {ranges[key][0]:g} to {ranges[key][1]:g} um | {steps[key]:g} um |")

    lines += ["", "At the specification's corners each row is held with a guard band for the layout's parasitics "
              "and mismatch. At the crossings the bandwidth and transimpedance keep a smaller room for mismatch, and "
              "the other rows are held at their limits. Where the candidates ran mismatch samples, the measured "
              "room of the next section is held instead when it is larger. At every member the fast model also "
              "keeps a margin, its largest error against extracted runs (doc/fastmodel.md). The extracted "
              "candidates are judged by the guard band and the crossings' room, without that margin, and every "
              "mismatch sample at the plain limit.", "",
              "| Figure | Limit | Guard band | Room at the crossings | Fast-model margin |", "|---|---|---|---|---|"]
    for figure in list(ROWS.values()) + [HEADROOM, LEVEL]:
        limit = evaluator.bounds[figure]
        lines.append(f"| {TITLES[figure]} | {_limit_words(limit)} | {_guard_words(inputs.guard.get(figure), limit.unit)}"
                     f" | {_guard_words(inputs.crossing_guard.get(figure), limit.unit)} | "
                     f"{_guard_words(inputs.margin.get(figure), limit.unit)} |")
    lines.append(f"| rppd body length | at least {evaluator.shortest_um:g} um (Rppd.e) | none | none | none |")
    lines += ["", "What the search holds at each member in the fast model. A spiral reading is listed only where it "
              "differs from its member.", ""]
    figures = list(ROWS.values()) + [HEADROOM, LEVEL]
    lines += ["| Member | " + " | ".join(f"{TITLES[figure]} ({evaluator.bounds[figure].unit})" for figure in figures)
              + " |", "|---|" + "---|" * len(figures)]
    for index, member in enumerate(evaluator.members):
        cells = [f"{'at least' if evaluator.bounds[figure].bound == 'min' else 'at most'} "
                 f"{evaluator.member_bounds[figure][index]:.4g}" for figure in figures]
        base = evaluator.names.index(evaluator.base[index].name)
        if index != base and all(evaluator.member_bounds[figure][index] == evaluator.member_bounds[figure][base]
                                 for figure in figures):
            continue
        lines.append(f"| {member.name} | " + " | ".join(cells) + " |")
    return lines


def _members(evaluator, specified):
    return [corner.name for corner in evaluator.corners if (corner.kind == "spec") == specified]


def sizes_table(records, headings):
    rows = (("M1 (fingers x width, L)", lambda r: _transistor_words(r["devices"]["M1"])),
            ("M3 (fingers x width, L)", lambda r: _transistor_words(r["devices"]["M3"])),
            ("RL", lambda r: _resistor_words(r["devices"]["RL"])),
            ("RF", lambda r: _resistor_words(r["devices"]["RF"])),
            ("RD", lambda r: _resistor_words(r["devices"]["RD"])),
            ("spiral (n, w, s, d_out)", lambda r: _spiral_words(r["spiral"])))
    lines = ["| Device | " + " | ".join(headings) + " |", "|---|" + "---|" * len(headings)]
    for title, words in rows:
        lines.append(f"| {title} | " + " | ".join(words(record) for record in records) + " |")
    return lines


def _transistor_words(device):
    return f"{device['fingers']} x {device['finger_width_um']:g} um, {device['length_um']:g} um"


def _resistor_words(device):
    return f"{device['ohms']:g} Ohm, {device['width_um']:g} um wide"


def _spiral_words(table):
    return f"{table['turns']}, {table['width_um']:g} um, {table['space_um']:g} um, {table['outer_um']:g} um"


@dataclasses.dataclass(frozen=True)
class Outcome:
    """What one study or one descent found: its least feasible area, or None where it found no feasible design."""
    label: str
    area_um2: float | None
    evaluations: int
    seconds: float


def study_outcome(found):
    feasible = [item.area_um2 for item in found.evaluations if item.feasible]
    return Outcome(f"{found.turns} turns", min(feasible) if feasible else None, len(found.evaluations),
                   found.seconds)


def descent_outcome(start, found):
    return Outcome(f"from the study of {start.turns} turns", found.area_um2 if found.kept is not None else None,
                   len(found.evaluations), found.seconds)


def least_of(outcomes):
    """The outcome of least area, the earlier of equal ones; None where none found a feasible design."""
    found = [(item.area_um2, index) for index, item in enumerate(outcomes) if item.area_um2 is not None]
    for area_um2, _ in found:
        if not math.isfinite(area_um2) or area_um2 <= 0:
            raise SizingError(f"an outcome's area of {area_um2} um2 is not a positive number")
    return outcomes[min(found)[1]] if found else None


def _area_words(outcome):
    return f"{outcome.area_um2:,.0f}" if outcome.area_um2 is not None else "no feasible design"


def search_lines(found, inputs):
    evaluations = found.evaluations
    feasible = sum(1 for item in evaluations if item.feasible)
    refused = sum(1 for item in evaluations if item.error and item.error.startswith("not drawn"))
    unmodelled = sum(1 for item in evaluations if item.error and item.error.startswith("fast model"))
    missed = {}
    for item in evaluations:
        if item.error is None:
            for key, value in item.constraints.items():
                if value > 0:
                    missed[key] = missed.get(key, 0) + 1
    studies = [study_outcome(study) for study in found.studies]
    lines = [f"The search ran in two stages on {found.workers} workers. The first is one study for each turn "
             f"count, {inputs.study_trials:,} trials each: {found.sampler}. It took {found.seconds['studies']:.0f} "
             "s of wall time.", "",
             "| Turns | Trials | Feasible | Least feasible area (um2) | Seconds |", "|---|---|---|---|---|"]
    for study, outcome in zip(found.studies, studies):
        count = sum(1 for item in study.evaluations if item.feasible)
        lines.append(f"| {study.turns} | {outcome.evaluations:,} | {count} | {_area_words(outcome)} | "
                     f"{outcome.seconds:.0f} |")
    lines += [""] + hand_lines(found.studies)
    lines += ["", "The second stage descends from the least feasible area of each study, or from its hand design "
              "where it has none (from its least violation where it has neither). The spiral's d_out is stepped "
              f"down on its grid, first by {inputs.descent_step_um:g} um and by twice the last step after each "
              f"level that holds, up to {descent.GROWTH} first steps, until a level finds no feasible design, "
              "and is then bisected between the least level that held and the greatest that missed under it, "
              "down to one step of the grid, where the lower end is tried once more from one step above before "
              "it stands. At each level the other variables are re-solved for the largest worst-case margin, by "
              "linear programming over the slopes of every member's constraints inside a trust region of "
              f"{descent.RADIUS[0]:g} to {descent.RADIUS[2]:g} of each range. Where those stall on a design that "
              f"misses (by less than {descent.FAR:g} of a limit, after the start), single steps to the best "
              "neighbour follow, and "
              "then each neighbouring turn count and finger width with its own linear steps, until every "
              f"constraint keeps {descent.ENOUGH * 100:g} percent, the linear steps stall on a design that holds, "
              "or nothing gains. A level that misses is tried once more with one more turn, its track and space "
              "narrowed so that the inner diameter stays, and a winding that no longer fits a level's d_out is "
              "narrowed the same way. Where that misses too, one more turn is tried once from each turn count at "
              "about the same inductance with d_out free, and the descent goes on from it where it holds with a "
              "smaller d_out. An infeasible start is first re-solved with d_out free, and with one more turn at a "
              "time while it stays infeasible. Within a level the fast spiral takes the estimate of Magic's "
              "capacitance scaled to Magic's reading at the level's start, and the level's result is judged "
              "again with Magic's own reading; a result that Magic's reading refuses is solved again from a "
              f"scale taken at itself, at most {descent.RECALIBRATIONS} times. Once the start holds, and again at "
              "the least d_out, every combination of M1's and M3's finger widths is tried at the same total "
              f"widths, from the least area up, each re-solved with {descent.REGROUP_SHARE * 100:g} percent of "
              "the evaluations, and the first that holds with less area is kept. At the least d_out the area is "
              "then lowered by linear programming steps that keep every linearised constraint at a slack of "
              f"{descent.KEEP:g}, and trimmed by single steps that keep every constraint (relative steps of "
              f"{', '.join(f'{scale:g}' for scale in descent.SCALES)}). A descent makes at most "
              f"{inputs.descent_cap:,} evaluations, of which the start may take "
              f"{descent.LEVEL_SHARES[0] * 100:g} percent, each later level {descent.LEVEL_SHARES[1] * 100:g} "
              f"percent, and {descent.FINAL_SHARE * 100:g} percent is kept for the least d_out. "
              f"percent. The descents took {found.seconds['descents']:.0f} s of wall time.", "",
              "| Start | Start trial | Start area (um2) | Levels | Least d_out (um) | Area (um2) | Evaluations | "
              "Seconds | End |", "|---|---|---|---|---|---|---|---|---|"]
    for start, run in zip(found.starts, found.descents):
        study = next(item for item in found.studies if item.turns == start.turns)
        first = study.evaluations[start.index]
        outcome = descent_outcome(start, run)
        outer = f"{run.kept.sizes[descent.OUTER]:g}" if run.kept is not None else "none"
        kind = "feasible" if start.feasible else \
            "hand design" if study.hand is not None and start.choices == (0,) else "least violation"
        lines.append(f"| {start.turns} turns, {kind} | "
                     f"{start.index} | {first.area_um2:,.0f} | {len(run.levels)} | {outer} | "
                     f"{_area_words(outcome)} | {outcome.evaluations:,} | {outcome.seconds:.0f} | {run.stop} |")
    least = least_of([descent_outcome(start, run) for start, run in zip(found.starts, found.descents)] + studies)
    lines += ["", f"Of {len(evaluations):,} evaluations in both stages, {feasible} met every constraint, "
              f"{len(evaluations) - feasible - refused - unmodelled} missed at least one, {refused} asked for a "
              f"spiral or resistor that the generator refuses, and {unmodelled} had a bias point outside the "
              "tables. A trial that misses carries its violation as its constraint values, and one that cannot be "
              "drawn or modelled fails and carries no area. "
              + (f"The least feasible area is {least.area_um2:,.0f} um2, {least.label}." if least else
                 "No evaluation met every constraint.")]
    if missed:
        lines += ["", "| Constraint | Evaluations that missed it |", "|---|---|"]
        lines += [f"| {TITLES.get(key, key)} | {count} |" for key, count in
                  sorted(missed.items(), key=lambda item: -item[1])]
    return lines


def hand_lines(studies):
    """Each study's first trial, the hand design of its turn count, with its worst margin in the fast model."""
    designed = [study for study in studies if study.hand is not None]
    lines = ["Each study's first trial is the hand design of its turn count (`cicala.hand`), so that no study "
             "starts from the record that the sizing replaces. It is made at the typical member from the tables: "
             + ("; ".join(designed[0].hand.steps[:-1]) + ". " if designed else "")
             + "Its spiral has the range's least track and space, and the least d_out that gives the held "
               "bandwidth there within the held peaking.", "",
             "| Turns | Spiral | Area (um2) | Worst margin | Worst constraint |", "|---|---|---|---|---|"]
    for study in studies:
        if study.hand is None:
            lines.append(f"| {study.turns} | none: {study.hand_error} | | | |")
            continue
        first = study.evaluations[0]
        if first.error is not None:
            lines.append(f"| {study.turns} | {study.hand.steps[-1]} | | | {first.error} |")
            continue
        worst = max(first.constraints, key=first.constraints.get)
        lines.append(f"| {study.turns} | {study.hand.steps[-1]} | {first.area_um2:,.0f} | "
                     f"{descent.margin_of(first):.3f} | {TITLES.get(worst, worst)} |")
    return lines


def candidate_lines(rank, evaluation, result, verdict, evaluator, estimate):
    head = [f"#### Candidate {rank}", ""]
    if result.error:
        return head + [f"Not judged: {result.error}"]
    lines = head + [f"Area: {estimate:,.0f} um2 estimated, {result.drawn_area_um2:,.0f} um2 drawn "
                    f"({100 * (estimate - result.drawn_area_um2) / result.drawn_area_um2:+.2f} percent). "
                    f"Extracted and simulated in {result.seconds:.0f} s.", ""]
    names = [name for name in evaluator.names if name in result.figures]
    chosen = [evaluator.names.index(name) for name in names]
    figures = {key: np.asarray(values)[chosen] for key, values in evaluation.figures.items()}
    rows = fastmodel_report.compare(names, figures, result.figures)
    lines += fastmodel_report.worst_and_misses(rows, f"Candidate {rank}'s")
    lines += ["", "Against the specification, with the guard band at its corners, and every mismatch sample:", ""]
    lines += [f"- {miss.text}" for miss in verdict] if verdict else ["Every member meets every row."]
    return lines


def rooms_lines(evaluator):
    measured = evaluator.rooms
    lines = [f"The rooms for mismatch in force were measured by `{measured.run}`. Each is the drop from the "
             "nominal to the worst of the samples of an extracted design, or three sigmas where that is larger. "
             "At a member that has one, the bandwidth and transimpedance are held at the limit plus the room "
             "where that is tighter than the guard band, and the height over the -3 dB line at "
             f"{evaluator.inputs.bandwidth_ghz:g} GHz is held at the room. A spiral reading of a member takes the "
             "member's room unless it has one of its own.", "",
             "| Case | Figure | Nominal | Worst sample | Drop | Sigma | Room |", "|---|---|---|---|---|---|---|"]
    for drop in sorted(measured.drops, key=lambda item: (item.case, item.figure)):
        sample = f"{drop.worst:.4g} (sample {drop.sample})" if drop.sample is not None else f"{drop.worst:.4g}"
        lines.append(f"| {drop.case} | {TITLES.get(drop.figure, drop.figure)} ({drop.unit}) | {drop.nominal:.4g} | "
                     f"{sample} | {drop.drop:.3g} | {drop.sigma:.3g} | {drop.room:.3g} |")
    extra = getattr(evaluator, "extra", {})
    if extra:
        lines += ["", "Raised after an earlier round, for the fast model's error at a member without samples:", ""]
        lines += [f"- {TITLES.get(figure, figure)} at {member}: {amount:.3g} more" for (member, figure), amount
                  in sorted(extra.items())]
    return lines


def bound_lines(inputs, sizes):
    """The variables of the kept design that sit on a bound of their range."""
    ranges, found = inputs.ranges, []
    for key in VARIABLES:
        axis = key.split("_", 1)[1] if key.startswith(("m1_", "m3_")) and key.split("_", 1)[1] in (
            "finger_width_um", "length_um") else key
        span = ranges[axis]
        low, high = (span[0], span[-1])
        if sizes[key] in (low, high) or math.isclose(sizes[key], low) or math.isclose(sizes[key], high):
            found.append(f"- {key} = {sizes[key]:g}, on the {'lower' if math.isclose(sizes[key], low) else 'upper'} "
                         f"bound of its range ({low:g} to {high:g})")
    return found or ["No variable of the kept design sits on a bound of its range."]


def mismatch_table(result):
    lines = ["| Case | Figure | Nominal | Worst sample | Drop | Sigma |", "|---|---|---|---|---|---|"]
    for case, drops in result.mismatch.items():
        for figure, drop in sorted(drops.items()):
            sample = f" (sample {drop.sample})" if drop.sample is not None else ""
            lines.append(f"| {case} | {TITLES.get(figure, figure)} ({drop.unit}) | {drop.nominal:.4g} | "
                         f"{drop.worst:.4g}{sample} | {drop.drop:.3g} | {drop.sigma:.3g} |")
    return lines


def round_lines(number, sizing_round, inputs):
    found, evaluator = sizing_round.found, sizing_round.evaluator
    lines = [f"### Round {number}", ""] + search_lines(found, inputs)
    if sizing_round.rejected:
        lines += ["", f"The cube rejected {len(sizing_round.rejected)} feasible designs before enough passed it:", ""]
        lines += [f"- trial {index} ({found.evaluations[index].area_um2:,.0f} um2): {len(misses)} misses, "
                  f"first {misses[0].text}" for index, misses in sizing_round.rejected[:10]]
        if len(sizing_round.rejected) > 10:
            lines.append(f"- and {len(sizing_round.rejected) - 10} more")
    picks, results, verdicts = sizing_round.picks, sizing_round.results, sizing_round.verdicts
    if not picks:
        lines += ["", "No feasible design passed the cube, so nothing was drawn."]
        modelled = [item for item in found.evaluations if item.error is None]
        if modelled:
            closest = found.evaluations[incumbent(found.evaluations)]
            lines += ["", f"The trial of least summed violation ({closest.area_um2:,.0f} um2) misses:", ""]
            lines += [f"- {words}" for words in missed_words(closest, evaluator)]
        return lines
    headings = [f"Candidate {rank}" for rank in range(1, len(picks) + 1)]
    lines += ["", "Candidates, each from the trial named, least estimated area first:", ""]
    lines += sizes_table([found.evaluations[index].record for index in picks], headings)
    lines += ["", "| Candidate | Trial | Estimated area (um2) | Drawn area (um2) | Verdict |", "|---|---|---|---|---|"]
    for rank, (index, result, verdict) in enumerate(zip(picks, results, verdicts), start=1):
        drawn = f"{result.drawn_area_um2:,.0f}" if result.drawn_area_um2 else "none"
        words = "kept" if sizing_round.kept == rank - 1 else (
            "not run: " + result.error.split(';')[0] if result.error else
            f"{len(verdict)} misses, first: {verdict[0].text}" if verdict else "passes")
        lines.append(f"| {rank} | {index} | {found.evaluations[index].area_um2:,.0f} | {drawn} | {words} |")
    if sizing_round.raised:
        lines += ["", "No candidate holds, so the next round raises these rooms:", ""]
        lines += [f"- {words}" for words in sizing_round.raised]
    return lines


def missed_words(evaluation, evaluator):
    """Each constraint that a trial misses, with the case where it misses most and the value held there."""
    words = []
    for figure, limit in evaluator.bounds.items():
        if evaluation.constraints.get(figure, 0) <= 0:
            continue
        values = np.asarray(evaluation.figures[figure.split(".")[1]], float)
        held = evaluator.member_bounds[figure]
        excess = held - values if limit.bound == "min" else values - held
        index = int(np.argmax(excess))
        words.append(f"{TITLES[figure].lower()}: {values[index]:.4g} {limit.unit} at {evaluator.names[index]}, "
                     f"against {held[index]:.4g} held there")
    for figure, value in evaluation.constraints.items():
        if figure not in evaluator.bounds and value > 0:
            words.append(f"{TITLES.get(figure, figure).lower()}: violation {value:.3g}")
    return words


def kept_lines(sizing_round, inputs, previous):
    found, evaluator = sizing_round.found, sizing_round.evaluator
    index = sizing_round.picks[sizing_round.kept]
    evaluation, result = found.evaluations[index], sizing_round.results[sizing_round.kept]
    drawn = result.drawn_area_um2
    lines = [f"Candidate {sizing_round.kept + 1} of round {sizing_round.number} is kept: {drawn:,.0f} um2 drawn, "
             f"{evaluation.area_um2:,.0f} um2 estimated "
             f"({100 * (evaluation.area_um2 - drawn) / drawn:+.2f} percent)."]
    if previous:
        lines[-1] += (f" The record that it replaces was {previous:,.0f} um2, so the area changes by "
                      f"{100 * (drawn - previous) / previous:+.1f} percent.")
    lines += ["", "Its fast-model figures against its extracted run, at every member and at sign-off's spiral "
              "corners (fast model / extracted (difference)):", ""]
    names = [name for name in evaluator.names if name in result.figures]
    chosen = [evaluator.names.index(name) for name in names]
    figures = {key: np.asarray(values)[chosen] for key, values in evaluation.figures.items()}
    rows = fastmodel_report.compare(names, figures, result.figures)
    lines += fastmodel_report.member_table(names, rows)
    lines += fastmodel_report.worst_and_misses(rows, "The kept design's")
    lines += ["", "Its 40 mismatch samples, extracted:", ""] + mismatch_table(result)
    lines += ["", "Its worst point of each row over the cube, fast model, every spiral reading:", ""]
    lines += sizing_round.cube_lines
    lines += ["", "### Bounds of the range", ""] + bound_lines(inputs, evaluation.sizes)
    lines += ["", "### The spiral's marker", "",
              "The marker sets most of the block's area, so every micrometre that it adds around the kept "
              "spiral is listed with its rule or reason (`python -m cicala.layout.spiral --overheads`).", ""]
    lines += drawing.overhead_lines(drawing.geometry_of(evaluation.record["spiral"], inputs.path))
    return lines


def report(inputs, evaluator, rounds, command, provenance, timings, record, previous=None):
    lines = [f"<!-- Generated by make size ({command}); do not edit. -->",
             f"# Sizing of {inputs.name}",
             "",
             "`cicala.optimise` looks for the least-area tia that meets the specification at every member of the "
             "corner set, each at the three readings of the spiral. The fast model (doc/fastmodel.md) gives a "
             "design's figures at all members in one solve, and the area is the estimate of the top cell's "
             "bounding box from the generator's marker and the core's placement (`cicala.area`). The search runs "
             "in two stages: an optuna study for each turn count, then a deterministic descent of the spiral's "
             "d_out from the best trial of each study. The best feasible designs that also pass every point of "
             "the cube in the fast model "
             "are then drawn, extracted by Magic through `signoff extract`, composed with the spiral model, and "
             "run with `signoff sim` at every member, with 40 mismatch samples at the cases of sign-off's "
             "mismatch rows. The smallest one that meets every row, with its guard band at the specification's "
             "corners, and every mismatch sample, is kept. When none does, the rooms of the members that missed "
             "are raised to what the candidates showed and the search runs again.",
             "", "## Inputs", ""]
    lines += inputs_lines(inputs, evaluator)
    lines += ["", "## Rooms for mismatch", ""] + rooms_lines(rounds[0].evaluator)
    lines += ["", "## Rounds", ""]
    for number, sizing_round in enumerate(rounds, start=1):
        lines += round_lines(number, sizing_round, inputs) + [""]
    last = rounds[-1]
    lines += ["## Kept design", ""]
    if last.kept is None:
        lines += ["No candidate holds after the last round, so no record was written."]
    else:
        lines += [f"It is written to `{record}`.", ""] + kept_lines(last, inputs, previous)
        lines += ["", "### Every candidate of the last round", ""]
        for rank, (index, result, verdict) in enumerate(zip(last.picks, last.results, last.verdicts), start=1):
            lines += [""] + candidate_lines(rank, last.found.evaluations[index], result, verdict, last.evaluator,
                                            last.found.evaluations[index].area_um2)

    lines += ["", "## Run", "",
              f"Commit {provenance[0]}, {provenance[1]}, `{command}`. Tables {inputs_tables(evaluator)}, wiring "
              f"estimate {evaluator.wiring.source().replace(str(ROOT) + '/', '')}. In the studies the fast spiral "
              "first takes the estimate of Magic's capacitance from the drawn TopMetal2 "
              f"({SHUNT_ESTIMATE}, {100 * evaluator.estimate.rms:.1f} percent rms and "
              f"{100 * evaluator.estimate.worst:.1f} percent at worst on spirals held out of its fit), and a trial "
              "that then meets every constraint is solved again with Magic's reading of its drawn spiral. A "
              "descent starts from Magic's reading; within a level its trials take the estimate scaled to Magic's "
              "reading at the level's start, and the level's result is judged with Magic's own.", "",
              "| Step | Seconds |", "|---|---|"]
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in timings.items()]
    return "\n".join(lines) + "\n"


def inputs_tables(evaluator):
    return f"{evaluator.tables.relative_to(ROOT) if evaluator.tables.is_relative_to(ROOT) else evaluator.tables}"


# command line

def write_candidates(inputs, found, picks, folder, header):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for rank, index in enumerate(picks, start=1):
        path = folder / f"{inputs.name}_candidate{rank}.toml"
        path.write_text(record_text(found.evaluations[index].record,
                                    header + [f"candidate {rank}, trial {index}"]))
        paths.append(path)
    return paths


ROUNDS = 3


@dataclasses.dataclass
class Round:
    number: int
    evaluator: Evaluator
    found: Search
    picks: list
    rejected: list
    results: list = dataclasses.field(default_factory=list)
    verdicts: list = dataclasses.field(default_factory=list)
    kept: int = None
    raised: list = dataclasses.field(default_factory=list)
    cube_lines: list = dataclasses.field(default_factory=list)


def measured_drops(results):
    """The greatest drop of each case and figure over the candidates."""
    return rooms.greatest(drop for result in results for drops in result.mismatch.values()
                          for drop in drops.values())


def missing_mismatch(results, cases):
    """Words for the first candidate that ran but left a case without its mismatch report, or None."""
    for rank, result in enumerate(results, start=1):
        if result.error and result.error.startswith("mismatch"):
            return f"candidate {rank}: {result.error}"
        if not result.error:
            absent = [case for case in cases if not result.mismatch.get(case)]
            if absent:
                return f"candidate {rank} has no mismatch report at {', '.join(absent)}"
    return None


def raised_rooms(sizing_round):
    """The measured rooms and the extra rooms of the next round, and words for each that was raised: a case
    where a mismatch sample missed takes the greatest drop of the candidates, and a member whose nominal run
    missed takes the fast model's greatest overestimate there on top."""
    evaluator = sizing_round.evaluator
    drops = {(drop.case, drop.figure): drop for drop in evaluator.rooms.drops}
    extra, words = dict(evaluator.extra), []
    measured = {(drop.case, drop.figure): drop for drop in measured_drops(sizing_round.results)}
    sampled = {miss.member for verdict in sizing_round.verdicts for miss in verdict
               if miss.member and "sample" in miss.text}
    for (case, figure), drop in sorted(measured.items()):
        if case in sampled and ((case, figure) not in drops or drop.room > drops[(case, figure)].room):
            before = drops[(case, figure)].room if (case, figure) in drops else 0.0
            drops[(case, figure)] = drop
            words.append(f"{TITLES.get(figure, figure)} at {case}: room {before:.3g} to {drop.room:.3g} {drop.unit}")
    nominal = {(miss.member, miss.figure) for verdict in sizing_round.verdicts for miss in verdict
               if miss.member and miss.figure and "sample" not in miss.text and miss.figure != AREA}
    for member, figure in sorted(nominal):
        if member not in evaluator.names:
            continue
        index, key = evaluator.names.index(member), figure.split(".")[1]
        sense = 1 if evaluator.bounds[figure].bound == "min" else -1
        over = max((sense * (float(sizing_round.found.evaluations[pick].figures[key][index])
                             - result.figures[member][figure])
                    for pick, result in zip(sizing_round.picks, sizing_round.results)
                    if not result.error and member in result.figures), default=0.0)
        if over > 0:
            extra[(member, figure)] = extra.get((member, figure), 0.0) + over
            words.append(f"{TITLES.get(figure, figure)} at {member}: {over:.3g} more, the fast model's greatest "
                         "overestimate there")
    return rooms.Rooms(None, evaluator.rooms.run + ", raised by the candidates of round "
                       f"{sizing_round.number}", tuple(drops.values())), extra, words


def none_holds(sizing_round):
    """Words for the sizing's error: the member, the row and the worst sample of the smallest candidate."""
    for rank, verdict in enumerate(sizing_round.verdicts, start=1):
        sampled = [miss for miss in verdict if "sample" in miss.text]
        first = sampled[0] if sampled else (verdict[0] if verdict else None)
        if first is not None:
            return f"candidate {rank}: {first.text}"
    return "no candidate was drawn"


def cube_table(evaluator, record):
    from cicala import cube

    design = design_of(record, evaluator.inputs.path, evaluator.rppd)
    points = cube.load_cube(project_path(evaluator.inputs.corner_set)).points
    members, figures = cube.evaluate(design, points, evaluator.tables, evaluator.wiring, evaluator.kit)
    found = cube.rows(members, figures, evaluator.bounds)
    lines = ["| Row | Limit | Worst | Point |", "|---|---|---|---|"]
    for row in found:
        member, value = row.picks["all"]
        lines.append(f"| {row.title} | {row.limit.text} | {value:.{row.decimals}f} | {cube.label(member)} |")
    return lines


def size(inputs, options, build, header, progress=print, start=None):
    """The rounds of a sizing, the last with its kept candidate or none; each search's first trial is start."""
    evaluator = Evaluator(inputs, options.tables, options.wiring)
    rounds = []
    for number in range(1, ROUNDS + 1):
        progress(f"size: round {number}, {inputs.study_trials} trials a turn count, target "
                 f"{inputs.bandwidth_ghz:g} GHz")
        found = explore(inputs, options.tables, options.wiring, options.workers, evaluator.rooms, evaluator.extra,
                        start, progress)
        picks, rejected = pick_candidates(found.evaluations, inputs.candidates,
                                          lambda item: cube_misses_of(evaluator, item.record))
        sizing_round = Round(number, evaluator, found, picks, rejected)
        rounds.append(sizing_round)
        if not picks:
            progress(f"size: round {number}: no feasible design passes the cube")
            break

        folder = build / f"round{number}"
        records = write_candidates(inputs, found, picks, folder / "records", header + [f"round {number}"])
        progress(f"size: drawing, extracting and simulating {len(records)} candidates")
        sizing_round.results = candidates.check_all(records, folder, options.workers, str(inputs.corner_set),
                                                    cases=evaluator.cases)
        missing = missing_mismatch(sizing_round.results, evaluator.cases)
        if missing:
            raise SizingError(f"round {number}: {missing}")
        sizing_round.verdicts = [judged(result, evaluator) for result in sizing_round.results]
        sizing_round.kept = smallest_passing(sizing_round.results, sizing_round.verdicts)
        for rank, (result, verdict) in enumerate(zip(sizing_round.results, sizing_round.verdicts), start=1):
            state = "passes" if not verdict else f"{len(verdict)} misses, first: {verdict[0].text}"
            area_text = f"{result.drawn_area_um2:,.0f} um2 drawn" if result.drawn_area_um2 else "not drawn"
            progress(f"size: round {number}, candidate {rank}: {area_text}, {state}")
        if sizing_round.kept is not None:
            record = found.evaluations[picks[sizing_round.kept]].record
            misses = cube_misses_of(evaluator, record)
            if misses:
                raise SizingError(f"the kept candidate misses the cube: {misses[0].text}")
            sizing_round.cube_lines = cube_table(evaluator, record)
            break
        if number < ROUNDS:
            measured, extra, sizing_round.raised = raised_rooms(sizing_round)
            if not sizing_round.raised:
                break
            evaluator = Evaluator(inputs, options.tables, options.wiring, measured, extra)
    return rounds


# make benchmark's section of the sizing report, which a sizing carries over as it stands
SEED_SPREAD = "## Seed spread"


def section_of(text, heading):
    """The lines of a report's section from its heading to the next heading of its level, or []."""
    lines = text.split("\n")
    if heading not in lines:
        return []
    start = lines.index(heading)
    level = heading.split(" ")[0] + " "
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(level)), len(lines))
    return lines[start:end]


def previous_area(inputs, record):
    """The estimated area of the record that a sizing replaces, or None."""
    path = project_path(record)
    if not path.is_file():
        return None
    try:
        return area.estimate(load_design(path)).area_um2
    except (DesignError, area.AreaError, OSError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.optimise", description="Size tia for least area.")
    parser.add_argument("inputs")
    parser.add_argument("--bandwidth", type=float, help="bandwidth target in GHz (default: the inputs')")
    parser.add_argument("--tables", default=TABLES)
    parser.add_argument("--wiring", default=WIRING)
    parser.add_argument("--build", default="build/size")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--record", help="sized record to write (default designs/NAME.sized.toml)")
    parser.add_argument("--doc", help="report to write")
    parser.add_argument("--rooms", help="write the last candidates' mismatch drops here, for the next sizing")
    options = parser.parse_args(argv)
    command = "python -m cicala.optimise " + " ".join(sys.argv[1:] if argv is None else argv)
    timings = {}

    try:
        started = time.monotonic()
        inputs = load_inputs(project_path(options.inputs), options.bandwidth)
        provenance = crossings.provenance()
        record = options.record or f"designs/{inputs.name}.sized.toml"
        previous = previous_area(inputs, record)
        header = [f"Generated by make size ({command}); do not edit.", f"commit {provenance[0]}, {provenance[1]}"]
        build = project_path(options.build) / inputs.name
        # No study starts from the record that this sizing replaces, so that a fresh clone gives the same answer.
        rounds = size(inputs, options, build, header, progress=lambda line: print(line, flush=True))
        timings["whole sizing"] = time.monotonic() - started
        for sizing_round in rounds:
            timings[f"round {sizing_round.number}, studies"] = sizing_round.found.seconds["studies"]
            timings[f"round {sizing_round.number}, descents"] = sizing_round.found.seconds["descents"]
            timings[f"round {sizing_round.number}, candidates"] = sum(result.seconds for result in sizing_round.results)
        last = rounds[-1]
        if options.doc:
            path = project_path(options.doc)
            carried = section_of(path.read_text() if path.is_file() else "", SEED_SPREAD)
            path.write_text(report(inputs, rounds[0].evaluator, rounds, command, provenance, timings, record,
                                   previous) + ("\n" + "\n".join(carried) + "\n" if carried else ""))
        if options.rooms and last.results:
            measured = measured_drops(last.results)
            project_path(options.rooms).write_text(rooms.rooms_text(
                measured, f"{command}, round {last.number}, on commit {provenance[0]}, {provenance[1]}",
                [f"Generated by make size ({command}); do not edit.",
                 "The drop from the nominal to the worst of the mismatch samples of the last extracted candidates,",
                 "the greatest of the candidates at each case, and the room that the next sizing keeps for it."]))
        if not last.picks:
            missed = {}
            for item in last.found.evaluations:
                for key, value in (item.constraints or {}).items():
                    missed[key] = missed.get(key, 0) + (value > 0)
            common = max(missed.items(), key=lambda item: item[1]) if missed else ("none", 0)
            raise SizingError(f"round {last.number}: no trial of {len(last.found.evaluations)} met every "
                              f"constraint and the cube in the fast model; {common[0]} was missed most often "
                              f"({common[1]} trials); nothing written")
        if last.kept is None:
            raise SizingError(f"after {len(rounds)} rounds none of the candidates holds, {none_holds(last)}; "
                              "no record written")
        kept_record = last.found.evaluations[last.picks[last.kept]].record
        path = project_path(record)
        path.write_text(record_text(kept_record, header + [
            f"round {last.number}, candidate {last.kept + 1} of {len(last.picks)}, trial {last.picks[last.kept]}"]))
        print(f"size: kept round {last.number}, candidate {last.kept + 1}, "
              f"{last.results[last.kept].drawn_area_um2:,.0f} um2; wrote {path}")
        print("size: seconds: " + "; ".join(f"{step} {seconds:.0f}" for step, seconds in timings.items()))
    except (SizingError, candidates.CandidateError, crossings.CrossingsError, KitError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
