# --------------------------------------------------------------------------
# test_psrr_study.py
# Readers of the balun supply rejection study
# --------------------------------------------------------------------------

import importlib.util

import pytest

from sunweave.checks.figures import CheckError
from sunweave.study import NETLIST, edit, printed_figures

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("psrr_study", ROOT / "studies" / "psrr.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PSRR = """psrr tt mismatch: psrr_db=42.288..46.256(sigma 0.9), psrr_p_db=24.1..24.7(sigma 0.1)
psrr tt: psrr_db=44.244, psrr_p_db=24.4, psrr_n_db=23.839, sink_sensitivity_pct_per_v=8.6147, psrr_sweep_min_db=13.627, psrr_sweep_worst_mhz=100
psrr slow: psrr_db=51.258, psrr_p_db=26.958, psrr_n_db=26.594, sink_sensitivity_pct_per_v=9.4468, psrr_sweep_min_db=17.16, psrr_sweep_worst_mhz=100
row psrr, met on the schematic: 42.28808 dB (at least 25) at tt sample 12; 30 values from 42.288 to 46.256
"""


def sparam_text(s21_low, s31_low, s11_tt, s11_slow, s11_fast):
    return (f"sparam slow mismatch: s11_max_db=-13.1..-12.4(sigma 0.1), s21_min_db={s21_low}..1.1(sigma 0.3), "
            f"s31_min_db={s31_low}..0.9(sigma 0.3)\n"
            f"sparam tt: s11_max_db={s11_tt}, s21_min_db=3.1\n"
            f"sparam slow: s11_max_db={s11_slow}, s21_min_db=0.3\n"
            f"sparam fast: s11_max_db={s11_fast}, s21_min_db=5.1\n"
            f"sparam fast temp=85 vdd=1.14: s11_max_db=-9.0, s21_min_db=1.4\n")


# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

def test_corner_figures_are_read():
    figures = printed_figures(PSRR, "psrr", "slow", study.FIGURES)
    assert figures["psrr_db"] == 51.258 and figures["psrr_sweep_worst_mhz"] == 100


def test_sample_range_is_read():
    assert study.sample_range(PSRR, "psrr", "tt", "psrr_db") == (42.288, 46.256)


def test_reversed_sample_range_is_refused():
    with pytest.raises(CheckError, match="range of psrr_db from 46.256 to 42.288"):
        study.sample_range(PSRR.replace("42.288..46.256", "46.256..42.288"), "psrr", "tt", "psrr_db")


def test_missing_sample_range_is_refused():
    with pytest.raises(CheckError, match="no sample range of psrr_n_db"):
        study.sample_range(PSRR, "psrr", "tt", "psrr_n_db")


# --------------------------------------------------------------------------
# Worst values
# --------------------------------------------------------------------------

@pytest.mark.parametrize("s21_low, s31_low, least", [(-0.46, -0.31, -0.46), (-0.31, -0.46, -0.46)])
def test_slow_gain_is_the_least_of_both_outputs(s21_low, s31_low, least):
    assert study.slow_gain(sparam_text(s21_low, s31_low, -13.2, -12.5, -12.9)) == least


@pytest.mark.parametrize("values, greatest", [((-13.2, -12.5, -12.9), -12.5), ((-12.5, -13.2, -12.9), -12.5),
                                              ((-13.2, -12.9, -12.5), -12.5)])
def test_worst_s11_is_the_greatest_corner(values, greatest):
    assert study.worst_s11(sparam_text(-0.46, -0.31, *values)) == greatest


# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def test_every_attempt_edits_the_committed_netlist():
    text = (ROOT / NETLIST).read_text()
    for _, _, replaced, dropped, _ in study.ATTEMPTS:
        edit(text, replaced, dropped)
    assert study.ATTEMPTS[-1][2:] == ({}, (), "gm2")


def test_probe_moves_the_gate_probe():
    deck = (ROOT / "benches" / "psrr.sch").read_text()
    assert "let sink_gate = v(x1.gb)" in study.probe(deck, "gb")


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_without_one_probe_line_is_refused(copies):
    with pytest.raises(CheckError, match=f"holds {copies} lines"):
        study.probe(f"{study.PROBE}\n" * copies, "gb")
