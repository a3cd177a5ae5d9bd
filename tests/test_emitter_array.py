# --------------------------------------------------------------------------
# test_emitter_array.py
# emitter_array parameters, placement and its hand check
# --------------------------------------------------------------------------

import shutil

import pytest

from sunweave.checks import emitters
from sunweave.kit import Kit
from sunweave.parameters import ParameterError
from sunweave.pattern import centroid, row_pattern
from sunweave.primitives import emitter_array

from conftest import CASES, ROOT, klayout_group, port_cuts, read_drawn

SCRIPT = ROOT / "cells" / "emitter_array" / "layout.py"
DEMO   = ROOT / "cells" / "emitter_array" / "demo.toml"
LOGS   = CASES / "emitters_logs"
GRID   = 0.005
PITCH  = 6.7


def demo_array(kit, **changes):
    values = dict(ratio=8, resistor_w=2, resistor_l=1.2)
    values.update(changes)
    return emitter_array.parameters(kit, **values)


# --------------------------------------------------------------------------
# Parameters and netlist
# --------------------------------------------------------------------------

def test_demo_is_the_balun_tail(kit):
    array = demo_array(kit)
    row = array.pattern()
    assert row.count("R") == 1 and row.count("O") == 8 and row[0] == row[-1] == "X"
    assert array.follower.finger_width == 4 and array.source.finger_width == 4


@pytest.mark.parametrize("outputs", [2, 4, 8, 16])
@pytest.mark.parametrize("reference_first", [True, False])
def test_pattern_centroids_coincide(outputs, reference_first):
    counts = {"R": 1, "O": outputs} if reference_first else {"O": outputs, "R": 1}
    row = row_pattern(counts, dummies=1)
    assert abs(centroid(row, "R", PITCH) - centroid(row, "O", PITCH)) <= GRID
    assert row.count("R") == 1 and row.count("O") == outputs


@pytest.mark.parametrize("references, outputs", [(1, 8), (2, 16), (4, 32), (3, 24)])
def test_references_share_the_outputs_centroid(kit, references, outputs):
    row = demo_array(kit, references=references).pattern()
    assert row.count("R") == references and row.count("O") == outputs
    assert abs(centroid(row, "R", PITCH) - centroid(row, "O", PITCH)) <= GRID


@pytest.mark.parametrize("ratio, references, message", [
    (7, 1, "cannot share one centroid"),
    (1, 1, "cannot share one centroid"),
    (3, 3, "cannot share one centroid"),
    (0, 1, "at least 1"),
    (8, 0, "at least 1"),
    (2.5, 1, "whole number"),
])
def test_impossible_unit_count_is_refused(kit, ratio, references, message):
    with pytest.raises(ParameterError, match=message):
        demo_array(kit, ratio=ratio, references=references)


@pytest.mark.parametrize("name, value, message", [
    ("ratio", "eight", "whole number"),
    ("references", "two", "whole number"),
    ("resistor_l", "1.2 parsecs", "must be a length"),
    ("resistor_w", 0.495, "at least 0.5"),
    ("resistor_l", 1.202, "off the 5 nm grid"),
    ("dummies", -1, "at least 0"),
    ("follower_w", "wide", "must be a length"),
    ("follower_w", 8, "that its source and drain buses need"),
    ("source_w", 44, "wider than the PCell"),
    ("source_fingers", 3, "off the 5 nm grid"),
    ("follower_l", 0.1, "at least 0.13"),
])
def test_garbled_parameter_is_refused(kit, name, value, message):
    with pytest.raises(ParameterError, match=message):
        demo_array(kit, **{name: value})


def test_netlist_has_every_unit(kit):
    lines = emitter_array.netlist(demo_array(kit)).splitlines()
    assert lines[0] == ".subckt emitter_array IREF C BASE VBP VDD VSS" and lines[-1] == ".ends"
    assert sum(line.startswith("XQOUT") for line in lines) == 8
    assert sum(line.startswith("XROUT") for line in lines) == 8
    assert sum(line.startswith("XQDUMMY") for line in lines) == 2
    assert "XQREF1 IREF BASE EREF1 VSS npn13G2 Nx=1" in lines
    assert "XFOLLOWER VSS IREF BASE BASE sg13_lv_pmos w=32u l=0.13u ng=8" in lines
    assert "XSOURCE BASE VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4" in lines
    assert all(" m=" not in line for line in lines)


def test_netlist_numbers_several_references(kit):
    lines = emitter_array.netlist(demo_array(kit, references=2)).splitlines()
    assert sum(line.startswith("XQOUT") for line in lines) == 16
    assert "XQREF1 IREF BASE EREF1 VSS npn13G2 Nx=1" in lines
    assert "XQREF2 IREF BASE EREF2 VSS npn13G2 Nx=1" in lines


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

DRAWN = [
    ("emitters_ratio2_ref1.toml", 2),
    ("emitters_ratio6_ref1.toml", 6),
    ("emitters_ratio4_ref2.toml", 4),
]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {case: (SCRIPT, CASES / case, "emitters.gds") for case, _ in DRAWN}
    return klayout_group(tmp_path_factory.mktemp("emitters"), cases)


@pytest.mark.parametrize("case, ratio", DRAWN)
def test_drawn_centroids_coincide(layouts, case, ratio):
    layout, top = read_drawn(*layouts[case])
    reference, reference_cuts = port_cuts(layout, top, "IREF", 30, 29)
    tail, tail_cuts = port_cuts(layout, top, "C", 30, 29)
    assert abs(reference - tail) <= GRID
    assert tail_cuts == ratio * reference_cuts


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def models():
    return Kit().root / emitters.HBT_LIBRARY


def spec_folder(tmp_path, replaced=None, missing=None):
    """A signoff spec folder from the case logs, one run swapped or left out."""
    runs = [(emitters.PLAIN, corner) for corner in emitters.CORNERS]
    runs += [(emitters.COMPENSATED, corner) for corner in (*emitters.CORNERS, *emitters.CROSSINGS)]
    for bench, corner in runs:
        if (bench, corner) == missing:
            continue
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        source = LOGS / f"{bench}_{corner}.txt"
        if replaced and replaced[0] == (bench, corner):
            source = LOGS / replaced[1]
        shutil.copy(source, folder / "run.log")
    return tmp_path / "spec"


def run(spec, model=None):
    return emitters.main([str(spec), str(DEMO), "--models", str(model or models())])


def test_model_of_one_emitter():
    model = emitters.read_model(models())
    assert model["vef"] == pytest.approx(189)
    assert model["re"] == pytest.approx(28.52)
    assert model["rth"] == pytest.approx(3260 * 4 ** 0.9)


def test_plain_estimate_is_the_base_current_share():
    assert emitters.plain_error_pct(8, 900) == pytest.approx(1.0)
    assert emitters.plain_error_pct(4, 250) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(0.43, 0.57), (0.57, 0.43)])
def test_compensated_estimate_follows_the_vce_difference_either_way(first, second):
    model = emitters.read_model(models())
    one = emitters.compensated_error_pct(model, 27, 175e-6, 0.84, 0.033, first, second)
    other = emitters.compensated_error_pct(model, 27, 175e-6, 0.84, 0.033, second, first)
    assert one == pytest.approx(other) and one > 0


@pytest.mark.parametrize("factor, expected", [
    (1.0, True),
    (1.5 * 0.999, True),
    (1.5 * 1.001, False),
    (1 / 1.5 * 1.001, True),
    (1 / 1.5 * 0.999, False),
    (2.0, False),
    (0.5, False),
])
def test_band_edges(factor, expected):
    assert emitters.judge(0.47 * factor, 0.47) is expected


def test_signed_off_runs_pass(tmp_path, capsys):
    assert run(spec_folder(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "PASS" in out and out.count("emitters_plain ") == 3 and out.count("emitters ") == 4


@pytest.mark.parametrize("bench, case", [
    ("emitters_plain", "emitters_plain_tt_high.txt"),
    ("emitters_plain", "emitters_plain_tt_low.txt"),
    ("emitters", "emitters_tt_high.txt"),
    ("emitters", "emitters_tt_low.txt"),
])
def test_error_just_past_the_band_fails(tmp_path, capsys, bench, case):
    assert run(spec_folder(tmp_path, replaced=((bench, "tt"), case))) == 1
    assert "FAIL 1 of 7" in capsys.readouterr().out


@pytest.mark.parametrize("bench, case, message", [
    ("emitters", "emitters_tt_truncated.txt", "prints ratio_error_pct 0 times"),
    ("emitters", "emitters_tt_garbled.txt", "which is no number"),
    ("emitters", "emitters_tt_twice.txt", "prints ratio_error_pct 2 times"),
    ("emitters", "emitters_tt_no_point.txt", "0 operating point lines"),
    ("emitters_plain", "emitters_plain_tt_nan.txt", "which is not finite"),
])
def test_bad_log_fails(tmp_path, capsys, bench, case, message):
    assert run(spec_folder(tmp_path, replaced=((bench, "tt"), case))) == 2
    err = capsys.readouterr().err
    assert message in err and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("missing", [("emitters", "slow_temp_-40_vdd_1.14"), ("emitters_plain", "fast")])
def test_missing_log_fails(tmp_path, capsys, missing):
    assert run(spec_folder(tmp_path, missing=missing)) == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("model, message", [
    ("emitters_model_garbled.lib", "no arithmetic"),
    ("missing.lib", "cannot be read"),
])
def test_bad_model_file_fails(tmp_path, capsys, model, message):
    assert run(spec_folder(tmp_path), CASES / model) == 2
    assert message in capsys.readouterr().err
