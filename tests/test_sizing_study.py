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

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def test_every_attempt_edits_the_committed_netlist():
    text = (ROOT / NETLIST).read_text()
    for _, _, replaced, dropped in sizing.ATTEMPTS:
        edit(text, replaced, dropped)

# --------------------------------------------------------------------------
# Spread
# --------------------------------------------------------------------------

PRINTED = "op fast mismatch: supply_ma=4.9..5.6(sigma 0.12), common_source_ma={low}..{high}(sigma {sigma})\n"


def test_spread_is_sigma_over_the_middle_of_the_range():
    assert sizing.spread(PRINTED.format(low="1.0", high="1.4", sigma="0.06")) == pytest.approx(5.0)


@pytest.mark.parametrize("text", ["", PRINTED.format(low="1.0", high="1.4", sigma="0.06") * 2,
                                  PRINTED.format(low="1.4", high="1.0", sigma="0.06")],
                         ids=["missing", "twice", "reversed"])
def test_spread_that_cannot_be_read_is_refused(text):
    with pytest.raises(CheckError):
        sizing.spread(text)
