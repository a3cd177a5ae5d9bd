# --------------------------------------------------------------------------
# test_cascode_mirror.py
# cascode_mirror parameters, netlist, centroids and hand check
# --------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from sunweave.checks import mirror
from sunweave.parameters import ParameterError
from sunweave.pattern import centroid
from sunweave.primitives import cascode_mirror

from conftest import CASES, ROOT, klayout_group, read_drawn

SCRIPT    = ROOT / "cells" / "cascode_mirror" / "layout.py"
DEMO      = ROOT / "cells" / "cascode_mirror" / "demo.toml"
COMMITTED = ROOT / "cells" / "cascode_mirror" / "cascode_mirror.spice"
GRID      = 0.005

DEMO_VALUES = dict(w=8, l=3.0, ratio=4, cascode_w=20, cascode_l=0.5, fingers=2, cascode_fingers=4)


def demo(**changes):
    return dict(DEMO_VALUES, **changes)


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_demo_is_the_bias_mirror(kit):
    mirror = cascode_mirror.parameters(kit, **demo())
    assert mirror.counts == {"R": 1, "O": 4}
    assert mirror.finger_width == 4 and mirror.cascode_finger_width == 5
    assert mirror.pieces == (1, 2)


@pytest.mark.parametrize("changes, message", [
    (dict(ratio=0), "ratio must be at least 1"),
    (dict(references=0), "references must be at least 1"),
    (dict(ratio=1, references=1), "cannot share one centroid"),
    (dict(ratio=3, references=1), "cannot share one centroid"),
    (dict(fingers=3, w=6), "is odd"),
    (dict(cascode_fingers=8, cascode_w=40.004), "off the 5 nm grid"),
    (dict(cascode_fingers=2, cascode_w=40), "wider than the PCell"),
    (dict(w=2, fingers=2), "Metal2 tracks need"),
    (dict(dummies=0), "dummies must be at least 1"),
])
def test_impossible_parameters_are_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=message) as error:
        cascode_mirror.parameters(kit, **demo(**changes))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name, value", [
    ("w", "four"), ("l", "1 parsec"), ("l", 0.1), ("cascode_l", "0.5v"), ("ratio", 4.5), ("ratio", "four"),
    ("resistor_w", 0.3), ("resistor_l", "long"),
])
def test_garbled_parameter_is_refused(kit, name, value):
    with pytest.raises(ParameterError) as error:
        cascode_mirror.parameters(kit, **demo(**{name: value}))
    assert "\n" not in str(error.value)


def test_demo_table_must_name_every_parameter():
    with pytest.raises(ParameterError, match="give no ratio"):
        cascode_mirror.demo_parameters({key: value for key, value in DEMO_VALUES.items() if key != "ratio"})
    with pytest.raises(ParameterError, match="unknown keys: fingerz"):
        cascode_mirror.demo_parameters(dict(DEMO_VALUES, fingerz=2))
    with pytest.raises(ParameterError, match="give no ring_width, ring_gap"):
        cascode_mirror.demo_parameters(DEMO_VALUES, ring=True)


# --------------------------------------------------------------------------
# Placement pattern
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, references", [(4, 1), (3, 2), (2, 3), (1, 2)])
def test_pattern_centroids_coincide(kit, ratio, references):
    mirror = cascode_mirror.parameters(kit, **demo(ratio=ratio, references=references))
    row = mirror.pattern()
    assert row.count("R") == references and row.count("O") == ratio * references
    assert row[0] == row[-1] == "X"
    assert abs(centroid(row, "R", 10.01) - centroid(row, "O", 10.01)) <= GRID


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_netlist_has_every_unit(kit):
    lines = cascode_mirror.netlist(cascode_mirror.parameters(kit, **demo())).splitlines()
    assert lines[0] == ".subckt cascode_mirror IREF OUT VSS" and lines[-1] == ".ends"
    assert sum(line.startswith("XMR") for line in lines) == 1
    assert sum(line.startswith("XMO") for line in lines) == 4
    assert sum(line.startswith("XCR") for line in lines) == 2
    assert sum(line.startswith("XCO") for line in lines) == 8
    assert sum(line.startswith("XRB IREF GATE VSS rppd") for line in lines) == 1
    assert all(" m=" not in line for line in lines)


def test_committed_netlist_is_the_demo(kit):
    with open(DEMO, "rb") as handle:
        values = tomllib.load(handle)
    text = cascode_mirror.netlist(cascode_mirror.parameters(kit, **cascode_mirror.demo_parameters(values)))
    assert COMMITTED.read_text().split("\n", 2)[2] == text


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

def link_centroids(layout, top):
    """Mean x of the Via1 cuts on each unit's labelled source link, by unit kind."""
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    via1 = db.Region(top.begin_shapes_rec(layout.layer(19, 0)))
    places = {"R": [], "O": []}
    for shape in top.shapes(layout.layer(10, 25)).each():
        name = shape.text.string
        if name[:2] not in ("SR", "SO"):
            continue
        point = shape.text.trans.disp
        links = [polygon for polygon in metal2.each() if polygon.inside(point)]
        assert len(links) == 1, f"label {name} lies on {len(links)} Metal2 shapes"
        cuts = via1 & db.Region(links[0])
        assert cuts.count() >= 2, f"link {name} holds {cuts.count()} Via1 cuts"
        places[name[1]] += [polygon.bbox().center().x * layout.dbu for polygon in cuts.each()]
    return {kind: sum(xs) / len(xs) for kind, xs in places.items() if xs}


DRAWN = [
    ("mirror_ratio4_ref1.toml", 1, 4),
    ("mirror_ratio3_ref2.toml", 2, 6),
]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {case: (SCRIPT, CASES / case, "mirror.gds") for case, _, _ in DRAWN}
    return klayout_group(tmp_path_factory.mktemp("mirror"), cases)


@pytest.mark.parametrize("case, references, outputs", DRAWN)
def test_drawn_centroids_coincide(layouts, case, references, outputs):
    layout, top = read_drawn(*layouts[case])
    labels = [shape.text.string for shape in top.shapes(layout.layer(10, 25)).each()]
    assert sum(label.startswith("SR") for label in labels) == references
    assert sum(label.startswith("SO") for label in labels) == outputs
    found = link_centroids(layout, top)
    assert abs(found["R"] - found["O"]) <= GRID


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

@pytest.mark.parametrize("measured, expected", [
    (0.1, True),
    (0.1 * 1.5 * 0.999, True),
    (0.1 * 1.5 * 1.001, False),
    (0.1 / 1.5 * 1.001, True),
    (0.1 / 1.5 * 0.999, False),
    (0.2, False),
    (0.05, False),
])
def test_band_edges(measured, expected):
    assert mirror.judge(measured, 0.1) is expected


def test_zero_estimate_never_passes():
    assert mirror.judge(0.0, 0.0) is False


def test_estimate_of_the_tt_run():
    figures = mirror.read_figures(CASES / "mirror_tt.log")
    assert mirror.estimate_pct(figures) == pytest.approx(3.5129012510 * 0.067490534635 / 200.2468002 * 100)


@pytest.mark.parametrize("log, status", [
    ("mirror_tt.log", 0),
    ("mirror_inside_band.log", 0),
    ("mirror_above_band.log", 1),
    ("mirror_below_band.log", 1),
])
def test_log_against_band(capsys, log, status):
    assert mirror.main([str(CASES / log)]) == status
    assert ("PASS" if status == 0 else "FAIL") in capsys.readouterr().out


def test_one_log_outside_fails_the_set(capsys):
    assert mirror.main([str(CASES / "mirror_tt.log"), str(CASES / "mirror_above_band.log")]) == 1


@pytest.mark.parametrize("log, message", [
    ("mirror_truncated.log", "out_conductance_us as '3.51', which is no complete number"),
    ("mirror_no_conductance.log", "has no figure out_conductance_us"),
    ("mirror_garbled.log", "vds_difference_v as '6.749O534635e-02'"),
    ("mirror_error.log", "reports an ngspice error"),
    ("mirror_negative.log", "out_current_ua as -200.24680021, which is negative"),
    ("missing.log", "cannot be read"),
])
def test_bad_log_fails(capsys, log, message):
    assert mirror.main([str(CASES / log)]) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
