"""The fast model of a tia record at every point of the cube of the specification's ranges."""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

from cicala import crossings, fastmodel, gmid, wiring
from cicala.corners import DEFAULT, SPIRALS, CornerError, CubeError, load_corner_set, load_cube
from cicala.design import DesignError, load_design
from cicala.kit import KitError

ROOT = Path(__file__).resolve().parents[2]
READINGS = {"model": "model spiral", "slow": "slow spiral", "fast": "fast spiral"}
# misses listed per row in the report, worst first
LISTED = 10


def label(member):
    return f"{member.name}, {READINGS[member.spiral]}"


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def named(points, members):
    """{point: names of the corner set's members at the same process, temperature, supply and passives}."""
    found = {}
    for point in points:
        same = [member.name for member in members
                if (member.process, member.temp_c, member.vdd, member.res, member.cap)
                == (point.process, point.temp_c, point.vdd, point.res, point.cap)]
        if same:
            found[point.name] = ", ".join(same)
    return found


# figures

def evaluate(design, points, tables, estimate, kit=None):
    """Every point at each spiral reading, prepared and solved as one corner set: (members, {figure: array})."""
    members = [dataclasses.replace(point, spiral=reading) for reading in SPIRALS for point in points]
    circuit = fastmodel.prepare(design, members, tables, estimate, kit)
    figures, _ = fastmodel.solve(circuit)
    return members, figures


def worst(members, values, limit):
    """(member, value) of the least value under a min row, of the greatest under a max row."""
    values = np.asarray(values, float)
    if len(values) != len(members) or not len(values):
        raise CubeError(f"{limit.figure}: {len(values)} values for {len(members)} points")
    if limit.bound not in ("min", "max"):
        raise CubeError(f"{limit.figure}: unknown bound '{limit.bound}'")
    broken = np.flatnonzero(~np.isfinite(values))
    if len(broken):
        raise CubeError(f"{limit.figure} at {label(members[int(broken[0])])} is not finite")
    index = int(np.argmin(values) if limit.bound == "min" else np.argmax(values))
    return members[index], float(values[index])


@dataclasses.dataclass
class Row:
    figure: str
    title: str
    decimals: int
    limit: crossings.Limit
    # (member, value) at each spiral reading, and over all of them under "all"
    picks: dict
    # (point, worst value, readings) of every point that misses at one reading or more, worst first
    missed: list
    evaluations_missed: int

    @property
    def tied(self):
        """The readings at which the worst point of all gives the worst value."""
        member, value = self.picks["all"]
        return [reading for reading in SPIRALS if reading in self.picks
                and self.picks[reading][0].name == member.name and self.picks[reading][1] == value]


def rows(members, figures, bounds):
    """The worst point of each row of the specification and of M3's headroom, with the points that miss."""
    found = []
    for figure, title, decimals in crossings.COLUMNS:
        limit = bounds[figure]
        key = figure.split(".", 1)[1]
        if key not in figures:
            raise CubeError(f"the figures hold no {key}")
        values = np.asarray(figures[key], float)
        picks = {"all": worst(members, values, limit)}
        for reading in SPIRALS:
            chosen = [index for index, member in enumerate(members) if member.spiral == reading]
            if chosen:
                picks[reading] = worst([members[index] for index in chosen], values[chosen], limit)

        by_point = {}
        for member, value in zip(members, values):
            if not limit.holds(value):
                by_point.setdefault(member.name, []).append((member.spiral, float(value)))
        pick = min if limit.bound == "min" else max
        missed = [(name, pick(value for _, value in found_at), [reading for reading, _ in found_at])
                  for name, found_at in by_point.items()]
        missed.sort(key=lambda item: item[1], reverse=limit.bound == "max")
        found.append(Row(figure, title, decimals, limit, picks, missed,
                         sum(len(found_at) for found_at in by_point.values())))
    return found


# report

def cell(value, row):
    text = f"{value:.{row.decimals}f}"
    return text if row.limit.holds(value) else f"**{text}** (misses)"


def readings_text(readings):
    if set(readings) == set(SPIRALS):
        return "every reading"
    return ", ".join(READINGS[reading] for reading in readings)


def worst_text(row, names):
    member, value = row.picks["all"]
    member_name = f" ({names[member.name]})" if member.name in names else ""
    return f"{cell(value, row)} at {member.name}{member_name}, {readings_text(row.tied)}"


def axis_text(values, unit):
    return ", ".join(f"{value:g}{unit}" for value in values)


def report(cube, members, found, record, command, commit, date, seconds, names=None):
    """The Markdown report; names gives the corner set's member at a point, where there is one."""
    names = names or {}
    points = len(cube.points)
    readings = sorted({member.spiral for member in members}, key=SPIRALS.index)
    spirals = ", ".join(READINGS[reading] for reading in readings)
    lines = [f"<!-- Generated by `make cube` ({command}); do not edit. -->",
             "# The cube of the corner ranges",
             "",
             f"The specification holds tia at three corners, but its ranges allow any process "
             f"({', '.join(cube.processes)}), temperature ({axis_text(cube.temperatures, ' C')}) and supply "
             f"({axis_text(cube.supplies, ' V')}), with resistors and capacitors together at "
             f"{', '.join(cube.passives)}. That is a cube of {points} points, each named by its process, "
             f"temperature, supply and passives (`ss_85C_1.14V_wcs`). The fast model of `{record}` was solved at "
             f"every point with each of the spiral's readings ({spirals}), "
             f"{len(members)} evaluations in all. The slow spiral takes the Greenhouse inductance and the fast one "
             "the current sheet's inductance flat across the band with Magic's larger shunt capacitance.",
             "",
             "These are fast-model figures with no guard band and no mismatch, not extracted runs. The corner set's "
             "crossings should sit where a row is worst. The last column names the member of the corner set at "
             "each worst point, and a worst point that is no member is a candidate crossing for `make crossings`, "
             "which runs the extracted netlist.",
             "",
             "Each row is held to the specification's limit at the corners. M3's headroom (VDS less VDS,sat) has no "
             f"row there and is held to {crossings.HEADROOM_V:g} V, as the crossings are. A figure in bold misses "
             "its limit.",
             "",
             "## Worst points",
             "",
             "| Row | Limit | " + " | ".join(READINGS[reading].capitalize() for reading in readings) + " | Worst |",
             "|---|---|" + "---|" * (len(readings) + 1)]
    for row in found:
        cells = [f"{cell(row.picks[reading][1], row)} at {row.picks[reading][0].name}" for reading in readings]
        cells.append(worst_text(row, names))
        lines.append(f"| {row.title} | {row.limit.text} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    missing = {name for row in found for name, _, _ in row.missed}
    if missing:
        lines += [f"{len(missing)} of the {points} points miss a row at one reading or more. Each row lists its "
                  f"points worst first, at most {LISTED}, with the readings at which they miss.",
                  "",
                  "| Row | Points | Evaluations | Worst points |",
                  "|---|---|---|---|"]
        for row in found:
            if not row.missed:
                continue
            listed = [f"{name} {value:.{row.decimals}f} ({readings_text(at)})"
                      for name, value, at in row.missed[:LISTED]]
            if len(row.missed) > LISTED:
                listed.append(f"and {len(row.missed) - LISTED} more")
            lines.append(f"| {row.title} | {len(row.missed)} | {row.evaluations_missed} | {', '.join(listed)} |")
    else:
        lines.append("Every point meets every row at every reading.")
    lines += ["", f"Run: commit {commit}, {date}, `{command}`, {len(members)} evaluations in one call of the fast "
              f"model, {seconds:.1f} s."]
    return "\n".join(lines) + "\n"


def printed(found):
    """The worst point of each row, as make cube prints it."""
    width = max(len(row.title) for row in found)
    lines = [f"{'row':{width}s}  {'limit':18s} {'worst':>8s}  point"]
    for row in found:
        member, value = row.picks["all"]
        mark = f"  MISSES at {counted(len(row.missed), 'point')}" if row.missed else ""
        lines.append(f"{row.title:{width}s}  {row.limit.text:18s} {value:8.{row.decimals}f}  {member.name}, "
                     f"{readings_text(row.tied)}{mark}")
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.cube", description=__doc__)
    parser.add_argument("record", help="design record, such as designs/tia150.sized.toml")
    parser.add_argument("--doc", help="Markdown report to write")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--wiring", default="designs/wiring.toml")
    parser.add_argument("--corners", default=str(DEFAULT), help="corner set holding the [cube] table")
    parser.add_argument("--config", default=crossings.CONFIG, help="signoff configuration with the limits")
    options = parser.parse_args(argv)
    command = "python -m cicala.cube " + " ".join(sys.argv[1:] if argv is None else argv)

    try:
        cube = load_cube(options.corners)
        names = named(cube.points, load_corner_set(options.corners))
        bounds = crossings.limits(crossings.load_config(options.config))
        design = load_design(options.record)
        estimate = wiring.load(options.wiring)
        started = time.monotonic()
        members, figures = evaluate(design, cube.points, options.tables, estimate)
        seconds = time.monotonic() - started
        found = rows(members, figures, bounds)
        if options.doc:
            commit, date = crossings.provenance()
            Path(options.doc).write_text(report(cube, members, found, shown(options.record), command, commit,
                                                date, seconds, names))
    except (CornerError, crossings.CrossingsError, fastmodel.FastModelError, gmid.GmidError, wiring.WiringError,
            DesignError, KitError, OSError) as error:
        print(f"cube: {error}", file=sys.stderr)
        return 1

    print(f"cube: {len(members)} evaluations of {options.record} at {len(cube.points)} points in {seconds:.1f} s")
    print(printed(found))
    if options.doc:
        print(f"cube: wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
