# --------------------------------------------------------------------------
# test_operating.py
# Balun operating-point post script and its hand check
# --------------------------------------------------------------------------

import re
from functools import partial

import pytest

from sunweave.checks import op
from sunweave.checks.figures import CheckError

import conftest
from conftest import CASES

TT = (CASES / "op_tt.txt").read_text()

# The typical case holds the values of the tt corner at 27 C and 1.2 V. Its
# branches out of VDD add up in mA as follows.
#   XM1                              1.291
#   XM6A..D and XM8A..D, 8 x 0.158   1.264
#   XM7 and XM9, 2 x 0.2494          0.4988
#   XQOUT1..8 collectors             1.3275
#     0.1659 + 0.1657 + 0.1661 + 0.1655 + 0.1663 + 0.1658 + 0.1662 + 0.1660
#   pmos sources                     0.3493
#     XMP0 0.0502, XMPQ 0.166, XMPB 0.05, XMPR1..3 3 x 0.0085,
#     XMPR6 0.038, XTAIL.XSOURCE 0.0196
#   sum of the branches              4.7306
# With IBIAS, 0.05 mA, the branch sum is 4.7806 mA, and the supply figure is
# 4.7306 + 0.05 = 4.7806 mA as well. The least headroom is that of the mirror
# output, 0.152 - 0.087 V, and the least tail Vce that of XQOUT5, whose
# emitter at 50.056 mV is the highest of the eight.
HAND = {
    "supply_ma":                 4.7806,
    "branch_sum_ma":             4.7806,
    "common_source_ma":          8 * 0.158,
    "headroom_m1_v":             0.412 - 0.148,
    "headroom_m2_v":             0.305 - 0.112,
    "headroom_m3_v":             0.287 - 0.098,
    "headroom_m4_v":             0.293 - 0.098,
    "headroom_m7_v":             0.340 - 0.121,
    "headroom_m9_v":             0.338 - 0.121,
    "headroom_m7s_v":            0.215 - 0.103,
    "headroom_m9s_v":            0.217 - 0.103,
    "headroom_m6_v":             0.264 - 0.115,
    "headroom_m8_v":             0.262 - 0.115,
    "headroom_mirror_out_v":     0.152 - 0.087,
    "headroom_mirror_cascode_v": 0.448 - 0.094,
    "headroom_mpq_v":            0.720 - 0.154,
    "headroom_min_v":            0.065,
    "tail_vce_v":                0.512 - 0.050056,
    "qref_vce_v":                0.302 - 0.0498,
}

# The printed figures carry seven digits.
PRINT_TOLERANCE = 1e-6

CURRENTS = re.compile(r"^(i\(vdd\)|i\(vibias\)|\S+\[ids\]|\S+\[ic\]) = ", re.MULTILINE)


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def line_of(name, text=TT):
    """The number of the line that gives name."""
    lines = [line for line, words in enumerate(text.splitlines(), 1) if words.split(" = ")[0] == name]
    assert len(lines) == 1, name
    return lines[0]


def replaced(*changes):
    """The typical case with the value of each given name replaced."""
    lines = TT.splitlines()
    for name, word in changes:
        lines[line_of(name) - 1] = f"{name} = {word}"
    return "\n".join(lines) + "\n"


def renamed(old, new):
    lines = TT.splitlines()
    lines[line_of(old) - 1] = lines[line_of(old) - 1].replace(old, new)
    return "\n".join(lines) + "\n"


def without(name):
    lines = TT.splitlines()
    del lines[line_of(name) - 1]
    return "\n".join(lines) + "\n"


def scaled(factor):
    """The typical case with every current scaled by factor."""
    lines = []
    for text in TT.splitlines():
        name, word = text.split(" = ")
        lines.append(f"{name} = {float(word) * factor:.6e}" if CURRENTS.match(text) else text)
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, text):
    return conftest.run_folder(tmp_path, "op.txt", text)


post    = partial(conftest.post, "sunweave.checks.op")
printed = partial(conftest.printed, names=op.FIGURES, form=r"[a-z0-9_]+ = [-+]?\d\.\d{6}e[-+]\d\d")
refused = partial(conftest.refused, kept={"op.txt"})


# --------------------------------------------------------------------------
# Bench names
# --------------------------------------------------------------------------

def test_typical_case_holds_every_bench_name_in_order():
    assert [line.split(" = ")[0] for line in TT.splitlines()] == op.NAMES
    assert len(op.NAMES) == 2 + 3 * (18 + 8) + 8 + 1 + 8 + 2


def test_branches_are_the_loads_the_pmos_sources_and_the_tail_collectors():
    assert len(op.BRANCHES) == len(set(op.BRANCHES)) == 11 + 8 + 8
    assert "@n.x1.xmpq.nsg13_lv_pmos[ids]" in op.BRANCHES
    assert "@n.x1.xpair.xa1.nsg13_lv_nmos[ids]" not in op.BRANCHES
    assert "@q.x1.xtail.xqout8.qnpn13g2[ic]" in op.BRANCHES


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def test_typical_case_gives_the_hand_figures(tmp_path):
    figures = printed(post(run_folder(tmp_path, TT)))
    assert figures == pytest.approx(HAND, rel=PRINT_TOLERANCE, abs=1e-12)
    assert figures["headroom_min_v"] == figures["headroom_mirror_out_v"]


def test_signoff_dir_names_the_run_folder(tmp_path):
    assert printed(post(folder=run_folder(tmp_path, TT))) == pytest.approx(HAND, rel=PRINT_TOLERANCE)


def test_tail_vce_is_the_least_of_eight_unequal_values():
    values = op.read_op(CASES / "op_tt.txt")
    vce = [values["v(x1.t)"] - values[f"v(x1.xtail.eout{output})"] for output in range(1, 9)]
    assert len(set(vce)) == 8
    assert op.figures(values, "tt")["tail_vce_v"] == min(vce) == vce[4]


@pytest.mark.parametrize("changes, least", [
    ((("@n.x1.xm1.nsg13_lv_nmos[vds]", "1.600000e-01"), ("@n.x1.xmpq.nsg13_lv_pmos[vds]", "1.750000e-01")),
     "headroom_m1_v"),
    ((("@n.x1.xmpq.nsg13_lv_pmos[vds]", "1.660000e-01"), ("@n.x1.xm1.nsg13_lv_nmos[vds]", "1.690000e-01")),
     "headroom_mpq_v"),
], ids=["first least, last next", "last least, first next"])
def test_least_headroom_first_or_last(tmp_path, changes, least):
    figures = printed(post(run_folder(tmp_path, replaced(*changes))))
    assert figures["headroom_m1_v"] != figures["headroom_mpq_v"]
    assert figures["headroom_min_v"] == figures[least] == pytest.approx(0.012, rel=PRINT_TOLERANCE)


@pytest.mark.parametrize("changes", [
    (("v(x1.xtail.eout1)", "5.210000e-02"), ("v(x1.xtail.eout8)", "5.110000e-02")),
    (("v(x1.xtail.eout8)", "5.210000e-02"), ("v(x1.xtail.eout1)", "5.110000e-02")),
], ids=["first least, last next", "last least, first next"])
def test_least_tail_vce_first_or_last(tmp_path, changes):
    figures = printed(post(run_folder(tmp_path, replaced(*changes))))
    assert figures["tail_vce_v"] == pytest.approx(0.512 - 0.0521, rel=PRINT_TOLERANCE)


def test_negative_headroom_is_printed_for_the_limits_to_judge(tmp_path):
    figures = printed(post(run_folder(tmp_path, replaced(("@n.x1.xm7s.nsg13_lv_nmos[vds]", "9.300000e-02")))))
    assert figures["headroom_m7s_v"] == figures["headroom_min_v"] == pytest.approx(-0.010, rel=PRINT_TOLERANCE)


# --------------------------------------------------------------------------
# Supply current
# --------------------------------------------------------------------------

def test_supply_just_positive_is_taken(tmp_path):
    figures = printed(post(run_folder(tmp_path, scaled(1e-6))))
    assert figures["supply_ma"] == figures["branch_sum_ma"] == pytest.approx(4.7806e-6, rel=PRINT_TOLERANCE)


@pytest.mark.parametrize("text, message", [
    (scaled(0.0), "gives i(vibias) as 0.000000e+00 A, where the reference current must flow into the IBIAS pin"),
    (scaled(-1e-6), "gives i(vibias) as -5.000000e-11 A, where the reference current must flow into the IBIAS pin"),
    (replaced(("i(vdd)", "5.000000e-05")), "supply current of 0.000000e+00 mA, which is not positive"),
    (replaced(("i(vdd)", "5.000100e-05")), "supply current of -1.000000e-06 mA, which is not positive"),
    (replaced(("i(vdd)", "4.73060e-03")), "supply current of -4.680600e+00 mA, which is not positive"),
], ids=["all zero", "all just negative", "zero", "just negative", "sign swapped"])
def test_supply_not_positive_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("word", ["-5.00000e-05", "0.000000e+00"], ids=["reversed", "zero"])
def test_reference_current_out_of_the_pin_is_refused(tmp_path, word):
    folder = run_folder(tmp_path, replaced(("i(vibias)", word)))
    refused(post(folder), f"gives i(vibias) as {float(word):.6e} A, where the reference current must flow into the IBIAS pin",
            folder)


# The branch sum is 4.7806 mA. Moving XM1 moves the branch sum, and moving
# i(vdd) moves the supply figure, each to 0.99 % and 1.01 % on either side.
@pytest.mark.parametrize("name, word, supply, branch_sum", [
    ("@n.x1.xm1.nsg13_lv_nmos[ids]", "1.338500e-03", 4.7806, 4.8281),
    ("@n.x1.xm1.nsg13_lv_nmos[ids]", "1.243500e-03", 4.7806, 4.7331),
    ("i(vdd)", "-4.77850e-03", 4.8285, 4.7806),
    ("i(vdd)", "-4.68350e-03", 4.7335, 4.7806),
], ids=["branch sum above", "branch sum below", "supply above", "supply below"])
def test_branch_sum_just_inside_one_percent_is_taken(tmp_path, name, word, supply, branch_sum):
    figures = printed(post(run_folder(tmp_path, replaced((name, word)))))
    assert figures["supply_ma"] == pytest.approx(supply, rel=PRINT_TOLERANCE)
    assert figures["branch_sum_ma"] == pytest.approx(branch_sum, rel=PRINT_TOLERANCE)
    assert 0.0099 < abs(supply - branch_sum) / supply < 0.01


@pytest.mark.parametrize("name, word, message", [
    ("@n.x1.xm1.nsg13_lv_nmos[ids]", "1.339100e-03", "4.780600e+00 mA but a branch sum of 4.828700e+00 mA, 1.01 %"),
    ("@n.x1.xm1.nsg13_lv_nmos[ids]", "1.242900e-03", "4.780600e+00 mA but a branch sum of 4.732500e+00 mA, 1.01 %"),
    ("i(vdd)", "-4.77920e-03", "4.829200e+00 mA but a branch sum of 4.780600e+00 mA, 1.01 %"),
    ("i(vdd)", "-4.68300e-03", "4.733000e+00 mA but a branch sum of 4.780600e+00 mA, 1.01 %"),
    ("i(vdd)", "-9.46120e-03", "9.511200e+00 mA but a branch sum of 4.780600e+00 mA, 49.7 %"),
    ("@n.x1.xm7.nsg13_lv_nmos[ids]", "0.000000e+00", "4.780600e+00 mA but a branch sum of 4.531200e+00 mA, 5.22 %"),
    ("@n.x1.xmpq.nsg13_lv_pmos[ids]", "-1.660000e-04", "4.780600e+00 mA but a branch sum of 4.448600e+00 mA, 6.94 %"),
], ids=["branch sum above", "branch sum below", "supply above", "supply below", "supply doubled", "branch left out",
        "pmos sign"])
def test_branch_sum_past_one_percent_is_refused(tmp_path, name, word, message):
    folder = run_folder(tmp_path, replaced((name, word)))
    run = post(folder)
    refused(run, message, folder)
    assert "apart, more than 1 %" in run.stderr


# --------------------------------------------------------------------------
# Refused bench output
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (without("v(x1.xtail.eout8)"), "has no line for v(x1.xtail.eout8)"),
    (without("i(vdd)"), "has no line for i(vdd)"),
    ("", "has no line for i(vdd) and 98 other names"),
], ids=["last emitter", "supply", "empty"])
def test_missing_name_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("text, message", [
    (TT + "i(vdd) = -4.73060e-03\n", "gives i(vdd) twice, on lines 1 and 100"),
    (TT + TT, "gives i(vdd) twice, on lines 1 and 100"),
    (TT + "v(x1.qref) = 2.990000e-01\n", "gives v(x1.qref) twice, on lines 98 and 100"),
], ids=["supply", "appended twice", "other value"])
def test_doubled_name_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("text, message", [
    (renamed("@n.x1.xm7s.nsg13_lv_nmos[ids]", "@n.x1.xm7b.nsg13_lv_nmos[ids]"),
     "line 15 gives the unknown name @n.x1.xm7b.nsg13_lv_nmos[ids]"),
    (TT + "@n.x1.xm10.nsg13_lv_nmos[ids] = 1.000000e-04\n",
     "line 100 gives the unknown name @n.x1.xm10.nsg13_lv_nmos[ids]"),
    (renamed("@n.x1.xmpq.nsg13_lv_pmos[vds]", "@n.x1.xmpq.nsg13_lv_nmos[vds]"),
     "line 61 gives the unknown name @n.x1.xmpq.nsg13_lv_nmos[vds]"),
    (renamed("i(vdd)", "I(VDD)"), "line 1 gives the unknown name I(VDD)"),
], ids=["renamed device", "added device", "wrong model", "upper case"])
def test_unknown_name_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("text, message", [
    ((CASES / "op_truncated.txt").read_text(),
     "line 74 gives @n.x1.xmpr3.nsg13_lv_pmos[vdss] as '1.18', which is no number"),
    (replaced(("@n.x1.xm1.nsg13_lv_nmos[ids]", "1.29l000e-03")),
     "line 3 gives @n.x1.xm1.nsg13_lv_nmos[ids] as '1.29l000e-03', which is no number"),
    (replaced(("v(x1.t)", "5.120000e-01 5.120000e-01")),
     "line 89 reads 'v(x1.t) = 5.120000e-01 5.120000e-01', which is no 'name = number' line"),
    (TT.replace("i(vibias) = ", "i(vibias) "),
     "line 2 reads 'i(vibias) 5.000000e-05', which is no 'name = number' line"),
    (TT.replace("\nv(x1.t)", "\n\nv(x1.t)"),
     "line 89 reads '', which is no 'name = number' line"),
    ("Error: no such vector x1.t\n" + TT,
     "line 1 reads 'Error: no such vector x1.t', which is no 'name = number' line"),
    (b"\xff\xfe\x00garbled", "op.txt cannot be read: it is not text"),
], ids=["committed truncated", "letter", "two values", "no equals", "empty line", "message", "binary"])
def test_garbled_line_is_refused(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    refused(post(folder), message, folder)


@pytest.mark.parametrize("word", ["nan", "-nan", "NaN", "inf", "-inf", "1.0e+999"])
def test_value_that_is_not_finite_is_refused(tmp_path, word):
    folder = run_folder(tmp_path, replaced(("@n.x1.xmpq.nsg13_lv_pmos[ids]", word)))
    refused(post(folder), f"line 60 gives @n.x1.xmpq.nsg13_lv_pmos[ids] as '{word}', which is not finite", folder)


def test_figures_refuse_a_mismatch_without_the_command_line():
    values = op.read_op(CASES / "op_tt.txt")
    values["@n.x1.xm1.nsg13_lv_nmos[ids]"] = 0.0
    with pytest.raises(CheckError, match="branch sum of 3.489600e"):
        op.figures(values, "op.txt")


# --------------------------------------------------------------------------
# Missing input
# --------------------------------------------------------------------------

def test_missing_op_file_is_refused(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    refused(post(folder), "op.txt cannot be read: No such file or directory", folder)


def test_unreadable_op_file_is_refused(tmp_path):
    folder = tmp_path / "run"
    (folder / "op.txt").mkdir(parents=True)
    refused(post(folder), "op.txt cannot be read: Is a directory", folder)


def test_missing_folder_is_refused(tmp_path):
    refused(post(tmp_path / "run"), "is missing or is no folder")
    assert not (tmp_path / "run").exists()


def test_missing_signoff_dir_folder_is_refused(tmp_path):
    refused(post(folder=tmp_path / "run"), "is missing or is no folder")


def test_file_as_folder_is_refused(tmp_path):
    folder = run_folder(tmp_path, TT)
    refused(post(folder / "op.txt"), "is missing or is no folder", folder)


def test_missing_folder_argument_is_refused():
    refused(post(), "no run folder is given and SIGNOFF_DIR is not set")


def test_empty_signoff_dir_is_refused():
    refused(post(folder=""), "no run folder is given and SIGNOFF_DIR is not set")


def test_second_argument_is_refused(tmp_path):
    folder = run_folder(tmp_path, TT)
    refused(post(folder, folder), "unrecognized arguments", folder)
