"""The corner set of tia: the specification's corners and the crossings of its ranges."""

import dataclasses
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "designs" / "corners.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
KINDS = ("spec", "crossing")
# the spiral's readings: cicala's model, the slow spiral (Greenhouse L) and the fast one (Magic's C)
SPIRALS = ("model", "slow", "fast")
SPIRAL_PARAMS = {"model": {}, "slow": {"spiral_l": 1}, "fast": {"spiral_c": 1}}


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

    @property
    def params(self):
        """The spiral model's parameters that select this member's reading."""
        return dict(SPIRAL_PARAMS[self.spiral])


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
    if not (-55 <= temp <= 125 and 0.9 <= vdd <= 1.5):
        raise CornerError(f"{where}: {temp:g} C or {vdd:g} V is outside the low-voltage devices' range")
    return Corner(str(entry["name"]), entry["kind"], entry["process"], temp, vdd, entry["res"], entry["cap"],
                  str(entry.get("why", "")), spiral)


def load_corner_set(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such file")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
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
