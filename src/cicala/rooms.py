"""Room for mismatch: how far 40 mismatch samples of an extracted design fall below its nominal run."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

# every figure here is held from below
FIGURES = {"ac.bw_ghz": "GHz", "ac.zt_db": "dB", "ac.level_db": "dB"}
SIGMAS = 3.0
SAMPLES = 40


class RoomError(Exception):
    pass


def room(drop, sigma):
    """The larger of the measured drop and three sigmas."""
    for name, value in (("drop", drop), ("sigma", sigma)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RoomError(f"the {name} {value!r} is not a number")
    if sigma < 0:
        raise RoomError(f"the sigma {sigma:g} is negative")
    return max(drop, SIGMAS * sigma)


@dataclasses.dataclass(frozen=True)
class Drop:
    case: str
    figure: str
    nominal: float
    worst: float
    sigma: float
    samples: int
    sample: int | None = None  # the worst sample's number, where a row names it

    @property
    def drop(self):
        return self.nominal - self.worst

    @property
    def room(self):
        return room(self.drop, self.sigma)

    @property
    def unit(self):
        return FIGURES[self.figure]


# signoff sim's output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")


def _line(output, head):
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise RoomError(f"{len(lines)} lines begin with '{head.strip()}', not one")
    return lines[0][len(head):]


def _items(text, where):
    found = {}
    for item in text.split(", "):
        name, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise RoomError(f"{where}: cannot read '{item}'")
        found[name] = value
    return found


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RoomError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RoomError(f"{where}: '{text}' is not finite")
    return value


def read_drops(output, bench, case, samples=SAMPLES, worst_samples=None):
    """The drop of each figure at one case from the nominal and mismatch lines that signoff sim prints."""
    nominal = _items(_line(output, f"{bench} {case}: "), f"{bench} {case}")
    spread = _items(_line(output, f"{bench} {case} mismatch: "), f"{bench} {case} mismatch")
    found = {}
    for figure in FIGURES:
        bench_of, key = figure.split(".")
        if bench_of != bench:
            continue
        where = f"{figure} at {case}"
        if key not in nominal or key not in spread:
            raise RoomError(f"{where}: no nominal value or no mismatch spread")
        match = SPREAD.fullmatch(spread[key].strip())
        if match:
            low, sigma = _number(match[1], where), _number(match[3], where)
        else:
            # every sample gave the same value
            low, sigma = _number(spread[key], where), 0.0
        found[figure] = Drop(case, figure, _number(nominal[key], where), low, sigma, samples,
                             (worst_samples or {}).get(figure))
    return found


def worst_samples(values_csv, case, rows):
    """{figure: number of the worst sample} from signoff's values.csv, for the rows {row name: figure}."""
    path = Path(values_csv)
    if not path.is_file():
        raise RoomError(f"{path}: no such file")
    found = {}
    pattern = re.compile(rf"{re.escape(case)} sample (\d+)")
    for line in path.read_text().splitlines()[1:]:
        parts = line.split(",")
        if len(parts) < 3 or parts[0] not in rows:
            continue
        match = pattern.fullmatch(parts[1])
        if not match:
            continue
        value = _number(parts[2], f"{path}: {parts[0]}")
        figure = rows[parts[0]]
        if figure not in found or value < found[figure][1]:
            found[figure] = (int(match[1]), value)
    return {figure: number for figure, (number, _) in found.items()}


# the rooms in force

@dataclasses.dataclass(frozen=True)
class Rooms:
    path: Path | None
    run: str
    drops: tuple

    def of(self, case, figure):
        """The room of one figure at one case, or None where no samples were run."""
        for drop in self.drops:
            if drop.case == case and drop.figure == figure:
                return drop.room
        return None

    @property
    def cases(self):
        return sorted({drop.case for drop in self.drops})


def load_rooms(path):
    path = Path(path)
    if not path.is_file():
        raise RoomError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RoomError(f"{path}: {error}") from None
    run = table.get("run")
    entries = table.get("drop")
    if not isinstance(run, str) or not run:
        raise RoomError(f"{path}: no run names the runs that measured the rooms")
    if not isinstance(entries, list) or not entries:
        raise RoomError(f"{path}: no [[drop]] entries")
    drops = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: drop {index}"
        keys = ("case", "figure", "nominal", "worst", "sigma", "samples")
        missing = [key for key in keys if key not in entry]
        if missing:
            raise RoomError(f"{where} has no {', '.join(missing)}")
        if entry["figure"] not in FIGURES:
            raise RoomError(f"{where}: figure '{entry['figure']}' is none of {', '.join(FIGURES)}")
        values = [entry[key] for key in ("nominal", "worst", "sigma")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise RoomError(f"{where}: nominal, worst and sigma must be numbers")
        if entry["sigma"] < 0 or not isinstance(entry["samples"], int) or entry["samples"] < 2:
            raise RoomError(f"{where}: a negative sigma or fewer than 2 samples")
        drops.append(Drop(str(entry["case"]), entry["figure"], float(entry["nominal"]), float(entry["worst"]),
                          float(entry["sigma"]), entry["samples"], entry.get("sample")))
    keys = [(drop.case, drop.figure) for drop in drops]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise RoomError(f"{path}: {', '.join(f'{case} {figure}' for case, figure in repeated)} appear twice")
    return Rooms(path, run, tuple(drops))


def rooms_text(drops, run, header):
    lines = [f"# {line}" for line in header]
    lines += [f"run = {_quoted(run)}", ""]
    for drop in sorted(drops, key=lambda item: (item.case, item.figure)):
        lines += ["[[drop]]", f"case = {_quoted(drop.case)}", f"figure = {_quoted(drop.figure)}",
                  f"nominal = {drop.nominal:.6g}", f"worst = {drop.worst:.6g}", f"sigma = {drop.sigma:.6g}",
                  f"samples = {drop.samples}"]
        if drop.sample is not None:
            lines.append(f"sample = {drop.sample}")
        lines.append(f"# room {drop.room:.4g} {drop.unit}")
        lines.append("")
    return "\n".join(lines)


def _quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def greatest(drops):
    """Of several designs' drops, the one of greatest room at each case and figure."""
    found = {}
    for drop in drops:
        key = (drop.case, drop.figure)
        if key not in found or drop.room > found[key].room:
            found[key] = drop
    return [found[key] for key in sorted(found)]
