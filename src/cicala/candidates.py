"""Draw, extract and simulate sized records at every member of the corner set, each in a folder of its own."""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import math
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from cicala import rooms
from cicala.corners import CornerError, load_corner_set
from cicala.crossings import (BENCHES, COLUMNS, CrossingsError, configuration, exit_status, limits, load_config,
                              parse_printed, required)

ROOT = Path(__file__).resolve().parents[2]
CORNER_SET = "designs/corners.toml"
CONFIG = "signoff/tia.toml"
NAME = "candidate"
MARK = ".candidate"

# time-out of each step in seconds
TIMEOUTS = {"netlist": 300, "layout": 300, "spiral": 300, "validate": 120, "extract": 900, "pex": 300,
            "sim": 1800, "mismatch": 1800}
# where the mismatch samples run: sign-off's corners of the mismatch rows, the slow spiral and both slow
# crossings at 1.14 V
MISMATCH_CASES = ("tt", "ss_hot", "ff_cold", "ss_hot_slow_spiral", "ss_hot_low", "ss_hot_low_bcs")
# the corners of the sign-off configuration that are not members of the corner set, each run nominally too
SPIRAL_CASES = ("ss_hot_slow_spiral", "ff_cold_fast_spiral")

GUARD_KINDS = ("relative", "absolute")


class CandidateError(Exception):
    pass


@dataclasses.dataclass
class Result:
    record: Path
    folder: Path
    figures: dict = dataclasses.field(default_factory=dict)
    drawn_area_um2: float | None = None
    seconds: float = 0.0
    error: str | None = None
    # {case: {figure: rooms.Drop}} of the mismatch samples
    mismatch: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class Miss:
    member: str
    figure: str
    value: float
    bound: float
    text: str


# steps

def environment():
    """The Makefile's settings: our own source first and the IHP kit, whatever the shell had."""
    settings = dict(os.environ)
    settings["PYTHONPATH"] = os.pathsep.join([str(ROOT / "src")] + [part for part in
                                             settings.get("PYTHONPATH", "").split(os.pathsep) if part])
    settings.setdefault("PYTHONPYCACHEPREFIX", str(ROOT / "build" / "pycache"))
    settings.setdefault("PDK_ROOT", "/opt/pdk")
    settings["PDK"] = "ihp-sg13g2"
    return settings


def stop(process):
    """Output of a step that ran past its time-out, once it and every process under it have ended."""
    # signoff runs each tool in a process group of its own and ends them on SIGTERM, which a
    # SIGKILL of our group would not reach, so the group has a grace period first.
    with contextlib.suppress(ProcessLookupError):
        os.killpg(process.pid, signal.SIGTERM)
    try:
        output, _ = process.communicate(timeout=10)
    except subprocess.TimeoutExpired:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
    return output


def run_step(name, command, folder):
    """Output of one step, logged in FOLDER/logs; raises CandidateError on a crash or a time-out."""
    log = folder / "logs" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    shown = " ".join(str(part) for part in command)
    try:
        process = subprocess.Popen([str(part) for part in command], cwd=folder, env=environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        log.write_text(f"$ {shown}\n{error}\n")
        raise CandidateError(f"{name}: {shown}: {error}; see {log}") from None
    started = time.monotonic()
    try:
        output, _ = process.communicate(timeout=TIMEOUTS[name])
    except subprocess.TimeoutExpired:
        output = stop(process)
        log.write_text(f"$ {shown}\n{output}\ntimed out after {TIMEOUTS[name]} s\n")
        raise CandidateError(f"{name}: {shown} ran past {TIMEOUTS[name]} s; see {log}") from None
    log.write_text(f"$ {shown}\n{output}\nexit {process.returncode} after {time.monotonic() - started:.1f} s\n")
    return output, process.returncode, log


def checked_step(name, command, folder):
    output, returncode, log = run_step(name, command, folder)
    if returncode != 0:
        lines = output.strip().splitlines()
        raise CandidateError(f"{name}: {' '.join(str(part) for part in command)} exited with {returncode}: "
                             f"{lines[-1] if lines else 'no output'}; see {log}")
    return output


def python_step(name, module, arguments, folder):
    return checked_step(name, [sys.executable, "-m", module, *arguments], folder)


# folder

def empty_folder(folder):
    """Empty a folder that this module made before, so that nothing of an earlier run is read as this one's."""
    if folder.exists():
        if folder.resolve() in (ROOT, *ROOT.parents) or (any(folder.iterdir()) and not (folder / MARK).exists()):
            raise CandidateError(f"{folder} holds files that cicala.candidates did not write")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARK).write_text("")


def included(table):
    names = table.get("include", [])
    return [names] if isinstance(names, str) else list(names)


def scratch_configuration(members, config, stem):
    """The configuration's text, named after the candidate, and the project files that it reads."""
    try:
        text, _ = configuration(members, config, ROOT)
    except CrossingsError as error:
        raise CandidateError(f"configuration: {error}") from None
    text, count = re.subn(r"^name = .*$", f'name = "{NAME}"', text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise CandidateError(f"configuration: no name line in the scratch configuration of {config}")
    text = f"# Scratch configuration of the candidate {stem}, written by cicala.candidates.\n" + \
        text.split("\n", 1)[1]
    own = tomllib.loads(text)
    copied = included(own) + [bench["deck"] for bench in own["bench"] if Path(bench["deck"]).name != "op.sp"]
    return text, copied


BENCH_CAPACITORS = {"photodiode_ff": re.compile(r"^Cpd in 0 \S+$", re.MULTILINE),
                    "load_ff": re.compile(r"^Cload out 0 \S+$", re.MULTILINE)}


def loaded_bench(text, record, deck):
    """The bench deck with the record's photodiode and load capacitance."""
    for key, pattern in BENCH_CAPACITORS.items():
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CandidateError(f"{key} = {value!r} in the record is not a positive number of fF")
        name = pattern.pattern.split()[0].lstrip("^")
        text, count = pattern.subn(lambda match: " ".join(match[0].split()[:3] + [f"{value:g}f"]), text)
        if count != 1:
            raise CandidateError(f"{deck}: {count} lines set {name}, where the record's {key} goes in one")
    return text


def prepare(record, folder, members, config):
    """Lay out the folder as a project of its own, with the views of the record."""
    empty_folder(folder)
    text, copied = scratch_configuration(members, config, record.stem)
    try:
        sizes = tomllib.loads(record.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CandidateError(f"{record}: {error}") from None
    decks = {bench["deck"] for bench in tomllib.loads(text)["bench"]}
    for name in copied:
        source = ROOT / name
        if not source.is_file():
            raise CandidateError(f"configuration: {source}: no such file")
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        if name in decks:
            # the committed benches hold tia150's capacitances; a candidate of another photodiode gets its own
            (folder / name).write_text(loaded_bench(source.read_text(), sizes, name))
        else:
            shutil.copyfile(source, folder / name)
    (folder / "signoff" / f"{NAME}.toml").write_text(text)

    python_step("netlist", "cicala.netlist", [record, "cells", "--benches", "benches"], folder)
    python_step("layout", "cicala.layout.top", [record, "build/gds"], folder)
    python_step("spiral", "cicala.spiral", ["build/gds/tia.gds", "build/models/inductor2.spice"], folder)


def drawn_area_um2(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell("tia"):
        raise CandidateError(f"{gds}: no cell tia")
    box = layout.cell("tia").dbbox()
    return box.width() * box.height()


# simulation output

def read_sim(output, returncode, members):
    """{member: {figure: float}} of the output of one signoff sim over every member, or over every name."""
    failure = exit_status(output, returncode)
    if failure:
        raise CandidateError(f"sim: {failure}")
    if "Extracted netlists" not in output:
        raise CandidateError("sim: did not run on the extracted netlists")
    figures = {}
    for member in members:
        name = member if isinstance(member, str) else member.name
        figures[name] = {}
        for bench in BENCHES:
            try:
                printed = required(parse_printed(output, bench, name), bench, name)
            except CrossingsError as error:
                raise CandidateError(f"sim: {error}") from None
            figures[name].update({figure: float(value) for figure, value in printed.items()})
    return figures


def mismatch_rows(config):
    """{row name: figure} of the rows that the specification holds over mismatch samples."""
    try:
        tables = load_config(config, ROOT)
    except CrossingsError as error:
        raise CandidateError(f"configuration: {error}") from None
    return {row["name"]: row["figure"] for table in tables for row in table.get("spec", [])
            if "samples" in row and row.get("figure") in rooms.FIGURES}


def run_mismatch(folder, configuration_path, cases, rows, samples=rooms.SAMPLES):
    """{case: {figure: Drop}} of the ac bench's mismatch samples at each case."""
    found = {}
    values = folder / "build" / "signoff" / f"{NAME}.sim.ac" / "spec" / "values.csv"
    for case in cases:
        output, returncode, log = run_step("mismatch", ["signoff", "sim", configuration_path, "ac", "--corner", case,
                                                        "--samples", str(samples), "-j", "1"], folder)
        failure = exit_status(output, returncode)
        if failure:
            raise CandidateError(f"mismatch at {case}: {failure}; see {log}")
        try:
            worst = rooms.worst_samples(values, case, rows)
            found[case] = rooms.read_drops(output, "ac", case, samples, worst)
        except rooms.RoomError as error:
            raise CandidateError(f"mismatch at {case}: {error}; see {log}") from None
        (folder / "logs" / f"mismatch_{case}.log").write_text(log.read_text())
    return found


# one candidate

def check(record, folder, corner_set=CORNER_SET, config=CONFIG, cases=MISMATCH_CASES):
    """Result of the record: the figures at every member of the corner set and at sign-off's spiral corners,
    and the mismatch samples at each case, or the error of the step that failed."""
    started = time.monotonic()
    record, folder = Path(record).resolve(), Path(folder).resolve()
    result = Result(record, folder)
    try:
        if not record.is_file():
            raise CandidateError(f"{record}: no such file")
        try:
            members = load_corner_set(ROOT / corner_set)
        except CornerError as error:
            raise CandidateError(f"corner set: {error}") from None
        prepare(record, folder, members, config)

        configuration_path = f"signoff/{NAME}.toml"
        checked_step("validate", ["signoff", "validate", configuration_path], folder)
        checked_step("extract", ["signoff", "extract", configuration_path, "tia_core"], folder)
        python_step("pex", "cicala.pex", ["build/gds/tia.gds", "build/extracted/tia_core.spice",
                                          "build/pex/tia.spice"], folder)
        output, returncode, log = run_step("sim", ["signoff", "sim", configuration_path, *BENCHES,
                                                   "-j", "1", "--samples", "0"], folder)
        try:
            figures = read_sim(output, returncode, list(members) + list(SPIRAL_CASES))
        except CandidateError as error:
            raise CandidateError(f"{error}; see {log}") from None
        if cases:
            result.mismatch = run_mismatch(folder, configuration_path, cases, mismatch_rows(config))
        area = drawn_area_um2(folder / "build" / "gds" / "tia.gds")
    except (CandidateError, OSError) as error:
        result.error = str(error)
    except Exception as error:
        result.error = f"{type(error).__name__}: {error}"
    else:
        result.figures, result.drawn_area_um2 = figures, area
    result.seconds = time.monotonic() - started
    return result


def check_all(records, build, workers=2, corner_set=CORNER_SET, config=CONFIG, cases=MISMATCH_CASES):
    """Results of the records in the order given, each in build/STEM, one signoff sim a worker."""
    records = [Path(record) for record in records]
    stems = [record.stem for record in records]
    repeated = sorted({stem for stem in stems if stems.count(stem) > 1})
    if repeated:
        raise CandidateError(f"the records {', '.join(repeated)} would share a folder")
    build = Path(build).resolve()
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = [pool.submit(check, record, build / record.stem, corner_set, config, cases) for record in records]
        results = []
        for record, future in zip(records, futures):
            try:
                results.append(future.result())
            except Exception as error:
                results.append(Result(record.resolve(), build / record.stem,
                                      error=f"worker: {type(error).__name__}: {error}"))
    return results


# judgement

def tightened(limit, guard):
    """The limit tightened by the guard, and the words for it."""
    if guard is None:
        return limit.value, limit.text
    kind, amount = guard
    if kind not in GUARD_KINDS or amount < 0:
        raise CandidateError(f"{limit.figure}: guard {guard!r} is not (relative or absolute, at least 0)")
    sign = 1 if limit.bound == "min" else -1
    bound = limit.value * (1 + sign * amount) if kind == "relative" else limit.value + sign * amount
    words = f"{amount * 100:g} percent" if kind == "relative" else f"{amount:g} {limit.unit}".strip()
    side = "at least" if limit.bound == "min" else "at most"
    return bound, f"{side} {bound:.6g} {limit.unit} ({limit.text}, {kind} guard of {words})"


def judge(result, bounds, guards=None, guarded=None, elsewhere=None):
    """Misses of each figure of each member against its limit, tightened by its guard at the guarded members
    (every member when guarded is None) and by the elsewhere guard at the others."""
    guards, elsewhere = guards or {}, elsewhere or {}
    unknown = sorted((set(guards) | set(elsewhere)) - set(bounds))
    if unknown:
        raise CandidateError(f"guards for figures with no limit: {', '.join(unknown)}")
    if result.error:
        return [Miss("", "", math.nan, math.nan, f"{result.record.name}: no figures, {result.error}")]
    if not result.figures:
        return [Miss("", "", math.nan, math.nan, f"{result.record.name}: no figures and no error")]
    found = []
    for member, values in result.figures.items():
        for figure, limit in bounds.items():
            guard = guards.get(figure) if guarded is None or member in guarded else elsewhere.get(figure)
            bound, words = tightened(limit, guard)
            value = values.get(figure, math.nan)
            if math.isnan(value):
                found.append(Miss(member, figure, value, bound, f"{figure} at {member}: no value"))
            elif not (value >= bound if limit.bound == "min" else value <= bound):
                found.append(Miss(member, figure, value, bound,
                                  f"{figure} at {member} is {value:g} {limit.unit}, against {words}"))
    return found


def judge_mismatch(result, bounds, cases=MISMATCH_CASES):
    """Misses of the worst mismatch sample of each case against the plain limit; a case with no samples
    is a miss of its own."""
    if result.error:
        return [Miss("", "", math.nan, math.nan, f"{result.record.name}: no mismatch samples, {result.error}")]
    found = []
    for case in cases:
        drops = result.mismatch.get(case)
        if not drops:
            found.append(Miss(case, "", math.nan, math.nan, f"no mismatch report at {case}"))
            continue
        for figure, drop in sorted(drops.items()):
            limit = bounds.get(figure)
            if limit is None:
                continue
            if not limit.holds(drop.worst):
                sample = f"sample {drop.sample}" if drop.sample is not None else "its worst sample"
                found.append(Miss(case, figure, drop.worst, limit.value,
                                  f"{figure} at {case} is {drop.worst:g} {limit.unit} in {sample} of "
                                  f"{drop.samples} ({drop.nominal:g} nominal), against {limit.text}"))
    return found


# command line

def guard_argument(text):
    match = re.fullmatch(r"([\w.]+)=(relative|absolute):([0-9.eE+-]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not FIGURE=relative:VALUE or FIGURE=absolute:VALUE")
    return match[1], (match[2], float(match[3]))


def member_line(name, member, values):
    shown = ", ".join(f"{figure}={values[figure]:.{decimals}f}" for figure, _, decimals in COLUMNS)
    return f"{name} {member}: {shown}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.candidates", description=__doc__)
    parser.add_argument("records", nargs="+", metavar="RECORD")
    parser.add_argument("--build", default="build/candidates", help="a folder a record, named after it, under this")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", default=CORNER_SET)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--guard", type=guard_argument, action="append", default=[],
                        metavar="FIGURE=KIND:VALUE", help="tighten a limit, e.g. ac.bw_ghz=relative:0.1")
    parser.add_argument("--rooms", help="write the greatest mismatch drop of the records here")
    options = parser.parse_args(argv)
    command = "python -m cicala.candidates " + " ".join(sys.argv[1:] if argv is None else argv)

    started = time.monotonic()
    try:
        bounds = limits(load_config(options.config, ROOT))
        guards = dict(options.guard)
        results = check_all(options.records, options.build, options.workers, options.corners, options.config)
    except (CandidateError, CrossingsError) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1

    failed = 0
    for result in results:
        name = result.record.stem
        for member, values in result.figures.items():
            print(member_line(name, member, values))
        for case, drops in result.mismatch.items():
            print(f"{name} {case} mismatch: " + ", ".join(
                f"{figure}={drop.nominal:g} to {drop.worst:g} (drop {drop.drop:.4g}, sigma {drop.sigma:.3g})"
                for figure, drop in sorted(drops.items())))
        for miss in judge(result, bounds, guards) + (judge_mismatch(result, bounds) if not result.error else []):
            print(f"{name}: miss: {miss.text}")
        if result.error:
            failed += 1
        else:
            print(f"{name}: {result.drawn_area_um2:.0f} um2 drawn, {result.seconds:.0f} s in {result.folder}")
    print(f"candidates: {len(results)} records, {failed} failed, in {time.monotonic() - started:.0f} s")
    if options.rooms and not failed:
        from cicala.crossings import provenance

        commit, date = provenance()
        measured = rooms.greatest(drop for result in results for drops in result.mismatch.values()
                                  for drop in drops.values())
        Path(options.rooms).write_text(rooms.rooms_text(
            measured, f"{command} on commit {commit}, {date}",
            [f"Generated by {command}; do not edit.",
             "The drop from the nominal to the worst of the mismatch samples of extracted designs, and the room",
             "that the sizing keeps for it, the larger of the drop and three sigmas."]))
        print(f"candidates: wrote {options.rooms}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
