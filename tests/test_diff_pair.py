# --------------------------------------------------------------------------
# test_diff_pair.py
# diff_pair parameters, netlist and drawn centroids
# --------------------------------------------------------------------------

import pytest

from sunweave.parameters import ParameterError
from sunweave.pattern import PatternError
from sunweave.primitives import diff_pair

from conftest import CASES, ROOT, klayout_group, port_cuts, read_drawn

SCRIPT = ROOT / "cells" / "diff_pair" / "layout.py"


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_demo_is_the_balun_pair(kit):
    pair = diff_pair.parameters(kit, 80, 0.13, 20)
    assert pair.widths == (80, 80) and pair.fingers == (20, 20) and pair.finger_width == 4


@pytest.mark.parametrize("fingers", [21, (20, 19), (19, 20)])
def test_odd_finger_count_is_refused(kit, fingers):
    with pytest.raises(ParameterError, match="is odd"):
        diff_pair.parameters(kit, 80, 0.13, fingers)


@pytest.mark.parametrize("fingers", [(10, 6), (6, 10)])
def test_two_odd_unit_counts_are_refused(kit, fingers):
    with pytest.raises(PatternError, match="cannot share one centroid"):
        diff_pair.parameters(kit, 4 * fingers[0], 0.13, fingers)


@pytest.mark.parametrize("w, fingers, message", [
    (80, 100, "that the drain and source buses need"),
    (80, 0, "at least 1"),
    (200, 20, "wider than the PCell"),
    (80.001, 20, "off the 5 nm grid"),
])
def test_impossible_finger_count_is_refused(kit, w, fingers, message):
    with pytest.raises(ParameterError, match=message):
        diff_pair.parameters(kit, w, 0.13, fingers)


@pytest.mark.parametrize("name, value", [("w", "eighty"), ("l", "0.13 parsecs"), ("l", 0.1), ("dummies", 0)])
def test_garbled_parameter_is_refused(kit, name, value):
    values = dict(w=80, l=0.13, fingers=20, dummies=1)
    values[name] = value
    with pytest.raises(ParameterError):
        diff_pair.parameters(kit, **values)


def test_netlist_has_every_unit(kit):
    text = diff_pair.netlist(diff_pair.parameters(kit, 80, 0.13, 20))
    lines = text.splitlines()
    assert lines[0] == ".subckt diff_pair D1 D2 G1 G2 S VSS" and lines[-1] == ".ends"
    assert sum(line.startswith("XA") for line in lines) == 10
    assert sum(line.startswith("XB") for line in lines) == 10
    assert sum(line.startswith("XD") for line in lines) == 2
    assert all(" m=" not in line for line in lines)


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

DRAWN = ["pair_fingers_8_16.toml", "pair_fingers_16_8.toml"]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {case: (SCRIPT, CASES / case, "pair.gds") for case in DRAWN}
    return klayout_group(tmp_path_factory.mktemp("pair"), cases)


@pytest.mark.parametrize("case", DRAWN)
def test_drawn_centroids_coincide(layouts, case):
    layout, top = read_drawn(*layouts[case])
    for first, second in (("D1", "D2"), ("G1", "G2")):
        assert abs(port_cuts(layout, top, first, 10, 19)[0] - port_cuts(layout, top, second, 10, 19)[0]) <= 0.005
