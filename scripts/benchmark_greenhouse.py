"""Time of one Greenhouse evaluation and of the whole sweep on two workers; a benchmark, not a test."""

import statistics
import sys
import tempfile
import time
from pathlib import Path

from cicala import greenhouse, greenhouse_sweep
from cicala.kit import load_kit

REPEATS = 20


def main():
    kit = load_kit()
    with tempfile.TemporaryDirectory(dir=Path(__file__).parents[1] / "build") as root:
        # one point: draw, write, read back and sum, as the sweep does
        point = greenhouse_sweep.Point("octagon", 5, 0.3)
        times, sums = [], []
        for _ in range(REPEATS):
            start = time.perf_counter()
            greenhouse_sweep.run_point(point, root, kit)
            times.append(time.perf_counter() - start)
        reading = greenhouse.read_spiral(Path(root) / point.name / "spiral.gds", kit)
        for _ in range(REPEATS):
            start = time.perf_counter()
            greenhouse.total_h(reading.winding)
            sums.append(time.perf_counter() - start)
        print(f"one point ({point.name}, {len(reading.winding)} segments): median {statistics.median(times):.3f} s, "
              f"worst {max(times):.3f} s over {REPEATS}; the sum alone {statistics.median(sums) * 1e3:.1f} ms "
              f"(target 3 s)")

        start = time.perf_counter()
        rows = greenhouse_sweep.sweep(root, greenhouse_sweep.WORKERS)
        print(f"whole sweep, {len(rows)} points on {greenhouse_sweep.WORKERS} workers: "
              f"{time.perf_counter() - start:.1f} s (target 120 s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
