"""Time of one 726-instance gm/ID run and of the sizing's tables on two workers; a benchmark, not a test."""

import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

from cicala import gmid

PROJECT = Path(__file__).resolve().parents[1]
REPEATS = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default=str(PROJECT / "designs" / "tia150.toml"))
    parser.add_argument("--reference", action="store_true",
                        help="also time the reference build of make gmid, 900 runs")
    parser.add_argument("--reference-workers", type=int, default=3)
    args = parser.parse_args(argv)

    build = PROJECT / "build"
    build.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build, prefix="benchmark_gmid") as folder:
        # one L and half of the VDS axis: the operating point, both AC solves and the noise
        run = gmid.runs(("sg13_lv_nmos",), ("mos_tt",), (27.0,), (2.0,), (0.13,))[0]
        times = []
        for repeat in range(REPEATS):
            start = time.perf_counter()
            gmid.simulate(run, Path(folder) / f"single{repeat}")
            times.append(time.perf_counter() - start)
        print(f"one run of {len(run.points())} instances: median {statistics.median(times):.2f} s, "
              f"worst {max(times):.2f} s over {REPEATS}")

        selection = gmid.sizing_runs(args.design)
        start = time.perf_counter()
        written = gmid.build(Path(folder) / "tables", selection, workers=2)
        print(f"sizing tables, {len(selection)} runs into {len(written)} tables on 2 workers: "
              f"{time.perf_counter() - start:.0f} s (target 180 s)")

        if args.reference:
            selection = gmid.runs()
            start = time.perf_counter()
            written = gmid.build(Path(folder) / "reference", selection, workers=args.reference_workers)
            print(f"reference tables, {len(selection)} runs into {len(written)} tables on "
                  f"{args.reference_workers} workers: {time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
