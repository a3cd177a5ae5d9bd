# --------------------------------------------------------------------------
# phase.py
# Phase and gain error analysis of the active balun
# --------------------------------------------------------------------------

import argparse
import cmath
import math
import numbers
import sys
from typing import NamedTuple

import numpy as np

# The equations are those of "Current-Steered Active Balun with Phase
# Correction", section II. Alpha and beta are signed inputs, because in this
# block alpha has the same sign as beta where the paper takes them opposite
# (Sunweave architecture, section 1.3, and Design review of the
# architecture, finding 7).

METHODS   = ("unit_a", "unit_b", "fit")
CANCELLED = 1e-12


class PhaseInputError(ValueError):
    pass


class GainPhase(NamedTuple):
    gain_error: float
    phase_deg:  float


class Parameters(NamedTuple):
    gain_a:    float
    alpha_deg: float
    gain_b:    float
    beta_deg:  float


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def number(name, value):
    """A finite real input as a float."""
    if value is None:
        raise PhaseInputError(f"{name} is missing (None)")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PhaseInputError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise PhaseInputError(f"{name} must be finite, not {value!r}")
    return value


def gain_error(name, value):
    value = number(name, value)
    if value <= -1:
        raise PhaseInputError(f"{name} must be above -1, not {value:g}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise PhaseInputError(f"{name} must be positive, not {value:g}")
    return value


def complex_number(name, value):
    """A finite complex input other than zero."""
    if value is None:
        raise PhaseInputError(f"{name} is missing (None)")
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise PhaseInputError(f"{name} must be a number, not {value!r}")
    value = complex(value)
    if not cmath.isfinite(value):
        raise PhaseInputError(f"{name} must be finite, not {value!r}")
    if value == 0:
        raise PhaseInputError(f"{name} must not be zero, not {value!r}")
    return value


def angles(alpha_deg, beta_deg):
    return number("alpha_deg", alpha_deg), number("beta_deg", beta_deg)


def wrapped_deg(angle):
    """An angle in deg moved by whole turns into (-180, 180]."""
    return angle - 360 * math.ceil((angle - 180) / 360)


# --------------------------------------------------------------------------
# Equation 3
# --------------------------------------------------------------------------

def phase_error_deg(gain_a, gain_b, alpha_deg, beta_deg):
    """Output phase error in deg by equation (3), signed as the equation gives it."""
    gain_a, gain_b = gain_error("gain_a", gain_a), gain_error("gain_b", gain_b)
    alpha, beta = angles(alpha_deg, beta_deg)

    # Each arctangent of equation (3) is the half angle of one phasor sum
    # only while that half angle stays inside (-90, 90) deg.
    for name, value in (("alpha_deg + beta_deg", alpha + beta), ("beta_deg - alpha_deg", beta - alpha)):
        if abs(value) >= 180:
            raise PhaseInputError(f"{name} is {value:g} deg, outside the (-180, 180) deg where equation 3 holds")

    minus_factor = (gain_a - gain_b) / (2 + gain_a + gain_b)
    plus_factor  = (gain_a + gain_b + gain_a * gain_b) / (2 + gain_a + gain_b + gain_a * gain_b)
    minus = math.atan(minus_factor * math.tan(math.radians(-alpha - beta) / 2))
    plus  = math.atan(plus_factor * math.tan(math.radians(-alpha + beta) / 2))
    return math.degrees(minus - plus)


# --------------------------------------------------------------------------
# Phasor sum of equation 2
# --------------------------------------------------------------------------

def currents(gain_a, gain_b, alpha_deg, beta_deg):
    """I1 to I4 of equation (2) as phasors with I1 = 1."""
    gain_a, gain_b = gain_error("gain_a", gain_a), gain_error("gain_b", gain_b)
    alpha, beta = (math.radians(angle) for angle in angles(alpha_deg, beta_deg))
    return (1 + 0j,
            (1 + gain_a) * (1 + gain_b) * cmath.exp(1j * (beta - alpha)),
            -(1 + gain_a) * cmath.exp(-1j * alpha),
            -(1 + gain_b) * cmath.exp(1j * beta))


def output_phasors(gain_a, gain_b, alpha_deg, beta_deg):
    """V+ = I1 + I2 and V- = I3 + I4 of equation (2); refuses a sum that cancels."""
    i1, i2, i3, i4 = currents(gain_a, gain_b, alpha_deg, beta_deg)
    plus, minus = i1 + i2, i3 + i4
    for name, total, parts in (("V+", plus, (i1, i2)), ("V-", minus, (i3, i4))):
        if abs(total) <= CANCELLED * sum(abs(part) for part in parts):
            raise PhaseInputError(f"{name} cancels at gain_a {gain_a:g}, gain_b {gain_b:g}, alpha_deg {alpha_deg:g} "
                                  f"and beta_deg {beta_deg:g}, so its phase has no value")
    return plus, minus


def phasor_phase_excess_deg(gain_a, gain_b, alpha_deg, beta_deg):
    """|angle V+ - angle V-| - 180 in deg from the phasor sum, the difference taken in (-180, 180].

    This is the paper's first form, and the negative of the sparam bench's
    phase_error_deg, which is 180 deg less |arg S21/S31|.
    """
    plus, minus = output_phasors(gain_a, gain_b, alpha_deg, beta_deg)
    return abs(wrapped_deg(math.degrees(cmath.phase(plus / minus)))) - 180


def phasor_phase_error_signed_deg(gain_a, gain_b, alpha_deg, beta_deg):
    """angle V- - angle V+ - 180 in deg from the phasor sum, taken in (-180, 180]."""
    plus, minus = output_phasors(gain_a, gain_b, alpha_deg, beta_deg)
    return wrapped_deg(math.degrees(cmath.phase(-minus / plus)))


# --------------------------------------------------------------------------
# Equation 4, balun 1
# --------------------------------------------------------------------------

def parallel_impedance(resistance, capacitance, frequency_hz):
    """Impedance in ohm of the tail's output resistance in parallel with the tail node capacitance."""
    resistance = positive("resistance", resistance)
    capacitance = positive("capacitance", capacitance)
    omega = 2 * math.pi * positive("frequency_hz", frequency_hz)
    return 1 / complex(1 / resistance, omega * capacitance)


def gain_error_a(gm, ro, cgs, rd, tail_impedance, frequency_hz):
    """G_A of balun 1 by equation (4), with the tail admittance in place of 1/R_SS."""
    gm, ro, cgs, rd = (positive(name, value) for name, value in
                       (("gm", gm), ("ro", ro), ("cgs", cgs), ("rd", rd)))
    tail = complex_number("tail_impedance", tail_impedance)
    if tail.real < 0:
        raise PhaseInputError(f"tail_impedance has a negative real part, {tail!r}, so the tail is not passive")
    omega = 2 * math.pi * positive("frequency_hz", frequency_hz)

    gate = gm * ro / (1j * omega * cgs)
    loop = (1 + gm * ro) / (rd + ro)
    bracket = (1 + (1 / tail + 1j * omega * cgs + loop) * gate) / (ro + rd + gate)
    return abs(bracket / loop) - 1


# --------------------------------------------------------------------------
# Equation 5, balun 2
# --------------------------------------------------------------------------

def gain_error_b(gm1, ro1, gm2, ro2, rd):
    """G_B of one balun 2 unit by equation (5) in full, gm1 the common-source and gm2 the common-gate device."""
    gm1, ro1, gm2, ro2, rd = (positive(name, value) for name, value in
                              (("gm1", gm1), ("ro1", ro1), ("gm2", gm2), ("ro2", ro2), ("rd", rd)))
    source = gm1 * rd * ro1 / (rd + ro1)
    gate = gm2 * rd * ro2 / (rd + ro2) + rd / (ro2 + rd)
    return source / gate - 1


def gain_error_b_coupled(gm_cs, gm_cg, gmb_cg, coupling_f, frequency_hz):
    """G_B and beta in deg of one balun 2 unit with its coupler in series with the common-gate source.

    The ratio is the common-source current over the common-gate current
    without the inversion, so that I_cs / I_cg = -(1 + G_B) e^(j beta) as
    I4 / I1 in equation (2).
    """
    gm_cs = positive("gm_cs", gm_cs)
    gm_cg = positive("gm_cg", gm_cg)
    gmb_cg = number("gmb_cg", gmb_cg)
    if gmb_cg < 0:
        raise PhaseInputError(f"gmb_cg must not be negative, not {gmb_cg:g}")
    coupling_f = positive("coupling_f", coupling_f)
    omega = 2 * math.pi * positive("frequency_hz", frequency_hz)

    # The coupler makes the common-gate current lead, so beta from this
    # network alone is negative.
    ratio = gm_cs * (1 / (gm_cg + gmb_cg) + 1 / (1j * omega * coupling_f))
    return GainPhase(abs(ratio) - 1, math.degrees(cmath.phase(ratio)))


# --------------------------------------------------------------------------
# Extraction from drain currents
# --------------------------------------------------------------------------

def extract(i1, i2, i3, i4, method="fit"):
    """G_A, alpha in deg, G_B and beta in deg of four complex drain currents labelled as in equation (2).

    In the balun I1 to I4 are the drain currents of M7, M8, M9 and M6.
    """
    i1, i2, i3, i4 = (complex_number(name, value) for name, value in
                      (("i1", i1), ("i2", i2), ("i3", i3), ("i4", i4)))
    if method not in METHODS:
        raise PhaseInputError(f"method must be one of {', '.join(METHODS)}, not {method!r}")

    # Ratios without the inversions of I3 and I4
    balun_1 = -i3 / i1
    unit_a  = -i4 / i1
    unit_b  = -i2 / i3
    both    = i2 / i1

    if method == "unit_a":
        return Parameters(abs(balun_1) - 1, -math.degrees(cmath.phase(balun_1)),
                          abs(unit_a) - 1, math.degrees(cmath.phase(unit_a)))
    if method == "unit_b":
        return Parameters(abs(balun_1) - 1, -math.degrees(cmath.phase(balun_1)),
                          abs(unit_b) - 1, math.degrees(cmath.phase(unit_b)))

    # Every phase is a principal value between -180 and 180 deg. The phase of
    # I2/I1 is moved by whole turns to the one nearest the sum of the other
    # two, because near 180 deg the three would otherwise disagree by 360.
    phases = [cmath.phase(balun_1), cmath.phase(unit_a), cmath.phase(both)]
    phases[2] += 2 * math.pi * round((phases[0] + phases[1] - phases[2]) / (2 * math.pi))
    magnitudes = [math.log(abs(balun_1)), math.log(abs(unit_a)), math.log(abs(both))]

    design = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    solution = np.linalg.lstsq(design, np.array([magnitudes, phases]).T, rcond=None)[0]
    (log_a, minus_alpha), (log_b, beta) = solution
    return Parameters(math.exp(log_a) - 1, -math.degrees(minus_alpha), math.exp(log_b) - 1, math.degrees(beta))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

# argparse prints its usage as a second line and exits with 2, so its
# errors are raised as input errors instead.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PhaseInputError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m sunweave.phase",
                    description="balun output phase error by equation 3 and by the phasor sum of equation 2",
                    epilog="Give a negative value in exponent form with an equals sign, as --gain-b=-1e-3.")
    parser.add_argument("--gain-a", type=float, required=True, help="gain error G_A of balun 1, above -1")
    parser.add_argument("--gain-b", type=float, required=True, help="gain error G_B of balun 2, above -1")
    parser.add_argument("--alpha", type=float, required=True, help="phase error alpha of balun 1 in deg, signed")
    parser.add_argument("--beta", type=float, required=True, help="phase error beta of balun 2 in deg, signed")
    try:
        arguments = parser.parse_args(argv)
        inputs = (arguments.gain_a, arguments.gain_b, arguments.alpha, arguments.beta)
        results = {"phase_error_deg":         phase_error_deg(*inputs),
                   "phasor_phase_excess_deg": phasor_phase_excess_deg(*inputs)}
    except PhaseInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
