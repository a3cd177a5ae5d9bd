# --------------------------------------------------------------------------
# test_pelgrom.py
# Pair offset hand check
# --------------------------------------------------------------------------

import pytest

from sunweave.checks import pair
from sunweave.kit import Kit

from conftest import CASES, ROOT

DEMO = ROOT / "cells" / "diff_pair" / "demo.toml"


def models():
    return Kit().root / pair.MISMATCH_LIBRARY


def test_estimate_of_the_balun_pair():
    threshold = pair.read_parameter(models(), pair.THRESHOLD_PARAMETER)
    assert threshold == pytest.approx(0.0039)
    assert pair.pair_offset_sigma_mv(threshold, 80, 0.13) == pytest.approx(1.710, abs=0.001)


def test_estimate_scales_with_area():
    small = pair.pair_offset_sigma_mv(0.0039, 20, 0.13)
    large = pair.pair_offset_sigma_mv(0.0039, 80, 0.13)
    assert small == pytest.approx(2 * large)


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
    assert pair.judge(1.71 * factor, 1.71) is expected


def run(report, models_path=None, demo=DEMO):
    return pair.main([str(report), str(demo), "--models", str(models_path or models())])


def test_report_within_band_passes(capsys):
    assert run(CASES / "report_pair.json") == 0
    assert "ratio             = 0.871" in capsys.readouterr().out


@pytest.mark.parametrize("report, message", [
    ("report_truncated.json", "is not JSON"),
    ("report_no_offset.json", "has no figure spec.pair_offset"),
    ("report_negative.json", "no positive number"),
    ("missing.json", "cannot be read"),
])
def test_bad_report_fails(capsys, report, message):
    assert run(CASES / report) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("library, message", [
    ("mismatch_garbled.lib", "which is no number"),
    ("mismatch_twice.lib", "2 lines for"),
    ("missing.lib", "cannot be read"),
])
def test_bad_model_file_fails(capsys, library, message):
    assert run(CASES / "report_pair.json", CASES / library) == 2
    assert message in capsys.readouterr().err


def test_missing_demo_fails(capsys):
    assert run(CASES / "report_pair.json", demo=CASES / "missing.toml") == 2
    assert "give no w and l" in capsys.readouterr().err


def test_sigma_far_from_estimate_fails(capsys):
    assert run(CASES / "report_double.json") == 1
    assert "FAIL" in capsys.readouterr().out
