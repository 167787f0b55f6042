"""Time of the whole gm/ID table on two workers and of one 121-point solve; a benchmark, not a test."""

import statistics
import sys
import tempfile
import time
from pathlib import Path

from cicala import gmid

REPEATS = 5


def main():
    build = Path(__file__).parents[1] / "build"
    build.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build) as folder:
        # one L, one VDS: the operating point, both AC solves and the noise of 121 points
        run = gmid.Run("sg13_lv_nmos", "mos_tt", 27.0, 2.0, lengths_um=(0.13,), vds_v=(0.6,))
        times = []
        for repeat in range(REPEATS):
            start = time.perf_counter()
            gmid.simulate(run, Path(folder) / f"single{repeat}")
            times.append(time.perf_counter() - start)
        print(f"one 121-point solve (op, two AC, noise, in one ngspice run): median {statistics.median(times):.2f} s, "
              f"worst {max(times):.2f} s over {REPEATS} (target 0.5 s)")

        start = time.perf_counter()
        written = gmid.build(Path(folder) / "tables", workers=2)
        print(f"whole table, {len(gmid.runs())} runs into {len(written)} tables on 2 workers: "
              f"{time.perf_counter() - start:.0f} s (target 240 s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
