"""Values read from the IHP SG13G2 kit: the ITF stack, the substrate, the layer table, the DRC rules and the rppd model."""

import dataclasses
import functools
import json
import os
import re
from pathlib import Path

import numpy as np
import pypdf

KIT_NAME = "ihp-sg13g2"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PROCESS_SPEC = "libs.doc/doc/SG13G2_os_process_spec.pdf"
# the rule tables of the kit's DRC deck, in the order that run_drc.py reads them
DRC_RULES = ("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
             "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Dielectric:
    name: str
    thickness_um: float
    permittivity: float
    bottom_um: float


@dataclasses.dataclass(frozen=True)
class Conductor:
    name: str
    thickness_um: float
    sheet_ohm: float
    min_width_um: float
    min_space_um: float
    bottom_um: float  # height of the conductor's bottom over the bottom of the stack


@dataclasses.dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area_um2: float
    ohms: float


@dataclasses.dataclass
class Kit:
    root: Path
    dielectrics: list
    conductors: dict
    vias: dict
    layers: dict

    def conductor(self, name):
        try:
            return self.conductors[name]
        except KeyError:
            raise KitError(f"{self.root / ITF}: no CONDUCTOR {name}") from None

    def via(self, name):
        try:
            return self.vias[name]
        except KeyError:
            raise KitError(f"{self.root / ITF}: no VIA {name}") from None

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[f"{name}.{purpose}"]
        except KeyError:
            raise KitError(f"{self.root / LAYER_PROPERTIES}: no layer {name}.{purpose}") from None

    def drc_rule(self, key):
        """One value of the kit's DRC deck, in um."""
        paths = [self.root / name for name in DRC_RULES]
        for path in paths:
            if path.is_file() and key in _rule_table(path):
                value = _rule_table(path)[key]
                try:
                    return float(value)
                except (TypeError, ValueError):
                    raise KitError(f"{path}: rule {key} = {value} is not a number") from None
        if not any(path.is_file() for path in paths):
            raise KitError(f"{paths[-1]}: no such file")
        raise KitError(f"{paths[-1]}: no rule {key}")

    def isolation_um(self, lower, upper):
        """Oxide between the top of one conductor and the bottom of the next one up."""
        below, above = self.conductor(lower), self.conductor(upper)
        gap = above.bottom_um - (below.bottom_um + below.thickness_um)
        if gap <= 0:
            raise KitError(f"{self.root / ITF}: {upper} does not lie above {lower}")
        return gap

    def oxide_between(self, lower, upper):
        """Thickness and series permittivity of the dielectric from the top of one conductor to the bottom of another."""
        thickness = self.isolation_um(lower, upper)
        low = self.conductor(lower).bottom_um + self.conductor(lower).thickness_um
        return self._series(low, low + thickness)

    def oxide_below(self, name):
        """Thickness and series permittivity of the dielectric from the substrate to a conductor's bottom."""
        return self._series(0.0, self.conductor(name).bottom_um)

    def _series(self, low, high):
        inverse = 0.0
        for layer in self.dielectrics:
            overlap = min(high, layer.bottom_um + layer.thickness_um) - max(low, layer.bottom_um)
            if overlap > 0:
                inverse += overlap / layer.permittivity
        return high - low, (high - low) / inverse

    def height_um(self, name):
        """Height of a conductor's bottom over the substrate (the bottom of the ITF stack)."""
        return self.conductor(name).bottom_um

    def substrate(self):
        return read_substrate(self.root / PROCESS_SPEC)

    def metal_tc(self, name):
        """Temperature coefficient of a metal's sheet resistance, per K."""
        coefficients = read_metal_tc(self.root / PROCESS_SPEC)
        if name not in coefficients:
            raise KitError(f"{self.root / PROCESS_SPEC}: no temperature coefficient of {name}")
        return coefficients[name]


@functools.lru_cache(maxsize=None)
def _rule_table(path):
    try:
        table = json.loads(Path(path).read_text()).get("drc_rules")
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: no drc_rules table")
    return table


def kit_root(name=KIT_NAME, pdk_root=None):
    if name != KIT_NAME:
        raise KitError(f"unknown kit '{name}': cicala knows only {KIT_NAME}")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"{root}: no such kit folder")
    return root


def _fields(path, number, body):
    values = {}
    for word in body.split():
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise KitError(f"{path}:{number}: cannot read '{word}'")
        values[key] = value
    return values


def _number(path, number, values, key):
    if key not in values:
        raise KitError(f"{path}:{number}: missing {key}")
    try:
        return float(values[key])
    except ValueError:
        raise KitError(f"{path}:{number}: {key}={values[key]} is not a number") from None


LINE = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")


def read_itf(path):
    """Layers of the ITF stack, top first, as (kind, name, fields, line number)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    layers = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$") or line.startswith("#"):
            continue
        if line.startswith("TECHNOLOGY"):
            continue
        match = LINE.match(line)
        if not match:
            raise KitError(f"{path}:{number}: cannot read '{line[:60]}'")
        kind, name, body = match.groups()
        layers.append((kind, name, _fields(path, number, body), number))
    return layers


def stack(path):
    """Dielectrics, conductors and vias of an ITF file.

    ITF lists the stack from the top down. A conductor sits on the dielectric
    listed below it. The kit's file repeats the line of oxTopMetal2, so a
    dielectric equal to the one just above it is taken once.
    """
    path = Path(path)
    layers = read_itf(path)
    planar = []
    for kind, name, values, number in layers:
        if kind == "VIA":
            continue
        if kind == "DIELECTRIC" and planar and planar[-1][:3] == (kind, name, values):
            continue
        planar.append((kind, name, values, number))
    if not planar:
        raise KitError(f"{path}: no DIELECTRIC or CONDUCTOR lines")

    dielectrics, conductors, height = [], {}, 0.0
    for kind, name, values, number in reversed(planar):
        thickness = _number(path, number, values, "THICKNESS")
        if thickness <= 0:
            raise KitError(f"{path}:{number}: THICKNESS of {name} is not positive")
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, thickness, _number(path, number, values, "ER"), height))
            height += thickness
        else:
            conductors[name] = Conductor(name, thickness, _number(path, number, values, "RPSQ"),
                                         _number(path, number, values, "WMIN"), _number(path, number, values, "SMIN"),
                                         height)
    dielectrics.reverse()

    vias = {}
    for kind, name, values, number in layers:
        if kind != "VIA":
            continue
        for key in ("FROM", "TO"):
            if values.get(key) not in conductors:
                raise KitError(f"{path}:{number}: VIA {name} {key}={values.get(key)} names no conductor")
        vias[name] = Via(name, values["FROM"], values["TO"], _number(path, number, values, "AREA"),
                         _number(path, number, values, "RPV"))
    return dielectrics, conductors, vias


SOURCE = re.compile(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>")


def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    layers = {}
    for name, layer, datatype in SOURCE.findall(path.read_text()):
        layers.setdefault(name, (int(layer), int(datatype)))
    if not layers:
        raise KitError(f"{path}: no layer entries")
    return layers


@dataclasses.dataclass(frozen=True)
class Substrate:
    minimum_ohm_cm: float
    target_ohm_cm: float
    maximum_ohm_cm: float
    permittivity: float


# pypdf gives the Symbol font's Omega as a W
RSBLK = re.compile(r"Substrate\s+Resistivity\s+RSBLK\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
# the silicon layers of the cross-section in section 1.2, as "eR = 11.9, s = 50 Wcm"
SILICON = re.compile(r"eR\s*=\s*(\S+?),\s*s\s*=\s*\S+\s*(?:Wcm|\u03a9cm|Ohmcm)")


@functools.lru_cache(maxsize=None)
def _pdf_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    try:
        pages = pypdf.PdfReader(path).pages
        return "\n".join(page.extract_text() for page in pages)
    except (pypdf.errors.PyPdfError, ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the PDF ({error})") from None


def read_substrate(path):
    """RSBLK (minimum, target, maximum) from section 2.13 of the process specification, and the
    silicon permittivity from the cross-section in its section 1.2."""
    return parse_substrate(_pdf_text(path), path)


# the sheet resistances' temperature coefficients in section 2.13, as "TC1RSTM2 ppm/K 3800"
METAL_TC = re.compile(r"TC1RS(MET[1-5]|TM1|TM2)\s+ppm/K\s+(\S+)")
METAL_NAMES = {"MET1": "Metal1", "MET2": "Metal2", "MET3": "Metal3", "MET4": "Metal4", "MET5": "Metal5",
               "TM1": "TopMetal1", "TM2": "TopMetal2"}


def read_metal_tc(path):
    """TC1 of each metal's sheet resistance from section 2.13 of the process specification, per K."""
    return parse_metal_tc(_pdf_text(path), path)


def parse_metal_tc(text, source):
    coefficients = {}
    for key, value in METAL_TC.findall(text):
        name = METAL_NAMES[key]
        if name in coefficients:
            raise KitError(f"{source}: two lines of TC1RS{key}")
        try:
            coefficients[name] = float(value) * 1e-6
        except ValueError:
            raise KitError(f"{source}: TC1RS{key} = {value} is not a number") from None
    missing = [name for name in METAL_NAMES.values() if name not in coefficients]
    if missing:
        raise KitError(f"{source}: no temperature coefficient of {', '.join(missing)}")
    return coefficients


def parse_substrate(text, source):
    found = RSBLK.findall(text)
    if len(found) != 1:
        raise KitError(f"{source}: {len(found)} lines of RSBLK, expected one")
    unit, *values = found[0]
    if unit not in ("Wcm", "\u03a9cm", "Ohmcm"):
        raise KitError(f"{source}: RSBLK in '{unit}', expected Ohm cm")
    try:
        minimum, target, maximum = (float(value) for value in values)
    except ValueError:
        raise KitError(f"{source}: RSBLK values {' '.join(values)} are not numbers") from None
    if not 0 < minimum <= target <= maximum:
        raise KitError(f"{source}: RSBLK {minimum} {target} {maximum} is not a positive minimum, target and maximum")

    permittivities = set(SILICON.findall(text))
    if len(permittivities) != 1:
        raise KitError(f"{source}: silicon eR in the cross-section is {', '.join(sorted(permittivities)) or 'missing'}, "
                       f"expected one value")
    permittivity = permittivities.pop()
    try:
        return Substrate(minimum, target, maximum, float(permittivity))
    except ValueError:
        raise KitError(f"{source}: silicon eR {permittivity} is not a number") from None


def load_kit(name=KIT_NAME, pdk_root=None):
    root = kit_root(name, pdk_root)
    dielectrics, conductors, vias = stack(root / ITF)
    return Kit(root, dielectrics, conductors, vias, read_layers(root / LAYER_PROPERTIES))


@dataclasses.dataclass(frozen=True)
class Rppd:
    sheet_ohm: float
    width_offset_um: float
    end_ohm_um: float
    # the r3_cmc card's xw, which widens the body again beyond the subcircuit's weff
    model_width_offset_um: float

    def length_um(self, ohms, width_um):
        """Body length that gives the resistance at the typical corner, with both contact ends."""
        body = ohms - 2 * self.end_ohm_um / width_um
        if body <= 0:
            raise ValueError(f"{ohms} Ohm is below the contact resistance of a {width_um} um rppd")
        return body * (width_um + self.width_offset_um + self.model_width_offset_um) / self.sheet_ohm


CORNER_RES = "libs.tech/ngspice/models/cornerRES.lib"
RESISTORS = "libs.tech/ngspice/models/resistors_mod.lib"


def _param(path, text, pattern, key):
    match = re.search(pattern, text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no {key}")
    try:
        return float(match.group(1))
    except ValueError:
        raise KitError(f"{path}: {key} = {match.group(1)} is not a number") from None


def read_rppd(root):
    """rppd sheet resistance at res_typ, its two width offsets and its end resistance, for drawing lengths."""
    model = read_rppd_model(root, "typ")
    return Rppd(model.sheet_ohm, model.width_offset_um, model.end_ohm_um, model.model_width_offset_um)


@dataclasses.dataclass(frozen=True)
class RppdModel:
    """The kit's r3_cmc description of rppd at one resistor corner; lengths in um."""
    corner: str
    sheet_ohm: float
    width_offset_um: float
    model_width_offset_um: float
    end_ohm_um: float
    head_um: float
    area_f_per_um2: float
    perimeter_f_per_um: float
    tc1: float
    tc2: float
    end_tc1: float
    nominal_c: float = 27.0

    def ohms(self, length_um, width_um, temp_c):
        """Body and both contact ends at a temperature, as ngspice's r3_cmc gives them."""
        rise = np.asarray(temp_c, float) - self.nominal_c
        width = width_um + self.width_offset_um + self.model_width_offset_um
        body = self.sheet_ohm * length_um / width * (1 + self.tc1 * rise + self.tc2 * rise ** 2)
        return body + 2 * self.end_ohm_um / width_um * (1 + self.end_tc1 * rise)

    def end_farads(self, length_um, width_um):
        """Capacitance of each terminal to the body node."""
        area = 0.5 * (length_um + self.head_um) * width_um
        perimeter = length_um + self.head_um + width_um
        return self.area_f_per_um2 * area + self.perimeter_f_per_um * perimeter


def read_rppd_model(root, corner="typ"):
    """rppd of resistors_mod.lib with the sheet resistance of section res_<corner> of cornerRES.lib."""
    corners, models = Path(root) / CORNER_RES, Path(root) / RESISTORS
    for path in (corners, models):
        if not path.is_file():
            raise KitError(f"{path}: no such file")
    section = re.search(rf"^\.lib\s+res_{re.escape(corner)}\b(?!_)(.*?)^\.endl", corners.read_text(),
                        re.S | re.M | re.I)
    if not section:
        raise KitError(f"{corners}: no section res_{corner}")
    sheet = _param(corners, section.group(1), r"rsh_rppd\s*=\s*([-+0-9.eE]+)", "rsh_rppd")
    text = models.read_text()
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise KitError(f"{models}: no subckt rppd")
    body = body.group(1)
    number = r"\s*=\s*([-+0-9.eE]+)"

    def value(key, pattern=None):
        return _param(models, body, pattern or rf"^\+?\s*{key}{number}", key)

    return RppdModel(
        corner=corner,
        sheet_ohm=sheet,
        width_offset_um=value("weff", r"weff\s*=\s*w\s*\+\s*([-+0-9.eE]+)") * 1e6,
        # The model card's xw, ca and cp are in um, F/um2 and F/um; ngspice's resistance
        # and terminal capacitance agree with them read that way (tests/test_kit.py).
        model_width_offset_um=value("xw"),
        end_ohm_um=value("rzspec") * 1e6,
        head_um=value("lhead") * 1e6,
        area_f_per_um2=value("cax"),
        perimeter_f_per_um=value("cpx"),
        tc1=value("tc1"),
        tc2=value("tc2"),
        end_tc1=value("tc1rc"),
    )
