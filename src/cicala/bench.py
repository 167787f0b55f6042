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


def simulate(text, folder, name="run.sp"):
    """Run one ngspice deck in its folder, beside a one-thread copy of the kit's .spiceinit; returns its figures."""
    folder = Path(folder)
    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    root = kit_root(KIT_NAME, pdk_root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(root))

    environment = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{name}: ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / Path(name).with_suffix(".log")).write_text(output)

    error = first_error(output)
    if error:
        raise BenchError(f"{name}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return figures(result.stdout)


def run(deck, cells, folder, corner="tt", vdd=1.2, temp=27, seed=1):
    """Figures (name = number) that the deck prints, from a run in a folder of its own."""
    deck, cells, folder = Path(deck), Path(cells), Path(folder)
    for path in (deck, cells):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    body = deck.read_text().splitlines()[1:]
    lines = header(kit_root(KIT_NAME, pdk_root), corner, vdd, temp, seed) + body
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cells, folder / "cells.spice")
    try:
        return simulate("\n".join(lines) + "\n", folder)
    except BenchError as error:
        raise BenchError(f"{deck}: {error}") from None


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
