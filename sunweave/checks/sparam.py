# --------------------------------------------------------------------------
# sparam.py
# Balun S-parameter figures from the sparam bench
# --------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import skrf

from sunweave.checks.figures import CheckError, post_script, read_wrdata
from sunweave.phase import wrapped_deg

# --------------------------------------------------------------------------
# Band, ports and files
# --------------------------------------------------------------------------

BAND_START_HZ       = 0.95e9
BAND_STEP_HZ        = 50e6
BAND_POINTS         = 11
POLARITY_HZ         = 1.2e9
POLARITY_WINDOW_DEG = 90.0
TOLERANCE_HZ        = 1e3
PORTS               = 3
IMPEDANCE_OHM       = 50.0
READ_BACK_TOLERANCE = 1e-12

SPARAM_FILE     = "sparam.txt"
TOUCHSTONE_FILE = "balun.s3p"
PARTIAL_FILE    = "balun.partial.s3p"

# The bench writes s_1_1 s_2_1 s_3_1 s_1_2 ... s_3_3, and wrdata gives each
# complex vector three columns of its own, frequency, real and imaginary part.
VECTORS = [(row, column) for column in range(PORTS) for row in range(PORTS)]
COLUMNS = 3 * len(VECTORS)

# S21's phase at 1.2 GHz on the schematic at tt, from `signoff sim
# signoff/balun.toml sparam --corner tt --schematic --samples 0` at commit
# c3f2817. S31 lies 180 deg from it.
SCHEMATIC_S21_DEG = -55.2

FIGURES = ("s11_max_db", "s21_min_db", "s31_min_db", "gain_error_db", "phase_error_deg")


def band():
    """The bench's sweep frequencies in Hz."""
    return BAND_START_HZ + BAND_STEP_HZ * np.arange(BAND_POINTS)


def gigahertz(frequency):
    return f"{frequency / 1e9:.9g} GHz"


def parameter_name(row, column):
    return f"S{row + 1}{column + 1}"


# --------------------------------------------------------------------------
# Bench output
# --------------------------------------------------------------------------

def read_sparam(path):
    """Frequencies in Hz and the S matrix at each, from the wrdata file of the bench."""
    frequencies, matrices = [], []
    for line, values in read_wrdata(path, COLUMNS):
        matrix = np.zeros((PORTS, PORTS), complex)
        for index, (row, column) in enumerate(VECTORS):
            frequency, real, imaginary = values[3 * index:3 * index + 3]
            if frequency != values[0]:
                raise CheckError(f"{path} line {line} gives the frequency of {parameter_name(row, column)} as "
                                 f"{frequency:.12g} Hz, but that of S11 as {values[0]:.12g} Hz")
            matrix[row, column] = complex(real, imaginary)
        frequencies.append(values[0])
        matrices.append(matrix)
    return np.array(frequencies), np.array(matrices).reshape(-1, PORTS, PORTS)


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

def check_network(frequencies, s, source):
    """Refuses a network off the bench's band, with a value that is not finite, or of the wrong polarity."""
    if len(frequencies) != BAND_POINTS:
        raise CheckError(f"{source} holds {len(frequencies)} band points, not {BAND_POINTS} "
                         f"from {gigahertz(band()[0])} to {gigahertz(band()[-1])}")
    for point, (frequency, expected) in enumerate(zip(frequencies, band()), 1):
        if not abs(frequency - expected) <= TOLERANCE_HZ:
            raise CheckError(f"{source} has band point {point} at {gigahertz(frequency)}, not {gigahertz(expected)}")

    bad = np.argwhere(~np.isfinite(s))
    if len(bad):
        point, row, column = bad[0]
        raise CheckError(f"{source} gives {parameter_name(row, column)} at {gigahertz(frequencies[point])} "
                         f"as {s[point, row, column]}, which is not finite")

    # OUTP and OUTN swapped give the same magnitudes, so only the phases at
    # mid-band catch that fault. The wiring delays both outputs by tens of
    # degrees, so each phase is judged against the schematic's, not by the
    # sign of its real part.
    middle = int(np.argmin(abs(frequencies - POLARITY_HZ)))
    s21, s31 = s[middle, 1, 0], s[middle, 2, 0]
    if s21 == 0 or s31 == 0:
        raise CheckError(f"{source} gives S21 as {s21} and S31 as {s31} at {gigahertz(frequencies[middle])}, "
                         f"so its polarity has no phase to be judged by")
    s21_deg, s31_deg = np.degrees(np.angle(s21)), np.degrees(np.angle(s31))
    s31_expected_deg = SCHEMATIC_S21_DEG + 180
    if not (abs(wrapped_deg(s21_deg - SCHEMATIC_S21_DEG)) < POLARITY_WINDOW_DEG
            and abs(wrapped_deg(s31_deg - s31_expected_deg)) < POLARITY_WINDOW_DEG):
        raise CheckError(f"{source} has the wrong polarity at {gigahertz(frequencies[middle])}: S21 lies at "
                         f"{s21_deg:.2f} deg and S31 at {s31_deg:.2f} deg, where S21 must lie within "
                         f"{POLARITY_WINDOW_DEG:g} deg of {SCHEMATIC_S21_DEG:g} deg and S31 within "
                         f"{POLARITY_WINDOW_DEG:g} deg of {s31_expected_deg:g} deg")


def phase_errors_deg(s):
    """180 deg less |arg S21/S31| at each band point."""
    return 180 - np.degrees(abs(np.angle(s[:, 1, 0] / s[:, 2, 0])))


def figures(s, source):
    """The five band figures of one checked network."""
    with np.errstate(divide="ignore", invalid="ignore"):
        s11_db = 20 * np.log10(abs(s[:, 0, 0]))
        s21_db = 20 * np.log10(abs(s[:, 1, 0]))
        s31_db = 20 * np.log10(abs(s[:, 2, 0]))
        phase_error_deg = phase_errors_deg(s)
    results = {
        "s11_max_db":      float(np.max(s11_db)),
        "s21_min_db":      float(np.min(s21_db)),
        "s31_min_db":      float(np.min(s31_db)),
        "gain_error_db":   float(np.max(abs(s21_db - s31_db))),
        "phase_error_deg": float(np.max(phase_error_deg)),
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise CheckError(f"{source} gives {name} as {value}, which is not finite")
    return results


# --------------------------------------------------------------------------
# Touchstone
# --------------------------------------------------------------------------

def write_touchstone(frequencies, s, path):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=IMPEDANCE_OHM,
                           name="balun")
    text = network.write_touchstone(return_string=True, skrf_comment=False)
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise CheckError(f"{path} cannot be written: {error.strerror}") from None


def read_touchstone(path):
    """Frequencies in Hz and S matrices of a checked 3-port Touchstone file."""
    # skrf.Network(path) tries to unpickle the file before it reads it as
    # Touchstone, so an empty network reads the file instead.
    network = skrf.Network()
    try:
        network.read_touchstone(str(path))
    except Exception as error:
        # skrf raises many kinds of error on a garbled file, with messages of
        # several lines.
        message = " ".join(str(error).split()) or type(error).__name__
        raise CheckError(f"Touchstone file {path} cannot be read: {message[:120]}") from None

    if network.nports != PORTS:
        raise CheckError(f"Touchstone file {path} holds {network.nports} ports, not {PORTS}")
    if not np.all(network.z0 == IMPEDANCE_OHM):
        raise CheckError(f"Touchstone file {path} gives port impedances other than {IMPEDANCE_OHM:g} ohm")
    frequencies, s = np.asarray(network.f, float), np.asarray(network.s, complex)
    check_network(frequencies, s, f"Touchstone file {path}")
    return frequencies, s


def touchstone_figures(path):
    """The five band figures of a 3-port Touchstone file."""
    frequencies, s = read_touchstone(path)
    return figures(s, f"Touchstone file {path}")


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------

def convert(folder):
    """Writes balun.s3p from the bench output in folder; returns the figures of the file read back."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"run folder {folder} is missing or is no folder")
    output, partial = folder / TOUCHSTONE_FILE, folder / PARTIAL_FILE

    # Remove an earlier balun.s3p first, so that a failed run leaves none
    # that could be taken for its own.
    try:
        output.unlink(missing_ok=True)
    except OSError as error:
        raise CheckError(f"{output} cannot be removed: {error.strerror}") from None

    source = folder / SPARAM_FILE
    frequencies, s = read_sparam(source)
    check_network(frequencies, s, source)

    try:
        write_touchstone(frequencies, s, partial)
        back_frequencies, back = read_touchstone(partial)
        if np.max(abs(back_frequencies - frequencies)) > TOLERANCE_HZ:
            raise CheckError(f"Touchstone file {partial} reads back other frequencies than {source}")
        point, row, column = np.unravel_index(np.argmax(abs(back - s)), s.shape)
        if abs(back - s)[point, row, column] > READ_BACK_TOLERANCE:
            raise CheckError(f"Touchstone file {partial} reads back {parameter_name(row, column)} at "
                             f"{gigahertz(frequencies[point])} as {back[point, row, column]}, "
                             f"not {s[point, row, column]}")
        results = figures(back, f"Touchstone file {partial}")
        partial.replace(output)
    except OSError as error:
        raise CheckError(f"{output} cannot be written: {error.strerror}") from None
    finally:
        partial.unlink(missing_ok=True)
    return results


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    return post_script("python3 -m sunweave.checks.sparam", "balun S-parameter figures from the sparam bench", SPARAM_FILE,
                       convert, FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
