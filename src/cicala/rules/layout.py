"""Reading a layout for the own rules: the top cell flattened into merged regions, and one finding a limit."""

import dataclasses
from pathlib import Path

import klayout.db as db

from cicala.kit import KitError, load_kit


class RuleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    """One measured figure against its limit; `where` is a point in um, or None when nothing was found."""
    rule: str
    figure: str
    value: float
    limit: float
    bound: str  # "min" or "max"
    unit: str
    where: tuple | None = None
    note: str = ""

    @property
    def holds(self):
        return self.value >= self.limit if self.bound == "min" else self.value <= self.limit

    @property
    def text(self):
        side = "at least" if self.bound == "min" else "at most"
        margin = self.value - self.limit if self.bound == "min" else self.limit - self.value
        place = f" at ({self.where[0]:.3f}, {self.where[1]:.3f})" if self.where else ""
        note = f"; {self.note}" if self.note else ""
        verdict = "holds" if self.holds else "BROKEN"
        unit = f" {self.unit}" if self.unit else ""
        return (f"{self.rule}: {self.figure} {self.value:.4g}{unit}{place}, limit {side} {self.limit:g}{unit}, "
                f"margin {margin:+.4g}{unit}, {verdict}{note}")


class Flat:
    """The top cell of a GDS file, read once, with merged and flattened regions by kit layer name."""

    def __init__(self, path, cell=None, kit=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        self.path = path
        self.kit = kit or load_kit()
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
        tops = list(self.layout.each_top_cell())
        if cell is None:
            if len(tops) != 1:
                raise RuleError(f"{path}: {len(tops)} top cells, where one is needed")
            self.cell = self.layout.cell(tops[0])
        else:
            if not self.layout.has_cell(cell):
                raise RuleError(f"{path}: no cell {cell}")
            self.cell = self.layout.cell(cell)
        if self.cell.bbox().empty():
            raise RuleError(f"{path}: the cell {self.cell.name} is empty")
        self.dbu = self.layout.dbu
        self._regions = {}

    def has(self, name, purpose="drawing"):
        return not self.region(name, purpose, required=False).is_empty()

    def region(self, name, purpose="drawing", required=True):
        """The merged shapes of one layer over the whole hierarchy; a required layer must hold some."""
        key = (name, purpose)
        if key not in self._regions:
            try:
                number = self.kit.layer(name, purpose)
            except KitError as error:
                raise RuleError(str(error)) from None
            index = self.layout.find_layer(*number)
            found = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[key] = found.merged()
        if required and self._regions[key].is_empty():
            raise RuleError(f"{self.path}: the cell {self.cell.name} has no {name}.{purpose} shapes, "
                            "which the rule needs")
        return self._regions[key]

    def texts(self, name, purpose="text"):
        """{string: [point in dbu]} of the texts on one layer, over the whole hierarchy."""
        index = self.layout.find_layer(*self.kit.layer(name, purpose))
        found = {}
        if index is None:
            return found
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp.to_p()
                found.setdefault(shape.text.string, []).append(point)
            iterator.next()
        return found

    def um(self, point):
        return (point.x * self.dbu, point.y * self.dbu)

    def to_dbu(self, um):
        return int(round(um / self.dbu))
