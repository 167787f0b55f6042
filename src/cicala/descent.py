"""Deterministic descent of the spiral's outer diameter. From a start design, d_out is stepped down on its grid
while the other variables are re-solved for the largest worst-case margin, by linear programming steps over the
linearised constraints and single steps to a neighbour where those stall. The descent ends at the least d_out
where a feasible design is found, and a last pass trims the area there."""

import dataclasses
import math

import numpy as np
from scipy import optimize

OUTER = "spiral_outer_um"
TURNS = "spiral_turns"
# relative steps of the least-area trim, coarse to fine
SCALES = (0.12, 0.04, 0.01)
# the trust region of the linear steps, least, first and greatest, as a fraction of each range
RADIUS = (0.004, 0.1, 0.3)
# the steps that measure a slope, as a fraction of the range, the finer one where the coarse one stalls
PROBES = (0.02, 0.004)
# slope measurements that a discrete neighbour gets before it is judged
DISCRETE_ROUNDS = 3
# the share of a descent's evaluations that one level may make: the start, re-solved with d_out free where
# it misses, and each level after it
LEVEL_SHARES = (0.4, 0.2)
# a re-solve stops once every constraint keeps this much, as a fraction of its limit
ENOUGH = 0.01
# the least gain in margin that counts as a move
GAIN = 1e-6


class DescentError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Axis:
    """One variable: a list of choices, or a range with its integer or grid steps."""
    name: str
    low: float = None
    high: float = None
    step: float = None
    choices: tuple = None

    def snap(self, value):
        value = min(self.high, max(self.low, value))
        if self.step is None:
            return int(round(value))
        return round(self.low + round((value - self.low) / self.step) * self.step, 6)

    def moves(self, value, scale):
        """The neighbours of value at one relative scale, the lower first; at least one step each way."""
        if self.choices is not None:
            index = self.choices.index(value)
            return [self.choices[item] for item in (index - 1, index + 1) if 0 <= item < len(self.choices)]
        unit = 1 if self.step is None else self.step
        reach = max(unit, abs(value) * scale)
        found = []
        for target in (value - reach, value + reach):
            moved = self.snap(target)
            if moved != value and moved not in found:
                found.append(moved)
        return found


def margin_of(evaluation):
    """The worst-case margin: the least slack of any constraint, as a fraction of its limit; minus infinity for
    a design that cannot be drawn or modelled."""
    if evaluation.error is not None or not evaluation.constraints:
        return -math.inf
    return -max(evaluation.constraints.values())


class Runner:
    """Evaluations of one descent, each design once, up to a cap."""

    def __init__(self, evaluate, cap):
        if cap < 1:
            raise DescentError(f"a cap of {cap} evaluations")
        self.evaluate, self.cap = evaluate, cap
        # the cap of the step under way, never over the whole cap
        self.limit = cap
        self.seen = {}
        self.evaluations = []

    def allow(self, share):
        """Let the next step make at most this share of the whole cap."""
        self.limit = min(self.cap, len(self.evaluations) + max(1, round(share * self.cap)))

    @property
    def spent(self):
        return len(self.evaluations) >= min(self.cap, self.limit)

    def __call__(self, sizes):
        key = tuple(sorted(sizes.items()))
        if key not in self.seen:
            if self.spent:
                return None
            found = self.evaluate(dict(sizes))
            self.seen[key] = found
            self.evaluations.append(found)
        return self.seen[key]


def _constraints(evaluation, keys):
    return np.array([evaluation.constraints[key] for key in keys], float)


def slopes(best, axes, runner, probe=None):
    """Each constraint's slope along each axis over the axis' whole range, by a forward step of the probe's
    fraction of the range, or a backward one where the generator refuses the forward one, and the best of the
    probes; None once the cap is spent."""
    probe = PROBES[0] if probe is None else probe
    keys = sorted(best.constraints)
    here = _constraints(best, keys)
    found = np.zeros((len(keys), len(axes)))
    probes = []
    for column, axis in enumerate(axes):
        value = best.sizes[axis.name]
        span = axis.high - axis.low
        for sense in (1, -1):
            moved = axis.snap(value + sense * max(span * probe, axis.step or 1))
            if moved == value:
                continue
            trial = runner(dict(best.sizes, **{axis.name: moved}))
            if trial is None:
                return None
            if trial.error is None and sorted(trial.constraints) == keys:
                found[:, column] = (_constraints(trial, keys) - here) / ((moved - value) / span)
                probes.append(trial)
                break
    return keys, found, max(probes, key=margin_of, default=None)


def linear_step(best, axes, keys, gradient, radius):
    """The move, in fractions of each axis' range, that the linearised constraints say gains the most worst-case
    margin inside a box of the radius, or None where the programme finds none."""
    here = _constraints(best, keys)
    count = len(axes)
    bounds = []
    for axis in axes:
        position = (best.sizes[axis.name] - axis.low) / (axis.high - axis.low)
        bounds.append((max(-radius, -position), min(radius, 1 - position)))
    # maximise t with here + gradient . move + t <= 0 for every constraint
    cost = np.zeros(count + 1)
    cost[-1] = -1.0
    matrix = np.hstack([gradient, np.ones((len(keys), 1))])
    solved = optimize.linprog(cost, A_ub=matrix, b_ub=-here, bounds=bounds + [(None, 1.0)], method="highs")
    if solved.status != 0:
        return None
    return solved.x[:count]


def linear_steps(best, axes, runner, enough, rounds=None):
    """Sequential linear programming with a trust region over the axes with a range, from best, for at most
    rounds measurements of the slopes where rounds is given. Where the region shrinks to nothing, the slopes
    are measured again by a finer probe, since near a balance of several constraints the coarse one misleads."""
    radius, probes = RADIUS[1], list(PROBES)
    while margin_of(best) < enough and not runner.spent and rounds != 0:
        if radius < RADIUS[0]:
            probes.pop(0)
            if not probes:
                break
            radius = RADIUS[1] / 4
        rounds = None if rounds is None else rounds - 1
        found = slopes(best, axes, runner, probes[0])
        if found is None:
            break
        keys, gradient, probe = found
        while radius >= RADIUS[0]:
            move = linear_step(best, axes, keys, gradient, radius)
            if move is None:
                radius /= 2
                continue
            sizes = dict(best.sizes)
            for axis, fraction in zip(axes, move):
                sizes[axis.name] = axis.snap(sizes[axis.name] + fraction * (axis.high - axis.low))
            trial = runner(sizes) if sizes != best.sizes else best
            if trial is None:
                return best
            if margin_of(trial) > margin_of(best) + GAIN:
                best, radius = trial, min(2 * radius, RADIUS[2])
                break
            radius /= 2

        # a probe that gains more than the programme's step is taken instead
        if probe is not None and margin_of(probe) > margin_of(best) + GAIN:
            best, radius = probe, max(radius, RADIUS[1])
    return best


def neighbour_step(best, axes, runner):
    """The best neighbour one step away along any axis, where it gains; True where it moved. It takes over where
    the linear steps stall, on the discrete axes and where rounding to the grid spoils the linear move."""
    tried = [runner(dict(best.sizes, **{axis.name: value})) for axis in axes
             for value in axis.moves(best.sizes[axis.name], 0.0)]
    tried = [found for found in tried if found is not None]
    top = max(tried, key=margin_of, default=None)
    if top is not None and margin_of(top) > margin_of(best) + GAIN:
        return top, True
    return best, False


def discrete_step(best, axes, ranged, runner, enough):
    """Each neighbour over the discrete axes, re-solved over the ranged ones, and the best of them where it
    gains; True where it moved. A discrete move alone seldom gains, because the ranged variables were balanced
    for the old value."""
    found = best
    outer = next((axis for axis in ranged if axis.name == OUTER), None)
    for axis in axes:
        for value in axis.moves(best.sizes[axis.name], 0.0):
            moves = [{axis.name: value}]
            if axis.name == TURNS and outer is not None:
                # With d_out free, another turn count is also tried at the d_out that keeps about the same
                # inductance, which goes roughly as the turns to the power of 1.5 times d_out.
                moves.insert(0, {axis.name: value, OUTER: outer.snap(best.sizes[OUTER] *
                                                                    (best.sizes[TURNS] / value) ** 1.5)})
            for move in moves:
                trial = runner(dict(best.sizes, **move))
                if trial is None:
                    return found, found is not best
                if trial.error is None:
                    trial = linear_steps(trial, ranged, runner, enough, rounds=DISCRETE_ROUNDS)
                if margin_of(trial) > margin_of(found) + GAIN:
                    found = trial
                if runner.spent or margin_of(found) >= enough:
                    return found, found is not best
    return found, found is not best


def resolve(start, axes, runner, enough=ENOUGH):
    """The largest worst-case margin from start: linear steps over the axes with a range, a step to the best
    neighbour where they stall, and the best re-solved discrete neighbour where that stalls too, until nothing
    gains or every constraint keeps enough."""
    best = runner(start)
    if best is None or best.error is not None:
        return best
    ranged = [axis for axis in axes if axis.choices is None and axis.name != TURNS]
    # The turns first, since they move the inductance most. The lengths stay out, because a longer gate only
    # slows the block and each neighbour costs a dozen evaluations or more; the single steps still try them.
    discrete = sorted((axis for axis in axes if axis not in ranged and not axis.name.endswith("length_um")),
                      key=lambda axis: axis.name != TURNS)
    while margin_of(best) < enough and not runner.spent:
        best = linear_steps(best, ranged, runner, enough)
        if margin_of(best) >= enough or runner.spent:
            break
        best, moved = neighbour_step(best, axes, runner)
        if not moved:
            best, moved = discrete_step(best, discrete, ranged, runner, enough)
        if not moved:
            break
    return best


def trim(best, axes, runner):
    """Steps that lower the area and keep every constraint, the greatest saving first, until none is left."""
    for scale in SCALES:
        moved = True
        while moved and not runner.spent:
            moved = False
            for axis in axes:
                tried = [runner(dict(best.sizes, **{axis.name: value}))
                         for value in axis.moves(best.sizes[axis.name], scale)]
                kept = [found for found in tried if found is not None and found.feasible
                        and found.area_um2 < best.area_um2]
                if kept:
                    best, moved = min(kept, key=lambda found: found.area_um2), True
                if runner.spent:
                    break
    return best


@dataclasses.dataclass
class Level:
    outer_um: float
    margin: float
    feasible: bool


@dataclasses.dataclass
class Descent:
    start: dict
    evaluations: list
    levels: list
    kept: object = None  # the least-area feasible design at the least d_out, or None
    stop: str = ""
    seconds: float = 0.0
    chosen: int = 0  # of the start's choices

    @property
    def area_um2(self):
        return self.kept.area_um2 if self.kept is not None else math.nan


def descend(start, evaluate, axes, cap, first_step_um, calibrate=None, verify=None):
    """Step d_out down from start, halving the step at each level where no feasible design is found, until the
    step is under the grid, then trim the area there. axes holds every variable, d_out among them.

    evaluate may be a cheaper reading than the one that decides: calibrate(sizes) then fits it at the start of
    each level, and verify(sizes) judges a level's result, and the trimmed design, with the deciding reading.
    Each verification counts against the cap."""
    outer = next((axis for axis in axes if axis.name == OUTER), None)
    if outer is None:
        raise DescentError(f"the axes hold no {OUTER}")
    if first_step_um < outer.step:
        raise DescentError(f"a first step of {first_step_um} um is under the grid of {outer.step} um")
    others = [axis for axis in axes if axis.name != OUTER]
    runner = Runner(evaluate, cap)
    levels = []

    def checked(found):
        if found is None or verify is None or not found.feasible:
            return found
        judged = verify(dict(found.sizes))
        runner.evaluations.append(judged)
        return judged

    def level(sizes, free=False):
        if calibrate is not None:
            calibrate(dict(sizes))
            # the designs seen so far were read with the old calibration
            runner.seen = {}
        runner.allow(LEVEL_SHARES[0] if free else LEVEL_SHARES[1])
        found = checked(resolve(sizes, axes if free else others, runner))
        runner.limit = runner.cap
        if found is not None:
            levels.append(Level(found.sizes[OUTER], margin_of(found), found.feasible))
        return found

    # An infeasible start is re-solved with d_out free, because a smaller spiral can hold where a larger one
    # misses (the self-resonance).
    first = runner(dict(start))
    current = level(dict(start), free=not first.feasible) if first is not None else None
    if current is None:
        return Descent(dict(start), runner.evaluations, levels, None, "the cap was spent before the start")
    if not current.feasible:
        return Descent(dict(start), runner.evaluations, levels, None,
                       "no feasible design near the start, with d_out free")

    step = first_step_um
    stop = f"the step fell under the grid of {outer.step:g} um"
    while step >= outer.step:
        lower = outer.snap(current.sizes[OUTER] - step)
        if lower >= current.sizes[OUTER]:
            stop = f"d_out reached the range's least {outer.low:g} um"
            break
        if len(runner.evaluations) >= runner.cap:
            stop = "the cap was spent"
            break
        found = level(dict(current.sizes, **{OUTER: lower}))
        if found is None:
            stop = "the cap was spent"
            break
        if found.feasible:
            current = found
        else:
            step = math.floor(step / 2 / outer.step) * outer.step

    if calibrate is not None:
        calibrate(dict(current.sizes))
        runner.seen = {}
    kept = trim(current, others, runner)
    if kept is not current:
        judged = checked(kept)
        kept = judged if judged is not None and judged.feasible else current
    return Descent(dict(start), runner.evaluations, levels, kept, stop)
