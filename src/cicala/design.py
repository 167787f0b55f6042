"""The sized design record and the sizes that the layout and the schematic draw from it."""

import dataclasses
import math
import tomllib
from pathlib import Path

from cicala.kit import load_kit, read_rppd

GRID_UM = 0.005


class DesignError(Exception):
    pass


def snap(value_um, grid_um=GRID_UM):
    return round(round(value_um / grid_um) * grid_um, 6)


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    finger_width_um: float
    fingers: int
    length_um: float

    @property
    def width_um(self):
        return round(self.finger_width_um * self.fingers, 6)


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    ohms: float
    width_um: float
    length_um: float


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    path: Path
    photodiode_ff: float
    load_ff: float
    core: str
    transistors: dict
    resistors: dict
    spiral: dict


def _need(table, key, path, where):
    if key not in table:
        raise DesignError(f"{path}: {where} has no {key}")
    return table[key]


def load_design(path, kit=None):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    kit = kit or load_kit()
    return design_of(record, path, read_rppd(kit.root))


def design_of(record, path, rppd):
    """The Design of a record already read; path names it in errors."""
    transistors, resistors = {}, {}
    for name, device in _need(record, "devices", path, "the record").items():
        model = _need(device, "model", path, name)
        if model == "sg13_lv_nmos":
            finger = float(_need(device, "finger_width_um", path, name))
            fingers = int(_need(device, "fingers", path, name))
            length = float(_need(device, "length_um", path, name))
            # The PCell draws no contacts on a finger under 0.3 um or off the 10 nm grid.
            if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise DesignError(f"{path}: {name} finger width {finger} um is under 0.3 um or off the 10 nm grid")
            if fingers < 1 or not 0.13 <= length <= 0.5:
                raise DesignError(f"{path}: {name} needs at least one finger and L from 0.13 to 0.5 um")
            transistors[name] = Transistor(name, model, finger, fingers, length)
        elif model == "rppd":
            ohms = float(_need(device, "ohms", path, name))
            width = float(_need(device, "width_um", path, name))
            resistors[name] = Resistor(name, model, ohms, width, snap(rppd.length_um(ohms, width)))
        else:
            raise DesignError(f"{path}: {name} has the unknown model {model}")

    for name in ("M1", "M3", "RL", "RF", "RD"):
        if name not in transistors and name not in resistors:
            raise DesignError(f"{path}: the record has no {name}")
    return Design(_need(record, "name", path, "the record"), path, _capacitance(record, "photodiode_ff", path),
                  _capacitance(record, "load_ff", path), _need(record, "core", path, "the record"),
                  transistors, resistors, dict(_need(record, "spiral", path, "the record")))


def _capacitance(record, key, path):
    value = _need(record, key, path, "the record")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {key} = {value!r} is not a positive number of fF")
    return float(value)
