# --------------------------------------------------------------------------
# test_psrr.py
# Balun psrr post script and its hand check
# --------------------------------------------------------------------------

import math
import shutil
import subprocess
from functools import partial

import numpy as np
import pytest

from sunweave.checks import psrr

import conftest
from conftest import CASES, refused

SWEEP = list(psrr.sweep())
ROW   = SWEEP.index(min(SWEEP, key=lambda frequency: abs(frequency - 10e6)))

# The OUTP arm halves the supply. CN1 bypasses the upper OUTN resistor with
# its corner at 100 MHz, so with x = f / 100 MHz v(OUTN) = (1 + jx)/(2 + jx)
# and v(OUTP) - v(OUTN) = -jx / (2 (2 + jx)). The sink is 12 kohm from a
# 1.2 V supply, whose current moves by 1/1.2 of itself per volt.
def divider_difference(frequency):
    x = frequency / 100e6
    return x / (2 * math.hypot(2, x))


HAND = {
    "psrr_db":                    -20 * math.log10(divider_difference(10e6)),
    "psrr_p_db":                  20 * math.log10(2),
    "psrr_n_db":                  -20 * math.log10(math.hypot(1, 0.1) / math.hypot(2, 0.1)),
    "sink_sensitivity_pct_per_v": 100 / 1.2,
    "psrr_sweep_min_db":          -20 * math.log10(divider_difference(100e6)),
    "psrr_sweep_worst_mhz":       100.0,
}
HAND_TOLERANCE = 1e-4


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def sweep_values(difference=lambda frequency: 0.01, points=SWEEP):
    """Bench vectors at each point, with OUTP less OUTN as given in volts."""
    values = np.zeros((len(points), len(psrr.VECTORS)), complex)
    for point, frequency in enumerate(points):
        values[point] = (1.0, 0.05 + difference(frequency), 0.05, 0.002 + 0.001j, 0.03)
    return values


def wrdata_text(values, frequencies=SWEEP):
    return conftest.wrdata_text(values, frequencies)


OPERATING = "sink_current = 1.290000e-03\nsink_gm = 1.470000e-02\nsink_gds = 7.650000e-04\n"


def run_folder(tmp_path, text, operating=OPERATING):
    folder = conftest.run_folder(tmp_path, psrr.PSRR_FILE, text)
    if operating is not None:
        (folder / psrr.OPERATING_FILE).write_text(operating)
    return folder


post    = partial(conftest.post, "sunweave.checks.psrr")
printed = partial(conftest.printed, names=psrr.FIGURES)


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def test_divider_gives_the_hand_figures(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "psrr_divider.spice", folder)
    done = subprocess.run(["ngspice", "-b", "psrr_divider.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    figures = printed(post(folder=folder))
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, abs=HAND_TOLERANCE), name


def test_committed_tt_run_gives_its_figures():
    figures = psrr.rejection(CASES / "psrr_tt")
    assert figures["psrr_db"] == pytest.approx(35.637, abs=1e-3)
    assert figures["sink_sensitivity_pct_per_v"] == pytest.approx(7.8058, abs=1e-3)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_row_point_gives_the_row_figure(tmp_path):
    figures = printed(post(run_folder(tmp_path, wrdata_text(sweep_values()))))
    assert figures["psrr_db"] == pytest.approx(40.0, abs=1e-4)
    assert figures["psrr_p_db"] == pytest.approx(-20 * math.log10(0.06), abs=1e-4)
    assert figures["psrr_n_db"] == pytest.approx(-20 * math.log10(0.05), abs=1e-4)


def test_sensitivity_takes_gate_and_drain_ripple(tmp_path):
    figures = printed(post(run_folder(tmp_path, wrdata_text(sweep_values()))))
    ripple = abs(1.47e-2 * (0.002 + 0.001j) + 7.65e-4 * 0.03)
    assert figures["sink_sensitivity_pct_per_v"] == pytest.approx(100 * ripple / 1.29e-3, rel=1e-6)


@pytest.mark.parametrize("difference, worst_mhz", [
    (lambda frequency: 0.01 * frequency / 1e6, 100.0),
    (lambda frequency: 0.01 * 1e6 / frequency, 1.0),
])
def test_worst_point_is_found_at_either_end(tmp_path, difference, worst_mhz):
    figures = printed(post(run_folder(tmp_path, wrdata_text(sweep_values(difference)))))
    assert figures["psrr_sweep_worst_mhz"] == pytest.approx(worst_mhz, rel=1e-6)
    assert figures["psrr_sweep_min_db"] == pytest.approx(-20 * math.log10(difference(worst_mhz * 1e6)), abs=1e-4)


# --------------------------------------------------------------------------
# Refused sweeps
# --------------------------------------------------------------------------

def test_missing_row_point_is_refused(tmp_path):
    points = SWEEP[:ROW] + SWEEP[ROW + 1:]
    refused(post(run_folder(tmp_path, wrdata_text(sweep_values(points=points), points))), "no point at 10 MHz")


def test_short_sweep_is_refused(tmp_path):
    points = SWEEP[:-1]
    refused(post(run_folder(tmp_path, wrdata_text(sweep_values(points=points), points))), "40 sweep points, not 41")


def test_point_off_the_sweep_is_refused(tmp_path):
    points = list(SWEEP)
    points[3] *= 1.001
    refused(post(run_folder(tmp_path, wrdata_text(sweep_values(points=points), points))), "sweep point 4 at")


def test_point_just_inside_the_tolerance_passes(tmp_path):
    points = list(SWEEP)
    points[3] *= 1 + 0.9 * psrr.RELATIVE_TOLERANCE
    printed(post(run_folder(tmp_path, wrdata_text(sweep_values(points=points), points))))


def test_frequency_columns_that_disagree_are_refused(tmp_path):
    lines = wrdata_text(sweep_values()).splitlines()
    words = lines[5].split()
    words[3] = f"{float(words[3]) * 1.5:.10e}"
    lines[5] = " ".join(words)
    refused(post(run_folder(tmp_path, "\n".join(lines) + "\n")), "gives the frequency of v(outp)")


@pytest.mark.parametrize("word, message", [("1.0x", "which is no number"), ("nan", "which is not finite"),
                                           ("-inf", "which is not finite")])
def test_garbled_or_nan_value_is_refused(tmp_path, word, message):
    lines = wrdata_text(sweep_values()).splitlines()
    words = lines[ROW].split()
    words[4] = word
    lines[ROW] = " ".join(words)
    refused(post(run_folder(tmp_path, "\n".join(lines) + "\n")), message)


def test_truncated_line_is_refused(tmp_path):
    text = wrdata_text(sweep_values())
    refused(post(run_folder(tmp_path, text[:len(text) // 2])), "columns, not 15")


def test_zero_output_difference_is_refused(tmp_path):
    text = wrdata_text(sweep_values(lambda frequency: 0.0 if frequency == SWEEP[ROW] else 0.01))
    refused(post(run_folder(tmp_path, text)), "v(OUTP) - v(OUTN) as zero at 10 MHz")


def test_zero_supply_ripple_is_refused(tmp_path):
    values = sweep_values()
    values[:, 0] = 0
    refused(post(run_folder(tmp_path, wrdata_text(values))), "v(VDD) as zero at 1 MHz")


# --------------------------------------------------------------------------
# Refused operating points and folders
# --------------------------------------------------------------------------

def test_missing_operating_file_is_refused(tmp_path):
    refused(post(run_folder(tmp_path, wrdata_text(sweep_values()), operating=None)), "psrr_op.txt cannot be read")


@pytest.mark.parametrize("operating, message", [
    (OPERATING.replace("sink_gm = 1.470000e-02\n", ""), "has no figure sink_gm"),
    (OPERATING.replace("7.650000e-04", "nan"), "which is no complete number"),
    (OPERATING.replace("1.290000e-03", "-1.290000e-03"), "M2 sink current as -1.290000e-03 A"),
])
def test_garbled_operating_file_is_refused(tmp_path, operating, message):
    refused(post(run_folder(tmp_path, wrdata_text(sweep_values()), operating=operating)), message)


def test_missing_sweep_file_is_refused(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    refused(post(folder), "psrr.txt cannot be read")


def test_missing_folder_is_refused(tmp_path):
    refused(post(tmp_path / "absent"), "is missing or is no folder")


def test_empty_signoff_dir_is_refused():
    refused(post(folder=""), "SIGNOFF_DIR is not set")
