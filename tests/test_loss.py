import numpy as np
import pytest
import sympy

from cicala.spiral import Ladder, Loss, ModelError, eddy_formula, eddy_resistance_ohm, fit_ladder, skin_resistance_ohm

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
              f"{ladder.resistance_ohm(frequency[index]):8.3f}   {inductance[index] * 100:+6.1f} %")
    assert np.max(np.abs(error)) <= 0.05


def test_ladder_inductance_stays_near_the_current_sheet():
    # A ladder whose resistance rises gives up inductance, so L is held loosely.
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
