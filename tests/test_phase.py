# --------------------------------------------------------------------------
# test_phase.py
# Phase-correction analysis against hand cases and phasor sums
# --------------------------------------------------------------------------

import cmath
import itertools
import math
from functools import partial

import numpy as np
import pytest

from sunweave import phase
from sunweave.checks import sparam

import conftest
from conftest import refused

# Equation (3) by hand at G_A = 0.1, G_B = -0.05, alpha = 2 deg, beta = 3 deg.
#   first factor    (G_A - G_B) / (2 + G_A + G_B) = 0.15 / 2.05 = 0.0731707317
#   second factor   (G_A + G_B + G_A G_B) / (2 + G_A + G_B + G_A G_B) = 0.045 / 2.045 = 0.0220048900
#   tangents        tan((-alpha - beta) / 2) = tan(-2.5 deg) = -0.0436609429
#                   tan((-alpha + beta) / 2) = tan(0.5 deg)  =  0.0087268678
#   first term      atan(0.0731707317 * -0.0436609429) = atan(-0.0031947031) = -0.1830423840 deg
#   second term     atan(0.0220048900 *  0.0087268678) = atan( 0.0001920338) =  0.0110027242 deg
#   phase error     -0.1830423840 - 0.0110027242 = -0.1940451081 deg
# The phasor sum of equation (2) gives the same figure.
#   V+              1 + 1.045 e^(j 1 deg) = 2.0448408 + j0.0182378, at 0.5110027 deg
#   V-              -(1.1 e^(-j 2 deg) + 0.95 e^(j 3 deg)) = -2.0480280 - j0.0113297, at 180.3169576 deg
#   V- less V+      180.3169576 - 0.5110027 - 180 = -0.1940451 deg
# The figure is negative, so the paper's |angle V+ - angle V-| - 180 deg gives
# it with the same sign.
HAND_INPUTS          = (0.1, -0.05, 2.0, 3.0)
HAND_PHASE_ERROR_DEG = -0.194045108138
HAND_TOLERANCE_DEG   = 1e-9

# Equation (3) and the phasor sum are the same algebra, so over the grid they
# must agree to rounding, far inside 0.01 deg.
GRID_TOLERANCE_DEG = 1e-9
GRID_GAINS         = (-0.3, -0.05, 0.0, 0.1, 0.4)
GRID_ANGLES_DEG    = (-20.0, -7.0, 0.0, 3.0, 20.0)

EXTRACT_TOLERANCE = 1e-12
SCALE             = 1.3e-3 * cmath.exp(1j * math.radians(37))


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def drain_currents(gain_a, alpha_deg, gain_b, beta_deg, scale=SCALE):
    """I1 to I4 of equation (2) at a common scale in A."""
    alpha, beta = math.radians(alpha_deg), math.radians(beta_deg)
    return (scale,
            scale * (1 + gain_a) * (1 + gain_b) * cmath.exp(1j * (beta - alpha)),
            -scale * (1 + gain_a) * cmath.exp(-1j * alpha),
            -scale * (1 + gain_b) * cmath.exp(1j * beta))


def grid():
    return itertools.product(GRID_GAINS, GRID_GAINS, GRID_ANGLES_DEG, GRID_ANGLES_DEG)


cli     = partial(conftest.post, "sunweave.phase")


# --------------------------------------------------------------------------
# Equation 3 and the phasor sum
# --------------------------------------------------------------------------

def test_hand_case_gives_the_hand_figure():
    assert phase.phase_error_deg(*HAND_INPUTS) == pytest.approx(HAND_PHASE_ERROR_DEG, abs=HAND_TOLERANCE_DEG)
    assert phase.phasor_phase_excess_deg(*HAND_INPUTS) == pytest.approx(HAND_PHASE_ERROR_DEG, abs=HAND_TOLERANCE_DEG)
    assert phase.phasor_phase_error_signed_deg(*HAND_INPUTS) == pytest.approx(HAND_PHASE_ERROR_DEG,
                                                                              abs=HAND_TOLERANCE_DEG)


def test_hand_case_phasors():
    plus, minus = phase.output_phasors(*HAND_INPUTS)
    assert plus == pytest.approx(2.0448408 + 0.0182378j, abs=1e-7)
    assert minus == pytest.approx(-2.0480280 - 0.0113297j, abs=1e-7)


def test_currents_follow_equation_2():
    expected = [current / SCALE for current in drain_currents(0.1, 2.0, -0.05, 3.0)]
    assert phase.currents(*HAND_INPUTS) == pytest.approx(expected, abs=1e-15)


# phase_error_deg reports equation (3) as printed. It equals the angle of V-
# less the angle of V+ less 180 deg, which is positive when V- leads V+ by
# more than 180 deg and negative when by less. The paper's first form,
# |angle V+ - angle V-| - 180 deg with the difference in (-180, 180], cannot
# be positive, so phasor_phase_excess_deg is minus the magnitude of the figure.
def test_equation_3_matches_the_phasor_sum_over_the_grid():
    largest = 0.0
    for gain_a, gain_b, alpha, beta in grid():
        equation = phase.phase_error_deg(gain_a, gain_b, alpha, beta)
        paper = phase.phasor_phase_excess_deg(gain_a, gain_b, alpha, beta)
        signed = phase.phasor_phase_error_signed_deg(gain_a, gain_b, alpha, beta)
        case = (gain_a, gain_b, alpha, beta)
        assert abs(equation) == pytest.approx(abs(paper), abs=GRID_TOLERANCE_DEG), case
        assert paper == pytest.approx(-abs(equation), abs=GRID_TOLERANCE_DEG), case
        assert signed == pytest.approx(equation, abs=GRID_TOLERANCE_DEG), case
        largest = max(largest, abs(equation))
    assert largest > 5.0


def test_phasor_excess_is_the_negative_of_the_bench_figure():
    for case in grid():
        plus, minus = phase.output_phasors(*case)
        s = np.zeros((1, 3, 3), complex)
        s[0, 1, 0], s[0, 2, 0] = plus, minus
        assert phase.phasor_phase_excess_deg(*case) == pytest.approx(-sparam.phase_errors_deg(s)[0], abs=1e-9), case


def test_grid_holds_both_signs():
    figures = [phase.phase_error_deg(*case) for case in grid()]
    assert min(figures) < -1.0 and max(figures) > 1.0


def test_no_gain_error_gives_no_phase_error():
    for alpha, beta in itertools.product(GRID_ANGLES_DEG, GRID_ANGLES_DEG):
        assert phase.phase_error_deg(0.0, 0.0, alpha, beta) == 0.0
        assert phase.phasor_phase_excess_deg(0.0, 0.0, alpha, beta) == pytest.approx(0.0, abs=1e-12)


def test_no_phase_error_gives_no_output_phase_error():
    for gain_a, gain_b in itertools.product(GRID_GAINS, GRID_GAINS):
        assert phase.phase_error_deg(gain_a, gain_b, 0.0, 0.0) == 0.0
        assert phase.phasor_phase_excess_deg(gain_a, gain_b, 0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


# Swapping G_A with G_B turns the sign of the first factor and keeps the
# second. Swapping alpha with beta keeps the first tangent and turns the sign
# of the second. So swapping both reverses the figure, turning the sign of
# both angles reverses it, and swapping the gains with the angles negated and
# swapped keeps it.
def test_swaps_follow_the_algebra():
    for gain_a, gain_b, alpha, beta in grid():
        figure = phase.phase_error_deg(gain_a, gain_b, alpha, beta)
        assert phase.phase_error_deg(gain_b, gain_a, beta, alpha) == pytest.approx(-figure, abs=1e-12)
        assert phase.phase_error_deg(gain_a, gain_b, -alpha, -beta) == pytest.approx(-figure, abs=1e-12)
        assert phase.phase_error_deg(gain_b, gain_a, -beta, -alpha) == pytest.approx(figure, abs=1e-12)


def test_equal_gain_errors_see_only_the_angle_difference():
    for gain in GRID_GAINS:
        figure = phase.phase_error_deg(gain, gain, 2.0, 5.0)
        assert phase.phase_error_deg(gain, gain, 12.0, 15.0) == pytest.approx(figure, abs=1e-12)
        assert phase.phase_error_deg(gain, gain, -8.0, -5.0) == pytest.approx(figure, abs=1e-12)


def test_swapped_hand_case_is_positive_and_the_paper_form_is_not():
    swapped = (-0.05, 0.1, 3.0, 2.0)
    assert phase.phase_error_deg(*swapped) == pytest.approx(-HAND_PHASE_ERROR_DEG, abs=HAND_TOLERANCE_DEG)
    assert phase.phasor_phase_excess_deg(*swapped) == pytest.approx(HAND_PHASE_ERROR_DEG, abs=HAND_TOLERANCE_DEG)


# --------------------------------------------------------------------------
# Equation 4
# --------------------------------------------------------------------------

# Equation (4) by hand at omega = 1e10 rad/s with gm = 20 mS, ro = 5 kohm,
# Cgs = 100 fF, RD = 700 ohm and a tail of 10 kohm in parallel with 100 fF.
# With Z = gm ro / (j omega Cgs), K = (1 + gm ro) / (RD + ro) and Y the tail
# admittance, j omega Cgs Z = gm ro makes the bracket's numerator
# K (RD + ro + Z) + Y Z, so G_A = |1 + Y Z / (K (RD + ro + Z))| - 1.
#   Y                  1e-4 + j1e-3 S
#   Z                  100 / (j1e-3) = -j1e5 ohm
#   Y Z                100 - j10
#   K                  101 / 5700 = 0.0177192982 S
#   K (RD + ro + Z)    101 - j1771.9298
#   quotient           (100 - j10) / (101 - j1771.9298) = 0.0088317018 + j0.0559322366
#   magnitude          sqrt(1.0088317018^2 + 0.0559322366^2) = 1.0103810260
#   G_A                0.0103810260
BALUN_1           = dict(gm=20e-3, ro=5e3, cgs=100e-15, rd=700.0)
HAND_OMEGA        = 1e10
HAND_FREQUENCY_HZ = HAND_OMEGA / (2 * math.pi)
HAND_GAIN_A       = 0.0103810260
BAND_HZ           = (0.95e9, 1.2e9, 1.45e9)


def test_equation_4_hand_value():
    tail = phase.parallel_impedance(10e3, 100e-15, HAND_FREQUENCY_HZ)
    assert tail == pytest.approx(1 / (1e-4 + 1e-3j), rel=1e-12)
    assert phase.gain_error_a(**BALUN_1, tail_impedance=tail, frequency_hz=HAND_FREQUENCY_HZ) == pytest.approx(
        HAND_GAIN_A, abs=1e-10)


def test_ideal_tail_gives_no_gain_error():
    for frequency in BAND_HZ:
        assert phase.gain_error_a(**BALUN_1, tail_impedance=1e15, frequency_hz=frequency) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("resistance", [10e3, 1e12])
def test_capacitive_tail_gain_error_grows_with_frequency(resistance):
    errors = [phase.gain_error_a(**BALUN_1, tail_impedance=phase.parallel_impedance(resistance, 100e-15, frequency),
                                 frequency_hz=frequency) for frequency in BAND_HZ]
    assert errors[0] > 1e-3
    assert errors[0] < errors[1] < errors[2]


# --------------------------------------------------------------------------
# Equation 5
# --------------------------------------------------------------------------

def test_equation_5_tends_to_the_transconductance_ratio():
    assert phase.gain_error_b(22e-3, 1e12, 20e-3, 1e12, 400.0) == pytest.approx(0.1, abs=1e-6)


# With gm1 = gm2 = gm and ro1 = ro2 = ro, equation (5) is
# gm RD ro / (gm RD ro + RD) - 1 = gm ro / (gm ro + 1) - 1, which at 20 mS,
# 5 kohm and RD = 400 ohm is 100/101 - 1 = -1/101.
def test_equation_5_hand_value():
    assert phase.gain_error_b(20e-3, 5e3, 20e-3, 5e3, 400.0) == pytest.approx(-1 / 101, abs=1e-12)


def test_large_coupler_tends_to_the_transconductance_ratio():
    coupled = phase.gain_error_b_coupled(22e-3, 18e-3, 2e-3, 1.0, 1.2e9)
    assert coupled.gain_error == pytest.approx(22 / 20 - 1, abs=1e-9)
    assert coupled.phase_deg == pytest.approx(0, abs=1e-6)


# At omega = 1e10 rad/s a 2 pF coupler is -j50 ohm, and 1/(gm + gmb) of the
# common-gate device at 18 + 2 mS is 50 ohm. The ratio is
# 20 mS * (50 - j50 ohm) = 1 - j1, so G_B = sqrt(2) - 1 and beta = -45 deg.
def test_coupled_hand_value():
    coupled = phase.gain_error_b_coupled(20e-3, 18e-3, 2e-3, 2e-12, HAND_FREQUENCY_HZ)
    assert coupled.gain_error == pytest.approx(math.sqrt(2) - 1, abs=1e-12)
    assert coupled.phase_deg == pytest.approx(-45.0, abs=1e-9)


# --------------------------------------------------------------------------
# Extraction
# --------------------------------------------------------------------------

PARAMETERS = [(0.1, 2.0, -0.05, 3.0), (-0.05, 3.0, 0.1, 2.0), (0.2, -15.0, -0.1, -10.0), (-0.1, 12.0, 0.25, -8.0)]


@pytest.mark.parametrize("method", phase.METHODS)
@pytest.mark.parametrize("parameters", PARAMETERS)
def test_extract_recovers_equation_2(parameters, method):
    found = phase.extract(*drain_currents(*parameters), method=method)
    assert tuple(found) == pytest.approx(parameters, abs=EXTRACT_TOLERANCE)


def test_fit_is_the_default():
    currents = drain_currents(*PARAMETERS[0])
    assert phase.extract(*currents) == phase.extract(*currents, method="fit")


# An I2/I1 phase of 200 deg is read as -160 deg and must be put back on the
# branch of alpha and beta before the fit.
def test_fit_unwraps_the_phase_of_i2():
    parameters = (0.1, -100.0, -0.05, 100.0)
    found = phase.extract(*drain_currents(*parameters), method="fit")
    assert tuple(found) == pytest.approx(parameters, abs=EXTRACT_TOLERANCE)


# Scaling I2 alone by 1.5 leaves unit_a untouched, puts the whole factor on
# G_B for unit_b, and spreads ln 1.5 over the fit's three magnitudes so that
# each of 1 + G_A and 1 + G_B takes a factor of 1.5^(1/3). No phase moves.
@pytest.mark.parametrize("parameters", PARAMETERS[:2])
def test_methods_differ_when_i2_alone_is_scaled(parameters):
    gain_a, alpha, gain_b, beta = parameters
    i1, i2, i3, i4 = drain_currents(*parameters)
    expected = {
        "unit_a": (gain_a, alpha, gain_b, beta),
        "unit_b": (gain_a, alpha, 1.5 * (1 + gain_b) - 1, beta),
        "fit":    ((1 + gain_a) * 1.5 ** (1 / 3) - 1, alpha, (1 + gain_b) * 1.5 ** (1 / 3) - 1, beta),
    }
    for method, values in expected.items():
        found = phase.extract(i1, 1.5 * i2, i3, i4, method=method)
        assert tuple(found) == pytest.approx(values, abs=EXTRACT_TOLERANCE), method


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

NAN = float("nan")
INF = float("inf")

PHASE_REFUSED = [
    (phase.phase_error_deg,               (-1.0, 0.0, 2.0, 3.0),    "gain_a must be above -1, not -1"),
    (phase.phase_error_deg,               (0.1, -1.5, 2.0, 3.0),    "gain_b must be above -1, not -1.5"),
    (phase.phase_error_deg,               (NAN, 0.0, 2.0, 3.0),     "gain_a must be finite, not nan"),
    (phase.phase_error_deg,               (0.1, 0.0, INF, 3.0),     "alpha_deg must be finite, not inf"),
    (phase.phase_error_deg,               (0.1, 0.0, 2.0, None),    "beta_deg is missing (None)"),
    (phase.phase_error_deg,               ("0.1", 0.0, 2.0, 3.0),   "gain_a must be a real number, not '0.1'"),
    (phase.phase_error_deg,               (0.1, 0.0, 90.0, 90.0),   "alpha_deg + beta_deg is 180 deg"),
    (phase.phase_error_deg,               (0.1, 0.0, -100.0, 85.0), "beta_deg - alpha_deg is 185 deg"),
    (phase.phasor_phase_excess_deg,        (-1.0, 0.0, 2.0, 3.0),    "gain_a must be above -1, not -1"),
    (phase.phasor_phase_excess_deg,        (0.0, 0.0, 0.0, 180.0),   "V+ cancels at gain_a 0"),
    (phase.phasor_phase_error_signed_deg, (0.1, 0.0, None, 3.0),    "alpha_deg is missing (None)"),
]

BALUN_REFUSED = [
    (phase.gain_error_a,         (0.0, 5e3, 1e-13, 700.0, 1e4, 1e9),      "gm must be positive, not 0"),
    (phase.gain_error_a,         (2e-2, -5e3, 1e-13, 700.0, 1e4, 1e9),    "ro must be positive, not -5000"),
    (phase.gain_error_a,         (2e-2, 5e3, 0.0, 700.0, 1e4, 1e9),       "cgs must be positive, not 0"),
    (phase.gain_error_a,         (2e-2, 5e3, 1e-13, NAN, 1e4, 1e9),       "rd must be finite, not nan"),
    (phase.gain_error_a,         (2e-2, 5e3, 1e-13, 700.0, 0j, 1e9),      "tail_impedance must not be zero, not 0j"),
    (phase.gain_error_a,         (2e-2, 5e3, 1e-13, 700.0, None, 1e9),    "tail_impedance is missing (None)"),
    (phase.gain_error_a,         (2e-2, 5e3, 1e-13, 700.0, -1 + 5j, 1e9), "tail_impedance has a negative real part"),
    (phase.gain_error_a,         (2e-2, 5e3, 1e-13, 700.0, 1e4, 0.0),     "frequency_hz must be positive, not 0"),
    (phase.gain_error_b,         (0.0, 5e3, 2e-2, 5e3, 400.0),            "gm1 must be positive, not 0"),
    (phase.gain_error_b,         (2e-2, 5e3, 2e-2, -5e3, 400.0),          "ro2 must be positive, not -5000"),
    (phase.gain_error_b,         (2e-2, 5e3, 2e-2, 5e3, INF),             "rd must be finite, not inf"),
    (phase.gain_error_b_coupled, (2e-2, 0.0, 2e-3, 2e-12, 1e9),           "gm_cg must be positive, not 0"),
    (phase.gain_error_b_coupled, (2e-2, 1.8e-2, -2e-3, 2e-12, 1e9),       "gmb_cg must not be negative, not -0.002"),
    (phase.gain_error_b_coupled, (2e-2, 1.8e-2, 2e-3, 0.0, 1e9),          "coupling_f must be positive, not 0"),
    (phase.gain_error_b_coupled, (2e-2, 1.8e-2, 2e-3, 2e-12, -1e9),       "frequency_hz must be positive, not -1e+09"),
    (phase.parallel_impedance,   (1e4, 0.0, 1e9),                         "capacitance must be positive, not 0"),
]

CURRENT_REFUSED = [
    (phase.extract, (0j, 1 + 0j, -1 + 0j, -1 + 0j),    "i1 must not be zero, not 0j"),
    (phase.extract, (1 + 0j, complex(NAN, 0), -1, -1), "i2 must be finite, not (nan+0j)"),
    (phase.extract, (1 + 0j, 1 + 0j, None, -1 + 0j),   "i3 is missing (None)"),
    (phase.extract, (1 + 0j, 1 + 0j, -1 + 0j, True),   "i4 must be a number, not True"),
]


@pytest.mark.parametrize("function, arguments, message", PHASE_REFUSED + BALUN_REFUSED + CURRENT_REFUSED)
def test_refused_input_names_itself(function, arguments, message):
    with pytest.raises(phase.PhaseInputError) as raised:
        function(*arguments)
    assert message in str(raised.value)
    assert "\n" not in str(raised.value)


def test_unknown_method_is_refused():
    with pytest.raises(phase.PhaseInputError, match="method must be one of unit_a, unit_b, fit, not 'median'"):
        phase.extract(*drain_currents(*PARAMETERS[0]), method="median")


def test_input_error_is_a_value_error():
    assert issubclass(phase.PhaseInputError, ValueError)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_line_prints_both_figures():
    run = cli("--gain-a", 0.1, "--gain-b", -0.05, "--alpha", 2, "--beta", 3)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert list(figures) == ["phase_error_deg", "phasor_phase_excess_deg"]
    for value in figures.values():
        assert value == pytest.approx(HAND_PHASE_ERROR_DEG, abs=1e-6)


@pytest.mark.parametrize("arguments, message", [
    (("--gain-a", -1, "--gain-b", 0, "--alpha", 2, "--beta", 3),      "gain_a must be above -1, not -1"),
    (("--gain-a", 0.1, "--gain-b", 0, "--alpha", "nan", "--beta", 3), "alpha_deg must be finite, not nan"),
    (("--gain-a", 0.1, "--gain-b", "x", "--alpha", 2, "--beta", 3),   "invalid float value: 'x'"),
    (("--gain-a", 0.1, "--gain-b", 0, "--alpha", 2),                  "required: --beta"),
    (("--gain-a", 0, "--gain-b", 0, "--alpha", 0, "--beta", 180),     "alpha_deg + beta_deg is 180 deg"),
])
def test_command_line_refuses_bad_input(arguments, message):
    refused(cli(*arguments), message)
