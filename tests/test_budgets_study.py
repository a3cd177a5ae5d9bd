# --------------------------------------------------------------------------
# test_budgets_study.py
# Attempts, figures and targets of the budget study
# --------------------------------------------------------------------------

import importlib.util

import pytest

from sunweave import study
from sunweave.checks.figures import CheckError
from sunweave.study import NETLIST, edit

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("budgets_study", ROOT / "studies" / "budgets.py")
budgets_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budgets_study)

ROWS = {
    ("gain_p", "slow"): -0.9, ("gain_n", "slow"): -1.1,
    ("gain_p_mismatch", "slow sample 1"): -1.8, ("gain_n_mismatch", "slow sample 1"): -1.9,
    ("gain_p_hot_low", "fast temp=85 vdd=1.14 sample 1"): -0.5,
    ("gain_n_hot_low", "fast temp=85 vdd=1.14 sample 1"): -0.6,
    ("s11", "tt"): -12.5, ("s11", "slow"): -11.9, ("s11", "fast"): -12.8,
    ("s11_hot_low", "fast temp=85 vdd=1.14"): -11.6,
    ("gain_error", "tt sample 1"): 0.3, ("phase_error", "tt sample 1"): 0.2,
    ("supply_current", "fast"): 5.3, ("supply_current_mismatch", "fast sample 1"): 5.6,
    ("supply_current_hot", "fast temp=85 sample 1"): 5.65,
    ("headroom", "slow"): 0.05, ("headroom_hot_low", "fast temp=85 vdd=1.14"): 0.009,
    ("tail_vce", "slow sample 1"): 0.44, ("tail_vce_hot_low", "fast temp=85 vdd=1.14 sample 1"): 0.45,
    ("psrr", "tt sample 1"): 40.0, ("psrr_corners", "fast"): 33.0,
}
PRINTED = ("sparam tt mismatch: s11_max_db=-12.9..-12.4(sigma 0.06)\n"
           "sparam slow mismatch: s11_max_db={slow}(sigma 0.09)\n"
           "sparam fast temp=85 vdd=1.14 mismatch: s11_max_db={hot}(sigma 0.12)\n")


def table(tmp_path, rows=ROWS):
    path = tmp_path / study.SPEC.format(bench="all") / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},dB,schematic\n" for (row, where), value in rows.items()))
    return tmp_path


def row(**changes):
    base = {"gain_slow_db": -1.9, "gain_hot_low_db": -0.6, "s11_db": -11.2, "supply_ma": 5.65}
    return base | changes

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def test_every_attempt_edits_the_committed_netlist():
    text = (ROOT / NETLIST).read_text()
    for _, _, replaced, dropped, _ in budgets_study.ATTEMPTS:
        edit(text, replaced, dropped)


def test_last_attempt_is_the_committed_design():
    assert budgets_study.ATTEMPTS[-1][2:] == ({}, (), {})

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_figures_take_the_worst_of_rows_and_samples(tmp_path):
    figures = budgets_study.figures(table(tmp_path), PRINTED.format(slow="-12.0..-11.7", hot="-11.8..-11.1"))
    assert figures["gain_slow_db"] == -1.9 and figures["gain_hot_low_db"] == -0.6
    assert figures["s11_db"] == -11.1 and figures["supply_ma"] == 5.65
    assert figures["headroom_v"] == 0.009 and figures["psrr_db"] == 33.0


@pytest.mark.parametrize("slow, hot, worst", [("-12.0..-11.0", "-11.8..-11.3", -11.0),
                                              ("-12.0..-11.3", "-11.8..-11.0", -11.0),
                                              ("-12.0..-11.9", "-11.8..-11.7", -11.6)],
                         ids=["slow sample", "hot sample", "nominal row"])
def test_s11_is_the_greatest_wherever_it_lies(tmp_path, slow, hot, worst):
    assert budgets_study.figures(table(tmp_path), PRINTED.format(slow=slow, hot=hot))["s11_db"] == worst


def test_figures_without_a_mismatch_line_are_refused(tmp_path):
    with pytest.raises(CheckError, match="printed 0 sparam mismatch lines at slow"):
        budgets_study.figures(table(tmp_path), PRINTED.format(slow="-12.0..-11.7", hot="-11.8..-11.1")
                              .replace("sparam slow mismatch", "sparam slow"))


def test_figures_without_a_row_are_refused(tmp_path):
    rows = {key: value for key, value in ROWS.items() if key[0] != "psrr_corners" and key[0] != "psrr"}
    with pytest.raises(CheckError, match="holds no value of psrr, psrr_corners"):
        budgets_study.figures(table(tmp_path, rows), PRINTED.format(slow="-12.0..-11.7", hot="-11.8..-11.1"))

# --------------------------------------------------------------------------
# Targets
# --------------------------------------------------------------------------

@pytest.mark.parametrize("changes, verdict", [
    ({}, "all met"),
    ({"gain_slow_db": -2.0}, "all met"),
    ({"gain_slow_db": -2.01}, "missed gain"),
    ({"gain_hot_low_db": -2.01}, "missed gain"),
    ({"s11_db": -11.0}, "all met"),
    ({"s11_db": -10.99}, "missed S11"),
    ({"supply_ma": 5.7}, "all met"),
    ({"supply_ma": 5.71}, "missed supply"),
    ({"gain_slow_db": -2.5, "supply_ma": 5.8}, "missed gain, supply"),
], ids=["met", "gain at", "gain past at slow", "gain past hot low", "S11 at", "S11 past", "supply at",
        "supply past", "two"])
def test_targets_just_inside_and_just_past(changes, verdict):
    assert budgets_study.verdict(row(**changes)) == verdict
