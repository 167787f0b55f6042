"""Time of one fast-model solve of the whole corner set, and of preparing a design; a benchmark, not a test."""

import os
import sys
from pathlib import Path

from benchmark_spiral import timed
from cicala import fastmodel, wiring
from cicala.corners import load_corner_set
from cicala.design import load_design

PROJECT = Path(__file__).parents[1]
DESIGN = PROJECT / "designs/tia150.sized.toml"
TABLES = PROJECT / "build/tables"
WIRING = PROJECT / "designs/wiring.toml"
SOLVES = 200
PREPARES = 5
TARGET_MS = 20


def main():
    design, corners, estimate = load_design(DESIGN), load_corner_set(), wiring.load(WIRING)
    circuit = fastmodel.prepare(design, corners, TABLES, estimate)
    solve, solve_worst = timed(lambda: fastmodel.solve(circuit), SOLVES)
    prepare, prepare_worst = timed(lambda: fastmodel.prepare(design, corners, TABLES, estimate), PREPARES)
    cores = len(os.sched_getaffinity(0))
    print(f"fast model, {len(corners)} members in one call, {SOLVES} solves on one of {cores} cores: "
          f"median {solve * 1e3:.1f} ms, worst {solve_worst * 1e3:.1f} ms (target {TARGET_MS} ms)")
    print(f"prepare (tables, rppd, spiral drawn and modelled, wiring), {PREPARES} runs: "
          f"median {prepare:.2f} s, worst {prepare_worst:.2f} s")
    return 0 if solve * 1e3 <= TARGET_MS else 1


if __name__ == "__main__":
    sys.exit(main())
