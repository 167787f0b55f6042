"""Deterministic descent of the spiral's outer diameter. From a start design, d_out is stepped down on its grid,
and bisected once a level misses, while the other variables are re-solved for the largest worst-case margin by
linear programming steps over every member's linearised constraints, with single and discrete steps where those
stall on a design that misses and one more turn where a level misses. The finger widths are chosen where the
start holds and again at the least feasible d_out, where linear programming steps and single steps then lower
the area."""

import dataclasses
import itertools
import math

import numpy as np
from scipy import optimize

OUTER = "spiral_outer_um"
TURNS = "spiral_turns"
WIDTH = "spiral_width_um"
SPACE = "spiral_space_um"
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
# a level after the start whose linear steps stall further than this from holding takes no single or
# discrete steps, which seldom close such a gap
FAR = 0.05
# the slack that the area's linear steps keep on every constraint that has it
KEEP = 0.002
# the share of a descent's evaluations kept for lowering the area at its least d_out, and the share of each
# re-solve at another finger width there
FINAL_SHARE = 0.3
REGROUP_SHARE = 0.03
# re-solves of a level whose result the deciding reading refuses, each after a calibration at that result
RECALIBRATIONS = 2
# the most that the step of d_out grows to, in first steps, while the levels hold
GROWTH = 4
# the step of d_out up from the same-inductance estimate of one more turn, to where its winding can be drawn
JUMP_STEP_UM = 2.0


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


def rows_of(evaluation):
    """The constraints that the linear programme holds, as a vector: each member's own where the evaluation
    gives them (its rows), since a figure's worst member changes along a step, else the worst of each figure."""
    rows = getattr(evaluation, "rows", None)
    if rows is not None:
        return np.asarray(rows, float)
    return np.array([evaluation.constraints[key] for key in sorted(evaluation.constraints)], float)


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
        # evaluations that the steps under allow() leave for a later one
        self.kept_back = 0
        self.seen = {}
        self.evaluations = []

    def allow(self, share):
        """Let the next step make at most this share of the whole cap, and none of what is kept back."""
        self.limit = min(self.cap - self.kept_back, len(self.evaluations) + max(1, round(share * self.cap)))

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


def slopes(best, axes, runner, probe=None):
    """Each constraint's slope along each axis over the axis' whole range, by a forward step of the probe's
    fraction of the range, or a backward one where the generator refuses the forward one, and the best of the
    probes; None once the cap is spent."""
    probe = PROBES[0] if probe is None else probe
    here = rows_of(best)
    found = np.zeros((here.size, len(axes)))
    area = np.zeros(len(axes))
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
            if trial.error is None and rows_of(trial).shape == here.shape:
                found[:, column] = (rows_of(trial) - here) / ((moved - value) / span)
                area[column] = (trial.area_um2 - best.area_um2) / ((moved - value) / span)
                probes.append(trial)
                break
    return found, max(probes, key=margin_of, default=None), area, probes


def linear_step(best, axes, gradient, radius):
    """The move, in fractions of each axis' range, that the linearised constraints say gains the most worst-case
    margin inside a box of the radius, or None where the programme finds none."""
    here = rows_of(best)
    count = len(axes)
    bounds = []
    for axis in axes:
        position = (best.sizes[axis.name] - axis.low) / (axis.high - axis.low)
        bounds.append((max(-radius, -position), min(radius, 1 - position)))
    # maximise t with here + gradient . move + t <= 0 for every constraint
    cost = np.zeros(count + 1)
    cost[-1] = -1.0
    matrix = np.hstack([gradient, np.ones((here.size, 1))])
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
        gradient, probe, _, _ = found
        while radius >= RADIUS[0]:
            move = linear_step(best, axes, gradient, radius)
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


def resolve(start, axes, runner, enough=ENOUGH, far=None):
    """The largest worst-case margin from start: linear steps over the axes with a range, a step to the best
    neighbour where they stall on a design that misses, and the best re-solved discrete neighbour where that
    stalls too, until nothing gains, every constraint keeps enough, or the linear steps stall on one that holds
    or, where far is given, on one that misses by more than far."""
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
        # The single and discrete steps are for a design that misses; one that holds where the linear steps
        # stall is kept, since near the edge of the feasible set they would spend a level's share for little.
        if margin_of(best) >= 0 or runner.spent or (far is not None and margin_of(best) < -far):
            break
        best, moved = neighbour_step(best, axes, runner)
        if not moved:
            best, moved = discrete_step(best, discrete, ranged, runner, enough)
        if not moved:
            break
    return best


def area_steps(best, axes, runner):
    """Sequential linear programming that lowers the area of a feasible design: each step is the least
    linearised area inside the trust region that keeps every linearised constraint at a slack of KEEP, or at its
    own where it has less, and it is taken where the design holds and its area falls. A probe of the slopes that
    holds with less area than the step's is taken instead."""
    radius = RADIUS[1]
    while best.feasible and not runner.spent and radius >= RADIUS[0]:
        found = slopes(best, axes, runner)
        if found is None:
            break
        gradient, _, area, probes = found
        here = rows_of(best)
        bounds = []
        for axis in axes:
            position = (best.sizes[axis.name] - axis.low) / (axis.high - axis.low)
            bounds.append((max(-radius, -position), min(radius, 1 - position)))
        solved = optimize.linprog(area, A_ub=gradient, b_ub=np.minimum(-KEEP, here) - here, bounds=bounds,
                                  method="highs")
        trial = None
        if solved.status == 0:
            sizes = dict(best.sizes)
            for axis, fraction in zip(axes, solved.x):
                sizes[axis.name] = axis.snap(sizes[axis.name] + fraction * (axis.high - axis.low))
            trial = runner(sizes) if sizes != best.sizes else None
        leaner = [item for item in probes + ([trial] if trial is not None else [])
                  if item.feasible and item.area_um2 < best.area_um2]
        if trial is not None and trial in leaner:
            best, radius = trial, min(2 * radius, RADIUS[2])
        elif leaner:
            best = min(leaner, key=lambda item: item.area_um2)
        else:
            radius /= 2
    return best


def regroup(best, axes, runner, pairs, share):
    """The devices of the pairs (finger width, finger count) at every other combination of finger widths, each
    with its total width kept, tried from the least area up: each is re-solved for margin and then for area with
    this share of the cap each, and the first that holds with less area than best is kept. A finger width moved
    alone doubles or halves its device, another width changes the current density and capacitance, and the area
    is a bounding box that one narrower row may not shrink, so no step of one variable finds these."""
    named = {axis.name: axis for axis in axes}
    pairs = [(width, count) for width, count in pairs
             if width in named and count in named and named[width].choices is not None]
    ranged = [axis for axis in axes if axis.choices is None and axis.name not in (TURNS, OUTER)]
    swaps = []
    for widths in itertools.product(*(named[width].choices for width, _ in pairs)):
        sizes = dict(best.sizes)
        for (width, count), other in zip(pairs, widths):
            sizes[width] = other
            sizes[count] = named[count].snap(best.sizes[count] * best.sizes[width] / other)
        if sizes == best.sizes:
            continue
        probe = runner(sizes)
        if probe is None:
            return best
        if probe.error is None and probe.area_um2 < best.area_um2:
            swaps.append(probe)
    for probe in sorted(swaps, key=lambda item: item.area_um2):
        if runner.spent:
            break
        limit = runner.limit
        runner.allow(share)
        found = resolve(dict(probe.sizes), ranged, runner)
        if found is not None and found.feasible:
            runner.allow(share)
            found = area_steps(found, ranged, runner)
        runner.limit = limit
        if found is not None and found.feasible and found.area_um2 < best.area_um2:
            return found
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


def more_turns(sizes, axes):
    """sizes with one more turn, its track and space narrowed together so that the inner diameter stays, on
    their grid and inside their ranges; None where the turns are at their greatest or an axis is missing."""
    named = {axis.name: axis for axis in axes}
    if not {TURNS, WIDTH, SPACE} <= set(named) or sizes[TURNS] >= named[TURNS].high:
        return None
    turns, width, space = sizes[TURNS], sizes[WIDTH], sizes[SPACE]
    scale = (turns * width + (turns - 1) * space) / ((turns + 1) * width + turns * space)
    return dict(sizes, **{TURNS: turns + 1, WIDTH: named[WIDTH].snap(width * scale),
                          SPACE: named[SPACE].snap(space * scale)})


def narrowed(sizes, outer_um, axes):
    """sizes at a smaller d_out, the track and space narrowed together so that the inner diameter stays,
    each rounded down on its grid and kept inside its range; None where an axis is missing."""
    named = {axis.name: axis for axis in axes}
    if not {TURNS, WIDTH, SPACE} <= set(named):
        return None
    turns = sizes[TURNS]
    winding = turns * sizes[WIDTH] + (turns - 1) * sizes[SPACE]
    scale = max(winding - (sizes[OUTER] - outer_um) / 2, 0.0) / winding
    found = dict(sizes, **{OUTER: outer_um})
    for name in (WIDTH, SPACE):
        axis = named[name]
        found[name] = axis.snap(axis.low + math.floor((sizes[name] * scale - axis.low) / axis.step + 1e-9) * axis.step)
    return found


def shrunk(sizes, axes, runner):
    """sizes with one more turn at the d_out that keeps about the same inductance, which goes roughly as the
    turns to the power of 1.5 times d_out, or at the least d_out over that where the winding can be drawn; None
    where the turns are at their greatest, no smaller d_out can be drawn or the cap is spent."""
    named = {axis.name: axis for axis in axes}
    if not {TURNS, OUTER} <= set(named) or sizes[TURNS] >= named[TURNS].high:
        return None
    outer, turns = named[OUTER], sizes[TURNS]
    trial = dict(sizes, **{TURNS: turns + 1, OUTER: outer.snap(sizes[OUTER] * (turns / (turns + 1)) ** 1.5)})
    while trial[OUTER] < sizes[OUTER]:
        found = runner(trial)
        if found is None:
            return None
        if found.error is None:
            return trial
        trial[OUTER] = outer.snap(trial[OUTER] + JUMP_STEP_UM)
    return None


def descend(start, evaluate, axes, cap, first_step_um, calibrate=None, verify=None, pairs=()):
    """Step d_out down from start, by a step that grows while the levels hold, until a level finds no feasible
    design, bisect between the least level that held and the greatest that missed until they are one
    grid step apart, then lower the area there. axes holds every variable, d_out among them.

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

    def calibrated(sizes):
        if calibrate is not None:
            calibrate(dict(sizes))
            # the designs seen so far were read with the old calibration
            runner.seen = {}

    def level(sizes, free=False, share=None):
        calibrated(sizes)
        runner.allow(share or (LEVEL_SHARES[0] if free else LEVEL_SHARES[1]))
        solved = resolve(sizes, axes if free else others, runner, far=None if free else FAR)
        found = checked(solved)
        # The cheap reading was fitted where the level began, and the re-solve may have moved the spiral far
        # from there, so a result that the deciding reading refuses is solved again from a fit at itself.
        for _ in range(RECALIBRATIONS if verify is not None else 0):
            if found is None or found.feasible or solved is None or not solved.feasible or runner.spent:
                break
            calibrated(solved.sizes)
            solved = resolve(dict(solved.sizes), axes if free else others, runner, far=None if free else FAR)
            found = checked(solved)
        runner.limit = runner.cap - runner.kept_back
        if found is not None:
            levels.append(Level(found.sizes[OUTER], margin_of(found), found.feasible))
        return found

    # An infeasible start is re-solved with d_out free, because a smaller spiral can hold where a larger one
    # misses (the self-resonance).
    runner.kept_back = round(FINAL_SHARE * cap)
    first = runner(dict(start))
    current = level(dict(start), free=not first.feasible) if first is not None else None
    # one that stays infeasible is tried with more turns at about its inductance
    while current is not None and not current.feasible:
        jump = shrunk(current.sizes, axes, runner)
        if jump is None:
            break
        current = level(jump, free=True, share=LEVEL_SHARES[1])
    if current is None:
        return Descent(dict(start), runner.evaluations, levels, None, "the cap was spent before the start")
    if not current.feasible:
        return Descent(dict(start), runner.evaluations, levels, None,
                       "no feasible design near the start, with d_out free")
    # The finger widths are chosen where the design still has room, and again at the least d_out.
    current = regroup(current, axes, runner, pairs, REGROUP_SHARE)

    # d_out steps down, by the first step and then by twice the last after each level that holds, up to
    # GROWTH first steps, until a level misses, and is then bisected between the least level that held and the
    # greatest that missed under it
    # the turn counts that a jump to one more turn was tried from, once each
    missed, step, confirmed, jumped_from = None, first_step_um, set(), set()
    stop = f"the least feasible d_out is bracketed to its grid of {outer.step:g} um"
    while True:
        here = current.sizes[OUTER]
        if missed is None:
            lower = outer.snap(here - step)
            if lower >= here:
                stop = f"d_out reached the range's least {outer.low:g} um"
                break
        elif here - missed <= outer.step + 1e-9:
            # A level that missed from far above may hold from one grid step above, so the bracket's lower
            # end is tried once more from there before it stands.
            if missed in confirmed:
                break
            confirmed.add(missed)
            lower = missed
        else:
            lower = outer.snap(missed + math.floor((here - missed) / 2 / outer.step) * outer.step)
        if len(runner.evaluations) >= runner.cap - runner.kept_back:
            stop = "the cap was spent"
            break
        sizes = dict(current.sizes, **{OUTER: lower})
        first = runner(sizes)
        if first is not None and first.error is not None:
            # a winding that no longer fits is narrowed to keep its inner diameter
            sizes = narrowed(current.sizes, lower, axes) or sizes
        found = level(sizes)
        if found is not None and not found.feasible:
            # A smaller spiral keeps its inductance with another turn, which a neighbour step seldom finds,
            # because the other variables were balanced for the old count.
            more = more_turns(sizes, axes)
            if more is not None:
                found = level(more)
        if found is not None and not found.feasible:
            # Where neither holds, one more turn at about the old inductance may take a smaller d_out than the
            # bracket's, and the descent goes on from there; this is tried once from each turn count.
            jump = shrunk(current.sizes, axes, runner) if current.sizes.get(TURNS) not in jumped_from else None
            if jump is not None:
                jumped_from.add(current.sizes.get(TURNS))
                # d_out is free in that level, as at the start, and its result counts where it is smaller
                jumped = level(jump, free=True, share=LEVEL_SHARES[1])
                if jumped is not None and jumped.feasible and jumped.sizes[OUTER] < current.sizes[OUTER]:
                    current, missed, step = jumped, None, first_step_um
                    continue
                found = found if jumped is not None else None
        if found is None:
            stop = "the cap was spent"
            break
        if found.feasible:
            current = found
            step = min(2 * step, GROWTH * first_step_um)
            if missed is not None and lower <= missed:
                missed, step = None, first_step_um
        else:
            missed = lower

    runner.kept_back, runner.limit = 0, runner.cap
    calibrated(current.sizes)
    ranged = [axis for axis in axes if axis.choices is None and axis.name != TURNS]
    kept = trim(regroup(area_steps(current, ranged, runner), axes, runner, pairs, REGROUP_SHARE), others, runner)
    if kept is not current:
        judged = checked(kept)
        kept = judged if judged is not None and judged.feasible else current
    return Descent(dict(start), runner.evaluations, levels, kept, stop)
