# --------------------------------------------------------------------------
# psrr.py
# Balun supply rejection figures from the psrr bench
# --------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from sunweave.checks.figures import CheckError, post_script, read_log_figures, read_wrdata

# --------------------------------------------------------------------------
# Sweep and files
# --------------------------------------------------------------------------

SWEEP_START_HZ     = 1e6
POINTS_PER_DECADE  = 20
SWEEP_DECADES      = 2
SWEEP_POINTS       = POINTS_PER_DECADE * SWEEP_DECADES + 1
ROW_HZ             = 10e6
RELATIVE_TOLERANCE = 1e-6

PSRR_FILE      = "psrr.txt"
OPERATING_FILE = "psrr_op.txt"

# The bench writes v(vdd) v(outp) v(outn) sink_gate sink_drain, and wrdata
# gives each complex vector three columns, frequency, real and imaginary part.
VECTORS = ("v(vdd)", "v(outp)", "v(outn)", "sink_gate", "sink_drain")
COLUMNS = 3 * len(VECTORS)

SINK_VALUES = ("sink_current", "sink_gm", "sink_gds")

FIGURES = ("psrr_db", "psrr_p_db", "psrr_n_db", "sink_sensitivity_pct_per_v",
           "psrr_sweep_min_db", "psrr_sweep_worst_mhz")


def sweep():
    """The bench's sweep frequencies in Hz."""
    return SWEEP_START_HZ * 10 ** (np.arange(SWEEP_POINTS) / POINTS_PER_DECADE)


def megahertz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


def near(frequency, expected):
    return abs(frequency - expected) <= RELATIVE_TOLERANCE * expected


# --------------------------------------------------------------------------
# Bench output
# --------------------------------------------------------------------------

def read_psrr(path):
    """Frequencies in Hz and the complex value of each bench vector at each, from the wrdata file."""
    frequencies, values = [], []
    for line, row in read_wrdata(path, COLUMNS):
        for index, name in enumerate(VECTORS):
            if row[3 * index] != row[0]:
                raise CheckError(f"{path} line {line} gives the frequency of {name} as {row[3 * index]:.12g} Hz, "
                                 f"but that of {VECTORS[0]} as {row[0]:.12g} Hz")
        frequencies.append(row[0])
        values.append([complex(row[3 * index + 1], row[3 * index + 2]) for index in range(len(VECTORS))])
    return np.array(frequencies), np.array(values, complex).reshape(-1, len(VECTORS))


def check_sweep(frequencies, source):
    """Refuses a sweep without its 10 MHz point or off the bench's grid."""
    if not any(near(frequency, ROW_HZ) for frequency in frequencies):
        raise CheckError(f"{source} holds no point at {megahertz(ROW_HZ)}, where the psrr row is judged")
    if len(frequencies) != SWEEP_POINTS:
        raise CheckError(f"{source} holds {len(frequencies)} sweep points, not {SWEEP_POINTS} "
                         f"from {megahertz(sweep()[0])} to {megahertz(sweep()[-1])}")
    for point, (frequency, expected) in enumerate(zip(frequencies, sweep()), 1):
        if not near(frequency, expected):
            raise CheckError(f"{source} has sweep point {point} at {megahertz(frequency)}, not {megahertz(expected)}")


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def rejection_db(supply, output, what, frequencies, source):
    """20 log10(|supply| / |output|) at every point; refuses a zero on either side."""
    for name, values in (("v(VDD)", supply), (what, output)):
        zero = np.flatnonzero(abs(values) == 0)
        if len(zero):
            raise CheckError(f"{source} gives {name} as zero at {megahertz(frequencies[zero[0]])}, "
                             f"so the rejection there has no value")
    return 20 * np.log10(abs(supply) / abs(output))


def figures(frequencies, values, sink, source):
    """The supply rejection figures of one checked sweep and the M2 sink's operating point."""
    supply, outp, outn, gate, drain = values.T
    row = int(np.flatnonzero([near(frequency, ROW_HZ) for frequency in frequencies])[0])

    differential = rejection_db(supply, outp - outn, "v(OUTP) - v(OUTN)", frequencies, source)
    positive = rejection_db(supply, outp, "v(OUTP)", frequencies, source)
    negative = rejection_db(supply, outn, "v(OUTN)", frequencies, source)

    # The sink's source and bulk sit on VSS, so its ripple current is its gm
    # and gds times the ripple on its gate and drain.
    if not sink["sink_current"] > 0:
        raise CheckError(f"{source} gives the M2 sink current as {sink['sink_current']:.6e} A, "
                         f"where it must be positive")
    ripple = sink["sink_gm"] * gate[row] + sink["sink_gds"] * drain[row]
    sensitivity = 100 * abs(ripple / supply[row]) / sink["sink_current"]

    worst = int(np.argmin(differential))
    results = {
        "psrr_db":                    float(differential[row]),
        "psrr_p_db":                  float(positive[row]),
        "psrr_n_db":                  float(negative[row]),
        "sink_sensitivity_pct_per_v": float(sensitivity),
        "psrr_sweep_min_db":          float(differential[worst]),
        "psrr_sweep_worst_mhz":       float(frequencies[worst] / 1e6),
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise CheckError(f"{source} gives {name} as {value}, which is not finite")
    return results


def rejection(folder):
    """The figures of the psrr bench's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"run folder {folder} is missing or is no folder")
    source = folder / PSRR_FILE
    frequencies, values = read_psrr(source)
    check_sweep(frequencies, source)
    sink = read_log_figures(folder / OPERATING_FILE, SINK_VALUES)
    return figures(frequencies, values, sink, source)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    return post_script("python3 -m sunweave.checks.psrr", "balun supply rejection figures from the psrr bench",
                       PSRR_FILE, rejection, FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
