"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice at every corner of cornerMOSlv.

Each run simulates one device at one corner, temperature and finger width, with one instance
for every L, VDS and VGS of the table. The instances share no node, so one operating point,
two AC solves (gate driven, then drain driven) and one noise analysis give every point at
once. The capacitances are the imaginary parts of the terminal admittances over omega, and
gamma comes from each device's own drain noise in the noise analysis.
"""

import argparse
import csv
import dataclasses
import hashlib
import math
import multiprocessing
import os
import sys
from pathlib import Path

import numpy as np

from cicala import bench
from cicala.kit import KIT_NAME, KitError, kit_root

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES_C = (-40.0, 27.0, 85.0)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
VGS_V = tuple(round(0.01 * step, 2) for step in range(121))
VDS_V = (0.3, 0.6, 0.9)
FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)
TOTAL_WIDTH_UM = 10.0
LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"

# Well below fT, so that Im(Y) / omega is the capacitance, and far above the flicker corner
# for the noise.
CAPACITANCE_HZ = 1e7
NOISE_HZ = 1e9
BOLTZMANN = 1.380649e-23

QUANTITIES = {
    "id_w": "A/m",
    "gm_id": "1/V",
    "gm_gds": "",
    "ft": "Hz",
    "cgg_w": "F/m",
    "cgd_w": "F/m",
    "cdd_w": "F/m",
    "gamma": "",
}


class GmidError(Exception):
    pass


def fingers(finger_width_um):
    """Fingers of a device near 10 um in all; 4 um fingers take 3, so 12 um."""
    return max(1, math.floor(TOTAL_WIDTH_UM / finger_width_um + 0.5))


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
        return f"{self.device}_{self.corner}_{self.temperature_c:g}C_{self.finger_width_um:g}um"

    @property
    def width_um(self):
        return fingers(self.finger_width_um) * self.finger_width_um

    def points(self):
        """(L, VDS, VGS) of every instance, in instance order."""
        return [(length, vds, vgs) for length in self.lengths_um for vds in self.vds_v for vgs in VGS_V]


def runs(devices=tuple(DEVICES), corners=CORNERS, temperatures=TEMPERATURES_C, finger_widths=FINGER_WIDTHS_UM):
    return [Run(device, corner, temperature, width) for device in devices for corner in corners
            for temperature in temperatures for width in finger_widths]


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


def deck(run, root):
    """The ngspice deck of one run: a plain control script that can be rerun by hand."""
    if run.device not in DEVICES:
        raise GmidError(f"unknown device '{run.device}': the tables hold {', '.join(DEVICES)}")
    if run.corner not in CORNERS:
        raise GmidError(f"unknown corner '{run.corner}': cornerMOSlv has {', '.join(CORNERS)}")
    library = root / LIBRARY
    if not library.is_file():
        raise GmidError(f"{library}: no such file, so there is no cornerMOSlv library to sweep")
    sign = DEVICES[run.device]
    count = fingers(run.finger_width_um)
    lines = [f"* gm/ID sweep of {run.device}, {run.corner}, {run.temperature_c:g} C, "
             f"{count} fingers of {run.finger_width_um:g} um",
             f".lib {library} {run.corner}",
             f".temp {run.temperature_c:g}",
             "",
             "* one instance a point: source and bulk at 0, so VSB = 0"]
    table = run.points()
    for index, (length, vds, vgs) in enumerate(table):
        lines += [f"Vg{index} g{index} 0 dc {sign * vgs:.3f} ac 1",
                  f"Vd{index} d{index} 0 dc {sign * vds:.3f} ac 0",
                  f"X{index} d{index} g{index} 0 0 {run.device} w={run.width_um:g}u l={length:g}u ng={count}"]

    # Each CCVS adds one drain current, so the noise output holds every device's drain
    # noise once, and the per-device report splits it again.
    lines += ["", "* sum of the drain currents, noiseless"]
    previous = "0"
    for index in range(len(table)):
        lines.append(f"H{index} n{index} {previous} Vd{index} 1")
        previous = f"n{index}"

    lines += ["", ".control", "set filetype=binary", "op", "write op.raw",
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
    for key in (name, f"i({name.split('#')[0]})" if name.endswith("#branch") else name):
        if key in vectors:
            return vectors[key]
    raise GmidError(f"{path}: no vector {name}")


def simulate(run, folder, root=None):
    """Run one deck in its folder and return its raw values, one array a quantity over points()."""
    root = root or kit_root(KIT_NAME, None)
    folder = Path(folder)
    try:
        bench.simulate(deck(run, root), folder, "run.sp")
    except bench.BenchError as error:
        raise GmidError(f"{run.name}: {error}") from None
    op, gate, drain, noise = (read_raw(folder / name) for name in ("op.raw", "gate.raw", "drain.raw", "noise.raw"))

    count = len(run.points())
    omega = 2 * math.pi * CAPACITANCE_HZ
    instance = "n.x{index}.n" + run.device
    values = {name: np.empty(count) for name in ("id", "gm", "gds", "cgg", "cgd", "cdd", "sid")}
    for index in range(count):
        branch_d, branch_g = f"vd{index}#branch", f"vg{index}#branch"
        # currents into the drain and gate; a source's branch current runs into its + node
        values["id"][index] = -np.real(_vector(op, branch_d, folder / "op.raw")[0])
        y_dg = -_vector(gate, branch_d, folder / "gate.raw")[0]
        y_gg = -_vector(gate, branch_g, folder / "gate.raw")[0]
        y_dd = -_vector(drain, branch_d, folder / "drain.raw")[0]
        y_gd = -_vector(drain, branch_g, folder / "drain.raw")[0]
        values["gm"][index] = np.real(y_dg)
        values["gds"][index] = np.real(y_dd)
        values["cgg"][index] = np.imag(y_gg) / omega
        values["cgd"][index] = -np.imag(y_gd) / omega
        values["cdd"][index] = np.imag(y_dd) / omega
        density = _vector(noise, "onoise_" + instance.format(index=index), folder / "noise.raw")[0]
        values["sid"][index] = float(np.real(density)) ** 2
    return values


def quantities(run, values):
    """The table's quantities from one run's raw values, each shaped (L, VDS, VGS)."""
    width = run.width_um * 1e-6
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
        }
    shape = (len(run.lengths_um), len(run.vds_v), len(VGS_V))
    return {name: array.reshape(shape) for name, array in found.items()}


def _work(arguments):
    run, folder, root = arguments
    return run, quantities(run, simulate(run, Path(folder) / run.name, root))


def build(folder, selection=None, workers=2, root=None):
    """Sweep the runs, one folder a run and one run a worker, and write one table a device, corner and temperature."""
    root = root or kit_root(KIT_NAME, None)
    folder = Path(folder)
    selection = runs() if selection is None else selection
    version = kit_version(root)
    jobs = [(run, folder / "runs", root) for run in selection]
    if workers <= 1:
        results = [_work(job) for job in jobs]
    else:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            results = pool.map(_work, jobs, chunksize=1)

    written = []
    groups = sorted({(run.device, run.corner, run.temperature_c) for run, _ in results})
    for device, corner, temperature in groups:
        members = sorted(((run.finger_width_um, found) for run, found in results
                          if (run.device, run.corner, run.temperature_c) == (device, corner, temperature)),
                         key=lambda member: member[0])
        widths = np.array([width for width, _ in members])
        arrays = {name: np.stack([found[name] for _, found in members]) for name in QUANTITIES}
        path = folder / f"{device}_{corner}_{temperature:g}C.npz"
        first = next(run for run, _ in results if (run.device, run.corner, run.temperature_c) ==
                     (device, corner, temperature))
        np.savez(path, device=device, corner=corner, temperature_c=temperature, kit=version,
                 finger_width_um=widths, length_um=np.array(first.lengths_um), vds_v=np.array(first.vds_v),
                 vgs_v=np.array(VGS_V), units=np.array([f"{name}={unit}" for name, unit in QUANTITIES.items()]),
                 **arrays)
        written.append(path)
    return written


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

    def curve(self, quantity, length_um, vds_v, finger_width_um):
        if quantity not in self.arrays:
            raise GmidError(f"{self.path}: no quantity '{quantity}' (the table holds {', '.join(self.arrays)})")
        return self.arrays[quantity][self._index("finger width", self.finger_width_um, finger_width_um),
                                     self._index("L", self.length_um, length_um),
                                     self._index("VDS", self.vds_v, vds_v)]

    def lookup(self, quantity, length_um, vds_v, finger_width_um, vgs_v=None, gm_id=None):
        """A quantity at one VGS, or at one gm/ID on the strong-inversion side of the curve's peak."""
        if (vgs_v is None) == (gm_id is None):
            raise GmidError("give exactly one of vgs_v and gm_id")
        values = self.curve(quantity, length_um, vds_v, finger_width_um)
        if vgs_v is not None:
            return interpolate(self.vgs_v, values, vgs_v, "VGS", self.path)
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


def load(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as data:
            fields = {name: data[name] for name in data.files}
    except (OSError, ValueError) as error:
        raise GmidError(f"{path}: not a readable table ({error})") from None
    missing = [name for name in ("device", "corner", "temperature_c", "kit", "finger_width_um", "length_um",
                                 "vds_v", "vgs_v", *QUANTITIES) if name not in fields]
    if missing:
        raise GmidError(f"{path}: the table has no {', '.join(missing)}")
    return Table(path, str(fields["device"]), str(fields["corner"]), float(fields["temperature_c"]),
                 str(fields["kit"]), fields["finger_width_um"], fields["length_um"], fields["vds_v"],
                 fields["vgs_v"], {name: fields[name] for name in QUANTITIES})


def table_path(folder, device, corner, temperature_c):
    return Path(folder) / f"{device}_{corner}_{temperature_c:g}C.npz"


SUMMARY_COLUMNS = ("device", "finger_width_um", "vds_v", "vgs_v", "id_w_a_per_m", "gm_id_per_v", "gm_gds",
                   "ft_ghz", "cgg_w_ff_per_um", "cgd_w_ff_per_um", "cdd_w_ff_per_um", "gamma")


def summary(folder, output, length_um=0.13, corner="mos_tt", temperature_c=27.0):
    """CSV of the typical corner at one L, both devices."""
    rows = []
    for device in DEVICES:
        table = load(table_path(folder, device, corner, temperature_c))
        for width in table.finger_width_um:
            for vds in table.vds_v:
                curves = {name: table.curve(name, length_um, vds, width) for name in QUANTITIES}
                for index, vgs in enumerate(table.vgs_v):
                    rows.append([device, f"{width:g}", f"{vds:g}", f"{vgs:.2f}",
                                 f"{curves['id_w'][index]:.6g}", f"{curves['gm_id'][index]:.6g}",
                                 f"{curves['gm_gds'][index]:.6g}", f"{curves['ft'][index] / 1e9:.6g}",
                                 f"{curves['cgg_w'][index] * 1e9:.6g}", f"{curves['cgd_w'][index] * 1e9:.6g}",
                                 f"{curves['cdd_w'][index] * 1e9:.6g}", f"{curves['gamma'][index]:.6g}"])
    output = Path(output)
    with output.open("w", newline="") as handle:
        handle.write(f"# Generated by python -m cicala.gmid (make gmid): {corner}, {temperature_c:g} C, "
                     f"L = {length_um:g} um; never edit it\n")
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
        table = load(table_path(folder, device, corner, temperature_c))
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
    figure.suptitle(f"Generated by python -m cicala.gmid: {corner}, {temperature_c:g} C, L = {length_um:g} um, "
                    f"VDS = {vds_v:g} V, {finger_width_um:g} um fingers", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    return Path(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.gmid", description="Sweep the gm/ID tables.")
    parser.add_argument("folder", help="folder for the tables and one run folder a run")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once, one folder and one core each (default: the cores this process may use)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES_C))
    parser.add_argument("--summary", help="CSV of mos_tt, 27 C, L = 0.13 um to write")
    parser.add_argument("--plot", help="PNG of gm/ID and fT at mos_tt, 27 C, L = 0.13 um to write")
    args = parser.parse_args(argv)
    try:
        written = build(args.folder, runs(corners=tuple(args.corners), temperatures=tuple(args.temperatures)),
                        args.workers)
        if args.summary:
            summary(args.folder, args.summary)
        if args.plot:
            plot(args.folder, args.plot)
    except (OSError, GmidError, KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(written)} tables in {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
