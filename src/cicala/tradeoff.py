"""Least area against the bandwidth target: the sizing at each target for each photodiode, and the kept
designs' worst figures over the corner set from their extracted runs."""

import argparse
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from cicala import candidates, crossings, optimise
from cicala.design import DesignError, design_of

CONFIGURATIONS = ("designs/tia150.toml", "designs/tia300.toml")
TARGETS_GHZ = (5.0, 6.0, 7.0, 8.0)
# the figures of a row, each the worst over the corner set
WORST = (("ac.bw_ghz", "min"), ("ac.zt_db", "min"), ("noise.in_rms_ua", "max"), ("op.idd_ma", "max"))
BANDWIDTH = optimise.ROWS["bandwidth"]
# a constraint this close to its held value binds at the design of greatest bandwidth
BINDING = 0.02


class TradeoffError(Exception):
    pass


@dataclasses.dataclass
class Trial:
    """A modelled trial of one search, as the other targets of its photodiode read it."""
    search_ghz: float  # the target of the search that ran it
    index: int
    record: dict
    area_um2: float
    figures: dict  # fast-model figure: values a member
    constraints: dict  # figure: violation, at the search's own target
    sizes: dict = None


@dataclasses.dataclass
class Searched:
    """One search at one target: its modelled trials."""
    inputs_path: str
    target_ghz: float
    name: str
    photodiode_ff: float
    count: int  # trials run, the ones that could not be drawn or modelled too
    feasible: int  # at its own target
    seconds: float
    trials: list
    error: str | None = None


@dataclasses.dataclass
class Choice:
    """What one target takes from the pooled trials of its photodiode."""
    picks: list  # Trial, least area first
    feasible: int
    pooled: int
    reach: Trial | None = None  # the trial of greatest bandwidth, when none is feasible
    reach_ghz: float = math.nan  # the target that it meets in the fast model
    binding: list = dataclasses.field(default_factory=list)  # words, one a constraint that binds there
    cube_rejected: int = 0  # feasible trials that missed a point of the cube


def stem(name, target_ghz):
    return f"{name}_{target_ghz:g}ghz"


def at_target(trial, evaluator):
    """The trial's constraints at the evaluator's target. Of them the bandwidth's and the height over the
    -3 dB line depend on the target. The height was taken up to the search's own target, which reads it no
    higher than a lower target would, so only a trial of a lower target's search is evaluated again, and
    only when it meets everything else."""
    found = dict(trial.constraints)
    found[BANDWIDTH] = optimise.member_violation(evaluator.bounds[BANDWIDTH], evaluator.member_bounds[BANDWIDTH],
                                                 trial.figures["bw_ghz"])
    if trial.search_ghz < evaluator.inputs.bandwidth_ghz and all(
            value <= 0 for key, value in found.items() if key != optimise.LEVEL):
        again = evaluator(trial.sizes)
        if again.error:
            raise TradeoffError(f"{_origin(trial)} no longer evaluates: {again.error}")
        found = again.constraints
    return found


def reach_ghz(evaluator, bandwidth):
    """The greatest target whose held bandwidth the fast model's values meet at every member."""
    limit = evaluator.bounds[BANDWIDTH]
    found = math.inf
    for index, value in enumerate(np.asarray(bandwidth, float)):
        def held(target):
            guards = evaluator.inputs.guard if evaluator.base[index].kind == "spec" else evaluator.inputs.crossing_guard
            return optimise.member_bound(crossings.Limit(BANDWIDTH, "min", target, limit.unit), guards.get(BANDWIDTH),
                                         evaluator.room_at(index, BANDWIDTH), evaluator.inputs.margin.get(BANDWIDTH))
        low, high = 0.0, value
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if held(middle) <= value else (low, middle)
        found = min(found, low)
    return found


def reach_of(constraints):
    """Index of the least bandwidth violation among the constraint sets that meet every other one, or None."""
    others = [index for index, found in enumerate(constraints)
              if all(value <= 0 for key, value in found.items() if key not in (BANDWIDTH, optimise.LEVEL))]
    if not others:
        return None
    return min(others, key=lambda index: (constraints[index][BANDWIDTH], index))


def choose(trials, evaluator, count, cube_misses=None):
    """The least-area feasible trials at the evaluator's target, one an area to the square micrometre, or
    the trial of greatest bandwidth when none is feasible."""
    cube_misses = cube_misses or (lambda item: optimise.cube_misses_of(evaluator, item.record))
    constraints = [at_target(trial, evaluator) for trial in trials]
    feasible = [index for index, found in enumerate(constraints) if all(value <= 0 for value in found.values())]
    # as the sizing picks them: through the cube, and from two turn counts where two are feasible
    wrapped = [optimise.Evaluation(trial.sizes, trial.record, trial.area_um2, trial.figures, found)
               for trial, found in zip(trials, constraints)]
    chosen, rejected = optimise.pick_candidates(wrapped, count, cube_misses)
    picks = [trials[index] for index in chosen]
    choice = Choice(picks, len(feasible), len(trials), cube_rejected=len(rejected))
    if not picks:
        index = reach_of(constraints)
        if index is not None:
            choice.reach = trials[index]
            choice.reach_ghz = reach_ghz(evaluator, trials[index].figures["bw_ghz"])
            choice.binding = binding_words(trials[index].figures, constraints[index], evaluator)
    return choice


def binding_words(figures, constraints, evaluator):
    """The constraints within BINDING of their held value at a design: the member where each binds, its value
    and the value held there."""
    words = []
    names = evaluator.names
    for figure, limit in evaluator.bounds.items():
        if figure == BANDWIDTH or constraints[figure] < -BINDING:
            continue
        values = np.asarray(figures[figure.split(".")[1]], float)
        held = evaluator.member_bounds[figure]
        excess = held - values if limit.bound == "min" else values - held
        member = int(np.argmax(excess))
        words.append(f"{optimise.TITLES[figure].lower()} is {values[member]:.4g} {limit.unit} at {names[member]}, "
                     f"against {held[member]:.4g} held there")
    return words


def search_at(inputs_path, target_ghz, tables, wiring_path, workers):
    """Both stages of the search of one configuration at one target, on the workers."""
    started = time.monotonic()
    inputs = optimise.load_inputs(optimise.project_path(inputs_path), target_ghz)
    tag = stem(inputs.name, target_ghz)
    try:
        found = optimise.explore(inputs, tables, wiring_path, workers,
                                 progress=lambda line: print(f"{tag}: {line}", flush=True))
    except optimise.SizingError as error:
        return Searched(inputs_path, target_ghz, inputs.name, inputs.photodiode_ff, 0, 0,
                        time.monotonic() - started, [], error=str(error))
    evaluations = found.evaluations
    trials = [Trial(target_ghz, index, item.record, item.area_um2, item.figures, item.constraints, item.sizes)
              for index, item in enumerate(evaluations) if item.error is None]
    return Searched(inputs_path, target_ghz, inputs.name, inputs.photodiode_ff, len(evaluations),
                    sum(1 for item in evaluations if item.feasible), time.monotonic() - started, trials)


# rows

@dataclasses.dataclass
class Row:
    name: str
    photodiode_ff: float
    target_ghz: float
    met: bool
    words: str  # what the row's design is, or why there is none
    record: dict | None = None
    drawn_area_um2: float | None = None
    inductance_nh: float = math.nan
    worst: dict = dataclasses.field(default_factory=dict)  # figure: (value, member)


def worst_of(figures):
    """Each row's worst value over the members and the member where it lies; ties go to the first member."""
    if not figures:
        raise TradeoffError("no members to take the worst of")
    found = {}
    for figure, sense in WORST:
        values = []
        for member, table in figures.items():
            value = table.get(figure, math.nan)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise TradeoffError(f"{figure} at {member}: no value")
            values.append((value, member))
        pick = min if sense == "min" else max
        found[figure] = pick(values, key=lambda item: item[0])
    return found


def inductance_nh(record, rppd, kit):
    from cicala.fastmodel import spiral_of

    try:
        design = design_of(record, Path(record["name"]), rppd)
        return spiral_of(design, kit).model.inductance_h * 1e9
    except (DesignError, ValueError):
        return math.nan


def _origin(trial):
    return f"trial {trial.index} of the search at {trial.search_ghz:g} GHz"


def row_of(row, choice, results, evaluator):
    """The row of one target: its kept design, or the reason that it has none. results are the extracted
    runs of the choice's picks, or of its reach."""
    rppd, kit = evaluator.rppd, evaluator.kit
    if choice.reach is None and not choice.picks:
        row.words = (f"not met: none of the {choice.pooled:,} modelled trials of this photodiode meets every "
                     "constraint other than the bandwidth in the fast model")
        return row
    if choice.reach is not None:
        result = results[0]
        reach = min(choice.reach.figures["bw_ghz"])
        row.words = (f"not met: no trial meets it in the fast model; the trial of greatest bandwidth "
                     f"({_origin(choice.reach)}) meets {choice.reach_ghz:.2f} GHz there, with {reach:.2f} GHz at "
                     "its worst member")
        if choice.binding:
            row.words += ", where " + "; ".join(choice.binding)
        else:
            row.words += (f", where no other constraint lies within {BINDING * 100:g} percent of its held value, "
                          "so the searches, and no constraint, set this figure")
        if result.error:
            row.words += f"; its extraction failed: {result.error}"
            return row
        row.record, row.drawn_area_um2 = choice.reach.record, result.drawn_area_um2
        row.worst = worst_of(result.figures)
        # the target as a bare limit, as a stretch row of the specification holds it
        misses = candidates.judge(result, {figure: limit for figure, limit in evaluator.bounds.items()
                                           if figure != optimise.LEVEL})
        if misses:
            row.words += (f"; with the target as the bandwidth limit and no guard band, its extracted runs have "
                          f"{len(misses)} misses, the first: {misses[0].text}")
        else:
            row.words += ("; with the target as the bandwidth limit and no guard band, its extracted runs meet "
                          "every limit at every member")
        row.words += "; the figures in the table are its extracted ones"
        row.inductance_nh = inductance_nh(row.record, rppd, kit)
        return row

    verdicts = [optimise.judged(result, evaluator) for result in results]
    kept = optimise.smallest_passing(results, verdicts)
    if kept is None:
        closest = min(range(len(results)),
                      key=lambda index: (results[index].error is not None, len(verdicts[index]), index))
        row.words = (f"not met after extraction: none of {len(results)} candidates passes; candidate {closest + 1} "
                     f"has {len(verdicts[closest])} misses, the first: {verdicts[closest][0].text}")
        if results[closest].error is None:
            row.record, row.drawn_area_um2 = choice.picks[closest].record, results[closest].drawn_area_um2
            row.worst = worst_of(results[closest].figures)
            row.inductance_nh = inductance_nh(row.record, rppd, kit)
        return row
    row.met = True
    row.words = (f"met by candidate {kept + 1} of {len(results)}, {_origin(choice.picks[kept])}; "
                 f"{choice.feasible:,} of the {choice.pooled:,} pooled trials are feasible at this target")
    row.record, row.drawn_area_um2 = choice.picks[kept].record, results[kept].drawn_area_um2
    row.worst = worst_of(results[kept].figures)
    row.inductance_nh = inductance_nh(row.record, rppd, kit)
    return row


# report

def _cell(row, figure, decimals):
    if figure not in row.worst:
        return "none"
    value, member = row.worst[figure]
    return f"{value:.{decimals}f} ({member})"


def table_lines(rows):
    lines = ["| Photodiode | Target | Result | Area (um2) | n | w (um) | d_out (um) | L (nH) | RD (Ohm) | RF (Ohm) "
             "| Bandwidth (GHz) | Transimpedance (dBOhm) | Noise (uA) | Supply current (mA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.record is None:
            sizes = ["none"] * 7
        else:
            spiral, devices = row.record["spiral"], row.record["devices"]
            area = f"{row.drawn_area_um2:,.0f}" if row.met else f"({row.drawn_area_um2:,.0f})"
            sizes = [area, f"{spiral['turns']}", f"{spiral['width_um']:g}", f"{spiral['outer_um']:g}",
                     f"{row.inductance_nh:.2f}", f"{devices['RD']['ohms']:g}", f"{devices['RF']['ohms']:g}"]
        result = "met" if row.met else "**not met**"
        lines.append(f"| {row.photodiode_ff:g} fF | {row.target_ghz:g} GHz | {result} | " + " | ".join(sizes) +
                     f" | {_cell(row, 'ac.bw_ghz', 2)} | {_cell(row, 'ac.zt_db', 2)} | "
                     f"{_cell(row, 'noise.in_rms_ua', 3)} | {_cell(row, 'op.idd_ma', 2)} |")
    return lines


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for order, photodiode in enumerate(sorted({row.photodiode_ff for row in rows})):
        own = [row for row in rows if row.photodiode_ff == photodiode]
        met = [row for row in own if row.met]
        line, = axes.plot([row.target_ghz for row in met], [row.drawn_area_um2 / 1e3 for row in met], "o-",
                          label=f"{photodiode:g} fF")
        missed = [row.target_ghz for row in own if not row.met]
        if missed:
            # above the area limit, one level a photodiode so that neither hides the other
            axes.plot(missed, [52 + 2 * order] * len(missed), "x", color=line.get_color(),
                      label=f"{photodiode:g} fF, not met")
    axes.axhline(50, color="grey", linestyle=":", linewidth=1, label="area limit")
    axes.set_xlabel("bandwidth target (GHz)")
    axes.set_ylabel("drawn area (1000 um2)")
    axes.set_ylim(0, 58)
    axes.set_xticks(sorted({row.target_ghz for row in rows}))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(rows, searches, inputs, command, provenance, seconds, cores, workers, plot_path):
    lines = [f"<!-- Generated by make tradeoff ({command}); do not edit. -->",
             "# Area against the bandwidth target", "",
             "For each photodiode and each bandwidth target, `cicala.tradeoff` runs the search of `make size` "
             "with the target in place of the specification's bandwidth limit where it is higher, with the same "
             "seed, trial count, guard bands and range. Every target of a photodiode then reads the trials of all "
             "its searches, since a trial's figures do not depend on the target and only its bandwidth "
             "constraint does. So a design found while searching at 7 GHz serves 6 GHz too, and the least area "
             "in the fast model cannot rise as the target falls. The best five feasible trials of each target are "
             "drawn, extracted and simulated at every member of the corner set, and the smallest that passes is "
             "kept, as in `make size`. "
             f"Each figure is the worst over the {inputs.corner_count} members of the kept design's extracted "
             "runs, with the member where it lies. L is the inductance of cicala's model of the drawn spiral.", "",
             "A target that no trial meets gets the trial of greatest bandwidth among those that meet every other "
             "constraint, with its drawn area in parentheses; the list below the table names the constraints that "
             "bind there. That bandwidth is the best that the searches found, which bounds what the range can do "
             "from below.", "",
             f"At the specification's corners the bandwidth is held at the target plus a guard band of "
             f"{inputs.guard_words}, and at the crossings at the target plus {inputs.crossing_words}, each with "
             "the fast model's margin on top in the search.", ""]
    lines += table_lines(rows)
    lines += ["", f"![Drawn area against the bandwidth target]({plot_path.name})", ""]
    for row in rows:
        lines.append(f"- {row.photodiode_ff:g} fF at {row.target_ghz:g} GHz: {row.words}.")
    lines += ["", "## Run", "",
              f"Commit {provenance[0]}, {provenance[1]}, `{command}`. "
              f"The whole run took {seconds:.0f} s of wall time on {cores} cores, with {workers} workers for the "
              f"searches and for the candidates.", "",
              "| Photodiode | Search target | Trials | Modelled | Feasible at its target | Search (s) |",
              "|---|---|---|---|---|---|"]
    for searched in searches:
        feasible = f"{searched.feasible:,}" if not searched.error else f"none: {searched.error}"
        lines.append(f"| {searched.photodiode_ff:g} fF | {searched.target_ghz:g} GHz | {searched.count:,} | "
                     f"{len(searched.trials):,} | {feasible} | {searched.seconds:.0f} |")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class InputWords:
    corner_count: int
    guard_words: str
    crossing_words: str


def input_words(evaluator):
    inputs = evaluator.inputs
    guard = inputs.guard.get(BANDWIDTH)
    crossing = inputs.crossing_guard.get(BANDWIDTH)
    return InputWords(len(evaluator.corners), optimise._guard_words(guard, "GHz"),
                      optimise._guard_words(crossing, "GHz"))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.tradeoff", description=__doc__)
    parser.add_argument("doc", help="report to write")
    parser.add_argument("--plot", required=True, help="PNG of area against target to write")
    parser.add_argument("--configurations", nargs="+", default=list(CONFIGURATIONS))
    parser.add_argument("--targets", nargs="+", type=float, default=list(TARGETS_GHZ))
    parser.add_argument("--tables", default=optimise.TABLES)
    parser.add_argument("--wiring", default=optimise.WIRING)
    parser.add_argument("--build", default="build/tradeoff")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(argv)
    command = "python -m cicala.tradeoff " + " ".join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    try:
        for target in options.targets:
            if not math.isfinite(target) or target <= 0:
                raise TradeoffError(f"the bandwidth target {target} GHz is not positive")
        evaluators = {}
        for path in options.configurations:
            for target in options.targets:
                inputs = optimise.load_inputs(optimise.project_path(path), target)
                evaluators[(path, target)] = optimise.Evaluator(inputs, options.tables, options.wiring)
        corner_sets = {evaluator.inputs.corner_set for evaluator in evaluators.values()}
        if len(corner_sets) != 1:
            raise TradeoffError(f"the configurations read {len(corner_sets)} corner sets, where the candidates "
                                "run at one")
        provenance = crossings.provenance()

        # one search at a time, each with its studies and descents on every worker
        jobs = list(evaluators)
        searches = [search_at(path, target, options.tables, options.wiring, options.workers)
                    for path, target in jobs]

        # every target of a photodiode reads the trials of all its searches
        choices = {}
        for path, target in jobs:
            evaluator = evaluators[(path, target)]
            pooled = [trial for searched in searches if searched.inputs_path == path for trial in searched.trials]
            choices[(path, target)] = choose(pooled, evaluator, evaluator.inputs.candidates)

        build = optimise.project_path(options.build)
        header = [f"Generated by make tradeoff ({command}); do not edit.", f"commit {provenance[0]}, {provenance[1]}"]
        paths = {}
        for (path, target), choice in choices.items():
            name = evaluators[(path, target)].inputs.name
            for trial in choice.picks or ([choice.reach] if choice.reach else []):
                key = (path, trial.search_ghz, trial.index)
                if key not in paths:
                    paths[key] = build / "records" / f"{stem(name, trial.search_ghz)}_trial{trial.index}.toml"
                    paths[key].parent.mkdir(parents=True, exist_ok=True)
                    paths[key].write_text(optimise.record_text(trial.record, header + [_origin(trial)]))
        print(f"tradeoff: drawing, extracting and simulating {len(paths)} designs", flush=True)
        cases = next(iter(evaluators.values())).cases
        results = dict(zip(paths, candidates.check_all(list(paths.values()), build, options.workers,
                                                       str(corner_sets.pop()), cases=cases)))

        rows = []
        for (path, target), choice in choices.items():
            evaluator = evaluators[(path, target)]
            chosen = choice.picks or ([choice.reach] if choice.reach else [])
            own = [results[(path, trial.search_ghz, trial.index)] for trial in chosen]
            row = row_of(Row(evaluator.inputs.name, evaluator.inputs.photodiode_ff, target, False, ""), choice, own,
                         evaluator)
            rows.append(row)
            print(f"tradeoff: {row.photodiode_ff:g} fF at {row.target_ghz:g} GHz: {row.words}", flush=True)

        seconds = time.monotonic() - started
        cores = len(os.sched_getaffinity(0))
        doc, png = optimise.project_path(options.doc), optimise.project_path(options.plot)
        plot(rows, png)
        doc.write_text(report(rows, searches, input_words(next(iter(evaluators.values()))), command, provenance,
                              seconds, cores, options.workers, png))
        print(f"tradeoff: wrote {options.doc} and {options.plot} in {seconds:.0f} s")
    except (TradeoffError, optimise.SizingError, candidates.CandidateError, crossings.CrossingsError,
            OSError) as error:
        print(f"tradeoff: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
