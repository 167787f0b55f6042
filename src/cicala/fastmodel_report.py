"""The fast model of a design beside signoff sim on its extracted netlist, at every member of the corner set."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from cicala import crossings, fastmodel, gmid, wiring
from cicala.corners import CornerError
from cicala.design import DesignError
from cicala.kit import KitError

# fast-model figure, extracted figure, kind of difference and its target
TARGETS = (
    ("zt_db", "ac.zt_db", "dB", 0.3),
    ("bw_ghz", "ac.bw_ghz", "percent", 5.0),
    ("peaking_db", "ac.peaking_db", "dB", 0.2),
    ("in_rms_ua", "noise.in_rms_ua", "percent", 10.0),
    ("idd_ma", "op.idd_ma", "percent", 3.0),
)
# printed beside the others; the plan sets no target on it
UNTARGETED = (("m3_headroom_v", "op.m3_headroom_v", "V"),)
HEADINGS = {"zt_db": "Zt (dBOhm)", "bw_ghz": "BW (GHz)", "peaking_db": "Peaking (dB)", "in_rms_ua": "Noise (uA)",
            "idd_ma": "IDD (mA)", "m3_headroom_v": "M3 headroom (V)"}


class ReportError(Exception):
    pass


def difference(fast, extracted, kind):
    if kind == "percent":
        if extracted == 0:
            raise ReportError("a relative difference against an extracted figure of zero")
        return 100 * (fast - extracted) / extracted
    return fast - extracted


def compare(names, fast, extracted):
    """One row a member and figure: (member, figure, fast, extracted, difference, unit, target, within)."""
    rows = []
    for index, name in enumerate(names):
        if name not in extracted:
            raise ReportError(f"no extracted figures of member {name}")
        for figure, column, kind, target in TARGETS + tuple((f, c, k, None) for f, c, k in UNTARGETED):
            if column not in extracted[name]:
                raise ReportError(f"member {name} has no extracted {column}")
            value, reference = float(fast[figure][index]), float(extracted[name][column])
            if not (math.isfinite(value) and math.isfinite(reference)):
                raise ReportError(f"member {name}: {figure} is not a number ({value}, {reference})")
            gap = difference(value, reference, kind)
            rows.append((name, figure, value, reference, gap, kind, target,
                         None if target is None else abs(gap) <= target))
    return rows


def worst_differences(rows):
    """The largest difference of each figure, with its member, keeping its sign."""
    found = {}
    for name, figure, value, reference, gap, kind, target, within in rows:
        if figure not in found or abs(gap) > abs(found[figure][1]):
            found[figure] = (name, gap, kind, target)
    return found


def _gap(gap, kind):
    return f"{gap:+.1f} %" if kind == "percent" else f"{gap:+.3f} {'dB' if kind == 'dB' else 'V'}"


def member_table(names, rows):
    by_member = {}
    for row in rows:
        by_member.setdefault(row[0], {})[row[1]] = row
    figures = [figure for figure, _, _, _ in TARGETS] + [figure for figure, _, _ in UNTARGETED]
    lines = ["| Member | " + " | ".join(HEADINGS[figure] for figure in figures) + " |",
             "|---|" + "---|" * len(figures)]
    decimals = {"zt_db": 2, "bw_ghz": 3, "peaking_db": 2, "in_rms_ua": 3, "idd_ma": 3, "m3_headroom_v": 3}
    for name in names:
        cells = []
        for figure in figures:
            _, _, value, reference, gap, kind, _, within = by_member[name][figure]
            text = f"{value:.{decimals[figure]}f} / {reference:.{decimals[figure]}f} ({_gap(gap, kind)})"
            cells.append(f"**{text}**" if within is False else text)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def worst_and_misses(rows, heading):
    lines = ["", f"{heading} worst differences:", "", "| Figure | Member | Difference | Target |", "|---|---|---|---|"]
    for figure, (name, gap, kind, target) in worst_differences(rows).items():
        lines.append(f"| {HEADINGS[figure]} | {name} | {_gap(gap, kind)} | "
                     f"{'none' if target is None else _gap(target, kind).lstrip('+')} |")
    missed = [row for row in rows if row[7] is False]
    lines.append("")
    if missed:
        lines += [f"- miss: {name}, {HEADINGS[figure]} {value:.4g} against {reference:.4g} extracted "
                  f"({_gap(gap, kind)}, target {target:g}{' percent' if kind == 'percent' else ' ' + kind})"
                  for name, figure, value, reference, gap, kind, target, _ in missed]
    else:
        lines.append("Every member is within every target.")
    return lines


# designs over the range

def range_rows(names, fast, extracted):
    """compare() of every design that has figures, each row led by its design."""
    rows = []
    for design, figures in fast.items():
        if design in extracted:
            rows += [(design,) + row for row in compare(names, figures, extracted[design])]
    return rows


def worst_designs(rows):
    """The design and member of the largest difference of each figure, keeping its sign; the first of equals."""
    found = {}
    for design, member, figure, value, reference, gap, kind, target, within in rows:
        if figure not in found or abs(gap) > abs(found[figure][2]):
            found[figure] = (design, member, gap, kind, target)
    return found


def spread(rows):
    """Per figure: the signed median, the 90th percentile of the magnitude, and the count outside the target."""
    found = {}
    for figure, _, kind, target in TARGETS:
        gaps = np.array([row[5] for row in rows if row[2] == figure])
        if not len(gaps):
            raise ReportError(f"no differences of {figure}")
        found[figure] = (float(np.median(gaps)), float(np.percentile(np.abs(gaps), 90)),
                         sum(1 for row in rows if row[2] == figure and row[8] is False), len(gaps))
    return found


def _span(values):
    low, high = min(values), max(values)
    return f"{low:g}" if low == high else f"{low:g} to {high:g}"


def range_section(listed, inputs, rows, errors, figures_path, comments, slopes=None, vds_axis=None):
    """listed: the design list (cicala.fastmodel_range.read_list); inputs: the sizing's; comments: the
    figures file's comment lines; slopes: {(design, member): (dB per GHz, percent per 0.1 dB)} of the fast
    model's response at its -3 dB point; vds_axis: the tables' VDS points."""
    designs, members = listed.designs, listed.members
    refused = sum(listed.refused.values())
    points = len(rows) // (len(TARGETS) + len(UNTARGETED))
    extracted = {figure: [row[4] for row in rows if row[2] == figure] for figure in ("bw_ghz", "peaking_db")}
    triode = sum(1 for row in rows if row[2] == "m3_headroom_v" and row[4] < 0)
    lines = ["", "## Designs over the sizing's range", "",
             "The two designs above are only two points of the range. To see how the model holds over the whole "
             f"range that the optimiser searches, {len(designs)} designs were drawn from the range of "
             f"`{listed.inputs}`, uniform over each variable and on its step (seed {listed.seed}), with the same "
             f"{listed.photodiode_ff:g} fF photodiode and {listed.load_ff:g} fF load. Each was drawn, extracted "
             "and run with `signoff sim` "
             f"at {', '.join(members)}, as the candidates of a sizing are. The designs need not meet the "
             "specification. Their extracted bandwidths run from "
             f"{min(extracted['bw_ghz'], default=math.nan):.2f} to {max(extracted['bw_ghz'], default=math.nan):.2f} "
             f"GHz, their peaking reaches {max(extracted['peaking_db'], default=math.nan):.1f} dB, and M3 is in "
             f"triode (VDS under VDS,sat) at {triode} of the {points} pairs of design and member.",
             "",
             f"Only designs that the generator draws and the fast model solves are kept, so {refused} of the "
             f"{listed.draws} draws were left out: {listed.refused.get('generator', 0)} were refused by the "
             f"generator (a spiral or a resistor that it cannot draw), {listed.refused.get('rppd_length', 0)} had "
             f"an rppd body under the 0.5 um of Rppd.e, and {listed.refused.get('fast_model', 0)} had no bias "
             "point of OUT inside the tables.",
             "",
             "| Variable | Range | Drawn |",
             "|---|---|---|"]
    for key, words, axis in (("m1_finger_width_um", "finger width of M1 (um)", "finger_width_um"),
                             ("m1_fingers", "fingers of M1", "m1_fingers"),
                             ("m1_length_um", "length of M1 (um)", "length_um"),
                             ("m3_finger_width_um", "finger width of M3 (um)", "finger_width_um"),
                             ("m3_fingers", "fingers of M3", "m3_fingers"),
                             ("m3_length_um", "length of M3 (um)", "length_um"),
                             ("rl_ohms", "RL (Ohm)", "rl_ohms"), ("rl_width_um", "width of RL (um)", "rl_width_um"),
                             ("rf_ohms", "RF (Ohm)", "rf_ohms"), ("rf_width_um", "width of RF (um)", "rf_width_um"),
                             ("rd_ohms", "RD (Ohm)", "rd_ohms"), ("rd_width_um", "width of RD (um)", "rd_width_um"),
                             ("spiral_turns", "spiral turns", "spiral_turns"),
                             ("spiral_width_um", "spiral track width w (um)", "spiral_width_um"),
                             ("spiral_space_um", "spiral space s (um)", "spiral_space_um"),
                             ("spiral_outer_um", "spiral d_out (um)", "spiral_outer_um")):
        allowed = inputs.ranges[axis]
        shown = ", ".join(f"{value:g}" for value in allowed) if axis in ("finger_width_um", "length_um") \
            else _span(allowed)
        lines.append(f"| {words} | {shown} | {_span([sizes[key] for sizes in designs.values()])} |")

    lines += ["", f"Over the {points} pairs of design and member, the differences of the fast model from the "
              "extracted runs are:", "",
              "| Figure | Target | Median | 90th percentile of the magnitude | Worst | Worst design | "
              "Outside the target |",
              "|---|---|---|---|---|---|---|"]
    worst = worst_designs(rows)
    for figure, (median, percentile, outside, count) in spread(rows).items():
        design, member, gap, kind, target = worst[figure]
        lines.append(f"| {HEADINGS[figure]} | {_gap(target, kind).lstrip('+')} | {_gap(median, kind)} | "
                     f"{_gap(percentile, kind).lstrip('+')} | {_gap(gap, kind)} | {design} at {member} | "
                     f"{outside} of {count} |")

    lines += ["", "Each design's worst difference over its members, beside its extracted figures at "
              f"{members[0]}; a difference outside its target is in bold:", "",
              f"| Design | Zt at {members[0]} (dBOhm) | BW at {members[0]} (GHz) | Peaking at {members[0]} (dB) | "
              "Zt | BW | Peaking | Noise | IDD |",
              "|---|---|---|---|---|---|---|---|---|"]
    by_design = {}
    for row in rows:
        by_design.setdefault(row[0], []).append(row)
    for design in designs:
        if design not in by_design:
            lines.append(f"| {design} | not run | | | | | | | |")
            continue
        own = by_design[design]
        first = {row[2]: row[4] for row in own if row[1] == members[0]}
        cells = []
        for figure, _, kind, target in TARGETS:
            pick = max((row for row in own if row[2] == figure), key=lambda row: abs(row[5]))
            text = _gap(pick[5], kind)
            cells.append(f"**{text}**" if pick[8] is False else text)
        lines.append(f"| {design} | {first['zt_db']:.2f} | {first['bw_ghz']:.3f} | {first['peaking_db']:.2f} | "
                     + " | ".join(cells) + " |")

    missed = [row for row in rows if row[2] in ("zt_db", "bw_ghz") and row[8] is False]
    headroom = {(row[0], row[1]): row[4] for row in rows if row[2] == "m3_headroom_v"}
    slopes = slopes or {}
    lines += ["", "The tests (tests/test_fastmodel_range.py) hold every design to the transimpedance and bandwidth "
              "targets at every member. A design that misses one stands on `signoff/pending` as "
              "cicala:tests:fastmodel:DESIGN.", ""]
    for design, member, figure, value, reference, gap, kind, _, _ in missed:
        text = (f"- {design} at {member}: {HEADINGS[figure]} {value:.4g} fast against {reference:.4g} extracted "
                f"({_gap(gap, kind)})")
        if figure == "zt_db" and (design, member) in headroom:
            text += f", M3 headroom {headroom[design, member]:+.3f} V extracted"
        if figure == "bw_ghz" and (design, member) in slopes:
            slope, percent = slopes[design, member]
            text += (f", where the fast model's response falls {slope:.2f} dB per GHz, so 0.1 dB of level moves "
                     f"the bandwidth by {percent:.1f} percent")
        lines.append(text)
    if not missed:
        lines.append("Every design is within both targets at every member.")
    low_gain = [row for row in missed if row[2] == "zt_db"]
    triode = [row for row in low_gain if headroom.get((row[0], row[1]), 0) < 0]
    if triode and vds_axis is not None:
        share = ("Every transimpedance miss is" if len(triode) == len(low_gain)
                 else f"{len(triode)} of the {len(low_gain)} transimpedance misses are")
        lines += ["", f"{share} at a member where M3 is in triode. There the tables' VDS axis, which starts at "
                  f"{vds_axis[0]:g} V in steps of {vds_axis[1] - vds_axis[0]:g} V, is too coarse for the linear "
                  "interpolation of gm/gds, and the post-stage gain gm3 / (gds3 + 1 / (RD + R_spiral)) comes out "
                  f"high. The sizing holds the headroom of M3 to at least {inputs.headroom_v:g} V, so such a design "
                  "is never kept, but the search does rank it."]
    narrow = {(row[0], row[1]) for row in missed if row[2] == "bw_ghz"}
    others = [percent for key, (_, percent) in slopes.items() if key not in narrow and key[0] in designs]
    if narrow and others:
        lines += ["", f"Over the pairs without a bandwidth miss, 0.1 dB of level moves the bandwidth by at most "
                  f"{max(others):.1f} percent. On a flatter response the same error of level costs more."]
    if errors:
        lines += ["", "These designs have no extracted figures, because their run failed:", ""]
        lines += [f"- {design}: {error}" for design, error in errors.items()]

    made = listed.command.removeprefix("Generated by ").removesuffix("; do not edit.")
    run = comments[0].removeprefix("Generated by ") if comments else "an unnamed command"
    lines += ["", f"The list is {listed.path}, made by `{made}`. The extracted figures are {figures_path} "
              f"({', '.join(comments[1:3])}), made by `{run}` ({', '.join(comments[3:]) or 'no run line'}). It runs "
              "`cicala.candidates` on each design: the generator, `signoff extract` of tia_core, the spiral "
              "model's composition and one `signoff sim` of ac, noise and op with no mismatch samples. That "
              "run also covers any corner of signoff/tia.toml outside the list's members, whose figures are not read."]
    return lines


def report(circuit, rows, extracted_path, provenance, command, second=None, spread_section=None):
    """second: (circuit, rows, figures path, provenance) of a design that the wiring estimate was not fitted to;
    spread_section: the lines of the designs over the range."""
    lines = [f"<!-- Generated by {command}; never edit it. -->",
             "",
             "# Fast model against the extracted block",
             "",
             "The fast model ranks the optimiser's trials, so it has to agree with what sign-off measures. "
             "Here it is held against `signoff sim` on the extracted netlist at every member of the corner set "
             "(`designs/corners.toml`). Each cell gives the fast model, then the extracted run, then their "
             "difference. A difference outside its target is marked and stands on `signoff/pending` as "
             "cicala:tests:fastmodel:MEMBER.",
             "",
             "| Figure | Target |",
             "|---|---|"]
    lines += [f"| {HEADINGS[figure]} | {target:g} {'percent' if kind == 'percent' else kind} |"
              for figure, _, kind, target in TARGETS]
    lines += [f"| {HEADINGS[figure]} | none, printed only |" for figure, _, _ in UNTARGETED]

    lines += ["", f"## The record design ({circuit.design.path.name})", "",
              f"The wiring estimate is {circuit.wiring_source}. It was fitted per unit of device width to one "
              "extraction of tia_core, whose design and commit the file names, and it is scaled to this design's "
              "widths.", ""]
    lines += member_table(circuit.names, rows)
    lines += worst_and_misses(rows, "The record design's")

    if second:
        other, other_rows, other_path, other_provenance = second
        lines += ["", f"## A second design ({other.design.path.name})", "",
                  "The same wiring estimate, scaled by device width, on a design that it was not fitted to. "
                  f"The extracted figures are {other_path} ({other_provenance}); they were made by "
                  "`make schematics pex` and `python -m cicala.crossings` in a clone whose record was "
                  "replaced by this file.", ""]
        lines += member_table(other.names, other_rows)
        lines += worst_and_misses(other_rows, "The second design's")

    if spread_section:
        lines += spread_section

    lines += ["", "## Run", "",
              f"The record design's extracted figures are {extracted_path} ({provenance}). "
              f"The fast model read the tables {', '.join(sorted({Path(p).name for p in circuit.m1.sources}))} "
              f"and the wiring estimate {circuit.wiring_source}."]
    return "\n".join(lines) + "\n"


def provenance_of(path):
    lines = [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("#")]
    return ", ".join(lines[1:]) if len(lines) > 1 else "no provenance lines"


def bandwidth_slopes(circuit, figures, names):
    """The fast model's fall in dB per GHz across 3 percent either side of its -3 dB point, and the
    change of bandwidth in percent that 0.1 dB of level makes there, one pair a member."""
    state = fastmodel.bias(circuit)
    net = fastmodel.network(circuit, state, fastmodel.AC_HZ)
    level = 20 * np.log10(np.abs(net.solve(fastmodel.IN)[..., fastmodel.OUT]))
    found = {}
    for index, name in enumerate(names):
        bandwidth = figures["bw_ghz"][index]
        below, above = np.interp(np.log([bandwidth * 0.97e9, bandwidth * 1.03e9]), np.log(fastmodel.AC_HZ),
                                 level[index])
        slope = (below - above) / (0.06 * bandwidth)
        found[name] = (slope, 100 * 0.1 / slope / bandwidth if slope > 0 else math.inf)
    return found


def range_lines(designs_path, figures_path, tables, estimate):
    """The section of the designs over the range, and their rows."""
    # fastmodel_range imports optimise, which imports this module
    from cicala import fastmodel_range, optimise

    listed = fastmodel_range.read_list(designs_path)
    inputs = optimise.load_inputs(optimise.project_path(listed.inputs))
    solved = fastmodel_range.fast_figures(listed, tables, estimate)
    extracted, errors = fastmodel_range.read_figures(figures_path, listed.designs)
    rows = range_rows(listed.members, {design: figures for design, (_, figures) in solved.items()}, extracted)
    slopes = {}
    for design, (circuit, figures) in solved.items():
        for member, pair in bandwidth_slopes(circuit, figures, circuit.names).items():
            slopes[design, member] = pair
    vds_axis = next(iter(solved.values()))[0].m3.vds if solved else None
    comments = [line[1:].strip() for line in Path(figures_path).read_text().splitlines() if line.startswith("#")]
    return range_section(listed, inputs, rows, errors, figures_path, comments, slopes, vds_axis), rows


def main(argv=None):
    from cicala import fastmodel_range, optimise

    parser = argparse.ArgumentParser(prog="python -m cicala.fastmodel_report",
                                     description="The fast model beside the extracted runs at every member.")
    parser.add_argument("design")
    parser.add_argument("extracted", help="figures of the extracted runs, as make crossings writes them")
    parser.add_argument("output")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--wiring", default="designs/wiring.toml")
    parser.add_argument("--second", nargs=2, metavar=("DESIGN", "EXTRACTED"),
                        help="a design that the wiring estimate was not fitted to, and its extracted figures")
    parser.add_argument("--range", nargs=2, metavar=("DESIGNS", "FIGURES"),
                        help="designs drawn from the sizing's range and their extracted figures "
                             "(python -m cicala.fastmodel_range)")
    options = parser.parse_args(argv)
    command = (f"python -m cicala.fastmodel_report {options.design} {options.extracted} {options.output}"
               + (f" --second {' '.join(options.second)}" if options.second else "")
               + (f" --range {' '.join(options.range)}" if options.range else "") + " (make fastmodel)")
    try:
        circuit, fast, _ = fastmodel.evaluate(options.design, options.tables, options.wiring)
        rows = compare(circuit.names, fast, crossings.read_figures(options.extracted))
        second = None
        rows_for_print = rows
        if options.second:
            other, other_fast, _ = fastmodel.evaluate(options.second[0], options.tables, options.wiring)
            other_rows = compare(other.names, other_fast, crossings.read_figures(options.second[1]))
            second = (other, other_rows, options.second[1], provenance_of(options.second[1]))
            rows_for_print = rows + other_rows
        spread_section, spread_rows = None, []
        if options.range:
            spread_section, spread_rows = range_lines(*options.range, options.tables, options.wiring)
        text = report(circuit, rows, options.extracted, provenance_of(options.extracted), command, second,
                      spread_section)
    except (ReportError, crossings.CrossingsError, fastmodel.FastModelError, gmid.GmidError, wiring.WiringError,
            CornerError, DesignError, KitError, fastmodel_range.RangeError, optimise.SizingError,
            OSError) as error:
        print(f"fastmodel_report: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    for name, figure, value, reference, gap, kind, target, within in rows_for_print:
        if within is False:
            print(f"miss: {name} {figure} fast {value:.4g}, extracted {reference:.4g} ({_gap(gap, kind)})")
    for design, name, figure, value, reference, gap, kind, target, within in spread_rows:
        if within is False and figure in ("zt_db", "bw_ghz"):
            print(f"miss: {design} {name} {figure} fast {value:.4g}, extracted {reference:.4g} ({_gap(gap, kind)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
