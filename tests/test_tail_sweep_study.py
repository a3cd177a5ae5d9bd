# --------------------------------------------------------------------------
# test_tail_sweep_study.py
# Steps, margin and readers of the tail current sweep
# --------------------------------------------------------------------------

import importlib.util
import shutil

import pytest

from sunweave.checks.figures import CheckError
from sunweave.study import NETLIST, edit

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("tail_sweep", ROOT / "studies" / "tail_sweep.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# Eight collector currents of 0.1655 to 0.1663 mA in op_tt.txt
TAIL_TT_MA = 1.3275

PRINTED = """sparam tt: s11_max_db=-13.08, s21_min_db=2.7166, s31_min_db=2.6984, gain_error_db=0.018136, phase_error_deg=1.3566
op tt: supply_ma=4.7805, branch_sum_ma=4.7805, headroom_m3_v=0.1575, headroom_m4_v=0.1575, tail_vce_v=0.47942
sparam tt temp=85 vdd=1.14: s11_max_db=-9.34, s21_min_db=1.3181, s31_min_db=1.3034, gain_error_db=0.0147, phase_error_deg=1.4152
op tt temp=85 vdd=1.14: supply_ma=4.7511, headroom_m3_v=0.10254, headroom_m4_v=0.10254, tail_vce_v=0.45508
row supply_current, met on the schematic: 4.780509 mA (at most 6) at tt
row s11_hot_low, missed on the schematic: -9.34 dB (at most -10) at tt temp=85 vdd=1.14
"""


def figures(m3=0.1575, m4=0.1575, vce=0.47942):
    return {"headroom_m3_v": m3, "headroom_m4_v": m4, "tail_vce_v": vce}


def step(fingers, phase, gain, margin=0.1):
    corner = {"phase_error_deg": phase, "gain_error_db": gain, "margin_v": margin, "tail_ma": fingers / 24,
              "supply_ma": 4 + fingers / 100}
    return {"fingers": fingers, "corners": {name: dict(corner) for name in study.CORNERS}}


def run_folder(tmp_path, source, corner="tt", place="tt"):
    path = tmp_path / study.OUT.format(corner=corner) / "spec" / "op" / place / "op.txt"
    path.parent.mkdir(parents=True)
    if source is not None:
        shutil.copy(source, path)
    return tmp_path


# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

def test_first_step_lines():
    assert study.step_lines(12) == {
        "XMPQ":  "XMPQ QREF GP VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 m=1",
        "XRLB3": "XRLB3 VDD D3 VSS rppd w=4u l=21.845u m=1 b=0",
        "XRLB4": "XRLB4 VDD D4 VSS rppd w=4u l=21.845u m=1 b=0",
    }


def test_last_step_lines():
    assert study.step_lines(72) == {
        "XMPQ":  "XMPQ QREF GP VDD VDD sg13_lv_pmos w=288u l=0.5u ng=72 m=1",
        "XRLB3": "XRLB3 VDD D3 VSS rppd w=4u l=3.64u m=1 b=0",
        "XRLB4": "XRLB4 VDD D4 VSS rppd w=4u l=3.64u m=1 b=0",
    }


def test_steps_run_from_12_to_72_fingers_with_the_committed_point():
    assert study.FINGERS == [12, 18, 24, 30, 34, 36, 42, 48, 54, 60, 66, 72]


@pytest.mark.parametrize("fingers, nanometres", [(18, 14565), (30, 8740), (42, 6240), (66, 3970)])
def test_load_length_is_rounded_to_the_nearest_grid_point(fingers, nanometres):
    assert study.load_length_nm(fingers) == nanometres


def test_every_load_length_lies_on_the_grid_within_half_a_step():
    for fingers in study.FINGERS:
        length = study.load_length_nm(fingers)
        assert length % study.GRID_NM == 0
        assert abs(length - 7710 * 34 / fingers) <= study.GRID_NM / 2


def test_committed_step_keeps_the_committed_lines():
    lines = (ROOT / NETLIST).read_text().splitlines()
    for line in study.step_lines(study.COMMITTED_FINGERS).values():
        assert line in lines


def test_every_step_edits_the_committed_netlist():
    text = (ROOT / NETLIST).read_text()
    for _, _, fingers in study.STEPS:
        edited = edit(text, study.step_lines(fingers), ()).splitlines()
        for line in study.step_lines(fingers).values():
            assert edited.count(line) == 1


# --------------------------------------------------------------------------
# Margin
# --------------------------------------------------------------------------

@pytest.mark.parametrize("term", ["m3", "m4", "vce"])
@pytest.mark.parametrize("margin, inside", [(0.0499, False), (0.0501, True)], ids=["past", "inside"])
def test_margin_on_each_term(term, margin, inside):
    value = margin + study.VCE_FLOOR_V if term == "vce" else margin
    result = figures(**{term: value})
    result["margin_v"] = study.margin(result)
    assert result["margin_v"] == pytest.approx(margin)
    assert study.in_headroom(result) is inside


# --------------------------------------------------------------------------
# Optimum
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["least first", "least last"])
def test_optimum_takes_the_least_phase_and_gain_error(order):
    steps = [step(24, phase=1.10, gain=0.030), step(48, phase=1.30, gain=0.012)]
    steps = [steps[index] for index in order]
    assert study.optimum(steps, "tt", "phase_error_deg")["fingers"] == 24
    assert study.optimum(steps, "tt", "gain_error_db")["fingers"] == 48


def test_optimum_passes_over_a_step_out_of_headroom():
    steps = [step(24, phase=1.10, gain=0.030), step(72, phase=0.50, gain=0.001, margin=0.0499)]
    assert study.optimum(steps, "fast", "phase_error_deg")["fingers"] == 24
    assert study.optimum(steps, "fast", "gain_error_db")["fingers"] == 24


def test_no_optimum_when_no_step_is_in_headroom():
    assert study.optimum([step(72, phase=0.50, gain=0.001, margin=0.02)], "slow", "phase_error_deg") is None


def test_step_out_of_headroom_gives_its_margin_and_no_figure():
    result = step(72, phase=0.50, gain=0.001, margin=0.0123)
    for corner in result["corners"].values():
        corner.update(figures(m3=0.0123), s21_min_db=1.0, s31_min_db=1.0, s11_max_db=-12.0, missed=[])
    row = study.corner_table([result], "tt").splitlines()[-1]
    assert "+12.3 mV | out of headroom |" in row and "0.500 deg" not in row


# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------

def test_tail_current_is_the_sum_of_the_eight_collectors():
    assert study.tail_current_ma(CASES / "op_tt.txt") == pytest.approx(TAIL_TT_MA)


def test_missing_op_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="op.txt cannot be read"):
        study.tail_current_ma(tmp_path / "op.txt")


def test_truncated_op_file_is_refused():
    with pytest.raises(CheckError):
        study.tail_current_ma(CASES / "op_truncated.txt")


def test_garbled_collector_current_is_refused(tmp_path):
    path = tmp_path / "op.txt"
    text = (CASES / "op_tt.txt").read_text()
    path.write_text(text.replace("xqout5.qnpn13g2[ic] = 1.663000e-04", "xqout5.qnpn13g2[ic] = 1.66x000e-04"))
    with pytest.raises(CheckError, match="is no number"):
        study.tail_current_ma(path)


def test_corner_is_read_from_the_printed_line_and_op_file(tmp_path):
    result = study.read_corner(PRINTED, run_folder(tmp_path, CASES / "op_tt.txt"), "tt")
    assert result["phase_error_deg"] == 1.3566 and result["supply_ma"] == 4.7805
    assert result["tail_ma"] == pytest.approx(TAIL_TT_MA)
    assert result["margin_v"] == pytest.approx(0.07942)
    assert result["missed"] == ["s11_hot_low"]


def test_corner_without_op_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="op.txt cannot be read"):
        study.read_corner(PRINTED, run_folder(tmp_path, None), "tt")


def test_corner_with_a_missing_figure_is_refused(tmp_path):
    with pytest.raises(CheckError, match="printed no headroom_m4_v on the op line at tt"):
        study.read_corner(PRINTED.replace("headroom_m4_v=0.1575, ", ""), run_folder(tmp_path, CASES / "op_tt.txt"),
                          "tt")


def test_hot_low_crossing_is_read_from_the_run_at_fast(tmp_path):
    printed = PRINTED.replace("op tt temp=85 vdd=1.14", "op fast temp=85 vdd=1.14")
    folder = run_folder(tmp_path, CASES / "op_tt.txt", "fast", study.HOT_LOW_FOLDER)
    result = study.read_hot_low(printed, folder)
    assert result["headroom_m3_v"] == 0.10254 and result["tail_vce_v"] == 0.45508
    assert result["margin_v"] == pytest.approx(0.05508)
    assert result["tail_ma"] == pytest.approx(TAIL_TT_MA)


def test_hot_low_crossing_without_its_line_is_refused(tmp_path):
    folder = run_folder(tmp_path, CASES / "op_tt.txt", "fast", study.HOT_LOW_FOLDER)
    with pytest.raises(CheckError, match="printed 0 op lines at fast temp=85 vdd=1.14, not 1"):
        study.read_hot_low(PRINTED, folder)
