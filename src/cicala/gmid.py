"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice at the corners of cornerMOSlv.

Every point is one single-finger instance written the way Magic extracts an inner finger of our
layout (ng=1, pre_layout=0, drawn source and drain areas and perimeters). A run holds one device,
corner, temperature, finger width and L over half of the VDS axis, 726 instances that share no
node, so one operating point, two AC solves (gate driven, then drain driven) and one noise
analysis give every point at once. The capacitances are the imaginary parts of the terminal
admittances over omega, and gamma comes from each device's own drain noise.
"""

import argparse
import csv
import dataclasses
import hashlib
import math
import multiprocessing
import os
import sys
import tomllib
import zipfile
import zlib
from pathlib import Path

import numpy as np

from cicala import bench, corners
from cicala.kit import KIT_NAME, KitError, kit_root

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES_C = (-40.0, 27.0, 85.0)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
VGS_V = tuple(round(0.01 * step, 2) for step in range(121))
VDS_V = tuple(round(0.1 * step, 1) for step in range(1, 13))
FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)
LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"

# ngspice's time grows faster than the instance count (126 s for 7,260 instances, 2.5 s for
# 726), so a run takes one L and half of the VDS axis.
VDS_PER_RUN = 6

# Diffusion on each side of an inner finger: half of the 0.38 um between two gates of the kit's
# nmos and pmos PCells (contact to gate 0.11 um, contact 0.16 um, contact to gate 0.11 um).
DIFFUSION_UM = 0.19

# Well below fT, so that Im(Y) / omega is the capacitance, and far above the flicker corner
# for the noise.
CAPACITANCE_HZ = 1e7
NOISE_HZ = 1e9
BOLTZMANN = 1.380649e-23

# the VDS points of the committed summary, which would pass 1 MB at all twelve
SUMMARY_VDS_V = (0.3, 0.6, 0.9)
PROJECT = Path(__file__).resolve().parents[2]

QUANTITIES = {
    "id_w": "A/m",
    "gm_id": "1/V",
    "gm_gds": "",
    "ft": "Hz",
    "cgg_w": "F/m",
    "cgd_w": "F/m",
    "cdd_w": "F/m",
    "gamma": "",
    "vdss": "V",
}
HEADER = ("device", "corner", "temperature_c", "kit", "finger_width_um", "length_um", "vds_v", "vgs_v", "units")


class GmidError(Exception):
    pass


def instance(device, finger_width_um, length_um):
    """Model and parameters of one finger as Magic writes an inner finger of our layout."""
    area = round(DIFFUSION_UM * finger_width_um, 6)
    perimeter = round(finger_width_um + 2 * DIFFUSION_UM, 6)
    return (f"{device} ad={area:g}p pd={perimeter:g}u as={area:g}p ps={perimeter:g}u "
            f"w={finger_width_um:g}u l={length_um:g}u ng=1 pre_layout=0")


@dataclasses.dataclass(frozen=True)
class Run:
    device: str
    corner: str
    temperature_c: float
    finger_width_um: float
    lengths_um: tuple = LENGTHS_UM
    vds_v: tuple = VDS_V

    @property
    def name(self):
        lengths = "-".join(f"{length:g}" for length in self.lengths_um)
        return (f"{self.device}_{self.corner}_{self.temperature_c:g}C_{self.finger_width_um:g}um_"
                f"L{lengths}_VDS{self.vds_v[0]:g}-{self.vds_v[-1]:g}")

    def points(self):
        """(L, VDS, VGS) of every instance, in instance order."""
        return [(length, vds, vgs) for length in self.lengths_um for vds in self.vds_v for vgs in VGS_V]


def check_names(device, corner):
    if device not in DEVICES:
        raise GmidError(f"unknown device '{device}': the tables hold {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}': cornerMOSlv has {', '.join(CORNERS)}")


def runs(devices=tuple(DEVICES), corners=CORNERS, temperatures=TEMPERATURES_C, finger_widths=FINGER_WIDTHS_UM,
         lengths=LENGTHS_UM, vds=VDS_V):
    """One run a device, corner, temperature, finger width, L and VDS_PER_RUN values of VDS."""
    selection = []
    for device in devices:
        for corner in corners:
            check_names(device, corner)
            for temperature in temperatures:
                for width in finger_widths:
                    for length in lengths:
                        for start in range(0, len(vds), VDS_PER_RUN):
                            selection.append(Run(device, corner, float(temperature), float(width), (float(length),),
                                                 tuple(vds[start:start + VDS_PER_RUN])))
    return selection


def _numbers(value, name, path):
    if (not isinstance(value, list) or not value or
            not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in value)):
        raise GmidError(f"{path}: [range] {name} must be a list of positive numbers")
    return tuple(sorted(float(item) for item in value))


def sizing_runs(design_path):
    """The runs that a sizing reads: sg13_lv_nmos at the (process, temperature) pairs of the corner set's members
    and of its cube, over the design's range."""
    path = Path(design_path)
    if not path.is_file():
        raise GmidError(f"{path}: no such design file")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GmidError(f"{path}: {error}") from None
    if "corner_set" not in record or not isinstance(record.get("range"), dict):
        raise GmidError(f"{path}: a sizing needs corner_set and a [range] section")
    extent = record["range"]
    for key in ("finger_width_um", "length_um"):
        if key not in extent:
            raise GmidError(f"{path}: [range] has no {key}")
    widths = _numbers(extent["finger_width_um"], "finger_width_um", path)
    lengths = _numbers(extent["length_um"], "length_um", path)

    # relative to the project, as corners.DEFAULT is
    corner_set = Path(record["corner_set"])
    if not corner_set.is_absolute():
        corner_set = PROJECT / corner_set
    try:
        members = corners.load_corner_set(corner_set) + corners.load_cube(corner_set).points
    except corners.CornerError as error:
        raise GmidError(str(error)) from None

    pairs = sorted({(member.mos_corner, member.temp_c) for member in members})
    return [run for corner, temperature in pairs
            for run in runs(("sg13_lv_nmos",), (corner,), (temperature,), widths, lengths)]


def kit_folder(name=KIT_NAME, pdk_root=None):
    try:
        return kit_root(name, pdk_root or os.environ.get("PDK_ROOT") or bench.DEFAULT_PDK_ROOT)
    except KitError as error:
        raise GmidError(str(error)) from None


def kit_version(root):
    """The kit's changelog heading and the model library's digest, as the tables' header gives them."""
    library = root / LIBRARY
    if not library.is_file():
        raise GmidError(f"{library}: no such file, so there is no cornerMOSlv library to sweep")
    heading = ""
    changelog = root / "CHANGELOG.md"
    if changelog.is_file():
        heading = next((line[3:].strip() for line in changelog.read_text().splitlines() if line.startswith("## ")), "")
    digest = hashlib.sha256(library.read_bytes()).hexdigest()[:16]
    return f"{KIT_NAME} {heading}, cornerMOSlv.lib sha256 {digest}".strip()


def operating_point_vector(device, index, name):
    return f"@n.x{index}.n{device}[{name}]"


def deck(run, root):
    """The ngspice deck of one run: a plain control script that can be rerun by hand."""
    check_names(run.device, run.corner)
    library = root / LIBRARY
    if not library.is_file():
        raise GmidError(f"{library}: no such file, so there is no cornerMOSlv library to sweep")
    sign = DEVICES[run.device]
    lines = [f"* gm/ID sweep of {run.device}, {run.corner}, {run.temperature_c:g} C, "
             f"single fingers of {run.finger_width_um:g} um",
             f".lib {library} {run.corner}",
             f".temp {run.temperature_c:g}",
             "",
             "* one instance a point: source and bulk at 0, so VSB = 0"]
    table = run.points()
    for index, (length, vds, vgs) in enumerate(table):
        lines += [f"Vg{index} g{index} 0 dc {sign * vgs:.3f} ac 1",
                  f"Vd{index} d{index} 0 dc {sign * vds:.3f} ac 0",
                  f"X{index} d{index} g{index} 0 0 {instance(run.device, run.finger_width_um, length)}"]

    # Each CCVS adds one drain current, so the noise output holds every device's drain
    # noise once, and the per-device report splits it again.
    lines += ["", "* sum of the drain currents, noiseless"]
    previous = "0"
    for index in range(len(table)):
        lines.append(f"H{index} n{index} {previous} Vd{index} 1")
        previous = f"n{index}"

    # The model's VDS,sat goes into op.raw only if it is saved. The saves are dropped again
    # before the AC solves, which would otherwise carry them at every frequency.
    lines += ["", ".control", "set filetype=binary", "save all"]
    names = [operating_point_vector(run.device, index, "vdss") for index in range(len(table))]
    lines += ["save " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16)]
    lines += ["op", "write op.raw", "delete all",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "write gate.raw"]
    lines += [f"alter vg{index} ac=0" for index in range(len(table))]
    lines += [f"alter vd{index} ac=1" for index in range(len(table))]
    lines += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "write drain.raw",
              f"noise v({previous}) vg0 lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
              "write noise.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of a binary ngspice raw file with one plot, by lower-case name, each a NumPy array."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path}: not a binary ngspice raw file (no Binary: section)")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    try:
        start = header.index("Variables:")
    except ValueError:
        raise GmidError(f"{path}: not a binary ngspice raw file (no Variables: section)") from None
    for line in header[:start]:
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    for line in header[start + 1:]:
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise GmidError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(parts[1].lower())
    try:
        count, rows = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise GmidError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or not count or not rows:
        raise GmidError(f"{path}: the header lists {len(names)} of {count} variables and {rows} points")
    complex_values = "complex" in fields.get("flags", "")
    width = 2 if complex_values else 1
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * width * count * rows:
        raise GmidError(f"{path}: {len(body)} bytes of data where {8 * width * count * rows} were expected")
    values = np.frombuffer(body, dtype="<f8").reshape(rows, count, width)
    if complex_values:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    return {name: values[:, index] for index, name in enumerate(names)}


def _vector(vectors, name, path):
    # ngspice writes a saved device parameter as v(@...) and may write a branch as i(...)
    for key in (name, f"i({name.split('#')[0]})" if name.endswith("#branch") else f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise GmidError(f"{path}: no vector {name}")


def simulate(run, folder, root=None):
    """Run one deck in its folder and return its raw values, one array a quantity over points()."""
    root = root or kit_folder()
    folder = Path(folder)
    try:
        bench.simulate(deck(run, root), folder, "run.sp")
    except bench.BenchError as error:
        raise GmidError(f"{run.name}: {error}") from None
    op, gate, drain, noise = (read_raw(folder / name) for name in ("op.raw", "gate.raw", "drain.raw", "noise.raw"))

    count = len(run.points())
    omega = 2 * math.pi * CAPACITANCE_HZ
    values = {name: np.empty(count) for name in ("id", "gm", "gds", "cgg", "cgd", "cdd", "sid", "vdss")}
    for index in range(count):
        branch_d, branch_g = f"vd{index}#branch", f"vg{index}#branch"
        # currents into the drain and gate; a source's branch current runs into its + node
        values["id"][index] = -np.real(_vector(op, branch_d, folder / "op.raw")[0])
        values["vdss"][index] = abs(np.real(_vector(op, operating_point_vector(run.device, index, "vdss"),
                                                    folder / "op.raw")[0]))
        y_dg = -_vector(gate, branch_d, folder / "gate.raw")[0]
        y_gg = -_vector(gate, branch_g, folder / "gate.raw")[0]
        y_dd = -_vector(drain, branch_d, folder / "drain.raw")[0]
        y_gd = -_vector(drain, branch_g, folder / "drain.raw")[0]
        values["gm"][index] = np.real(y_dg)
        values["gds"][index] = np.real(y_dd)
        values["cgg"][index] = np.imag(y_gg) / omega
        values["cgd"][index] = -np.imag(y_gd) / omega
        values["cdd"][index] = np.imag(y_dd) / omega
        density = _vector(noise, f"onoise_n.x{index}.n{run.device}", folder / "noise.raw")[0]
        values["sid"][index] = float(np.real(density)) ** 2
    return values


def quantities(run, values):
    """The table's quantities from one run's raw values, each shaped (L, VDS, VGS)."""
    width = run.finger_width_um * 1e-6
    current = DEVICES[run.device] * values["id"]
    kelvin = run.temperature_c + 273.15
    with np.errstate(divide="ignore", invalid="ignore"):
        found = {
            "id_w": current / width,
            "gm_id": values["gm"] / current,
            "gm_gds": values["gm"] / values["gds"],
            "ft": values["gm"] / (2 * math.pi * values["cgg"]),
            "cgg_w": values["cgg"] / width,
            "cgd_w": values["cgd"] / width,
            "cdd_w": values["cdd"] / width,
            "gamma": values["sid"] / (4 * BOLTZMANN * kelvin * values["gm"]),
            "vdss": values["vdss"],
        }
    shape = (len(run.lengths_um), len(run.vds_v), len(VGS_V))
    return {name: array.reshape(shape) for name, array in found.items()}


def _work(arguments):
    run, folder, root = arguments
    return run, quantities(run, simulate(run, Path(folder) / run.name, root))


def stitch(members):
    """One table's axes and arrays, shaped (finger width, L, VDS, VGS), from the runs of one device, corner and temperature."""
    widths = sorted({run.finger_width_um for run, _ in members})
    lengths = sorted({length for run, _ in members for length in run.lengths_um})
    vds = sorted({value for run, _ in members for value in run.vds_v})
    shape = (len(widths), len(lengths), len(vds), len(VGS_V))
    arrays = {name: np.full(shape, np.nan) for name in QUANTITIES}
    covered = np.zeros(shape[:3], dtype=int)
    for run, found in members:
        width = widths.index(run.finger_width_um)
        for row, length in enumerate(run.lengths_um):
            for column, value in enumerate(run.vds_v):
                place = (width, lengths.index(length), vds.index(value))
                covered[place] += 1
                for name in QUANTITIES:
                    arrays[name][place] = found[name][row, column]
    if (covered != 1).any():
        first = members[0][0]
        raise GmidError(f"{first.device} {first.corner} {first.temperature_c:g} C: the runs cover "
                        f"{int((covered == 1).sum())} of {covered.size} curves exactly once")
    return np.array(widths), np.array(lengths), np.array(vds), arrays


def build(folder, selection=None, workers=2, root=None, kit=KIT_NAME):
    """Sweep the runs, one folder a run and one run a worker, and write one table a device, corner and temperature."""
    root = root or kit_folder(kit)
    folder = Path(folder)
    selection = runs() if selection is None else selection
    version = kit_version(root)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(run, folder / "runs", root) for run in selection]
    if workers <= 1:
        results = [_work(job) for job in jobs]
    else:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            results = pool.map(_work, jobs, chunksize=1)

    groups = {}
    for run, found in results:
        groups.setdefault((run.device, run.corner, run.temperature_c), []).append((run, found))
    written = []
    for (device, corner, temperature), members in sorted(groups.items()):
        widths, lengths, vds, arrays = stitch(members)
        path = table_path(folder, device, corner, temperature)
        np.savez(path, device=device, corner=corner, temperature_c=temperature, kit=version,
                 finger_width_um=widths, length_um=lengths, vds_v=vds, vgs_v=np.array(VGS_V),
                 units=np.array([f"{name}={unit}" for name, unit in QUANTITIES.items()]), **arrays)
        written.append(path)
    return written


def bracket(axis, points):
    """Lower and upper neighbours of each point on a rising axis, the fraction between them, and
    a mask of the points outside the axis, which the caller must refuse."""
    points = np.asarray(points, float)
    low, high = axis[0], axis[-1]
    outside = ~(np.isfinite(points) & (points >= low - 1e-9) & (points <= high + 1e-9))
    if len(axis) == 1:
        zero = np.zeros(points.shape, dtype=int)
        return zero, zero, np.zeros(points.shape), outside
    points = np.clip(np.where(outside, low, points), low, high)
    lower = np.clip(np.searchsorted(axis, points, side="right") - 1, 0, len(axis) - 2)
    fraction = np.clip((points - axis[lower]) / (axis[lower + 1] - axis[lower]), 0, 1)
    return lower, lower + 1, fraction, outside


def _blend(low, high, fraction):
    """Linear blend that keeps an end value exactly where the other end does not count."""
    return np.where(fraction == 0, low, np.where(fraction == 1, high, (1 - fraction) * low + fraction * high))


@dataclasses.dataclass
class Table:
    """One device at one corner and temperature; quantities are shaped (finger width, L, VDS, VGS)."""
    path: Path
    device: str
    corner: str
    temperature_c: float
    kit: str
    finger_width_um: np.ndarray
    length_um: np.ndarray
    vds_v: np.ndarray
    vgs_v: np.ndarray
    arrays: dict

    def _index(self, axis, values, value):
        matches = np.flatnonzero(np.isclose(values, value, rtol=0, atol=1e-9))
        if not len(matches):
            raise GmidError(f"{self.path}: {axis} = {value} is not on the table's axis "
                            f"({', '.join(f'{item:g}' for item in values)})")
        return int(matches[0])

    def _bracket(self, name, axis, points):
        """Lower and upper neighbours on an axis and the fraction between them; outside the axis is an error."""
        lower, upper, fraction, outside = bracket(axis, points)
        if outside.any():
            raise GmidError(f"{self.path}: {name} = {np.asarray(points, float)[outside].flat[0]:g} is outside "
                            f"the table ({axis[0]:g} to {axis[-1]:g})")
        return lower, upper, fraction

    def plane(self, quantity, length_um, finger_width_um):
        """A quantity over (VDS, VGS) at one L and finger width on the axes."""
        if quantity not in self.arrays:
            raise GmidError(f"{self.path}: no quantity '{quantity}' (the table holds {', '.join(self.arrays)})")
        return self.arrays[quantity][self._index("finger width", self.finger_width_um, finger_width_um),
                                     self._index("L", self.length_um, length_um)]

    def curve(self, quantity, length_um, vds_v, finger_width_um):
        """A quantity over the VGS axis, linear between the two nearest VDS points."""
        values = self.plane(quantity, length_um, finger_width_um)
        lower, upper, fraction = self._bracket("VDS", self.vds_v, vds_v)
        return _blend(values[lower], values[upper], fraction)

    def lookup_many(self, quantity, length_um, finger_width_um, vds_v, vgs_v):
        """A quantity at arrays of VDS and VGS of one shape, bilinear between the table's points."""
        vds, vgs = np.asarray(vds_v, float), np.asarray(vgs_v, float)
        if vds.shape != vgs.shape:
            raise GmidError(f"{self.path}: VDS shaped {vds.shape} and VGS shaped {vgs.shape} differ")
        values = self.plane(quantity, length_um, finger_width_um)
        below, above, across = self._bracket("VDS", self.vds_v, vds)
        left, right, along = self._bracket("VGS", self.vgs_v, vgs)
        return _blend(_blend(values[below, left], values[below, right], along),
                      _blend(values[above, left], values[above, right], along), across)

    def lookup(self, quantity, length_um, vds_v, finger_width_um, vgs_v=None, gm_id=None):
        """A quantity at one VGS, or at one gm/ID on the strong-inversion side of the curve's peak."""
        if (vgs_v is None) == (gm_id is None):
            raise GmidError("give exactly one of vgs_v and gm_id")
        if vgs_v is not None:
            return float(self.lookup_many(quantity, length_um, finger_width_um, np.array([vds_v]),
                                          np.array([vgs_v]))[0])
        values = self.curve(quantity, length_um, vds_v, finger_width_um)
        ratio = self.curve("gm_id", length_um, vds_v, finger_width_um)
        return interpolate(*falling_branch(ratio, values), gm_id, "gm/ID", self.path)


def falling_branch(ratio, values):
    """The part of a gm/ID curve from its peak on, where gm/ID falls as VGS rises, as rising x and its values."""
    ratio, values = np.asarray(ratio, float), np.asarray(values, float)
    finite = np.isfinite(ratio) & np.isfinite(values)
    if not finite.any():
        raise GmidError("the gm/ID curve holds no finite point")
    peak = int(np.nanargmax(np.where(finite, ratio, -np.inf)))
    tail_ratio, tail_values = ratio[peak:], values[peak:]
    keep = np.isfinite(tail_ratio) & np.isfinite(tail_values)
    tail_ratio, tail_values = tail_ratio[keep], tail_values[keep]

    # keep it strictly falling, so that it can be inverted
    falling = [0]
    for index in range(1, len(tail_ratio)):
        if tail_ratio[index] < tail_ratio[falling[-1]]:
            falling.append(index)
    return tail_ratio[falling][::-1], tail_values[falling][::-1]


def interpolate(axis, values, at, name, source):
    axis, values = np.asarray(axis, float), np.asarray(values, float)
    if not (np.isfinite(at) and axis.min() <= at <= axis.max()):
        raise GmidError(f"{source}: {name} = {at:g} is outside the table ({axis.min():g} to {axis.max():g})")
    return float(np.interp(at, axis, values))


def _axis(fields, name, path):
    axis = fields[name]
    if axis.ndim != 1 or not len(axis) or axis.dtype.kind not in "fi" or not np.isfinite(axis).all() \
            or (np.diff(axis) <= 0).any():
        raise GmidError(f"{path}: {name} is not a rising axis of numbers")
    return axis.astype(float)


def _text(fields, name, path):
    value = fields[name]
    if value.ndim != 0 or value.dtype.kind != "U":
        raise GmidError(f"{path}: {name} is not a text field")
    return str(value)


def load(path, device=None):
    """A table, with every key, axis and quantity checked; device, when given, must be the table's."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as data:
            fields = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{path}: not a readable table ({error})") from None
    missing = [name for name in (*HEADER, *QUANTITIES) if name not in fields]
    if missing:
        raise GmidError(f"{path}: the table has no {', '.join(missing)}")

    found_device, corner, kit = (_text(fields, name, path) for name in ("device", "corner", "kit"))
    if found_device not in DEVICES or corner not in CORNERS:
        raise GmidError(f"{path}: unknown device '{found_device}' or corner '{corner}'")
    if device is not None and found_device != device:
        raise GmidError(f"{path}: holds {found_device}, not {device}")
    temperature = fields["temperature_c"]
    if temperature.ndim != 0 or temperature.dtype.kind not in "fi" or not np.isfinite(temperature):
        raise GmidError(f"{path}: temperature_c is not a number")
    temperature = float(temperature)
    if path.name != table_path(path.parent, found_device, corner, temperature).name:
        raise GmidError(f"{path}: holds {found_device}, {corner}, {temperature:g} C, which its name does not say")

    axes = [_axis(fields, name, path) for name in ("finger_width_um", "length_um", "vds_v", "vgs_v")]
    shape = tuple(len(axis) for axis in axes)
    for name in QUANTITIES:
        if fields[name].shape != shape or fields[name].dtype.kind != "f":
            raise GmidError(f"{path}: {name} is shaped {fields[name].shape}, where the axes give {shape}")
    return Table(path, found_device, corner, temperature, kit, *axes, {name: fields[name] for name in QUANTITIES})


def table_path(folder, device, corner, temperature_c):
    return Path(folder) / f"{device}_{corner}_{temperature_c:g}C.npz"


SUMMARY_COLUMNS = ("device", "finger_width_um", "vds_v", "vgs_v", "id_w_a_per_m", "gm_id_per_v", "gm_gds",
                   "ft_ghz", "cgg_w_ff_per_um", "cgd_w_ff_per_um", "cdd_w_ff_per_um", "gamma", "vdss_v")


def summary(folder, output, length_um=0.13, corner="mos_tt", temperature_c=27.0, vds=SUMMARY_VDS_V):
    """CSV of the typical corner at one L and a few VDS points, both devices."""
    rows = []
    for device in DEVICES:
        table = load(table_path(folder, device, corner, temperature_c), device)
        for width in table.finger_width_um:
            for value in vds:
                curves = {name: table.curve(name, length_um, value, width) for name in QUANTITIES}
                for index, vgs in enumerate(table.vgs_v):
                    rows.append([device, f"{width:g}", f"{value:g}", f"{vgs:.2f}",
                                 f"{curves['id_w'][index]:.6g}", f"{curves['gm_id'][index]:.6g}",
                                 f"{curves['gm_gds'][index]:.6g}", f"{curves['ft'][index] / 1e9:.6g}",
                                 f"{curves['cgg_w'][index] * 1e9:.6g}", f"{curves['cgd_w'][index] * 1e9:.6g}",
                                 f"{curves['cdd_w'][index] * 1e9:.6g}", f"{curves['gamma'][index]:.6g}",
                                 f"{curves['vdss'][index]:.6g}"])
    output = Path(output)
    with output.open("w", newline="") as handle:
        handle.write("# Generated by make gmid (python -m cicala.gmid build/gmid --summary doc/gmid_typical.csv): "
                     f"{corner}, {temperature_c:g} C, L = {length_um:g} um, "
                     f"VDS = {', '.join(f'{value:g}' for value in vds)} V; never edit it\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SUMMARY_COLUMNS)
        writer.writerows(rows)
    return output


def plot(folder, output, length_um=0.13, corner="mos_tt", temperature_c=27.0, vds_v=0.6, finger_width_um=2.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for device in DEVICES:
        table = load(table_path(folder, device, corner, temperature_c), device)
        ratio = table.curve("gm_id", length_um, vds_v, finger_width_um)
        current = table.curve("id_w", length_um, vds_v, finger_width_um)
        frequency = table.curve("ft", length_um, vds_v, finger_width_um)
        keep = (current > 1e-3) & np.isfinite(ratio)
        left.semilogx(current[keep], ratio[keep], label=device)
        right.plot(ratio[keep], frequency[keep] / 1e9, label=device)
    left.set_xlabel("ID/W (A/m)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"Generated by make gmid: {corner}, {temperature_c:g} C, L = {length_um:g} um, "
                    f"VDS = {vds_v:g} V, single {finger_width_um:g} um fingers", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    return Path(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.gmid", description="Sweep the gm/ID tables.")
    parser.add_argument("folder", help="folder for the tables and one run folder a run")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once, one folder and one core each (default: the cores this process may use)")
    parser.add_argument("--for", dest="design", metavar="DESIGN",
                        help="only what the design's sizing reads: sg13_lv_nmos at its corner set and cube, "
                             "over its [range]")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES_C))
    parser.add_argument("--kit", default=KIT_NAME)
    parser.add_argument("--summary", help="CSV of mos_tt, 27 C, L = 0.13 um to write")
    parser.add_argument("--plot", help="PNG of gm/ID and fT at mos_tt, 27 C, L = 0.13 um to write")
    args = parser.parse_args(argv)
    try:
        if args.design:
            selection = sizing_runs(args.design)
        else:
            selection = runs(corners=tuple(args.corners), temperatures=tuple(args.temperatures))
        written = build(args.folder, selection, args.workers, kit=args.kit)
        if args.summary:
            summary(args.folder, args.summary)
        if args.plot:
            plot(args.folder, args.plot)
    except (OSError, GmidError, KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(selection)} runs into {len(written)} tables in {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
