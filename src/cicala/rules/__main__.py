"""The own layout rules on tia and the range's corner spirals, one short report a layout under build/rules."""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from cicala.kit import KitError
from cicala.layout import corners
from cicala.layout import spiral as drawing
from cicala.rules import latchup, shield, spacing
from cicala.rules.layout import Flat, RuleError

RULES = ("shield", "latchup", "spacing")


@dataclasses.dataclass(frozen=True)
class Target:
    name: str
    gds: Path
    cell: str
    geometry: object
    transistors: bool


def targets(record, gds, spirals):
    found = [Target("tia", Path(gds), "tia", drawing.read_design(record), True)]
    for corner in corners.CORNERS:
        found.append(Target(corner.name, Path(spirals) / f"{corner.name}.gds", corner.name, corner.geometry(),
                            False))
    return found


def run_rule(rule, flat, target):
    if rule == "shield":
        return shield.measure(flat, target.geometry)
    if rule == "latchup":
        if not target.transistors and not latchup.distances(flat):
            return "not measured: the cell holds no N+ area outside NWell, as a spiral cell holds no transistor"
        return [latchup.measure(flat)]
    return spacing.measure(flat, required=("Metal1", "TopMetal2"))


def check(target):
    """(report lines, broken lines) of every rule on one layout; a rule that can't run is broken."""
    lines, broken = [f"# Own layout rules on {target.name} ({target.gds}, cell {target.cell})", ""], []
    try:
        flat = Flat(target.gds, target.cell)
    except (RuleError, KitError) as error:
        return lines + [f"cannot read the layout: {error}"], [f"rules: FAIL {target.name}: {error}"]
    for rule in RULES:
        lines += [f"## {rule}", ""]
        try:
            findings = run_rule(rule, flat, target)
        except (RuleError, KitError, ValueError) as error:
            lines += [f"cannot run: {error}", ""]
            broken.append(f"rules: FAIL {target.name} {rule}: cannot run: {error}")
            continue
        if isinstance(findings, str):
            lines += [f"{rule}: {findings}", ""]
            continue
        if not findings:
            lines += ["no finding, which the rule must always give", ""]
            broken.append(f"rules: FAIL {target.name} {rule}: no finding")
            continue
        for finding in findings:
            lines.append(finding.text)
            if not finding.holds:
                broken.append(f"rules: FAIL {target.name} {finding.rule}: {finding.figure}")
        lines.append("")
    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.rules", description=__doc__)
    parser.add_argument("--record", default="designs/tia150.sized.toml", help="the record that tia is drawn from")
    parser.add_argument("--gds", default="build/gds/tia.gds", help="the GDS of tia")
    parser.add_argument("--spirals", default="build/spirals", help="folder of the corner spirals' GDS")
    parser.add_argument("--build", default="build/rules", help="folder of the reports")
    parser.add_argument("--only", nargs="+", help="layouts to check, by name")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        chosen = targets(options.record, options.gds, options.spirals)
    except (ValueError, OSError) as error:
        print(f"rules: FAIL: {error}", file=sys.stderr)
        return 1
    if options.only:
        unknown = sorted(set(options.only) - {target.name for target in chosen})
        if unknown:
            print(f"rules: FAIL: no layout {', '.join(unknown)}", file=sys.stderr)
            return 1
        chosen = [target for target in chosen if target.name in options.only]

    folder = Path(options.build)
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    for target in chosen:
        lines, broken = check(target)
        (folder / f"{target.name}.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(f"{target.name}: {line}" for line in lines
                        if line and not line.startswith("#") and not line.startswith("## ")))
        failures += broken
    for line in failures:
        print(line)
    seconds = time.monotonic() - started
    if failures:
        print(f"rules: {len(failures)} broken or not run on {len(chosen)} layouts, in {seconds:.0f} s; "
              f"reports in {folder}")
        return 1
    print(f"rules: every rule holds on {len(chosen)} layouts, in {seconds:.0f} s; reports in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
