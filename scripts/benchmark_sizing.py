"""Time of one whole sizing on two cores, split into the table build, the trials and the five candidates;
a benchmark, not a test."""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from cicala import gmid

PROJECT = Path(__file__).resolve().parents[1]
INPUTS = PROJECT / "designs" / "tia150.toml"
CORES = 2
TARGET_S = 600


def main():
    # this process and its children keep to two cores
    cores = sorted(os.sched_getaffinity(0))[:CORES]
    os.sched_setaffinity(0, cores)
    build = PROJECT / "build"
    build.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build, prefix="benchmark_sizing") as folder:
        folder = Path(folder)
        selection = gmid.sizing_runs(INPUTS)
        start = time.perf_counter()
        gmid.build(folder / "tables", selection, workers=CORES)
        tables = time.perf_counter() - start

        start = time.perf_counter()
        command = [sys.executable, "-m", "cicala.optimise", str(INPUTS), "--tables", str(folder / "tables"),
                   "--build", str(folder / "size"), "--workers", str(CORES),
                   "--record", str(folder / "sized.toml"), "--doc", str(folder / "sizing.md")]
        output = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
        sizing = time.perf_counter() - start
        line = next((line for line in output.stdout.splitlines() if line.startswith("size: seconds: ")), None)
        if output.returncode != 0 or line is None:
            print(f"the sizing failed ({output.returncode}): {(output.stdout + output.stderr).strip()[-2000:]}")
            return 1
        steps = {}
        for item in line[len("size: seconds: "):].split("; "):
            name, _, value = item.rpartition(" ")
            steps[name] = float(value)

    total = tables + sizing
    print(f"one sizing of {INPUTS.name} on cores {cores}: {total:.0f} s in all (target {TARGET_S} s)")
    print(f"  tables, {len(selection)} runs on {CORES} workers: {tables:.0f} s")
    for name, seconds in steps.items():
        print(f"  {name}: {seconds:.0f} s")
    print(f"  the rest of the sizing (start-up, records, report): {sizing - sum(steps.values()):.0f} s")
    return 0 if total <= TARGET_S else 1


if __name__ == "__main__":
    sys.exit(main())
