# --------------------------------------------------------------------------
# test_sparam.py
# Balun S-parameter post script and its hand check
# --------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from functools import partial

import numpy as np
import pytest

from sunweave.checks import sparam
from sunweave.checks.figures import CheckError

import conftest
from conftest import CASES

# wrdata order of the bench, s_1_1 s_2_1 s_3_1 s_1_2 s_2_2 s_3_2 s_1_3 s_2_3 s_3_3
ORDER  = ((0, 0), (1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (0, 2), (1, 2), (2, 2))
BAND   = [0.95e9 + 50e6 * point for point in range(11)]
MIDDLE = 5

# Port 3 hangs on the controlled source and loads nothing, so port 1 sees
# 10 ohm in series with 100 ohm parallel to the 50 + 50 ohm of port 2, 60 ohm
# in all, and S11 = (60 - 50)/(60 + 50) = 1/11. The centre node takes 50/60
# of the 60/110 share of twice the incident wave, 10/11 of it, and each 50 ohm
# arm halves that into its port, so S21 = 5/11 and S31 = -5/11.
HAND = {
    "s11_max_db":      20 * math.log10(1 / 11),
    "s21_min_db":      20 * math.log10(5 / 11),
    "s31_min_db":      20 * math.log10(5 / 11),
    "gain_error_db":   0.0,
    "phase_error_deg": 0.0,
}
HAND_TOLERANCE = 0.01

# The printed figures carry seven digits.
PRINT_TOLERANCE = 1e-5


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def network(points=len(BAND)):
    """A balun of S11 0.1, S21 0.5 and S31 -0.5 at every point."""
    s = np.zeros((points, 3, 3), complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 0] = 0.5
    s[:, 2, 0] = -0.5
    s[:, 0, 1] = s[:, 0, 2] = 0.05
    s[:, 1, 1] = s[:, 2, 2] = 0.2
    s[:, 1, 2] = s[:, 2, 1] = 0.02
    return s


def wrdata_text(s, frequencies=BAND):
    """The lines that the bench's wrdata writes for one network."""
    rows = [[matrix[row, column] for row, column in ORDER] for matrix in s]
    return conftest.wrdata_text(rows, frequencies, digits=8)


def run_folder(tmp_path, text):
    return conftest.run_folder(tmp_path, "sparam.txt", text)


post    = partial(conftest.post, "sunweave.checks.sparam")
printed = partial(conftest.printed, names=sparam.FIGURES)
refused = partial(conftest.refused, kept={"sparam.txt"})


def ngspice(tmp_path, deck):
    """Runs one case deck in a folder of its own; returns the folder."""
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / deck, folder / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    assert (folder / "sparam.txt").is_file()
    (folder / deck).unlink()
    return folder


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def test_hand_check_gives_the_hand_figures(tmp_path):
    folder = ngspice(tmp_path, "sparam_hand.spice")
    figures = printed(post(folder=folder))
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, abs=HAND_TOLERANCE), name

    frequencies, s = sparam.read_touchstone(folder / "balun.s3p")
    assert frequencies == pytest.approx(BAND)
    assert s[:, 0, 0] == pytest.approx(np.full(11, 1 / 11), abs=1e-8)
    assert s[:, 1, 0] == pytest.approx(np.full(11, 5 / 11), abs=1e-8)
    assert s[:, 2, 0] == pytest.approx(np.full(11, -5 / 11), abs=1e-8)
    assert {path.name for path in folder.iterdir()} == {"sparam.txt", "balun.s3p"}


def test_resistive_network_is_refused_by_polarity(tmp_path):
    # Port 3 now loads the centre node as well, so S21 = S31 = +5/14.
    folder = ngspice(tmp_path, "sparam_resistive.spice")
    refused(post(folder), "wrong polarity", folder)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_network_gives_its_figures_and_touchstone_file(tmp_path):
    folder = run_folder(tmp_path, wrdata_text(network()))
    figures = printed(post(folder))
    assert figures == pytest.approx({
        "s11_max_db":      -20.0,
        "s21_min_db":      20 * math.log10(0.5),
        "s31_min_db":      20 * math.log10(0.5),
        "gain_error_db":   0.0,
        "phase_error_deg": 0.0,
    }, abs=PRINT_TOLERANCE)
    assert {path.name for path in folder.iterdir()} == {"sparam.txt", "balun.s3p"}
    assert sparam.touchstone_figures(folder / "balun.s3p") == pytest.approx(figures, abs=PRINT_TOLERANCE)


# Each worst value sits at the first or the last band point, and a milder
# one at point 4. The gain and phase cases give the milder one the other
# sign, so that a pick that drops the absolute value fails as well.
WORST = {
    "s11_max_db":      ((0, 0), 0.2,                                    0.15,   20 * math.log10(0.2)),
    "s21_min_db":      ((1, 0), 0.4,                                    0.45,   20 * math.log10(0.4)),
    "s31_min_db":      ((2, 0), -0.4,                                   -0.45,  20 * math.log10(0.4)),
    "gain_error_db":   ((2, 0), -0.56,                                  -0.48,  20 * math.log10(0.56 / 0.5)),
    "phase_error_deg": ((2, 0), -0.5 * np.exp(1j * math.radians(10)),
                        -0.5 * np.exp(-1j * math.radians(4)), 10.0),
}


@pytest.mark.parametrize("point", [0, len(BAND) - 1], ids=["first", "last"])
@pytest.mark.parametrize("figure", list(WORST))
def test_worst_point_is_picked(tmp_path, figure, point):
    (row, column), worst, milder, expected = WORST[figure]
    s = network()
    s[point, row, column] = worst
    s[3, row, column] = milder
    figures = printed(post(run_folder(tmp_path, wrdata_text(s))))
    assert figures[figure] == pytest.approx(expected, abs=PRINT_TOLERANCE)


def test_band_point_just_inside_the_tolerance_passes(tmp_path):
    frequencies = list(BAND)
    frequencies[MIDDLE] += 500
    printed(post(run_folder(tmp_path, wrdata_text(network(), frequencies))))


def delayed(s21_deg):
    """The balun with S21 at s21_deg at every point and S31 180 deg from it."""
    s = network()
    s[:, 1, 0] = 0.5 * np.exp(1j * math.radians(s21_deg))
    s[:, 2, 0] = -s[:, 1, 0]
    return s


# The extracted balun's S21 lies past -90 deg at 1.2 GHz at the fast corner
# while S31 stays 180 deg from it, so only the wiring's delay turns it.
def test_network_delayed_past_90_degrees_passes(tmp_path):
    figures = printed(post(run_folder(tmp_path, wrdata_text(delayed(-95)))))
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(0.5), abs=PRINT_TOLERANCE)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=PRINT_TOLERANCE)


def at_phase(row, phase_deg):
    """The balun with S21 (row 1) or S31 (row 2) at phase_deg at 1.2 GHz."""
    return with_value(MIDDLE, row, 0, 0.5 * np.exp(1j * math.radians(phase_deg)))


S21_EDGES = (sparam.SCHEMATIC_S21_DEG - sparam.POLARITY_WINDOW_DEG,
             sparam.SCHEMATIC_S21_DEG + sparam.POLARITY_WINDOW_DEG)
S31_EDGES = (S21_EDGES[0] + 180, S21_EDGES[1] + 180)
EDGE_STEP = 0.01


@pytest.mark.parametrize("row, phase_deg", [
    (1, S21_EDGES[0] + EDGE_STEP),
    (1, S21_EDGES[1] - EDGE_STEP),
    (2, S31_EDGES[0] + EDGE_STEP),
    (2, S31_EDGES[1] - EDGE_STEP),
], ids=["S21 lagging", "S21 leading", "S31 lagging", "S31 leading"])
def test_polarity_just_inside_passes(tmp_path, row, phase_deg):
    printed(post(run_folder(tmp_path, wrdata_text(at_phase(row, phase_deg)))))


# --------------------------------------------------------------------------
# Refused bench output
# --------------------------------------------------------------------------

def shifted(offset):
    return [frequency + offset for frequency in BAND]


def one_off(point, offset):
    frequencies = list(BAND)
    frequencies[point] += offset
    return frequencies


@pytest.mark.parametrize("s, frequencies, message", [
    (network(10), BAND[:10], "holds 10 band points, not 11"),
    (network(12), BAND + [1.5e9], "holds 12 band points, not 11"),
    (network(0), [], "holds 0 band points, not 11"),
    (network(), shifted(10e6), "has band point 1 at 0.96 GHz, not 0.95 GHz"),
    (network(), shifted(-50e6), "has band point 1 at 0.9 GHz, not 0.95 GHz"),
    (network(), one_off(MIDDLE, 2e3), "has band point 6 at 1.200002 GHz, not 1.2 GHz"),
    (network(), one_off(len(BAND) - 1, -2e3), "has band point 11 at 1.449998 GHz, not 1.45 GHz"),
], ids=["truncated", "long", "empty", "shifted up", "shifted down", "middle off", "last off"])
def test_band_off_the_bench_sweep_is_refused(tmp_path, s, frequencies, message):
    folder = run_folder(tmp_path, wrdata_text(s, frequencies))
    refused(post(folder), message, folder)


def with_value(point, row, column, value):
    s = network()
    s[point, row, column] = value
    return s


def swapped_outputs(s=None):
    """A network with ports 2 and 3 traded, the balun's by default."""
    s = network() if s is None else s
    return s[:, [0, 2, 1]][:, :, [0, 2, 1]]


def edge_text(phase_deg):
    return f"{phase_deg:.2f} deg"


@pytest.mark.parametrize("s, message", [
    (with_value(MIDDLE, 1, 0, -0.5), "S21 lies at 180.00 deg"),
    (with_value(MIDDLE, 2, 0, 0.5), "S31 at 0.00 deg"),
    (with_value(MIDDLE, 1, 0, -1e-6 + 0.5j), "S21 lies at 90.00 deg"),
    (with_value(MIDDLE, 2, 0, 1e-6 - 0.5j), "S31 at -90.00 deg"),
    (with_value(MIDDLE, 1, 0, 1e-6 + 0.5j), "S21 lies at 90.00 deg"),
    (with_value(MIDDLE, 1, 0, 0.5j), "S21 lies at 90.00 deg"),
    (with_value(MIDDLE, 2, 0, complex(0, -0.5)), "S31 at -90.00 deg"),
    (at_phase(1, S21_EDGES[0] - EDGE_STEP), "S21 lies at " + edge_text(S21_EDGES[0] - EDGE_STEP)),
    (at_phase(1, S21_EDGES[1] + EDGE_STEP), "S21 lies at " + edge_text(S21_EDGES[1] + EDGE_STEP)),
    (at_phase(2, S31_EDGES[0] - EDGE_STEP), "S31 at " + edge_text(S31_EDGES[0] - EDGE_STEP)),
    (at_phase(2, S31_EDGES[1] + EDGE_STEP), "S31 at " + edge_text(S31_EDGES[1] + EDGE_STEP - 360)),
    (swapped_outputs(), "S21 lies at 180.00 deg and S31 at 0.00 deg"),
    (swapped_outputs(delayed(-95)), "S21 lies at 85.00 deg and S31 at -95.00 deg"),
], ids=["S21 negative", "S31 positive", "S21 just negative", "S31 just positive", "S21 just positive",
        "S21 zero", "S31 zero", "S21 past the lagging edge", "S21 past the leading edge",
        "S31 past the lagging edge", "S31 past the leading edge", "outputs swapped", "delayed outputs swapped"])
def test_wrong_polarity_is_refused(tmp_path, s, message):
    folder = run_folder(tmp_path, wrdata_text(s))
    run = post(folder)
    refused(run, "wrong polarity at 1.2 GHz", folder)
    assert message in run.stderr


@pytest.mark.parametrize("row", [1, 2], ids=["S21", "S31"])
def test_zero_transmission_is_refused_for_its_polarity(tmp_path, row):
    folder = run_folder(tmp_path, wrdata_text(with_value(MIDDLE, row, 0, 0)))
    refused(post(folder), "so its polarity has no phase to be judged by", folder)


def test_swapped_outputs_differ_from_the_balun_only_in_sign():
    frequencies = np.array(BAND)
    assert sparam.figures(swapped_outputs(), "swapped") == sparam.figures(network(), "balun")
    with pytest.raises(CheckError, match="wrong polarity"):
        sparam.check_network(frequencies, swapped_outputs(), "swapped")


def replaced(line, old, new, count=1):
    """The balun's wrdata text with one word of one line replaced."""
    lines = wrdata_text(network()).splitlines(keepends=True)
    words = lines[line - 1].split()
    assert words.count(old) >= count
    index = [position for position, word in enumerate(words) if word == old][count - 1]
    words[index] = new
    lines[line - 1] = " ".join(word for word in words if word is not None) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("text, message", [
    (replaced(6, "5.00000000e-01", "nan"), "line 6 holds 'nan', which is not finite"),
    (replaced(2, "-5.00000000e-01", "-nan"), "line 2 holds '-nan', which is not finite"),
    (replaced(11, "1.00000000e-01", "inf"), "line 11 holds 'inf', which is not finite"),
    (replaced(3, "2.00000000e-01", "1.0e+999"), "line 3 holds '1.0e+999', which is not finite"),
], ids=["nan", "minus nan", "inf", "overflow"])
def test_value_that_is_not_finite_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("text, message", [
    ((CASES / "sparam_garbled.txt").read_text(), "line 2 holds '4.54S45455e-01', which is no number"),
    (replaced(4, "0.00000000e+00", "0.0.0"), "line 4 holds '0.0.0', which is no number"),
    (replaced(4, "0.00000000e+00", None), "line 4 holds 26 columns, not 27"),
    (replaced(4, "0.00000000e+00", "0.0 0.0"), "line 4 holds 28 columns, not 27"),
    (replaced(7, "1.25000000e+09", "1.25000001e+09", 3), "line 7 gives the frequency of S31 as 1250000010 Hz"),
    (replaced(1, "9.50000000e+08", "9.60000000e+08", 9), "line 1 gives the frequency of S33 as 960000000 Hz"),
    (b"\xff\xfe\x00garbled", "cannot be read: it is not text"),
], ids=["committed", "two points", "short row", "long row", "frequency of S31", "frequency of S33", "binary"])
def test_garbled_bench_output_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


# --------------------------------------------------------------------------
# Touchstone file
# --------------------------------------------------------------------------

def touchstone(tmp_path, old=None, new=None):
    """The balun's Touchstone file as the script writes it, one text replaced or, where old is empty, new added."""
    path = tmp_path / "balun.s3p"
    sparam.write_touchstone(np.array(BAND), network(), path)
    text = path.read_text()
    if old == "":
        path.write_text(text + new)
    elif old is not None:
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return path


def test_touchstone_file_gives_its_figures(tmp_path):
    assert sparam.touchstone_figures(touchstone(tmp_path)) == pytest.approx(
        sparam.figures(network(), "balun"), abs=1e-12)


def test_committed_garbled_touchstone_file_is_refused():
    with pytest.raises(CheckError, match="sparam_garbled.s3p cannot be read"):
        sparam.touchstone_figures(CASES / "sparam_garbled.s3p")


@pytest.mark.parametrize("old, new, message", [
    ("\n 0.5 0.0", "\n 0.5", "cannot be read"),
    ("\n 0.5 0.0", "\n 0.5 0.0 0.0", "cannot be read"),
    ("\n 0.5 0.0", "\n 0.5 O.0", "cannot be read"),
    ("# Hz S RI R 50.0", "# Hz S XY R 50.0", "cannot be read"),
    ("# Hz S RI R 50.0", "", "has band point 1 at 950000000 GHz, not 0.95 GHz"),
    ("# Hz S RI R 50.0", "# Hz S RI R 25.0", "port impedances other than 50 ohm"),
    ("\n 0.5 0.0", "\n nan 0.0", "gives S21 at 0.95 GHz as (nan+0j), which is not finite"),
    ("", "1500000000.0 0.1 0.0 0.05 0.0 0.05 0.0\n 0.5 0.0 0.2 0.0 0.02 0.0\n -0.5 0.0 0.02 0.0 0.2 0.0\n",
     "holds 12 band points, not 11"),
], ids=["short row", "long row", "letter", "format", "no option line", "impedance", "nan", "point added"])
def test_garbled_touchstone_file_is_refused(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        sparam.touchstone_figures(touchstone(tmp_path, old, new))


def test_missing_touchstone_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        sparam.touchstone_figures(tmp_path / "balun.s3p")


def test_garbled_touchstone_file_fails_the_run(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, wrdata_text(network()))
    monkeypatch.setattr(sparam, "write_touchstone",
                        lambda frequencies, s, path: shutil.copy(CASES / "sparam_garbled.s3p", path))
    assert sparam.main([str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: Touchstone file") and "cannot be read" in output.err
    assert len(output.err.strip().splitlines()) == 1
    assert {path.name for path in folder.iterdir()} == {"sparam.txt"}


def test_touchstone_file_that_reads_back_other_values_fails_the_run(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, wrdata_text(network()))
    write = sparam.write_touchstone

    def write_changed(frequencies, s, path):
        changed = s.copy()
        changed[MIDDLE, 1, 0] += 1e-3
        write(frequencies, changed, path)

    monkeypatch.setattr(sparam, "write_touchstone", write_changed)
    assert sparam.main([str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "reads back S21 at 1.2 GHz as (0.501+0j), not (0.5+0j)" in output.err
    assert len(output.err.strip().splitlines()) == 1
    assert {path.name for path in folder.iterdir()} == {"sparam.txt"}


# --------------------------------------------------------------------------
# Missing input
# --------------------------------------------------------------------------

def test_missing_sparam_file_is_refused(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    refused(post(folder), "sparam.txt cannot be read: No such file or directory", folder)


def test_unreadable_sparam_file_is_refused(tmp_path):
    folder = tmp_path / "run"
    (folder / "sparam.txt").mkdir(parents=True)
    refused(post(folder), "sparam.txt cannot be read: Is a directory", folder)


def test_missing_folder_is_refused(tmp_path):
    refused(post(tmp_path / "run"), "is missing or is no folder")
    assert not (tmp_path / "run").exists()


def test_file_as_folder_is_refused(tmp_path):
    folder = run_folder(tmp_path, wrdata_text(network()))
    refused(post(folder / "sparam.txt"), "is missing or is no folder", folder)


def test_missing_folder_argument_is_refused():
    refused(post(), "no run folder is given and SIGNOFF_DIR is not set")


def test_empty_signoff_dir_is_refused():
    refused(post(folder=""), "no run folder is given and SIGNOFF_DIR is not set")


def test_second_argument_is_refused(tmp_path):
    folder = run_folder(tmp_path, wrdata_text(network()))
    refused(post(folder, folder), "unrecognized arguments", folder)


def test_failed_run_removes_an_earlier_touchstone_file(tmp_path):
    folder = run_folder(tmp_path, wrdata_text(network(10), BAND[:10]))
    (folder / "balun.s3p").write_text("! from an earlier run\n")
    refused(post(folder), "holds 10 band points", folder)
