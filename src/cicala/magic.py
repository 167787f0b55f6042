"""Capacitance of a GDS cell as Magic extracts it with the kit's technology."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from cicala.kit import kit_root

RCFILE = "libs.tech/magic/ihp-sg13g2.magicrc"
# ext2spice marks a capacitor to a net with no other connection as **FLOATING
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnaum]?)F?(\s+\*\*FLOATING)?\s*$", re.I)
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
        first, second, value, prefix, _ = match.groups()
        found.append((first, second, float(value) * SCALE[prefix.lower()]))
    return found


def total(found, node):
    """Capacitance from one node to every other node."""
    values = [farads for first, second, farads in found if (first == node) != (second == node)]
    if not values:
        raise MagicError(f"no capacitor touches node {node}")
    return sum(values)


def spiral_capacitance(cell, kit, folder):
    """Magic's capacitance from the spiral's TopMetal2 net to every other net, in F.

    The spiral cell is copied without its fill-block layers first. Magic reads those layers
    over the marker as obstruction metal and drops most of the fringe between the turns and
    the shield (26 fF against 89 fF on the first-cut spiral).
    """
    import klayout.db as db

    from cicala.layout.spiral import NOFILL

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    for name in NOFILL:
        index = layout.find_layer(*kit.layer(name, "nofill"))
        if index is not None:
            layout.clear_layer(index)

    # a label on the outermost right flat names the spiral's net
    index = layout.find_layer(*kit.layer("TopMetal2"))
    if index is None:
        raise MagicError(f"cell {cell.name}: no TopMetal2")
    metal = db.Region(copy.begin_shapes_rec(index)).merged()
    centre = copy.bbox().center()
    flat = metal & db.Region(db.Box(centre.x, centre.y, metal.bbox().right, centre.y + 10))
    if flat.is_empty():
        raise MagicError(f"cell {cell.name}: no TopMetal2 right of the centre to label")
    edge = flat.bbox().right
    copy.shapes(layout.layer(*kit.layer("TopMetal2", "text"))).insert(
        db.Text("SPIRAL", db.Trans(edge - 100, centre.y + 5)))
    gds = folder / f"{cell.name}_unfilled.gds"
    layout.write(str(gds))
    return total(capacitors(extract(gds, cell.name, folder)), "SPIRAL")
