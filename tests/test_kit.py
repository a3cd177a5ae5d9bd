# --------------------------------------------------------------------------
# test_kit.py
# Kit access and its failures
# --------------------------------------------------------------------------

import pytest

from sunweave.kit import Kit, KitError

from conftest import CASES, ROOT, klayout

SCRIPT = ROOT / "cells" / "diff_pair" / "layout.py"
DEMO   = ROOT / "cells" / "diff_pair" / "demo.toml"


def test_layers_come_from_the_layer_map(kit):
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("Activ") == (1, 0)
    with pytest.raises(KitError, match="not in the kit's layer map"):
        kit.layer("Metal9")


def test_rules_come_from_the_rule_table(kit):
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.rule("grid") == pytest.approx(0.005)
    assert kit.length("nmos_minL") == pytest.approx(0.13)
    assert kit.length("rppd_maxL") == pytest.approx(1000)
    assert kit.count("nmos_maxNG") == 100 and kit.count("pmos_maxNG") == 100
    with pytest.raises(KitError, match="not in the kit's rule table"):
        kit.rule("M1_zz")
    with pytest.raises(KitError, match="not a number"):
        kit.rule("techName")
    with pytest.raises(KitError, match="not a length such as '0.13u'"):
        kit.length("grid")
    with pytest.raises(KitError, match="not a whole number"):
        kit.count("nmos_minL")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        Kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_missing_kit_file_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "pdk_without_files"))
    with pytest.raises(KitError, match="kit file libs.tech/klayout/tech/sg13g2.lyp is missing"):
        Kit()


def test_pcell_without_library_fails(kit):
    with pytest.raises(KitError, match="PCell library SG13_dev is not loaded"):
        kit.pcell(kit.new_layout(), "nmos", w="1u", l="0.13u", ng="1")


@pytest.mark.parametrize("variables, klayout_path, message", [
    ({"kit": "nokit"}, True, "error: kit nokit is not installed under PDK_ROOT"),
    ({}, False, "error: PCell library SG13_dev is not loaded"),
])
def test_layout_script_fails_in_one_line(tmp_path, variables, klayout_path, message):
    output = tmp_path / "pair.gds"
    run = klayout(SCRIPT, dict(variables, demo=DEMO, output=output), klayout_path=klayout_path)
    assert run.returncode != 0
    assert run.stderr.strip().startswith(message), run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []
