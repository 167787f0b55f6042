"""Capacitance of a GDS cell as Magic extracts it with the kit's technology."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from cicala.kit import kit_root

RCFILE = "libs.tech/magic/ihp-sg13g2.magicrc"
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnaum]?)F?\s*$", re.I)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MagicError(Exception):
    pass


def extract(gds, cell, folder):
    """Run Magic's extraction of one cell with every coupling kept; returns the SPICE file."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise MagicError(f"{gds}: no such file")
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    rcfile = kit_root() / RCFILE
    if not rcfile.is_file():
        raise MagicError(f"{rcfile}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        "extract style ngspice()",
        "extract all",
        "ext2spice cthresh 0",
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
    ]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    output = folder / f"{cell}.spice"
    if result.returncode != 0 or not output.is_file():
        raise MagicError(f"Magic did not extract {cell} from {gds}; see {folder / 'magic.log'}")
    return output


def capacitors(path):
    """Every capacitor of an extracted netlist as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise MagicError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise MagicError(f"{path}:{number}: cannot read '{line.strip()}'")
        first, second, value, prefix = match.groups()
        found.append((first, second, float(value) * SCALE[prefix.lower()]))
    return found


def total(found, node):
    """Capacitance from one node to every other node."""
    values = [farads for first, second, farads in found if (first == node) != (second == node)]
    if not values:
        raise MagicError(f"no capacitor touches node {node}")
    return sum(values)
