# --------------------------------------------------------------------------
# test_phase_study.py
# Probes, readers and agreement of the phase correction study
# --------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from sunweave.checks import sparam as sparam_check
from sunweave.checks.figures import CheckError

from conftest import ROOT, wrdata_text

SPEC = importlib.util.spec_from_file_location("phase_correction", ROOT / "studies" / "phase_correction.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

NETLIST = (ROOT / "balun" / "balun.spice").read_text()
BAND    = list(sparam_check.band())


# --------------------------------------------------------------------------
# Netlist and deck edits
# --------------------------------------------------------------------------

def instance(text, name):
    lines = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(lines) == 1, name
    return lines[0].split()


def test_probes_move_each_group_onto_its_own_drain_node():
    text = study.probed(NETLIST)
    for label, group in study.PROBES:
        for name in group:
            assert instance(text, name)[1] == f"PROBE{label}"
    assert instance(text, "VPROBE1")[1:] == ["DN", "PROBE1", "0"]
    assert instance(text, "VPROBE2")[1:] == ["DN", "PROBE2", "0"]
    assert instance(text, "VPROBE3")[1:] == ["DP", "PROBE3", "0"]
    assert instance(text, "VPROBE4")[1:] == ["DP", "PROBE4", "0"]
    assert text.count("VPROBE") == 4


def test_widened_instances_take_half_again_their_width():
    text = study.probed(NETLIST, study.M8)
    assert "w=51u" in instance(text, "XM8C") and "w=34u" in instance(text, "XM6C")


def test_every_point_edits_the_committed_netlist():
    for _, _, widened in study.POINTS:
        study.probed(NETLIST, widened)


def test_missing_probe_instance_is_refused():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XM9 "))
    with pytest.raises(CheckError, match="holds 0 instances named XM9, not 1"):
        study.probed(text)


def test_group_on_two_drains_is_refused():
    text = NETLIST.replace("XM8B DN G8", "XM8B DP G8")
    with pytest.raises(CheckError, match="gives the probe group XM8A, XM8B, XM8C, XM8D the drains DN, DP"):
        study.probed(text)


def test_deck_without_its_sweep_line_is_refused():
    with pytest.raises(CheckError, match="holds 0 lines"):
        study.probed_deck("sp lin 11 0.95e9 1.45e9\n")
    assert study.DECK_LINES in study.probed_deck(study.SPARAM_LINE + "\n")


# --------------------------------------------------------------------------
# Drain currents
# --------------------------------------------------------------------------

def currents_text(currents, frequencies=BAND):
    return wrdata_text(currents, frequencies)


def balanced_currents(points=len(BAND)):
    return np.tile([1.0, 1.9 - 0.4j, -1.0 + 0.05j, -1.9 + 0.45j], (points, 1))


def test_currents_are_read(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(currents_text(balanced_currents()))
    frequencies, currents = study.read_currents(path)
    assert frequencies == pytest.approx(BAND) and currents[3, 1] == pytest.approx(1.9 - 0.4j)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("1.9000000000e+00", "1.9x", 1), "which is no number"),
    (lambda text: text.replace("1.9000000000e+00", "nan", 1), "which is not finite"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "does not hold the 11 band points"),
    (lambda text: text[:len(text) // 3], "columns, not 12"),
])
def test_garbled_or_short_currents_are_refused(tmp_path, edit, message):
    path = tmp_path / "currents.txt"
    path.write_text(edit(currents_text(balanced_currents())))
    with pytest.raises(CheckError, match=message):
        study.read_currents(path)


def test_zero_current_is_refused(tmp_path):
    currents = balanced_currents()
    currents[4, 2] = 0
    path = tmp_path / "currents.txt"
    path.write_text(currents_text(currents))
    with pytest.raises(CheckError, match="a probe carries nothing"):
        study.read_currents(path)


def test_missing_currents_are_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        study.read_currents(tmp_path / "currents.txt")


def test_current_phase_error_takes_the_output_sums():
    # OUTN carries 1 + 1 = 2 and OUTP -1 - j, 135 deg away, so 45 deg short of 180.
    currents = np.array([[1.0, 1.0, -1.0, -1j]])
    assert study.current_phase_error(currents)[0] == pytest.approx(45.0)


# --------------------------------------------------------------------------
# Agreement
# --------------------------------------------------------------------------

@pytest.mark.parametrize("simulated", [(1.2, 1.5), (1.5, 1.2)])
def test_agreement_is_taken_where_the_simulated_error_is_largest(simulated):
    rows = [{"simulated_deg": value, "fit_deg": value * 1.05} for value in simulated]
    predicted, largest, apart = study.agreement(rows)
    assert largest == 1.5 and predicted == pytest.approx(1.575) and apart == pytest.approx(0.05)


@pytest.mark.parametrize("ratio, verdict", [(1.099, "agrees"), (1.101, "misses"), (0.901, "agrees"),
                                            (0.899, "misses")])
def test_verdict_just_inside_and_past_ten_percent(ratio, verdict):
    _, _, apart = study.agreement([{"simulated_deg": 1.0, "fit_deg": ratio}])
    assert study.verdict(apart) == verdict


def test_zero_simulated_error_is_refused():
    with pytest.raises(CheckError, match="no ratio is formed"):
        study.agreement([{"simulated_deg": 0.0, "fit_deg": 0.1}])
