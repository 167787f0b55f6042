"""Bench of the spiral's readings: the block's transimpedance with the spiral's reactance held at the
current-sheet inductance and at the Greenhouse sum, whatever inductance the model's ladder gives in band,
and with its resistance either the model's or that of eq. 4 at the corner's temperature.

Two AC runs of the netlist, the photodiode's and one with 1 A into the spiral's LB net, give the block
seen from the spiral's port. The spiral's own series impedance is measured in the first run through a 0 V
source at LA, and the spiral is then replaced in the arithmetic by one of the reading's inductance, so the
block keeps its operating point and every other element.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from cicala.bench import BenchError, simulate

# the ac bench's sweep
SWEEP = "ac dec 100 1e8 5e10"
SENSE = "Vsense_l1"
PROBE = "Iprobe_l1"
# each inductance is taken with the model's resistance, which a ladder that holds L keeps under eq. 4, and
# with eq. 4's
READINGS = ("sheet", "greenhouse")


class InductanceBenchError(Exception):
    pass


# Netlist

def spiral_line(text):
    """Index and words of the one inductor2 instance inside .subckt tia."""
    lines = text.splitlines()
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tia"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 5 and words[4].lower() == "inductor2":
            found.append((index, words))
    if len(found) != 1:
        raise InductanceBenchError(f"the netlist's tia holds {len(found)} inductor2 instances, the bench reads one")
    return found[0]


def probed_netlist(text, inject):
    """The netlist with a 0 V source in series with the spiral's LA and, when inject is true, 1 A of AC into LB."""
    index, words = spiral_line(text)
    name, la, lb = words[0], words[1], words[2]
    lines = text.splitlines()
    lines[index:index + 1] = [
        f"{SENSE} {la} l1_sense 0",
        " ".join([name, "l1_sense", lb] + words[3:]),
        f"{PROBE} 0 {lb} dc 0 ac {1 if inject else 0}",
    ]
    return "\n".join(lines) + "\n", lb


def deck(header, netlist, inject, lb):
    """One AC run: the photodiode's current when inject is false, else the probe's alone."""
    return "\n".join([
        "* inductance bench: block response for the spiral's readings",
        header.rstrip("\n"),
        netlist.rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        f"Iin 0 in dc 0 ac {0 if inject else 1}",
        "Cpd in 0 150f",
        "Cload out 0 100f",
        "Xdut in out vdd 0 tia",
        ".control",
        SWEEP,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata response.txt v(out) v(xdut.{lb.lower()}) i(v.xdut.{SENSE.lower()})",
        ".endc",
        # The header sets the corner's parameters before it includes the model file, whose own defaults would
        # win, so they are set again after it, as signoff does in its own decks.
        *[line for line in header.splitlines() if line.strip().lower().startswith(".param")],
        ".end",
    ]) + "\n"


def read_response(path):
    """Frequency and the three complex vectors that a deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise InductanceBenchError(f"{path}: no such file")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise InductanceBenchError(f"{path}: {len(rows)} lines, no sweep")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError:
        raise InductanceBenchError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise InductanceBenchError(f"{path}: expected 7 finite columns a line")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise InductanceBenchError(f"{path}: the frequencies do not rise")
    vectors = [data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5)]
    return frequency, vectors


# Arithmetic

def series_impedance(v_lb, i_la):
    """The spiral's series impedance from LA (AC ground) to LB, as the sense source sees it."""
    if np.any(i_la == 0):
        raise InductanceBenchError("no current through the spiral at some frequency")
    return -v_lb / i_la


def with_spiral(frequency, photodiode, probe, model, reading):
    """Transimpedance with the spiral's series impedance changed from model to reading.

    photodiode and probe are (v_out, v_lb) for 1 A into IN and into LB with the model in place. The change
    is an admittance from LB to AC ground in parallel with the model's spiral.
    """
    out_in, lb_in = photodiode
    out_probe, lb_probe = probe
    added = 1 / reading - 1 / model
    lb = lb_in / (1 + lb_probe * added)
    return out_in - out_probe * added * lb


def reading_impedance(frequency, resistance, henry, series_f=0.0):
    """A resistance (the model's, or eq. 4's) with the reactance of a flat inductance, and the underpass's
    capacitance across both."""
    if not (math.isfinite(henry) and henry > 0):
        raise InductanceBenchError(f"inductance {henry} H: must be positive")
    if not (math.isfinite(series_f) and series_f >= 0):
        raise InductanceBenchError(f"capacitance {series_f} F: must not be negative")
    omega = 2 * np.pi * frequency
    return 1 / (1 / (np.real(resistance) + 1j * omega * henry) + 1j * omega * series_f)


def without_capacitance(frequency, impedance, series_f):
    """The series impedance with the underpass's capacitance taken off."""
    return 1 / (1 / impedance - 2j * np.pi * frequency * series_f)


def peaking_db(level_db):
    """Largest level over the first point, 0 when the response only falls."""
    level_db = np.asarray(level_db, float)
    if level_db.ndim != 1 or len(level_db) < 2 or not np.all(np.isfinite(level_db)):
        raise InductanceBenchError("a response of at least two finite points is needed")
    return float(np.max(level_db) - level_db[0])


def bandwidth_ghz(frequency, level_db):
    """First frequency where the response is 3 dB under its first point, as the ac bench's meas."""
    below = np.asarray(level_db, float) - level_db[0] + 3
    crossing = np.flatnonzero((below[:-1] > 0) & (below[1:] <= 0))
    if not len(crossing):
        raise InductanceBenchError(f"no -3 dB point below {frequency[-1] / 1e9:g} GHz")
    k = crossing[0]
    return float(frequency[k] + (frequency[k + 1] - frequency[k]) * below[k] / (below[k] - below[k + 1])) / 1e9


def inductance_at(frequency, impedance, at_hz):
    """Imaginary part over omega, interpolated on log frequency."""
    henry = impedance.imag / (2 * np.pi * frequency)
    return float(np.interp(math.log(at_hz), np.log(frequency), henry))


# Readings of the drawn spiral

def readings(gds):
    """Current-sheet inductance, Greenhouse sum, the eq. 4 loss and the underpass's capacitance of the spiral
    in a GDS file of the spiral cell alone."""
    from cicala import greenhouse
    from cicala.kit import KitError, load_kit
    from cicala.spiral import ModelError, load_spiral

    try:
        kit = load_kit()
        model = load_spiral(gds, kit)
        winding = greenhouse.read_spiral(gds, kit).winding
    except (KitError, ModelError, greenhouse.GreenhouseError) as error:
        raise InductanceBenchError(str(error)) from None
    return {"sheet": model.inductance_h, "greenhouse": greenhouse.total_h(winding), "loss": model.loss,
            "series_f": model.series_f}


# Runs

def measure(header, netlist, folder, drawn, temp_c):
    """Figures of the block at each reading; folder holds the two runs."""
    folder = Path(folder)
    runs = {}
    for inject in (False, True):
        probed, lb = probed_netlist(netlist, inject)
        run = folder / ("probe" if inject else "photodiode")
        try:
            simulate(deck(header, probed, inject, lb), run)
        except BenchError as error:
            raise InductanceBenchError(str(error)) from None
        runs[inject] = read_response(run / "response.txt")
    (frequency, photodiode), (probe_frequency, probe) = runs[False], runs[True]
    if not np.array_equal(frequency, probe_frequency):
        raise InductanceBenchError("the two runs swept different frequencies")

    model = series_impedance(photodiode[1], photodiode[2])
    ladder = without_capacitance(frequency, model, drawn["series_f"])
    eq4 = drawn["loss"].ohms_at(frequency, temp_c)
    figures = {"model_l_5g_nh": inductance_at(frequency, ladder, 5e9) * 1e9,
               "model_r_5g_ohm": float(np.interp(math.log(5e9), np.log(frequency), ladder.real)),
               "eq4_r_5g_ohm": float(np.interp(math.log(5e9), np.log(frequency), eq4))}
    for name in READINGS:
        figures[f"{name}_nh"] = drawn[name] * 1e9
        for resistance, suffix in ((ladder, ""), (eq4, "_eq4")):
            zt = with_spiral(frequency, photodiode[:2], probe[:2], model,
                             reading_impedance(frequency, resistance, drawn[name], drawn["series_f"]))
            level = 20 * np.log10(np.abs(zt))
            figures[f"zt_{name}{suffix}_db"] = float(level[0])
            figures[f"peaking_{name}{suffix}_db"] = peaking_db(level)
            figures[f"bw_{name}{suffix}_ghz"] = bandwidth_ghz(frequency, level)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cicala.inductance_bench", description=__doc__)
    parser.add_argument("--gds", default="build/gds/spiral.gds", help="the spiral cell that make views writes")
    options = parser.parse_args(argv)
    try:
        paths = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR", "TEMP")}
        missing = [key for key, value in paths.items() if not value]
        if missing:
            raise InductanceBenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: signoff runs this bench")
        for key in ("HEADER", "NETLIST"):
            if not Path(paths[key]).is_file():
                raise InductanceBenchError(f"{paths[key]}: no such file")
        try:
            temp_c = float(paths["TEMP"])
        except ValueError:
            raise InductanceBenchError(f"SIGNOFF_TEMP = {paths['TEMP']} is not a number") from None
        figures = measure(Path(paths["HEADER"]).read_text(), Path(paths["NETLIST"]).read_text(), paths["DIR"],
                          readings(options.gds), temp_c)
    except InductanceBenchError as error:
        print(f"inductance bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
