# --------------------------------------------------------------------------
# test_study.py
# Shared steps of the balun studies
# --------------------------------------------------------------------------

import pytest

from sunweave import study
from sunweave.checks.figures import CheckError

from conftest import CASES

NETLIST = """* balun.spice
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
XM6A DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM6B DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XRLP VDD DP VSS rppd w=4u l=6.57u m=1 b=0
.ends
"""

# Lines in the form that signoff sim prints at the cold low crossing
PRINTED = dict(line.split(": ", 1) for line in (CASES / "signoff_sim_slow_cold.txt").read_text().splitlines())
SPARAM  = PRINTED["sparam slow temp=-40.0"]
OP      = PRINTED["op slow temp=-40.0"]
TWIN    = OP.replace("supply_ma=4.1349", "supply_ma=4.9999")
COLD    = "slow temp=-40.0"

SPARAM_FIGURES = tuple(pair.partition("=")[0] for pair in SPARAM.split(", "))
OP_FIGURES     = tuple(pair.partition("=")[0] for pair in OP.split(", "))

# Lines as signoff sim prints them for the supply rejection study
PSRR = """psrr tt mismatch: psrr_db=42.288..46.256(sigma 0.9), psrr_p_db=24.1..24.7(sigma 0.1)
psrr tt: psrr_db=44.244, psrr_p_db=24.4, psrr_n_db=23.839, sink_sensitivity_pct_per_v=8.6147, psrr_sweep_min_db=13.627, psrr_sweep_worst_mhz=100
psrr slow: psrr_db=51.258, psrr_p_db=26.958, psrr_n_db=26.594, sink_sensitivity_pct_per_v=9.4468, psrr_sweep_min_db=17.16, psrr_sweep_worst_mhz=100
row psrr, met on the schematic: 42.28808 dB (at least 25) at tt sample 12; 30 values from 42.288 to 46.256
"""
PSRR_FIGURES = ("psrr_db", "psrr_p_db", "psrr_n_db", "sink_sensitivity_pct_per_v", "psrr_sweep_min_db",
                "psrr_sweep_worst_mhz")


HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, bench, body):
    path = tmp_path / study.SPEC.format(bench=bench) / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + body)
    return tmp_path


def printed(*lines):
    return "\n".join(lines) + "\nrow gain_p, met on the schematic: 2.576382 dB (at least -3) at slow temp=-40.0\n"


# --------------------------------------------------------------------------
# Commands
# --------------------------------------------------------------------------

def test_signoff_exit_other_than_0_or_1_is_refused(tmp_path):
    assert study.run("exit 1", tmp_path, accepted=(0, 1)) == ""
    with pytest.raises(CheckError, match="echo failed in .*: crashed"):
        study.run("echo crashed; exit 2", tmp_path, accepted=(0, 1))


def test_an_existing_work_folder_is_refused(tmp_path, capsys):
    assert study.run_attempts(["--work", str(tmp_path)], "sizing", "", [], None, "") is None
    assert capsys.readouterr().err.startswith(f"error: {tmp_path} exists")

# --------------------------------------------------------------------------
# Netlist edits
# --------------------------------------------------------------------------

def test_edit_replaces_and_drops_instances():
    edited = study.edit(NETLIST, {"XM6A": "XM6A DP G6 VSS VSS sg13_lv_nmos w=68u l=0.13u ng=34 m=1"}, ("XM6B",))
    assert "w=68u" in edited and "XM6B" not in edited and "XRLP" in edited and edited.endswith(".ends\n")


@pytest.mark.parametrize("replaced, dropped", [({"XM6C": "XM6C DP G6 VSS VSS sg13_lv_nmos"}, ()), ({}, ("XM6C",))],
                         ids=["replaced", "dropped"])
def test_edit_of_a_missing_instance_is_refused(replaced, dropped):
    with pytest.raises(CheckError, match="holds 0 instances named XM6C, not 1"):
        study.edit(NETLIST, replaced, dropped)


def test_edit_of_a_doubled_instance_is_refused():
    with pytest.raises(CheckError, match="holds 2 instances named XM6A, not 1"):
        study.edit(NETLIST + "XM6A DP G6 VSS VSS sg13_lv_nmos\n", {}, ("XM6A",))

# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["asked first", "twin first"])
def test_the_asked_line_is_taken_when_its_supply_twin_is_printed(order):
    lines = [f"op {COLD}: {OP}", f"op {COLD} vdd=1.14: {TWIN}"]
    text = printed(*(lines if order == "asked first" else lines[::-1]))
    assert study.printed_figures(text, "op", COLD, OP_FIGURES)["supply_ma"] == 4.1349
    assert study.printed_figures(text, "op", f"{COLD} vdd=1.14", OP_FIGURES)["supply_ma"] == 4.9999


def test_only_the_named_figures_are_returned():
    read = study.printed_figures(printed(f"op {COLD}: {OP}"), "op", COLD, ("tail_vce_v", "supply_ma"))
    assert read == {"tail_vce_v": 0.43308, "supply_ma": 4.1349}


def test_missing_figure_is_refused():
    text = printed(f"op {COLD}: {OP.replace('headroom_m9s_v=0.12318, ', '')}")
    with pytest.raises(CheckError, match="printed no headroom_m9s_v on the op line at slow temp=-40.0"):
        study.printed_figures(text, "op", COLD, OP_FIGURES)


@pytest.mark.parametrize("line, message",
                         [(f"op {COLD}: {OP.replace('=0.43308', '=0.43x08')}", "tail_vce_v as '0.43x08'.*no number"),
                          (f"op {COLD}: {OP.replace('tail_vce_v=', 'tail_vce_v ')}", "no 'name=number' pair"),
                          (f"op {COLD}: {OP.replace('=0.43308', '=')}", "tail_vce_v as ''.*no number"),
                          (f"op {COLD}: {OP}, supply_ma=4.2", "printed supply_ma twice"),
                          (f"op {COLD} {OP}", "printed 0 op lines at slow temp=-40.0, not 1"),
                          (f"op {COLD}: {OP}\nop {COLD}: {OP}", "printed 2 op lines"),
                          (f"op {COLD}: {OP.replace(', qref_vce_v', ',qref_vce_v')}",
                           "tail_vce_v as '0.43308,qref_vce_v=0.37731'.*no number"),
                          (f"op {COLD}: {OP.replace('tail_vce_v=', 'tail vce_v=')}", "no 'name=number' pair"),
                          (f"op {COLD}: {OP.replace('=0.43308', '=.43308')}", "tail_vce_v as '.43308'.*no number"),
                          (f"op {COLD}: {OP.replace('=0.43308', '=nan')}", "tail_vce_v as 'nan'.*no number")],
                         ids=["letter", "no equals", "no value", "twice", "no colon", "doubled line", "no space",
                              "spaced name", "no leading digit", "not a number"])
def test_garbled_line_is_refused(line, message):
    with pytest.raises(CheckError, match=message):
        study.printed_figures(printed(line), "op", COLD, OP_FIGURES)


def test_missing_crossing_line_is_refused():
    with pytest.raises(CheckError, match="printed 0 sparam lines at slow temp=-40.0"):
        study.printed_figures(printed(f"op {COLD}: {OP}"), "sparam", COLD, SPARAM_FIGURES)


def test_psrr_corner_without_its_line_is_refused():
    with pytest.raises(CheckError, match="printed 0 psrr lines at fast, not 1"):
        study.printed_figures(PSRR, "psrr", "fast", PSRR_FIGURES)


def test_psrr_missing_figure_is_refused():
    with pytest.raises(CheckError, match="printed no psrr_n_db on the psrr line at tt"):
        study.printed_figures(PSRR.replace("psrr_n_db=23.839, ", ""), "psrr", "tt", PSRR_FIGURES)


def test_psrr_garbled_figure_is_refused():
    with pytest.raises(CheckError, match="printed psrr_db as '44.2x4' on the psrr line at tt, which is no number"):
        study.printed_figures(PSRR.replace("psrr_db=44.244", "psrr_db=44.2x4"), "psrr", "tt", PSRR_FIGURES)

# --------------------------------------------------------------------------
# Sign-off tables
# --------------------------------------------------------------------------

@pytest.mark.parametrize("body", ["gain_p_mismatch,slow sample 1,-0.95,dB,schematic\n"
                                  "gain_n_mismatch,slow sample 1,0.40,dB,schematic\n",
                                  "gain_n_mismatch,slow sample 1,0.40,dB,schematic\n"
                                  "gain_p_mismatch,slow sample 1,-0.95,dB,schematic\n"], ids=["first", "last"])
def test_worst_takes_the_least_in_either_order(tmp_path, body):
    folder = table(tmp_path, "sparam", body + "gain_p,slow,-2.0,dB,schematic\n")
    assert study.worst(folder, "sparam", ("gain_p_mismatch", "gain_n_mismatch"), min) == -0.95


@pytest.mark.parametrize("body", ["supply_current_hot,fast sample 1,5.68,mA,schematic\n"
                                  "supply_current_mismatch,fast sample 1,5.58,mA,schematic\n",
                                  "supply_current_mismatch,fast sample 1,5.58,mA,schematic\n"
                                  "supply_current_hot,fast sample 1,5.68,mA,schematic\n"], ids=["first", "last"])
def test_worst_takes_the_greatest_in_either_order(tmp_path, body):
    folder = table(tmp_path, "op", body)
    assert study.worst(folder, "op", ("supply_current_mismatch", "supply_current_hot"), max) == 5.68


def test_worst_of_rows_not_in_the_table_is_refused(tmp_path):
    folder = table(tmp_path, "op", "supply_current,fast,5.30,mA,schematic\n")
    with pytest.raises(CheckError, match="holds no value of supply_current_hot"):
        study.worst(folder, "op", ("supply_current_hot",), max)


def test_garbled_value_is_refused(tmp_path):
    folder = table(tmp_path, "op", "supply_current_hot,fast sample 1,5.6x,mA,schematic\n")
    with pytest.raises(CheckError, match="is no number"):
        study.worst(folder, "op", ("supply_current_hot",), max)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        study.worst(tmp_path, "op", ("supply_current_hot",), max)


def test_value_at_a_corner_is_read_once(tmp_path):
    folder = table(tmp_path, "op", "supply_current,tt,4.27,mA,schematic\nsupply_current,fast,5.30,mA,schematic\n")
    assert study.at_corner(folder, "op", "supply_current", "fast") == 5.30
    with pytest.raises(CheckError, match="holds 0 values of supply_current at slow, not 1"):
        study.at_corner(folder, "op", "supply_current", "slow")

# --------------------------------------------------------------------------
# Printed ranges
# --------------------------------------------------------------------------

RANGES = ("sparam slow mismatch: s11_max_db=-12.614..-12.262(sigma 0.0956), s21_min_db=-0.46357..1.1457(sigma 0.361)\n"
          "sparam slow: s11_max_db=-12.479, s21_min_db=0.31529\n")


def test_range_of_a_mismatch_line_is_read():
    assert study.printed_range(RANGES, "sparam", "slow", "s11_max_db") == (-12.614, -12.262)
    assert study.printed_range(RANGES, "sparam", "slow", "s21_min_db") == (-0.46357, 1.1457)


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 sparam mismatch lines at slow, not 1"),
    (RANGES + RANGES, "printed 2 sparam mismatch lines at slow, not 1"),
    (RANGES.replace("s11_max_db=-12.614", "xs11_max_db=-12.614"), "printed 0 ranges of s11_max_db"),
    (RANGES.replace("-12.614..-12.262", "-12.6x4..-12.262"), "printed 0 ranges of s11_max_db"),
    (RANGES.replace("-12.614..-12.262", "-12.262..-12.614"), "range from -12.262 down to -12.614"),
], ids=["missing", "twice", "other name", "garbled", "reversed"])
def test_range_that_cannot_be_read_is_refused(text, message):
    with pytest.raises(CheckError, match=message):
        study.printed_range(text, "sparam", "slow", "s11_max_db")
