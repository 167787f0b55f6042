import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from cicala import bench, fastmodel, gmid, wiring
from cicala.corners import CornerError, load_corner_set, member
from cicala.design import load_design
from cicala.fastmodel import FastModelError, Network
from cicala.kit import kit_root

PROJECT = Path(__file__).resolve().parents[1]
RECORD = PROJECT / "designs/tia150.sized.toml"
WIRING = PROJECT / "designs/wiring.toml"
ROOT = kit_root("ihp-sg13g2", os.environ.get("PDK_ROOT") or "/opt/pdk")
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def solved(tables):
    circuit, figures, state = fastmodel.evaluate(RECORD, tables, WIRING)
    return circuit, figures, state


# One-pole cases by hand

def test_one_pole_transimpedance_by_hand():
    ohms, farads = 1e3, 150e-15
    frequency = 10 ** (8 + np.arange(0, 270) / 100)
    net = Network(1, frequency, 1)
    net.conductance(0, None, np.array([1 / ohms]))
    net.capacitance(0, None, np.array([farads]))
    level = 20 * np.log10(np.abs(net.solve(0)[..., 0]))
    pole = 1 / (2 * math.pi * ohms * farads)
    bandwidth = fastmodel._bandwidth(frequency, level, ["one pole"])[0]
    # the 100 MHz reference sits on the pole's skirt, as in the ac bench's own test
    hand = pole * math.sqrt(10 ** 0.3 * (1 + (1e8 / pole) ** 2) - 1)
    assert level[0, 0] == pytest.approx(60 - 10 * math.log10(1 + (1e8 / pole) ** 2), abs=1e-6)
    assert bandwidth == pytest.approx(hand, rel=2e-3)
    assert bandwidth == pytest.approx(1.061e9, rel=0.01)


def test_one_pole_noise_by_hand():
    # R alone: the input-referred noise current is 4kT/R at every frequency
    ohms, kelvin = 1e3, 300.15
    frequency = np.linspace(1e6, 5e9, 50)
    net = Network(1, frequency, 1)
    net.conductance(0, None, np.array([1 / ohms]))
    net.capacitance(0, None, np.array([150e-15]))
    net.noise_current(0, None, np.array([4 * BOLTZMANN * kelvin / ohms]))
    density = net.output_noise(0) / np.abs(net.solve(0)[..., 0]) ** 2
    rms = math.sqrt(np.trapezoid(density[0], frequency))
    assert rms == pytest.approx(math.sqrt(4 * BOLTZMANN * kelvin / ohms * (5e9 - 1e6)), rel=1e-9)
    assert rms * 1e6 == pytest.approx(0.2876, rel=1e-3)


def test_noise_between_two_nodes_takes_the_difference():
    # a noise current across a resistor that has both ends on equal resistors to ground
    net = Network(1, np.array([1e6]), 2)
    net.conductance(0, None, np.array([1e-3]))
    net.conductance(1, None, np.array([1e-3]))
    net.conductance(0, 1, np.array([1e-3]))
    net.noise_current(0, 1, np.array([1.0]))
    # from node 0 the current sees 1 kOhm || 2 kOhm; two thirds of it return through node 1
    assert net.output_noise(0)[0, 0] == pytest.approx((1e3 * 2 / 3 - 1e3 / 3) ** 2, rel=1e-9)


def test_transconductance_sense():
    # gm from the gate node into a 1 kOhm drain load inverts
    net = Network(1, np.array([1e6]), 2)
    net.conductance(0, None, np.array([1e-3]))
    net.conductance(1, None, np.array([1e-3]))
    net.transconductance(1, 0, np.array([10e-3]))
    voltages = net.solve(0)[0, 0]
    assert voltages[0].real == pytest.approx(1e3)
    assert voltages[1].real == pytest.approx(-10 * 1e3)


# Worst pick

@pytest.mark.parametrize("values, sense, expected", [
    ([5.2, 5.9], "min", ("a", 5.2)),
    ([5.9, 5.2], "min", ("b", 5.2)),
    ([1.1, 0.4], "max", ("a", 1.1)),
    ([0.4, 1.1], "max", ("b", 1.1)),
])
def test_worst_pick_both_orders(values, sense, expected):
    assert fastmodel.worst(["a", "b"], values, sense) == expected


def test_worst_pick_refuses_nan_and_unknown_sense():
    with pytest.raises(FastModelError, match="not finite"):
        fastmodel.worst(["a", "b"], [5.0, float("nan")], "min")
    with pytest.raises(FastModelError, match="unknown sense"):
        fastmodel.worst(["a"], [5.0], "least")
    with pytest.raises(FastModelError, match="one value a member"):
        fastmodel.worst(["a", "b"], [5.0], "min")


# The design through the tables

def spiral_dc_by_hand(circuit):
    """The spiral's track and underpass at each member's temperature, by their coefficients, and the vias."""
    loss = circuit.spiral.model.loss
    rise = np.array([corner.temp_c for corner in circuit.corners]) - 27
    return loss.track_dc_ohm * (1 + loss.metal_tc * rise) + loss.underpass_ohm * (1 + loss.underpass_tc * rise) + \
        loss.fixed_ohm - loss.underpass_ohm


def test_midband_transimpedance_by_hand(solved):
    circuit, figures, state = solved
    design = circuit.design
    names = circuit.names
    m1 = fastmodel.small_signal(circuit.m1, design.transistors["M1"], state.vx, state.vx, names)
    m3 = fastmodel.small_signal(circuit.m3, design.transistors["M3"], state.vout, state.vx, names)
    rl, rf, rd = (circuit.resistors[name][0] for name in ("RL", "RF", "RD"))

    # core: vx / i = (1 - gm1 RF) / (1/RL + gds1 + gm1); post-stage: gm3 over gds3 and RD plus the spiral
    core = (1 - m1["gm"] * rf) / (1 / rl + m1["gds"] + m1["gm"])
    post = m3["gm"] / (m3["gds"] + 1 / (rd + spiral_dc_by_hand(circuit)))
    hand = 20 * np.log10(np.abs(core) * post)
    for index, name in enumerate(names):
        print(f"{name}: fast model {figures['zt_db'][index]:.3f} dBOhm, hand {hand[index]:.3f} dBOhm")
    assert figures["zt_db"] == pytest.approx(hand, abs=0.05)


def test_supply_current_is_the_sum_of_both_branches(solved):
    circuit, figures, state = solved
    vdd = np.array([corner.vdd for corner in circuit.corners])
    core = (vdd - state.vx) / circuit.resistors["RL"][0]
    post = (vdd - state.vout) / (circuit.resistors["RD"][0] + spiral_dc_by_hand(circuit))
    assert figures["idd_ma"] == pytest.approx((core + post) * 1e3, rel=1e-9)


def test_supply_current_of_the_record_between_2_and_10_ma(solved):
    circuit, figures, _ = solved
    for name, value in zip(circuit.names, figures["idd_ma"]):
        print(f"{name}: {value:.3f} mA")
    assert np.all((figures["idd_ma"] > 2) & (figures["idd_ma"] < 10))


def _magic_form_deck(design, corner, spiral_model):
    """The record in the form of Magic's extraction (one instance a finger), without wiring, at one corner."""
    lines = [f"* tia at {corner.name}, one instance a finger as Magic writes them",
             f".lib {ROOT / gmid.LIBRARY} {corner.mos_corner}",
             f".lib {ROOT / 'libs.tech/ngspice/models/cornerRES.lib'} {corner.res_corner}",
             f".include {spiral_model}",
             f".temp {corner.temp_c:g}",
             f"Vdd vdd 0 dc {corner.vdd:g}"]
    for name, drain, gate in (("M1", "x", "in"), ("M3", "out", "x")):
        device = design.transistors[name]
        width = device.finger_width_um
        for finger in range(device.fingers):
            lines.append(f"X{name}_{finger} {drain} {gate} 0 0 {device.model} w={width:g}u l={device.length_um:g}u "
                         f"ad={0.19 * width:g}p as={0.19 * width:g}p pd={width + 0.38:g}u ps={width + 0.38:g}u "
                         "pre_layout=0")
    for name, plus, minus in (("RL", "vdd", "x"), ("RF", "x", "in"), ("RD", "pk", "out")):
        resistor = design.resistors[name]
        lines.append(f"X{name} {plus} {minus} 0 rppd w={resistor.width_um:g}u l={resistor.length_um:g}u b=0")
    lines += ["XL1 vdd pk 0 inductor2", ".control", "op", "let vx = v(x)", "let vout = v(out)",
              "let idd_ma = -i(Vdd) * 1e3", "print vx", "print vout", "print idd_ma", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bias_against_ngspice_at_ss_hot(tmp_path, tables):
    design = load_design(RECORD)
    corner = member("ss_hot")
    circuit = fastmodel.prepare(design, [corner], tables, wiring.load(WIRING))
    _, state = fastmodel.solve(circuit)
    figures, _ = fastmodel.solve(circuit)
    found = bench.simulate(_magic_form_deck(design, corner, PROJECT / "models/inductor2.spice"), tmp_path / "op")
    print(f"ss_hot: X {state.vx[0]:.4f} V against {found['vx']:.4f} V, OUT {state.vout[0]:.4f} V against "
          f"{found['vout']:.4f} V, idd {figures['idd_ma'][0]:.3f} mA against {found['idd_ma']:.3f} mA")
    assert state.vx[0] == pytest.approx(found["vx"], abs=0.010)
    assert state.vout[0] == pytest.approx(found["vout"], abs=0.010)
    assert figures["idd_ma"][0] == pytest.approx(found["idd_ma"], rel=0.03)


def test_noise_integration_has_converged(tables):
    circuit = fastmodel.prepare(load_design(RECORD), [member("tt")], tables, wiring.load(WIRING))
    coarse, _ = fastmodel.solve(circuit)
    points = fastmodel.NOISE_POINTS
    try:
        fastmodel.NOISE_POINTS = 4000
        fine, _ = fastmodel.solve(circuit)
    finally:
        fastmodel.NOISE_POINTS = points
    assert coarse["in_rms_ua"][0] == pytest.approx(fine["in_rms_ua"][0], rel=2e-3)


# Errors

def test_vds_off_the_tables(solved):
    circuit = solved[0]
    names = ["low", "high"]
    for vds in ([0.05, 0.6], [0.6, 1.25]):
        with pytest.raises(FastModelError, match="outside the tables"):
            circuit.m1("id_w", np.array(vds), np.array([0.7, 0.7]), names)


def test_unknown_corner(tmp_path):
    text = (PROJECT / "designs/corners.toml").read_text().replace('process = "sf"', 'process = "xx"')
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match="unknown process corner 'xx'"):
        load_corner_set(path)


def test_missing_table(tmp_path, tables):
    for path in tables.glob("*.npz"):
        if "_mos_ss_85C" not in path.name:
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(FastModelError, match="ss_hot.*no such table"):
        fastmodel.prepare(load_design(RECORD), load_corner_set(), tmp_path, wiring.load(WIRING))


def test_garbled_table(tmp_path, tables):
    for path in tables.glob("*.npz"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "sg13_lv_nmos_mos_ff_-40C.npz").write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(FastModelError, match="ff_cold.*not a readable table"):
        fastmodel.prepare(load_design(RECORD), load_corner_set(), tmp_path, wiring.load(WIRING))


def test_table_of_another_corner_under_the_name(tmp_path, tables):
    for path in tables.glob("*.npz"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(tables / "sg13_lv_nmos_mos_tt_27C.npz", tmp_path / "sg13_lv_nmos_mos_ss_85C.npz")
    with pytest.raises(FastModelError, match="ss_hot: .*holds sg13_lv_nmos, mos_tt, 27 C"):
        fastmodel.prepare(load_design(RECORD), load_corner_set(), tmp_path, wiring.load(WIRING))


# Against the extracted block

EXTRACTED = PROJECT / "tests/cases/extracted_figures.csv"
SECOND = (PROJECT / "tests/cases/second_design.sized.toml", PROJECT / "tests/cases/second_design_figures.csv")


@pytest.fixture(scope="module")
def compared(tables):
    from cicala import crossings, fastmodel_report

    found = {}
    for key, (design, figures) in {"record": (RECORD, EXTRACTED), "second": SECOND}.items():
        circuit, fast, _ = fastmodel.evaluate(design, tables, WIRING)
        found[key] = fastmodel_report.compare(circuit.names, fast, crossings.read_figures(figures))
    return found


@pytest.mark.parametrize("design", ["record", "second"])
@pytest.mark.parametrize("name", [corner.name for corner in load_corner_set()])
def test_against_the_extracted_block(compared, design, name):
    rows = [row for row in compared[design] if row[0] == name]
    assert len(rows) == 6
    for _, figure, value, reference, gap, kind, target, within in rows:
        print(f"{design} {name} {figure}: fast {value:.4g}, extracted {reference:.4g}, difference {gap:+.3f} {kind}")
    assert all(row[7] is not False for row in rows)


def test_comparison_just_past_and_inside_each_target(solved):
    from cicala import fastmodel_report

    circuit, figures, _ = solved
    names = circuit.names[:1]
    fast = {figure: np.array([figures[figure][0]]) for figure in figures}
    columns = {row[0]: row[1] for row in fastmodel_report.TARGETS + fastmodel_report.UNTARGETED}
    for figure, column, kind, target in fastmodel_report.TARGETS:
        for factor, expected in ((0.99, True), (1.01, False)):
            value = fast[figure][0]
            # the extracted figure that puts the difference at factor times the target
            reference = value / (1 + factor * target / 100) if kind == "percent" else value - factor * target
            extracted = {names[0]: {columns[name]: fast[name][0] for name in columns}}
            extracted[names[0]][column] = reference
            row = [found for found in fastmodel_report.compare(names, fast, extracted) if found[1] == figure][0]
            assert row[7] is expected, (figure, factor)


@pytest.mark.parametrize("order", [(0.1, -0.4), (-0.4, 0.1)])
def test_worst_difference_both_orders(order):
    from cicala import fastmodel_report

    rows = [("a", "zt_db", 0, 0, order[0], "dB", 0.3, True), ("b", "zt_db", 0, 0, order[1], "dB", 0.3, False)]
    name, gap, _, _ = fastmodel_report.worst_differences(rows)["zt_db"]
    assert gap == -0.4
    assert name == ("b" if order[1] == -0.4 else "a")


def test_comparison_refuses_missing_and_garbled_figures(solved, tmp_path):
    from cicala import crossings, fastmodel_report

    circuit, figures, _ = solved
    extracted = crossings.read_figures(EXTRACTED)
    del extracted["ff_hot"]["noise.in_rms_ua"]
    with pytest.raises(fastmodel_report.ReportError, match="ff_hot has no extracted noise.in_rms_ua"):
        fastmodel_report.compare(circuit.names, figures, extracted)
    del extracted["sf"]
    with pytest.raises(fastmodel_report.ReportError, match="member sf"):
        fastmodel_report.compare(circuit.names, figures, extracted)

    garbled = tmp_path / "figures.csv"
    garbled.write_text(re.sub(r"^tt,ac\.zt_db,.*$", "tt,ac.zt_db,fifty-six", EXTRACTED.read_text(), count=1,
                              flags=re.M))
    with pytest.raises(crossings.CrossingsError, match="fifty-six"):
        crossings.read_figures(garbled)


def test_stack_agrees_with_the_tables_own_lookup(solved, tables):
    circuit = solved[0]
    table = gmid.load(gmid.table_path(tables, "sg13_lv_nmos", "mos_ss", 85.0))
    index = circuit.names.index("ss_hot")
    vds, vgs = np.full(len(circuit.names), 0.653), np.full(len(circuit.names), 0.707)
    device = circuit.design.transistors["M1"]
    for quantity in ("id_w", "cgd_w", "vdss"):
        own = circuit.m1(quantity, vds, vgs, circuit.names)[index]
        assert own == pytest.approx(table.lookup_many(quantity, device.length_um, device.finger_width_um,
                                                      np.array([0.653]), np.array([0.707]))[0], rel=1e-12)


def test_length_off_the_sizing_tables(tmp_path, tables):
    text = RECORD.read_text()
    start = text.index("[devices.M3]")
    path = tmp_path / "record.toml"
    path.write_text(text[:start] + text[start:].replace("length_um = 0.13", "length_um = 0.5", 1))
    with pytest.raises(FastModelError, match="L = 0.5 is not on the table's axis"):
        fastmodel.prepare(load_design(path), [member("tt")], tables, wiring.load(WIRING))


# the height over the -3 dB line, which the sizing's level guard holds

def test_height_of_a_one_pole_response_by_hand():
    frequency = fastmodel.AC_HZ
    pole = 5e9
    level = -10 * np.log10(1 + (frequency / pole) ** 2)[None, :]
    # 3 dB less the pole's 3.0103 dB at 5 GHz, plus the 0.0017 dB that it already takes at 100 MHz
    by_hand = 3 - 10 * np.log10(2) + 10 * np.log10(1 + (1e8 / pole) ** 2)
    assert fastmodel.height(frequency, level, 5e9)[0] == pytest.approx(by_hand, abs=2e-4)
    # a pole at half the frequency: 3 dB less 10 log10(5) at 5 GHz, under the line
    level = -10 * np.log10(1 + (frequency / 2.5e9) ** 2)[None, :]
    by_hand = 3 - 10 * np.log10(5) + 10 * np.log10(1 + (1e8 / 2.5e9) ** 2)
    assert fastmodel.height(frequency, level, 5e9)[0] == pytest.approx(by_hand, abs=2e-4)


def test_height_takes_the_least_point_before_the_end():
    frequency = fastmodel.AC_HZ
    # a dip of 2.5 dB at 2 GHz that recovers by 5 GHz
    level = (-2.5 * np.exp(-np.log(frequency / 2e9) ** 2 / 0.05))[None, :]
    assert fastmodel.height(frequency, level, 5e9)[0] == pytest.approx(0.5, abs=0.01)
    with pytest.raises(fastmodel.FastModelError):
        fastmodel.height(frequency, level, 1e11)


# The spiral's three readings, from the model's own parts

def test_each_spiral_reading_from_the_model_s_parts():
    from cicala.kit import load_kit
    design = load_design(PROJECT / "tests/cases/first_cut.sized.toml")
    spiral = fastmodel.spiral_of(design, load_kit(), readings=True, magic_ratio=2.0)
    model = spiral.model
    frequency = np.array([1e9, 5e9])
    omega = 2 * np.pi * frequency

    # the fast spiral: the ladder's resistance at -40 C, the current sheet flat, Magic's capacitance
    fast = 1 / (model.ladder.resistance_ohm(frequency, -40) + 1j * omega * model.inductance_h) + \
        1j * omega * (model.series_f + model.shunt_f)
    assert spiral.admittance(frequency, "fast", -40) == pytest.approx(fast, rel=1e-12)
    # the slow spiral: the ladder scaled to the Greenhouse sum at 85 C, the model's capacitance
    slow = 1 / model.ladder_at(1).impedance(frequency, 85) + 1j * omega * (model.series_f + model.shunt_f / 2)
    assert spiral.admittance(frequency, "slow", 85) == pytest.approx(slow, rel=1e-12)
    # the model at 27 C, and the metal's temperature moves its resistance
    nominal = 1 / model.ladder.impedance(frequency) + 1j * omega * (model.series_f + model.shunt_f / 2)
    assert spiral.admittance(frequency, "model", 27.0) == pytest.approx(nominal, rel=1e-12)
    cold = 1 / spiral.admittance(frequency, "model", -40) - 1 / spiral.admittance(frequency, "model", 85)
    assert np.all(cold.real < 0)
    rows = spiral.admittances(frequency, ["fast", "slow", "model"], [-40, 85, 27.0])
    assert rows == pytest.approx(np.stack([fast, slow, nominal]), rel=1e-12)
    assert float(spiral.dc_ohm(-40)) == pytest.approx(float(model.ladder.resistance_dc(-40)), rel=1e-12)
