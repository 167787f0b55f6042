"""Whole sizings of tia150 with five fixed seeds on four cores: their kept areas and times, written into the
seed-spread section of doc/sizing.md; a benchmark, not a test."""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from cicala import crossings, gmid, optimise

PROJECT = Path(__file__).resolve().parents[1]
INPUTS = PROJECT / "designs" / "tia150.toml"
DOC = PROJECT / "doc" / "sizing.md"
CORES = 4
SEEDS = (20261225, 1, 2, 3, 4)
TARGET_S = 600
# the kept areas agree when the greatest is within this of the least
SPREAD = 0.03
SECTION = optimise.SEED_SPREAD
KEPT = re.compile(r"^size: kept round (\d+), candidate (\d+), ([\d,.]+) um2; wrote ")
SECONDS = "size: seconds: "


class BenchmarkError(Exception):
    pass


def kept_area(output):
    """The drawn area of the kept candidate from a sizing's output; None where the sizing kept none."""
    found = [KEPT.match(line) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) > 1:
        raise BenchmarkError("the sizing printed more than one kept candidate")
    return float(found[0].group(3).replace(",", "")) if found else None


def steps_of(output):
    line = next((line for line in output.splitlines() if line.startswith(SECONDS)), None)
    if line is None:
        return {}
    steps = {}
    for item in line[len(SECONDS):].split("; "):
        name, _, value = item.rpartition(" ")
        try:
            steps[name] = float(value)
        except ValueError:
            raise BenchmarkError(f"unparsed step time '{item}'") from None
    return steps


def spread_of(areas):
    """The greatest kept area over the least, less one; None unless every seed kept a design."""
    if not areas or any(area is None for area in areas):
        return None
    if any(not area > 0 for area in areas):
        raise BenchmarkError(f"kept areas {areas} are not all positive")
    return max(areas) / min(areas) - 1


def section(rows, tables_s, provenance, cores):
    lines = [SECTION, "",
             f"`make benchmark` ran the whole sizing of `designs/tia150.toml` once for each of {len(rows)} fixed "
             f"seeds on {len(cores)} cores (cores {', '.join(map(str, cores))}), at commit {provenance[0]}, "
             f"{provenance[1]}. The tables were built once, in {tables_s:.0f} s, and each sizing read them. A seed "
             "that kept no design shows the sizing's last words.", "",
             "| Seed | Kept area (um2) | Sizing (s) | Sizing and tables (s) |", "|---|---|---|---|"]
    for seed, area, seconds, words in rows:
        kept = f"{area:,.0f}" if area is not None else f"none ({words})"
        lines.append(f"| {seed} | {kept} | {seconds:.0f} | {seconds + tables_s:.0f} |")
    spread = spread_of([area for _, area, _, _ in rows])
    if spread is None:
        lines += ["", "Not every seed kept a design, so the spread is not known."]
    else:
        verdict = "within" if spread <= SPREAD else "outside"
        lines += ["", f"The greatest kept area is {100 * spread:.1f} percent over the least, {verdict} the "
                  f"{100 * SPREAD:g} percent that the sizing must hold."]
    over = [seed for seed, _, seconds, _ in rows if seconds + tables_s > TARGET_S]
    lines.append(f"The budget of one whole sizing is {TARGET_S} s on {CORES} cores; "
                 + (f"seeds {', '.join(map(str, over))} went over it." if over else "every seed kept to it."))
    return lines


def replaced(text, lines):
    """The document with its seed-spread section replaced by lines, or lines added at its end."""
    body = text.split("\n")
    old = optimise.section_of(text, SECTION)
    if old:
        start = body.index(SECTION)
        end = start + len(old)
        body = body[:start] + lines + ([""] + body[end:] if end < len(body) else [])
    else:
        body = body[:-1] + [""] + lines if body and body[-1] == "" else body + [""] + lines
    return "\n".join(body).rstrip("\n") + "\n"


def main():
    # this process and its children keep to four cores
    cores = sorted(os.sched_getaffinity(0))[:CORES]
    if len(cores) < CORES:
        print(f"the benchmark needs {CORES} cores and has {len(cores)}")
        return 1
    os.sched_setaffinity(0, cores)
    provenance = crossings.provenance()
    build = PROJECT / "build"
    build.mkdir(exist_ok=True)
    rows = []
    with tempfile.TemporaryDirectory(dir=build, prefix="benchmark_sizing") as folder:
        folder = Path(folder)
        selection = gmid.sizing_runs(INPUTS)
        start = time.perf_counter()
        gmid.build(folder / "tables", selection, workers=CORES)
        tables_s = time.perf_counter() - start
        print(f"tables, {len(selection)} runs on {CORES} workers: {tables_s:.0f} s", flush=True)

        # Every seed holds the rooms for mismatch as they stand now, though a make size alongside may write new ones.
        rooms = folder / "rooms.toml"
        rooms.write_text((PROJECT / "designs" / "tia150.rooms.toml").read_text())
        text = INPUTS.read_text()
        if text.count('\nrooms = "designs/tia150.rooms.toml"\n') != 1:
            raise BenchmarkError(f"{INPUTS} does not name designs/tia150.rooms.toml exactly once")
        text = text.replace('\nrooms = "designs/tia150.rooms.toml"\n', f'\nrooms = "{rooms}"\n')
        for seed in SEEDS:
            inputs = folder / f"tia150_seed{seed}.toml"
            if text.count("\nseed = ") != 1:
                raise BenchmarkError(f"{INPUTS} does not hold exactly one seed line")
            inputs.write_text(re.sub(r"\nseed = \d+\n", f"\nseed = {seed}\n", text))
            command = [sys.executable, "-m", "cicala.optimise", str(inputs), "--tables", str(folder / "tables"),
                       "--build", str(folder / f"size{seed}"), "--workers", str(CORES),
                       "--record", str(folder / f"sized{seed}.toml"), "--doc", str(folder / f"sizing{seed}.md")]
            start = time.perf_counter()
            output = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
            seconds = time.perf_counter() - start
            area = kept_area(output.stdout) if output.returncode == 0 else None
            words = (output.stderr.strip().splitlines() or ["no output"])[-1][:200]
            if output.returncode == 0 and area is None:
                raise BenchmarkError(f"seed {seed}: the sizing passed but printed no kept area")
            rows.append((seed, area, seconds, words))
            print(f"seed {seed}: {'%.0f um2' % area if area is not None else 'none: ' + words}, {seconds:.0f} s "
                  f"({'; '.join(f'{name} {value:.0f}' for name, value in steps_of(output.stdout).items())})",
                  flush=True)

    lines = section(rows, tables_s, provenance, cores)
    DOC.write_text(replaced(DOC.read_text(), lines))
    print("\n".join(lines))
    spread = spread_of([area for _, area, _, _ in rows])
    return 0 if spread is not None and spread <= SPREAD else 1


if __name__ == "__main__":
    sys.exit(main())
