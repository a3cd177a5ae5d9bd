# --------------------------------------------------------------------------
# test_sink_run.py
# Inputs of the nmos sink runner
# --------------------------------------------------------------------------

import importlib.util

import pytest

from sunweave.checks.figures import CheckError

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sink_run", ROOT / "studies" / "sink_run.py")
sink_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sink_run)

DECK = "* sink.sch\n.lib cornerMOSlv.lib mos_tt\nVDD vdd 0 1.2\n.end\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_deck_loses_its_own_library(tmp_path):
    body = sink_run.deck_body(write(tmp_path, "sink.spice", DECK))
    assert body == ["* sink.sch", "VDD vdd 0 1.2", ".end"]


@pytest.mark.parametrize("text, message", [
    (DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ""), "holds '.lib cornerMOSlv.lib mos_tt' 0 times"),
    (DECK.replace("VDD", ".lib cornerMOSlv.lib mos_tt\nVDD"), "holds '.lib cornerMOSlv.lib mos_tt' 2 times"),
    (DECK.replace(".end\n", ""), "does not end in .end"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        sink_run.deck_body(write(tmp_path, "sink.spice", text))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        sink_run.deck_body(tmp_path / "sink.spice")


def test_locked_corners_are_read():
    names = [corner["name"] for corner in sink_run.read_corners(ROOT / "signoff" / "primitives.limits.toml")]
    assert names == ["tt", "slow", "fast"]


@pytest.mark.parametrize("text, message", [
    ("kind = 'analog'\n", "holds no"),
    ("[[corner]\nname = 'tt'\n", "cannot be read"),
])
def test_bad_corner_table_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        sink_run.read_corners(write(tmp_path, "limits.toml", text))


def test_runner_stops_on_a_missing_deck(tmp_path, capsys):
    status = sink_run.main([str(tmp_path / "sink.spice"), str(ROOT / "signoff" / "primitives.limits.toml"),
                            str(tmp_path / "runs")])
    assert status == 2
    error = capsys.readouterr().err
    assert "cannot be read" in error and len(error.strip().splitlines()) == 1


def test_unit_size_is_read_from_the_deck():
    body = ["* sink.sch", "XMREF G G GND GND sg13_lv_nmos w=8u l=1u ng=2 m=1", ".end"]
    assert sink_run.unit_size(body) == (8.0, 1.0)


@pytest.mark.parametrize("body", [
    ["* sink.sch", ".end"],
    ["XMREF G G GND GND sg13_lv_nmos w=8u l=1u ng=2", "XMREF G G GND GND sg13_lv_nmos w=4u l=1u ng=2"],
    ["XMREF G G GND GND sg13_lv_nmos ng=2"],
])
def test_deck_without_one_sized_unit_fails(body):
    with pytest.raises(CheckError, match="no single XMREF line"):
        sink_run.unit_size(body)
