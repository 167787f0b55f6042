"""Runs one bench deck on a tia netlist with ngspice, as signoff does, and reads its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cicala.kit import KIT_NAME, kit_root

DEFAULT_PDK_ROOT = "/opt/pdk"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# library sections of each corner, in signoff's order
CORNERS = {
    "tt": (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice only warns when a print or meas names a missing vector, so that warning counts as an error too
ERROR = re.compile(r"Error|ERROR|error:|Warning from checkvalid")


class BenchError(Exception):
    pass


def header(root, corner, vdd, temp, seed):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner '{corner}': the bench runner knows only {', '.join(CORNERS)}")
    models = root / MODELS
    lines = [f"* run at {corner}, {vdd:g} V, {temp:g} C"]
    lines += [f".lib {models / library} {section}" for library, section in CORNERS[corner]]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".option seed={seed}",
              f".temp {temp:g}",
              f".param vdd={vdd:g}",
              ".include cells.spice"]
    return lines


def spiceinit(root):
    """The kit's .spiceinit with one thread."""
    lines = [line for line in (root / SPICEINIT).read_text().splitlines()
             if not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def first_error(text):
    for line in text.splitlines():
        if ERROR.search(line):
            return line.strip()
    return None


def run(deck, cells, folder, corner="tt", vdd=1.2, temp=27, seed=1):
    """Figures (name = number) that the deck prints, from a run in a folder of its own."""
    deck, cells, folder = Path(deck), Path(cells), Path(folder)
    for path in (deck, cells):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    root = kit_root(KIT_NAME, pdk_root)
    body = deck.read_text().splitlines()[1:]
    lines = header(root, corner, vdd, temp, seed) + body

    # run folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(cells, folder / "cells.spice")
    (folder / ".spiceinit").write_text(spiceinit(root))

    # ngspice
    environment = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{deck}: ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    error = first_error(output)
    if error:
        raise BenchError(f"{deck}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    return figures(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.bench", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("cells")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    try:
        found = run(options.deck, options.cells, options.folder, vdd=options.vdd, temp=options.temp,
                    seed=options.seed)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
