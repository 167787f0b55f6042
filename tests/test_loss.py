import numpy as np
import pytest
import sympy

from cicala.spiral import (Ladder, Loss, ModelError, eddy_formula, eddy_resistance_ohm, fit_ladder,
                           internal_inductance_h, skin_resistance_ohm)

# The first-cut spiral of the design review: 4 turns, w = 5 um, s = 2 um, d_out = 130 um. 1378.5 um
# of TopMetal2 track (11 mOhm, 3 um), 0.405 Ohm of underpass and vias, d_avg = 104 um, rho = 0.25,
# 11.63 um over the substrate.
TRACK = dict(track_um=1378.5, width_um=5.0, sheet_ohm=0.011, thickness_um=3.0, fixed_ohm=0.405,
             turns=4, average_um=104.0, fill=0.25, insulation_um=11.63)
# current-sheet L of the same spiral, 2.4911 nH
INDUCTANCE_H = 2.4911e-9


def first_cut(substrate_ohm_cm):
    return Loss(substrate_ohm_cm=substrate_ohm_cm, **TRACK)


def test_dc_resistance_from_sheet_resistance_and_squares():
    # 1378.5 / 5 = 275.7 squares at 11 mOhm = 3.0327 Ohm, plus 0.405 Ohm
    assert first_cut(50).dc_ohm == pytest.approx(3.4377, rel=1e-4)


def test_low_frequency_limit_is_the_dc_resistance():
    # At 1 Hz the skin depth is 91 mm, so eq. 4 lies t/(2 delta) = 1.6e-5 over the DC value.
    loss = first_cut(50)
    assert float(loss.metal_ohm(1.0)) == pytest.approx(loss.dc_ohm, rel=1e-4)
    assert float(loss.ohms(1.0)) == pytest.approx(loss.dc_ohm, rel=1e-4)


def test_skin_term_at_5_ghz_against_hand_calculation():
    # sigma = 1 / (11 mOhm x 3 um) = 3.0303e7 S/m, delta = 1 / sqrt(pi f mu sigma) = 1.2930 um,
    # 1 - exp(-t/delta) = 0.90175, so 275.7 / (sigma delta 0.90175) = 7.8032 Ohm
    assert float(skin_resistance_ohm(1378.5, 5.0, 0.011, 3.0, 5e9)) == pytest.approx(7.8032, rel=1e-4)


def test_eddy_term_at_5_ghz_on_a_10_mohm_cm_substrate():
    # sigma_sub = 1e4 S/m, delta_sub = 71.18 um, z_sub = 71.18 / 104 = 0.68439, z_ins = 11.63 / 104 = 0.11183.
    # sigma/(4e) = 919.70, (mu n f)^2 = (4 pi 1e-7 x 4 x 5e9)^2 = 6.3165e8, d_avg^3 = 1.12486e-12 m^3,
    # rho^0.7 z_ins^-0.55 z_sub^0.1 = 0.37893 x 3.33656 x 0.96279 = 1.21727, so R_eddy = 0.79545 Ohm
    loss = first_cut(0.01)
    eddy, metal = float(loss.eddy_ohm(5e9)), float(loss.metal_ohm(5e9))
    print(f"\n10 mOhm cm at 5 GHz: eddy {eddy:.4f} Ohm, metal {metal:.4f} Ohm")
    assert eddy == pytest.approx(0.79545, rel=1e-4)
    assert metal == pytest.approx(7.8032 + 0.405, rel=1e-4)
    assert float(loss.ohms(5e9)) == pytest.approx(0.79545 + 8.2082, rel=1e-4)
    assert eddy > 0.05 * metal


def test_eddy_term_on_the_kit_substrate_is_small():
    loss = first_cut(50)
    eddy = float(loss.eddy_ohm(5e9))
    print(f"\n50 Ohm cm at 5 GHz: eddy {eddy * 1e3:.3f} mOhm")
    assert 0 < eddy < 1e-3 * float(loss.metal_ohm(5e9))


def test_eddy_term_scaling():
    sigma, turns, frequency, average, fill, insulation, skin = sympy.symbols(
        "sigma n f d_avg rho z_ins z_sub", positive=True)
    formula = eddy_formula(sigma, turns, frequency, average, fill, insulation, skin, e=sympy.E)

    def exponent(expression, symbol):
        return sympy.nsimplify(sympy.simplify(sympy.diff(sympy.log(expression), symbol) * symbol))

    # normalised z_ins and z_sub held fixed
    assert exponent(formula, frequency) == 2
    assert exponent(formula, turns) == 2
    assert exponent(formula, average) == 3

    # with z_ins = h / d_avg and z_sub = 1 / (d_avg sqrt(pi f mu sigma)) written out
    height = sympy.symbols("h", positive=True)
    expanded = formula.subs({insulation: height / average,
                             skin: 1 / (average * sympy.sqrt(sympy.pi * frequency * 4e-7 * sympy.pi * sigma))})
    print(f"\nz written out: f^{exponent(expanded, frequency)}, d_avg^{exponent(expanded, average)}")
    assert exponent(expanded, frequency) == sympy.Rational(39, 20)
    assert exponent(expanded, average) == sympy.Rational(69, 20)


def test_eddy_term_scaling_in_numbers():
    # the same scaling through the product code, with z_ins and z_sub fixed
    base = eddy_formula(1e4, 4, 5e9, 104e-6, 0.25, 0.11, 0.68)
    assert eddy_formula(1e4, 4, 1e10, 104e-6, 0.25, 0.11, 0.68) == pytest.approx(4 * base, rel=1e-12)
    assert eddy_formula(1e4, 8, 5e9, 104e-6, 0.25, 0.11, 0.68) == pytest.approx(4 * base, rel=1e-12)
    assert eddy_formula(1e4, 4, 5e9, 208e-6, 0.25, 0.11, 0.68) == pytest.approx(8 * base, rel=1e-12)


# A ladder that holds L cannot follow eq. 4's rise with the square root of f, so its R lies under it in band.
@pytest.mark.xfail(strict=True, reason="listed miss cicala:tests:loss:ladder_resistance")
@pytest.mark.parametrize("substrate_ohm_cm", [50, 0.01])
def test_ladder_follows_the_resistance_over_the_band(substrate_ohm_cm):
    loss = first_cut(substrate_ohm_cm)
    ladder = fit_ladder(loss, INDUCTANCE_H)
    frequency = np.geomspace(1e8, 2e10, 41)
    error = ladder.resistance_ohm(frequency) / loss.ohms(frequency) - 1
    inductance = ladder.inductance_h(frequency) / INDUCTANCE_H - 1
    print(f"\n{substrate_ohm_cm} Ohm cm   f GHz   R eq. 4+5   R ladder   L ladder/L - 1")
    for index in range(0, 41, 5):
        print(f"{frequency[index] / 1e9:23.2f}   {loss.ohms(frequency[index]):9.3f}   "
              f"{ladder.resistance_ohm(frequency[index]):8.3f}   {inductance[index] * 100:+6.2f} %")
    assert np.max(np.abs(error)) <= 0.05


def test_internal_inductance_against_hand_calculation():
    # mu0 l / 8 pi = 4 pi 1e-7 x 1378.5e-6 / 8 pi = 68.9 pH
    assert internal_inductance_h(1378.5) == pytest.approx(68.925e-12, rel=1e-4)


def test_ladder_holds_the_current_sheet_within_the_internal_inductance():
    loss = first_cut(50)
    ladder = fit_ladder(loss, INDUCTANCE_H)
    frequency = np.geomspace(1e6, 2e10, 61)
    inductance = ladder.inductance_h(frequency)
    assert float(ladder.inductance_h(1e3)) == pytest.approx(INDUCTANCE_H, rel=1e-6)
    assert np.all(np.diff(inductance) <= 0)
    assert inductance[-1] >= INDUCTANCE_H - internal_inductance_h(loss.track_um) * (1 + 1e-6)
    assert float(ladder.inductance_h(5e9)) == pytest.approx(INDUCTANCE_H, rel=0.01)


def test_ladder_resistance_lies_between_dc_and_eq_4():
    loss = first_cut(50)
    ladder = fit_ladder(loss, INDUCTANCE_H)
    frequency = np.geomspace(1e8, 2e10, 41)
    resistance = ladder.resistance_ohm(frequency)
    assert float(ladder.resistance_dc()) == pytest.approx(loss.dc_ohm, rel=1e-9)
    assert np.all(np.diff(resistance) > 0)
    assert np.all(resistance < loss.ohms(frequency))
    # a branch of corner omega_c gives omega_c of resistance for each henry it gives up, so over the internal
    # inductance the rise at 5 GHz is at most pi 5e9 x 68.9 pH = 1.08 Ohm
    assert 0 < float(ladder.resistance_ohm(5e9)) - loss.dc_ohm <= np.pi * 5e9 * internal_inductance_h(loss.track_um)


def test_ladder_resistors_follow_their_temperature_coefficients():
    # 1 Ohm at 4000 ppm/K and 0.5 Ohm of underpass at 2000 ppm/K, at -40 C: 1 - 0.268 and 0.5 (1 - 0.134);
    # the branch's 10 Ohm becomes 7.32 Ohm: 7.32 || j 6.2832 = (2.2727 + j 2.6478) Ohm
    ladder = Ladder(1e-9, 1.0, ((10.0, 1e-9),), 4e-3, (("Rup", 0.5, 2e-3), ("Rvia", 0.2, 0.0)))
    assert float(ladder.resistance_dc(-40)) == pytest.approx(0.732 + 0.433 + 0.2, rel=1e-9)
    assert float(ladder.resistance_dc()) == pytest.approx(1.7, rel=1e-12)
    branch = 7.32 * 6.283185j / (7.32 + 6.283185j)
    assert complex(ladder.impedance(1e9, -40)) == pytest.approx(1.365 + 6.283185j + branch, rel=1e-6)
    both = ladder.impedance(np.array([1e9, 2e9]), np.array([-40.0, 85.0]))
    assert both.shape == (2, 2)
    assert complex(both[0, 0]) == pytest.approx(complex(ladder.impedance(1e9, -40)), rel=1e-12)
    assert complex(both[1, 1]) == pytest.approx(complex(ladder.impedance(2e9, 85)), rel=1e-12)


def test_eq_4_at_temperature_takes_each_coefficient():
    # at -40 C the track's sheet resistance falls by 0.38 x 0.067 and the underpass's by 0.2 x 0.067
    loss = Loss(substrate_ohm_cm=50, underpass_ohm=0.1, metal_tc=3.8e-3, underpass_tc=2e-3, **TRACK)
    cold = Loss(substrate_ohm_cm=50, underpass_ohm=0.1, metal_tc=3.8e-3, underpass_tc=2e-3,
                **dict(TRACK, sheet_ohm=0.011 * (1 - 3.8e-3 * 67), fixed_ohm=0.405 - 0.1 * 2e-3 * 67))
    assert float(loss.ohms_at(5e9, -40)) == pytest.approx(float(cold.ohms(5e9)), rel=1e-9)
    assert float(loss.ohms_at(5e9, 27)) == pytest.approx(float(loss.ohms(5e9)), rel=1e-12)


def test_ladder_inductance_stays_near_the_current_sheet():
    ladder = fit_ladder(first_cut(50), INDUCTANCE_H)
    frequency = np.geomspace(1e8, 2e10, 41)
    assert np.max(np.abs(ladder.inductance_h(frequency) / INDUCTANCE_H - 1)) <= 0.12


def test_ladder_impedance_against_hand_calculation():
    # 1 Ohm + j 2 pi 1e9 x 1 nH + (10 Ohm || j 2 pi 1e9 x 1 nH = j 6.2832 Ohm)
    ladder = Ladder(1e-9, 1.0, ((10.0, 1e-9),))
    branch = 10 * 6.283185j / (10 + 6.283185j)
    assert complex(ladder.impedance(1e9)) == pytest.approx(1 + 6.283185j + branch, rel=1e-6)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan")])
def test_frequency_at_or_below_zero_is_refused(frequency):
    loss = first_cut(50)
    for call in (lambda: skin_resistance_ohm(1378.5, 5.0, 0.011, 3.0, frequency),
                 lambda: eddy_resistance_ohm(4, 104, 0.25, frequency, 50, 11.63),
                 lambda: loss.ohms(frequency),
                 lambda: Ladder(1e-9, 1.0, ()).impedance(frequency)):
        with pytest.raises(ModelError, match="frequency"):
            call()
    with pytest.raises(ModelError, match="frequency"):
        loss.ohms(np.array([1e9, frequency]))


def test_bad_substrate_is_refused():
    with pytest.raises(ModelError, match="substrate 0 Ohm cm"):
        eddy_resistance_ohm(4, 104, 0.25, 5e9, 0, 11.63)
    with pytest.raises(ModelError, match="insulation -1 um"):
        eddy_resistance_ohm(4, 104, 0.25, 5e9, 50, -1)
