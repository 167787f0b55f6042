"""Least-area sizing of tia: optuna over the fast model at every member of the corner set, then the best
feasible designs drawn, extracted and simulated, and the smallest that holds its guard bands kept."""

import argparse
import dataclasses
import math
import random
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import optuna

from cicala import area, candidates, crossings, fastmodel, fastmodel_report, wiring
from cicala.corners import CornerError, load_corner_set
from cicala.design import DesignError, design_of
from cicala.kit import KitError, load_kit, read_rppd
from cicala.layout import spiral as drawing

ROOT = Path(__file__).resolve().parents[2]
WIRING = "designs/wiring.toml"
TABLES = "build/tables"

# the specification's rows that the sizing holds, by name
ROWS = {"transimpedance": "ac.zt_db", "bandwidth": "ac.bw_ghz", "peaking": "ac.peaking_db",
        "noise": "noise.in_rms_ua", "supply_current": "op.idd_ma"}
AREA = "tia.area_um2"
HEADROOM = crossings.HEADROOM_FIGURE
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
    trials: int
    refine: int  # the last trials, which step from the least feasible area
    candidates: int
    guard: dict  # figure: (kind, amount), at the specification's corners
    crossing_guard: dict  # at the crossings, for mismatch
    margin: dict
    headroom_v: float
    ranges: dict
    steps: dict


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
    for row, figure in ROWS.items():
        if not every and row not in table:
            continue
        entry = _need(table, row, where, path)
        if not isinstance(entry, dict) or len(entry) != 1 or next(iter(entry)) not in candidates.GUARD_KINDS:
            raise SizingError(f"{path}: [{where}] {row} must be {{ relative = X }} or {{ absolute = X }}")
        kind, amount = next(iter(entry.items()))
        amount = _number(amount, f"[{where}] {row}", path)
        if amount < 0:
            raise SizingError(f"{path}: [{where}] {row} is negative")
        found[figure] = (kind, amount)
    unknown = sorted(set(table) - set(ROWS))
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
    if checked["spiral_turns"][0] < 2 or checked["spiral_turns"][1] > 6:
        raise SizingError(f"{path}: [range] spiral_turns {list(checked['spiral_turns'])} is outside the "
                          "generator's 2 to 6 turns")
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
    trials = _number(_need(search, "trials", "[optimiser]", path), "[optimiser] trials", path, integer=True)
    count = _number(_need(search, "candidates", "[optimiser]", path), "[optimiser] candidates", path, integer=True)
    refine = _number(_need(search, "refine", "[optimiser]", path), "[optimiser] refine", path, integer=True)
    if trials < 1 or count < 1:
        raise SizingError(f"{path}: [optimiser] needs at least one trial and one candidate")
    if not 0 <= refine < trials:
        raise SizingError(f"{path}: [optimiser] refine = {refine} is not from 0 to under the {trials} trials")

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

    return Inputs(path, str(_need(table, "name", "the inputs", path)), kit_name, photodiode, load,
                  Path(_need(table, "corner_set", "the inputs", path)), Path(_need(table, "limits", "the inputs", path)),
                  target, core, shape, sampler,
                  _number(_need(search, "seed", "[optimiser]", path), "[optimiser] seed", path, integer=True),
                  trials, refine, count, _guards(_need(table, "guard", "the inputs", path), "guard", path),
                  _guards(_need(table, "crossing_guard", "the inputs", path), "crossing_guard", path, every=False),
                  _guards(_need(table, "model_margin", "the inputs", path), "model_margin", path), headroom,
                  checked, {key: float(steps[key]) for key in STEP_KEYS})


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
    error: str = None

    @property
    def feasible(self):
        return self.error is None and all(value <= 0 for value in self.constraints.values())


class Evaluator:
    """The fast model and the area estimate of points of the range, with the tables and spirals read once."""

    def __init__(self, inputs, tables=TABLES, wiring_path=WIRING):
        self.inputs = inputs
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
        self.bounds = bounds_of(inputs)
        # the guard band at the specification's corners, room for mismatch at the crossings
        self.held = {figure: held(limit, inputs.guard.get(figure), inputs.margin.get(figure))
                     for figure, limit in self.bounds.items()}
        self.crossing_held = {figure: held(limit, inputs.crossing_guard.get(figure), inputs.margin.get(figure))
                              for figure, limit in self.bounds.items()}
        self.area_limit = area_limit(inputs)
        self.specified = np.array([corner.kind == "spec" for corner in self.corners])
        if not self.specified.any():
            raise SizingError(f"{inputs.corner_set}: no member of kind spec")
        self.shortest_um = self.kit.drc_rule("Rppd_e")
        self.cache = {}

    @property
    def names(self):
        return [corner.name for corner in self.corners]

    def __call__(self, sizes):
        record = record_of(self.inputs, sizes)
        found = Evaluation(sizes, record)
        try:
            design = design_of(record, self.inputs.path, self.rppd)
            found.area_um2 = area.estimate(design).area_um2
            circuit = fastmodel.prepare(design, self.corners, self.tables, self.wiring, self.kit, self.cache)
            figures, _ = fastmodel.solve(circuit)
        except (DesignError, area.AreaError, ValueError) as error:
            found.error = f"not drawn: {error}"
            return found
        except fastmodel.FastModelError as error:
            found.error = f"fast model: {error}"
            return found
        found.figures = figures
        found.constraints = {figure: split_violation(limit, self.crossing_held[figure],
                                                     figures[figure.split(".")[1]], self.specified)
                             for figure, limit in self.held.items()}
        found.constraints[AREA] = violation(self.area_limit, [found.area_um2])
        for name in ("RL", "RF", "RD"):
            shortest = self.shortest_um
            found.constraints[f"{name}.length_um"] = (shortest - design.resistors[name].length_um) / shortest
        return found


# search

def suggest(trial, inputs):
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
    sizes["spiral_turns"] = trial.suggest_int("spiral_turns", *ranges["spiral_turns"])
    for key in ("spiral_width_um", "spiral_space_um", "spiral_outer_um"):
        sizes[key] = trial.suggest_float(key, *ranges[key], step=steps[key])
    return {key: round(value, 6) if isinstance(value, float) else value for key, value in sizes.items()}


def step_from(sizes, inputs, random):
    """A neighbour of sizes: one to three variables moved by a small step, inside their ranges."""
    ranges, steps = inputs.ranges, inputs.steps
    moved = dict(sizes)
    for key in random.sample(VARIABLES, random.choice((1, 2, 3))):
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


def search(inputs, evaluator, trials=None, progress=print):
    trials = inputs.trials if trials is None else trials
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    sampler = optuna.samplers.TPESampler(seed=inputs.seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    evaluations = []
    started = time.monotonic()

    def objective(trial):
        found = evaluator(suggest(trial, inputs))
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
    tpe_trials = trials - min(round(trials * inputs.refine / inputs.trials), trials - 1)

    def report(study, trial):
        done = len(evaluations)
        if done % PROGRESS_EVERY == 0 or done == trials:
            feasible = [found.area_um2 for found in evaluations if found.feasible]
            least = f"least area {min(feasible):,.0f} um2" if feasible else "none feasible yet"
            progress(f"size: {done}/{trials} trials, {len(feasible)} feasible, {least}, "
                     f"{time.monotonic() - started:.0f} s")

    study.optimize(objective, n_trials=tpe_trials, n_jobs=1, callbacks=[report], catch=())
    for _ in range(trials - tpe_trials):
        study.enqueue_trial(step_from(evaluations[incumbent(evaluations)].sizes, inputs, stepper))
        study.optimize(objective, n_trials=1, n_jobs=1, callbacks=[report], catch=())
    name = (f"optuna {optuna.__version__} TPESampler (multivariate, seed {inputs.seed}) for {tpe_trials} trials, "
            f"then {trials - tpe_trials} trials that each step from the least feasible area so far, or from the "
            f"least violation while none is feasible (one to three variables, continuous ones by "
            f"{REFINE_SIGMA * 100:g} percent rms, seed {inputs.seed}), one job")
    return Search(evaluations, time.monotonic() - started, name)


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


def judged(result, evaluator):
    """Misses of an extracted candidate: the guard band at the corners, the mismatch room at the crossings,
    and the drawn area."""
    inputs = evaluator.inputs
    specified = {corner.name for corner in evaluator.corners if corner.kind == "spec"}
    misses = candidates.judge(result, evaluator.bounds, inputs.guard, specified, inputs.crossing_guard)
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
             f"({', '.join(_members(evaluator, True))}) and the crossings ({', '.join(_members(evaluator, False))}).",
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

    lines += ["", "At the specification's corners each row is held with a guard band, which leaves room for "
              "mismatch, since sign-off holds the transimpedance and bandwidth over 40 mismatch samples at tt. "
              "At the crossings each row is held at the specification's limit, which sign-off applies there once "
              "a crossing is a corner of its configuration. At every member the fast model also keeps a margin, "
              "its largest error against extracted runs (doc/fastmodel.md). The extracted candidates are "
              "judged the same way without that margin.", "",
              "| Figure | Limit | Guard band | Fast-model margin | Held at the corners | Held at the crossings |",
              "|---|---|---|---|---|---|"]
    for figure in list(ROWS.values()) + [HEADROOM]:
        limit = evaluator.bounds[figure]
        lines.append(f"| {TITLES[figure]} | {_limit_words(limit)} | {_guard_words(inputs.guard.get(figure), limit.unit)}"
                     f" | {_guard_words(inputs.margin.get(figure), limit.unit)} | "
                     f"{_limit_words(evaluator.held[figure])} | {_limit_words(evaluator.crossing_held[figure])} |")
    lines.append(f"| rppd body length | at least {evaluator.shortest_um:g} um (Rppd.e) | none | none | "
                 f"at least {evaluator.shortest_um:g} um | at least {evaluator.shortest_um:g} um |")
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
    lines = [f"The search was {found.sampler}. It took {found.seconds:.0f} s for {len(evaluations):,} trials: "
             f"{feasible} met every constraint, {len(evaluations) - feasible - refused - unmodelled} missed at "
             f"least one, {refused} asked for a spiral or resistor that the generator refuses, and {unmodelled} "
             "had a bias point outside the tables. A trial that misses carries its violation as its constraint "
             "values, and one that cannot be drawn or modelled fails and carries no area."]
    if missed:
        lines += ["", "| Constraint | Trials that missed it |", "|---|---|"]
        lines += [f"| {TITLES.get(key, key)} | {count} |" for key, count in
                  sorted(missed.items(), key=lambda item: -item[1])]
    return lines


def candidate_lines(rank, evaluation, result, verdict, names, estimate):
    head = [f"### Candidate {rank}", ""]
    if result.error:
        return head + [f"Not judged: {result.error}"]
    lines = head + [f"Area: {estimate:,.0f} um2 estimated, {result.drawn_area_um2:,.0f} um2 drawn "
                    f"({100 * (estimate - result.drawn_area_um2) / result.drawn_area_um2:+.2f} percent). "
                    f"Extracted and simulated in {result.seconds:.0f} s.", ""]
    rows = fastmodel_report.compare(names, evaluation.figures, result.figures)
    lines += ["Each cell gives the fast model, the extracted run and their difference.", ""]
    lines += fastmodel_report.member_table(names, rows)
    lines += fastmodel_report.worst_and_misses(rows, f"Candidate {rank}'s")
    lines += ["", "Against the specification, with the guard band at its corners:", ""]
    lines += [f"- {miss.text}" for miss in verdict] if verdict else ["Every member meets every row."]
    return lines


def report(inputs, evaluator, found, picks, results, verdicts, kept, command, provenance, timings, record):
    lines = [f"<!-- Generated by make size ({command}); do not edit. -->",
             f"# Sizing of {inputs.name}",
             "",
             "`cicala.optimise` looks for the least-area tia that meets the specification at every member of the "
             "corner set. optuna proposes sizes, the fast model (doc/fastmodel.md) gives each trial's figures at "
             "all members in one solve, and the area is the estimate of the top cell's bounding box from the "
             "generator's marker and the core's placement (`cicala.area`). The best feasible trials are then "
             "drawn, extracted by Magic through `signoff extract`, composed with the spiral model, and run with "
             "`signoff sim` at every member. The smallest one that meets every row, with its guard band at the "
             "specification's corners, is kept.",
             "", "## Inputs", ""]
    lines += inputs_lines(inputs, evaluator)
    lines += ["", "## Search", ""] + search_lines(found, inputs)

    lines += ["", "## Candidates", ""]
    headings = [f"Candidate {rank}" for rank in range(1, len(picks) + 1)]
    lines += sizes_table([found.evaluations[index].record for index in picks], headings)
    lines += ["", "| Candidate | Trial | Estimated area (um2) | Drawn area (um2) | Verdict |", "|---|---|---|---|---|"]
    for rank, (index, result, verdict) in enumerate(zip(picks, results, verdicts), start=1):
        drawn = f"{result.drawn_area_um2:,.0f}" if result.drawn_area_um2 else "none"
        words = "kept" if kept == rank - 1 else ("not run: " + result.error.split(';')[0] if result.error
                                                 else f"{len(verdict)} misses" if verdict else "passes")
        lines.append(f"| {rank} | {index} | {found.evaluations[index].area_um2:,.0f} | {drawn} | {words} |")
    if kept is None:
        lines += ["", "No candidate meets every row after extraction, so no record was written."]
    else:
        drawn, estimated = results[kept].drawn_area_um2, found.evaluations[picks[kept]].area_um2
        lines += ["", f"Candidate {kept + 1} is kept and written to `{record}`: {drawn:,.0f} um2 drawn, "
                  f"{estimated:,.0f} um2 estimated ({100 * (estimated - drawn) / drawn:+.2f} percent)."]
    for rank, (index, result, verdict) in enumerate(zip(picks, results, verdicts), start=1):
        lines += [""] + candidate_lines(rank, found.evaluations[index], result, verdict, evaluator.names,
                                        found.evaluations[index].area_um2)

    lines += ["", "## Run", "",
              f"Commit {provenance[0]}, {provenance[1]}, `{command}`. Tables {inputs_tables(evaluator)}, wiring "
              f"estimate {evaluator.wiring.source().replace(str(ROOT) + '/', '')}.", "",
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
    options = parser.parse_args(argv)
    command = "python -m cicala.optimise " + " ".join(sys.argv[1:] if argv is None else argv)
    timings = {}

    try:
        started = time.monotonic()
        inputs = load_inputs(project_path(options.inputs), options.bandwidth)
        evaluator = Evaluator(inputs, options.tables, options.wiring)
        provenance = crossings.provenance()
        timings["inputs and tables read"] = time.monotonic() - started

        print(f"size: {inputs.name}, {inputs.trials} trials, target {inputs.bandwidth_ghz:g} GHz", flush=True)
        found = search(inputs, evaluator, progress=lambda line: print(line, flush=True))
        timings["trials"] = found.seconds
        picks = best(found.evaluations, inputs.candidates)
        if not picks:
            missed = {}
            for item in found.evaluations:
                for key, value in (item.constraints or {}).items():
                    missed[key] = missed.get(key, 0) + (value > 0)
            common = max(missed.items(), key=lambda item: item[1]) if missed else ("none", 0)
            raise SizingError(f"no trial of {len(found.evaluations)} met every constraint in the fast model; "
                              f"{common[0]} was missed most often ({common[1]} trials); nothing written")

        started = time.monotonic()
        build = project_path(options.build) / inputs.name
        header = [f"Generated by make size ({command}); do not edit.", f"commit {provenance[0]}, {provenance[1]}"]
        records = write_candidates(inputs, found, picks, build / "records", header)
        print(f"size: drawing, extracting and simulating {len(records)} candidates", flush=True)
        results = candidates.check_all(records, build, options.workers, str(inputs.corner_set))
        verdicts = [judged(result, evaluator) for result in results]
        timings["candidates drawn, extracted and simulated"] = time.monotonic() - started
        kept = smallest_passing(results, verdicts)

        for rank, (result, verdict) in enumerate(zip(results, verdicts), start=1):
            state = "passes" if not verdict else f"{len(verdict)} misses, first: {verdict[0].text}"
            area_text = f"{result.drawn_area_um2:,.0f} um2 drawn" if result.drawn_area_um2 else "not drawn"
            print(f"size: candidate {rank}: {area_text}, {state}", flush=True)
        record = options.record or f"designs/{inputs.name}.sized.toml"
        if options.doc:
            project_path(options.doc).write_text(report(inputs, evaluator, found, picks, results, verdicts, kept,
                                                        command, provenance, timings, record))
        if kept is None:
            raise SizingError(f"none of the {len(picks)} candidates meets every row with its guard band after "
                              "extraction; no record written")
        record = project_path(record)
        record.write_text(record_text(found.evaluations[picks[kept]].record,
                                      header + [f"candidate {kept + 1} of {len(picks)}, trial {picks[kept]}"]))
        print(f"size: kept candidate {kept + 1}, {results[kept].drawn_area_um2:,.0f} um2; wrote {record}")
        print("size: seconds: " + "; ".join(f"{step} {seconds:.0f}" for step, seconds in timings.items()))
    except (SizingError, candidates.CandidateError, crossings.CrossingsError, KitError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
