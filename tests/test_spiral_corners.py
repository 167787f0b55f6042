"""The slow and fast spiral (spiral_l, spiral_c) on the extracted netlist, through signoff sim."""

import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cicala import magic
from cicala.greenhouse import read_spiral, total_h
from cicala.kit import load_kit
from cicala.spiral import load_spiral

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/pex/tia.spice"
GDS = ROOT / "build/gds/tia.gds"
FOLDER = Path("build/spiral_corners")
FREQUENCY_HZ = 1e9
LOW_HZ = 1e7
CORNERS = {"tt": {}, "tt_slow_spiral": {"spiral_l": 1}, "tt_fast_spiral": {"spiral_c": 1}}

DECK = """* spiral point bench: the extracted netlist's spiral between two ideal ports
Vdd vdd 0 {{vdd}}
Rin in 0 1k
Xdut in out vdd 0 tia
Va la 0 dc 0 ac 1
Vb lb 0 dc 0 ac 0
{spiral}

.control
* inductance well below the ladder's branch corners
ac lin 1 {low:g} {low:g}
let l_low_nh = imag(1 / i(Vb)) / (2 * pi * {low:g}) * 1e9
print l_low_nh

* LA driven, LB held: series admittance and the shunt at LA
ac lin 1 {frequency:g} {frequency:g}
let series_re = real(i(Vb))
let series_im = imag(i(Vb))
let shunt_a_ff = imag(-i(Va) - i(Vb)) / (2 * pi * {frequency:g}) * 1e15
print series_re series_im shunt_a_ff

* LB driven, LA held: the shunt at LB
alter Va ac = 0
alter Vb ac = 1
ac lin 1 {frequency:g} {frequency:g}
let shunt_b_ff = imag(-i(Vb) - i(Va)) / (2 * pi * {frequency:g}) * 1e15
print shunt_b_ff
.endc

.end
"""


def spiral_lines(text):
    """The spiral's instance and its plain shunt capacitors in the tia subcircuit, on the ports la, lb and 0."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt tia ")), None)
    assert start is not None, f"{EXTRACTED}: no .subckt tia"
    body = lines[start:next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))]
    instances = [line for line in body if line.lower().startswith("xl1 ")]
    assert len(instances) == 1, f"{EXTRACTED}: {len(instances)} XL1 lines in tia"
    la, lb, substrate = instances[0].split()[1:4]
    ports = {la: "la", lb: "lb", substrate: "0"}
    shunts = [line for line in body if re.match(r"c\w*_l1\s", line, re.I)]
    assert len(shunts) == 2, f"{EXTRACTED}: {len(shunts)} plain shunt capacitors of the spiral"
    renamed = []
    for line in instances + shunts:
        fields = line.split()
        count = 3 if fields[0].lower() == "xl1" else 2
        assert all(node in ports for node in fields[1:1 + count]), line
        renamed.append(" ".join([fields[0]] + [ports[node] for node in fields[1:1 + count]] + fields[1 + count:]))
    return "\n".join(renamed)


def configuration():
    own = (ROOT / "signoff/tia.toml").read_text()
    spice = re.search(r"^\[spice\]\n(?:[^\[\n].*\n)*", own, re.M)
    assert spice, "signoff/tia.toml has no [spice] table"
    lines = ['include = "signoff/tia.limits.toml"', 'name = "spiral_corners"', "", spice[0],
             "[[cell]]", 'name = "tia"', 'layout = "build/gds/tia.gds"', 'schematic = "cells/tia.spice"',
             'ports = "IN OUT VDD VSS"', 'extracted = "build/pex/tia.spice"', "",
             "[[bench]]", 'name = "point"', f'deck = "{FOLDER}/point.sp"', ""]
    for name, params in CORNERS.items():
        if not params:
            continue
        lines += ["[[corner]]", f'name = "{name}"', 'process = "tt"', "vdd = 1.2", "temp = 27", 'res = "typ"',
                  'cap = "typ"', "params = {" + ", ".join(f"{key} = {value}" for key, value in params.items()) + "}",
                  ""]
    return "\n".join(lines)


def printed(output, corner):
    head = f"point {corner}: "
    found = [line for line in output.splitlines() if line.startswith(head)]
    assert len(found) == 1, f"signoff sim printed no line '{head.strip()}':\n{output}"
    values = dict(item.split("=") for item in found[0][len(head):].split(", "))
    return {name: float(value) for name, value in values.items()}


@pytest.fixture(scope="module")
def runs():
    """What signoff sim printed at each setting, on the netlist that make pex composed."""
    if not EXTRACTED.is_file() or not GDS.is_file():
        pytest.fail(f"{EXTRACTED} or {GDS} is missing: run make pex")
    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.sp").write_text(DECK.format(spiral=spiral_lines(EXTRACTED.read_text()), low=LOW_HZ,
                                                 frequency=FREQUENCY_HZ))
    (folder / "spiral_corners.toml").write_text(configuration())
    found = {}
    for corner in CORNERS:
        result = subprocess.run(["signoff", "sim", str(FOLDER / "spiral_corners.toml"), "point", "--corner", corner,
                                 "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=300)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert "Extracted netlists" in output, output
        found[corner] = printed(result.stdout, corner)
    return found


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model of the drawn spiral with its Greenhouse and Magic readings, as make views writes it."""
    return load_spiral(GDS, load_kit(), readings=tmp_path_factory.mktemp("readings"))


def ladder_nh(values, series_f):
    """L of the ladder alone at the point, the underpass capacitance taken out of the series admittance."""
    omega = 2 * math.pi * FREQUENCY_HZ
    ladder = 1 / complex(values["series_re"], values["series_im"] - omega * series_f)
    return ladder.imag / omega * 1e9


def test_each_setting_moves_the_extracted_spiral(runs, model):
    omega = 2 * math.pi * FREQUENCY_HZ
    expected = {setting: model.ladder_at(setting).impedance(FREQUENCY_HZ).imag / omega * 1e9 for setting in (0, 1)}
    nominal, slow, fast = (runs[name] for name in CORNERS)
    half, extra = model.shunt_f / 2 * 1e15, model.fast_extra_f / 2 * 1e15
    print(f"L at 1 GHz: {ladder_nh(nominal, model.series_f):.4f}, {ladder_nh(slow, model.series_f):.4f} and "
          f"{ladder_nh(fast, model.series_f):.4f} nH; shunt at LA {nominal['shunt_a_ff']:.3f}, "
          f"{slow['shunt_a_ff']:.3f} and {fast['shunt_a_ff']:.3f} fF")

    # spiral_l moves L and leaves the capacitance
    assert ladder_nh(nominal, model.series_f) == pytest.approx(float(expected[0]), rel=0.002)
    assert ladder_nh(slow, model.series_f) == pytest.approx(float(expected[1]), rel=0.002)
    assert abs(expected[1] / expected[0] - 1) > 0.03
    assert slow["shunt_a_ff"] == pytest.approx(nominal["shunt_a_ff"], rel=1e-4)

    # spiral_c adds the difference at both ends, which is none where Magic reads less than the model, and
    # leaves L
    for terminal in ("shunt_a_ff", "shunt_b_ff"):
        assert nominal[terminal] == pytest.approx(half, rel=0.002)
        assert fast[terminal] == pytest.approx(half + extra, rel=0.002)
    assert extra == pytest.approx(max(model.magic_f - model.shunt_f, 0) / 2 * 1e15)
    assert ladder_nh(fast, model.series_f) == pytest.approx(ladder_nh(nominal, model.series_f), rel=1e-4)


def test_slow_spiral_inductance_against_greenhouse(runs, model, tmp_path):
    # the spiral cell alone, read back as the Greenhouse sweep reads its points
    layout = db.Layout()
    layout.read(str(GDS))
    options = db.SaveLayoutOptions()
    options.add_cell(layout.cell("spiral").cell_index())
    layout.write(str(tmp_path / "spiral.gds"), options)
    greenhouse_nh = total_h(read_spiral(tmp_path / "spiral.gds", load_kit()).winding) * 1e9

    # Below the branch's corner every inductance of the ladder counts in full, so the slow spiral's ratio
    # there is exactly the ratio of the two readings.
    ratio = runs["tt_slow_spiral"]["l_low_nh"] / runs["tt"]["l_low_nh"]
    print(f"slow over nominal at {LOW_HZ:g} Hz: {ratio:.4f}; Greenhouse {greenhouse_nh:.4f} nH over the current "
          f"sheet {model.inductance_h * 1e9:.4f} nH: {greenhouse_nh / (model.inductance_h * 1e9):.4f}")
    assert greenhouse_nh == pytest.approx(model.greenhouse_h * 1e9, rel=1e-6)
    assert ratio == pytest.approx(greenhouse_nh / (model.inductance_h * 1e9), rel=0.002)


def test_fast_spiral_capacitance_against_magic(runs, model, tmp_path):
    # Magic on a copy of the spiral cell without its fill-block layers, labelled here
    kit = load_kit()
    layout = db.Layout()
    layout.read(str(GDS))
    keep = db.SaveLayoutOptions()
    keep.add_cell(layout.cell("spiral").cell_index())
    fill_blocks = {tuple(kit.layer(name, "nofill")) for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3",
                                                                  "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in fill_blocks:
            layout.clear_layer(index)
    cell = layout.cell("spiral")
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("TopMetal2"))))
    centre = cell.bbox().center()
    right = (metal & db.Region(db.Box(centre.x, centre.y, metal.bbox().right, centre.y + 10))).bbox()
    cell.shapes(layout.layer(*kit.layer("TopMetal2", "text"))).insert(
        db.Text("SPIRAL", db.Trans(right.right - 100, centre.y + 5)))
    layout.write(str(tmp_path / "unfilled.gds"), keep)
    extracted_ff = magic.total(magic.capacitors(magic.extract(tmp_path / "unfilled.gds", "spiral", tmp_path)),
                               "SPIRAL") * 1e15

    # the fast spiral takes the larger of Magic's reading and the model's own
    fast = runs["tt_fast_spiral"]
    total_ff = fast["shunt_a_ff"] + fast["shunt_b_ff"]
    print(f"fast spiral {total_ff:.2f} fF, Magic {extracted_ff:.2f} fF, model {model.shunt_f * 1e15:.2f} fF")
    assert total_ff == pytest.approx(max(extracted_ff, model.shunt_f * 1e15), rel=0.02)
