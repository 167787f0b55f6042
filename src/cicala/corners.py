"""The corner set of tia: the specification's corners, the crossings of its ranges and the cube of them."""

import dataclasses
import itertools
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "designs" / "corners.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
KINDS = ("spec", "crossing")
# the spiral's readings: cicala's model, the slow spiral (Greenhouse L) and the fast one (current-sheet L flat in
# band, and Magic's C)
SPIRALS = ("model", "slow", "fast")
CUBE_KEYS = ("processes", "temperatures", "supplies", "passives")
# the low-voltage devices' range, which the members are held to as well
TEMPERATURES_C = (-55.0, 125.0)
SUPPLIES_V = (0.9, 1.5)


class CornerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    kind: str
    process: str
    temp_c: float
    vdd: float
    res: str
    cap: str
    why: str = ""
    spiral: str = "model"

    @property
    def mos_corner(self):
        """Section of cornerMOSlv.lib."""
        return f"mos_{self.process}"

    @property
    def res_corner(self):
        """Section of cornerRES.lib."""
        return f"res_{self.res}"


def _member(entry, path, index):
    where = f"{path}: member {index + 1}"
    missing = [key for key in ("name", "kind", "process", "temp", "vdd", "res", "cap") if key not in entry]
    if missing:
        raise CornerError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - {"name", "kind", "process", "temp", "vdd", "res", "cap", "why", "spiral"})
    if unknown:
        raise CornerError(f"{where} has the unknown keys {', '.join(unknown)}")
    if entry["kind"] not in KINDS:
        raise CornerError(f"{where}: kind '{entry['kind']}' is none of {', '.join(KINDS)}")
    if entry["process"] not in PROCESSES:
        raise CornerError(f"{where}: unknown process corner '{entry['process']}' "
                          f"(cornerMOSlv has {', '.join(PROCESSES)})")
    for key in ("res", "cap"):
        if entry[key] not in PASSIVES:
            raise CornerError(f"{where}: unknown {key} corner '{entry[key]}' (one of {', '.join(PASSIVES)})")
    spiral = entry.get("spiral", "model")
    if spiral not in SPIRALS:
        raise CornerError(f"{where}: unknown spiral reading '{spiral}' (one of {', '.join(SPIRALS)})")
    try:
        temp, vdd = float(entry["temp"]), float(entry["vdd"])
    except (TypeError, ValueError):
        raise CornerError(f"{where}: temp and vdd must be numbers") from None
    if not (TEMPERATURES_C[0] <= temp <= TEMPERATURES_C[1] and SUPPLIES_V[0] <= vdd <= SUPPLIES_V[1]):
        raise CornerError(f"{where}: {temp:g} C or {vdd:g} V is outside the low-voltage devices' range")
    return Corner(str(entry["name"]), entry["kind"], entry["process"], temp, vdd, entry["res"], entry["cap"],
                  str(entry.get("why", "")), spiral)


def _read(path, error):
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as found:
        raise error(f"{path}: {found}") from None


def load_corner_set(path=DEFAULT):
    path = Path(path)
    record = _read(path, CornerError)
    entries = record.get("member")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[member]] entries")
    members = [_member(entry, path, index) for index, entry in enumerate(entries)]
    names = [member.name for member in members]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{path}: the names {', '.join(repeated)} appear more than once")
    return members


def member(name, path=DEFAULT):
    for corner in load_corner_set(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path}: no corner named '{name}'")


# The cube of the specification's ranges

class CubeError(CornerError):
    pass


@dataclasses.dataclass(frozen=True)
class Cube:
    path: Path
    processes: tuple
    temperatures: tuple
    supplies: tuple
    passives: tuple

    @property
    def points(self):
        """Every combination, in the order of the lists, with resistors and capacitors at the same corner."""
        return [Corner(point_name(process, temp, vdd, passive), "cube", process, temp, vdd, passive, passive)
                for process, temp, vdd, passive in itertools.product(self.processes, self.temperatures,
                                                                     self.supplies, self.passives)]


def point_name(process, temp_c, vdd, passive):
    return f"{process}_{temp_c:g}C_{vdd:g}V_{passive}"


def _corners(table, key, known, what, where):
    values = table[key]
    if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
        raise CubeError(f"{where}: {key} must be a list of corner names")
    for value in values:
        if value not in known:
            raise CubeError(f"{where}: unknown {what} corner '{value}' (one of {', '.join(known)})")
    return tuple(values)


def _numbers(table, key, bounds, unit, where):
    values = table[key]
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)):
        raise CubeError(f"{where}: {key} must be a list of numbers")
    low, high = bounds
    for value in values:
        if not low <= value <= high:
            raise CubeError(f"{where}: {key} holds {value:g} {unit}, outside the low-voltage devices' range "
                            f"({low:g} to {high:g} {unit})")
    return tuple(float(value) for value in values)


def load_cube(path=DEFAULT):
    path = Path(path)
    record = _read(path, CubeError)
    if "cube" not in record:
        raise CubeError(f"{path}: no [cube] table")
    table = record["cube"]
    where = f"{path}: [cube]"
    if not isinstance(table, dict):
        raise CubeError(f"{where} is not a table")
    missing = [key for key in CUBE_KEYS if key not in table]
    if missing:
        raise CubeError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(table) - set(CUBE_KEYS))
    if unknown:
        raise CubeError(f"{where} has the unknown keys {', '.join(unknown)}")

    cube = Cube(path,
                _corners(table, "processes", PROCESSES, "process", where),
                _numbers(table, "temperatures", TEMPERATURES_C, "C", where),
                _numbers(table, "supplies", SUPPLIES_V, "V", where),
                _corners(table, "passives", PASSIVES, "passive", where))
    for key in CUBE_KEYS:
        values = getattr(cube, key)
        if len(set(values)) != len(values):
            raise CubeError(f"{where}: {key} lists a value more than once")
    return cube
