# --------------------------------------------------------------------------
# test_sizing_study.py
# Attempts and readers of the balun sizing study
# --------------------------------------------------------------------------

import importlib.util

import pytest

from sunweave.checks.figures import CheckError
from sunweave.study import NETLIST, edit

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "studies" / "sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, bench, body):
    path = tmp_path / sizing.SPEC.format(bench=bench) / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + body)
    return tmp_path


# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def test_every_attempt_edits_the_committed_netlist():
    text = (ROOT / NETLIST).read_text()
    for _, _, replaced, dropped in sizing.ATTEMPTS:
        edit(text, replaced, dropped)

# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("body", ["gain_p_mismatch,slow sample 1,-0.95,dB,schematic\n"
                                  "gain_n_mismatch,slow sample 1,0.40,dB,schematic\n",
                                  "gain_n_mismatch,slow sample 1,0.40,dB,schematic\n"
                                  "gain_p_mismatch,slow sample 1,-0.95,dB,schematic\n"], ids=["first", "last"])
def test_worst_takes_the_least_in_either_order(tmp_path, body):
    folder = table(tmp_path, "sparam", body + "gain_p,slow,-2.0,dB,schematic\n")
    assert sizing.worst(folder, "sparam", ("gain_p_mismatch", "gain_n_mismatch"), min) == -0.95


@pytest.mark.parametrize("body", ["supply_current_hot,fast sample 1,5.68,mA,schematic\n"
                                  "supply_current_mismatch,fast sample 1,5.58,mA,schematic\n",
                                  "supply_current_mismatch,fast sample 1,5.58,mA,schematic\n"
                                  "supply_current_hot,fast sample 1,5.68,mA,schematic\n"], ids=["first", "last"])
def test_worst_takes_the_greatest_in_either_order(tmp_path, body):
    folder = table(tmp_path, "op", body)
    assert sizing.worst(folder, "op", ("supply_current_mismatch", "supply_current_hot"), max) == 5.68


def test_worst_of_rows_not_in_the_table_is_refused(tmp_path):
    folder = table(tmp_path, "op", "supply_current,fast,5.30,mA,schematic\n")
    with pytest.raises(CheckError, match="holds no value of supply_current_hot"):
        sizing.worst(folder, "op", ("supply_current_hot",), max)


def test_garbled_value_is_refused(tmp_path):
    folder = table(tmp_path, "op", "supply_current_hot,fast sample 1,5.6x,mA,schematic\n")
    with pytest.raises(CheckError, match="is no number"):
        sizing.worst(folder, "op", ("supply_current_hot",), max)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        sizing.worst(tmp_path, "op", ("supply_current_hot",), max)


def test_value_at_a_corner_is_read_once(tmp_path):
    folder = table(tmp_path, "op", "supply_current,tt,4.27,mA,schematic\nsupply_current,fast,5.30,mA,schematic\n")
    assert sizing.at_corner(folder, "op", "supply_current", "fast") == 5.30
    with pytest.raises(CheckError, match="holds 0 values of supply_current at slow, not 1"):
        sizing.at_corner(folder, "op", "supply_current", "slow")


PRINTED = "op fast mismatch: supply_ma=4.9..5.6(sigma 0.12), common_source_ma={low}..{high}(sigma {sigma})\n"


def test_spread_is_sigma_over_the_middle_of_the_range():
    assert sizing.spread(PRINTED.format(low="1.0", high="1.4", sigma="0.06")) == pytest.approx(5.0)


@pytest.mark.parametrize("text", ["", PRINTED.format(low="1.0", high="1.4", sigma="0.06") * 2,
                                  PRINTED.format(low="1.4", high="1.0", sigma="0.06")],
                         ids=["missing", "twice", "reversed"])
def test_spread_that_cannot_be_read_is_refused(text):
    with pytest.raises(CheckError):
        sizing.spread(text)
