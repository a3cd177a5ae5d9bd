# --------------------------------------------------------------------------
# test_tail_array_study.py
# Inputs and readers of the tail array study
# --------------------------------------------------------------------------

import importlib.util
import shutil

import pytest

from sunweave.checks.figures import CheckError

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("tail_array", ROOT / "studies" / "tail_array.py")
tail_array = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tail_array)

HEADER = "row,where,value,unit,netlist\n"
TYPICAL = 'emitter_match,"tt, sigma of 30 samples",{value},%,layout\n'
OTHERS = ('emitter_ratio,slow,0.11854,%,layout\n'
          'emitter_match,"slow temp=-40.0 vdd=1.14, sigma of 30 samples",1.6983,%,layout\n')


def table(tmp_path, body):
    path = tmp_path / tail_array.SPEC / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + body)
    return tmp_path


# --------------------------------------------------------------------------
# Sampled sigma
# --------------------------------------------------------------------------

@pytest.mark.parametrize("body", [OTHERS + TYPICAL.format(value="1.0206"), TYPICAL.format(value="1.0206") + OTHERS])
def test_typical_sigma_is_read_among_other_rows(tmp_path, body):
    assert tail_array.sigma_of(table(tmp_path, body)) == pytest.approx(1.0206)


@pytest.mark.parametrize("body, message", [
    (OTHERS, "holds 0 typical emitter_match rows"),
    (TYPICAL.format(value="1.02") + TYPICAL.format(value="1.05"), "holds 2 typical emitter_match rows"),
    (TYPICAL.format(value="1.0x"), "which is no number"),
    (TYPICAL.format(value="nan"), "which is no sigma"),
    (TYPICAL.format(value="0"), "which is no sigma"),
])
def test_bad_table_fails(tmp_path, body, message):
    with pytest.raises(CheckError, match=message):
        tail_array.sigma_of(table(tmp_path, body))


def test_missing_table_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        tail_array.sigma_of(tmp_path)


# --------------------------------------------------------------------------
# Demo parameters of an arrangement
# --------------------------------------------------------------------------

def test_units_are_replaced(tmp_path):
    demo = tmp_path / "demo.toml"
    shutil.copy(ROOT / tail_array.DEMO, demo)
    tail_array.set_units(demo, 2, 2.0, 9.2)
    text = demo.read_text()
    assert "references       = 2" in text
    assert "resistor_w       = 2.0" in text and "resistor_l       = 9.2" in text
    assert "ratio            = 8" in text


def test_demo_without_a_key_fails(tmp_path):
    demo = tmp_path / "demo.toml"
    shutil.copy(CASES / "emitters_no_ratio.toml", demo)
    demo.write_text(demo.read_text().replace("references       = 1\n", ""))
    with pytest.raises(CheckError, match="holds 0 lines for references"):
        tail_array.set_units(demo, 2, 2.0, 9.2)


# --------------------------------------------------------------------------
# Balun tail sigma as signoff sim prints it
# --------------------------------------------------------------------------

TAIL_LINE = ("tail tt mismatch: ratio_error_pct=0.31335..11.578(sigma 2.81), "
             "ratio_deviation_pct=-11.578..8.163(sigma {sigma}), vce_tail_v=0.41042..0.42446(sigma 0.00285)\n")


def test_tail_sigma_is_the_signed_one():
    text = "tail tt: ratio_error_pct=0.017419\n" + TAIL_LINE.format(sigma="4.55")
    assert tail_array.printed_sigma(text) == pytest.approx(4.55)


@pytest.mark.parametrize("text, message", [
    ("tail tt: ratio_error_pct=0.017419\n", "printed 0 sigmas"),
    (TAIL_LINE.format(sigma="4.55") * 2, "printed 2 sigmas"),
    (TAIL_LINE.format(sigma="0"), "which is no sigma"),
    (TAIL_LINE.replace("ratio_deviation_pct", "ratio_deviation"), "printed 0 sigmas"),
])
def test_tail_sigma_missing_or_garbled_fails(text, message):
    with pytest.raises(CheckError, match=message):
        tail_array.printed_sigma(text)
