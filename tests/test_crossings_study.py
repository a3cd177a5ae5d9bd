# --------------------------------------------------------------------------
# test_crossings_study.py
# Readers and judgement of the balun crossings study
# --------------------------------------------------------------------------

import importlib.util

import pytest

from sunweave.checks.figures import CheckError
from sunweave.study import printed_figures

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "studies" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

# Lines in the form that signoff sim prints at the cold low crossing
PRINTED = dict(line.split(": ", 1) for line in (CASES / "signoff_sim_slow_cold.txt").read_text().splitlines())
SPARAM  = PRINTED["sparam slow temp=-40.0"]
OP      = PRINTED["op slow temp=-40.0"]
COLD    = "slow temp=-40.0"
HEADER  = "row,where,value,unit,netlist\n"


def printed(*lines):
    return "\n".join(lines) + "\nrow gain_p, met on the schematic: 2.576382 dB (at least -3) at slow temp=-40.0\n"


def figures():
    text = printed(f"sparam {COLD}: {SPARAM}", f"op {COLD}: {OP}")
    return {bench: printed_figures(text, bench, COLD, crossings.PRINTED[bench])
            for bench in crossings.BENCHES}


@pytest.fixture(scope="module")
def rows():
    return crossings.read_rows([ROOT / path for path in crossings.LIMITS], crossings.ROWS)


@pytest.fixture(scope="module")
def hot_rows():
    return crossings.read_rows([ROOT / path for path in crossings.LIMITS], crossings.HOT_LOW)


# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temperature, supply, place",
                         [("tt", None, None, "tt"), ("slow", -40, None, "slow temp=-40.0"),
                          ("fast", 85, 1.14, "fast temp=85.0 vdd=1.14")])
def test_where_is_written_as_signoff_prints_it(corner, temperature, supply, place):
    assert crossings.where(corner, temperature, supply) == place


def test_every_figure_of_both_benches_is_read():
    read = figures()
    assert set(read["sparam"]) == set(crossings.SPARAM_FIGURES) and read["sparam"]["s31_min_db"] == 2.522
    assert len(read["op"]) == 17 and read["op"]["headroom_m7s_v"] == 0.12318 and "branch_sum_ma" not in read["op"]

# --------------------------------------------------------------------------
# Worst cases
# --------------------------------------------------------------------------

@pytest.mark.parametrize("m3, mirror_out, least", [(0.009, 0.015, ["m3"]), (0.015, 0.009, ["mirror_out"])])
def test_least_headroom_device_in_either_order(m3, mirror_out, least):
    op = figures()["op"] | {"headroom_m3_v": m3, "headroom_m4_v": 0.2, "headroom_mirror_out_v": mirror_out,
                            "headroom_min_v": 0.009}
    assert crossings.least_headroom(op) == (least, 0.009)


def test_equal_least_headroom_names_both_devices():
    op = figures()["op"] | {"headroom_mirror_out_v": 0.2, "headroom_m2_v": 0.2, "headroom_min_v": 0.12318}
    assert crossings.least_headroom(op) == (["m7s", "m9s"], 0.12318)


def test_least_headroom_other_than_the_printed_least_is_refused():
    op = figures()["op"] | {"headroom_min_v": 0.012}
    with pytest.raises(CheckError, match="is not the printed headroom_min_v"):
        crossings.least_headroom(op)


@pytest.mark.parametrize("s21, s31, least", [(-1.2, -0.8, ["S21"]), (-0.8, -1.2, ["S31"])])
def test_least_gain_in_either_order(s21, s31, least):
    sparam = figures()["sparam"] | {"s21_min_db": s21, "s31_min_db": s31}
    assert crossings.least_gain(sparam) == (least, -1.2)

# --------------------------------------------------------------------------
# Judgement
# --------------------------------------------------------------------------

def test_limits_are_those_of_the_locked_rows(rows):
    bounds = {name: (row["bench"], row["figure"], row["min"], row["max"]) for name, row in rows.items()}
    assert bounds == {"gain_p":         ("sparam", "s21_min_db", -3, None),
                      "gain_n":         ("sparam", "s31_min_db", -3, None),
                      "s11":            ("sparam", "s11_max_db", None, -10),
                      "gain_error":     ("sparam", "gain_error_db", None, 0.8),
                      "phase_error":    ("sparam", "phase_error_deg", None, 6),
                      "supply_current": ("op", "supply_ma", None, 6),
                      "headroom":       ("op", "headroom_min_v", 0, None),
                      "tail_vce":       ("op", "tail_vce_v", 0.4, None)}


def test_the_figures_above_meet_every_row(rows):
    assert crossings.judge(figures(), rows) == []
    assert crossings.verdict([], rows) == "met"


@pytest.mark.parametrize("name", crossings.ROWS)
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_a_figure_just_past_each_limit_misses_its_row_alone(rows, name, past):
    row = rows[name]
    limit = row["min"] if row["min"] is not None else row["max"]
    inward = 1 if row["min"] is not None else -1
    value = limit - inward * 0.001 if past else limit + inward * 0.001
    read = figures()
    read[row["bench"]][row["figure"]] = value
    misses = crossings.judge(read, rows)
    if past:
        assert [(missed, figure) for missed, figure, _ in misses] == [(name, value)]
        assert misses[0][2] == pytest.approx(0.001)
        assert f"{name} missed at {value:g} {row['unit']}" in crossings.verdict(misses, rows)
    else:
        assert misses == []


def test_a_figure_at_its_limit_meets_the_row(rows):
    read = figures()
    read["op"]["tail_vce_v"] = 0.4
    read["sparam"]["s11_max_db"] = -10.0
    assert crossings.judge(read, rows) == []


def test_a_row_that_no_file_holds_is_refused():
    with pytest.raises(CheckError, match="holds the row gain_q"):
        crossings.read_rows([ROOT / path for path in crossings.LIMITS], ("gain_p", "gain_q"))


def test_a_row_of_a_figure_the_study_does_not_read_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 25\n')
    with pytest.raises(CheckError, match="which this study does not read"):
        crossings.read_rows([path], ("psrr",))

# --------------------------------------------------------------------------
# Hot low rows of the last sign-off
# --------------------------------------------------------------------------

def signoff_table(tmp_path, gain_n_samples=30):
    lines = [f"gain_p_hot_low,fast temp=85 vdd=1.14 sample {sample},{2 - sample / 100},dB,schematic"
             for sample in range(1, 31)]
    lines += [f"gain_n_hot_low,fast temp=85 vdd=1.14 sample {sample},{1 + sample / 100},dB,schematic"
              for sample in range(1, gain_n_samples + 1)]
    lines += [f"tail_vce_hot_low,fast temp=85 vdd=1.14 sample {sample},{0.46 - (sample % 7) / 1000},V,schematic"
              for sample in range(1, 31)]
    lines += ["gain_p_mismatch,slow sample 1,-5.0,dB,schematic",
              "s11_hot_low,fast temp=85 vdd=1.14,-11.81248,dB,schematic",
              "s11,fast,-9.0,dB,schematic",
              "headroom_hot_low,fast temp=85 vdd=1.14,0.009295684,V,schematic"]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_hot_low_worst_takes_each_row_in_its_own_sense(tmp_path, hot_rows):
    assert crossings.hot_low_worst(signoff_table(tmp_path), hot_rows) == {
        "gain_p_hot_low":   pytest.approx(1.70),
        "gain_n_hot_low":   pytest.approx(1.01),
        "s11_hot_low":      -11.81248,
        "tail_vce_hot_low": pytest.approx(0.454),
        "headroom_hot_low": 0.009295684}


def test_hot_low_rows_short_of_their_samples_are_refused(tmp_path, hot_rows):
    with pytest.raises(CheckError, match="holds 29 values of gain_n_hot_low at fast temp=85 vdd=1.14, not 30"):
        crossings.hot_low_worst(signoff_table(tmp_path, gain_n_samples=29), hot_rows)


def test_missing_signoff_table_is_refused(tmp_path, hot_rows):
    with pytest.raises(CheckError, match="cannot be read.*run signoff run signoff/balun.toml first"):
        crossings.hot_low_worst(tmp_path / "values.csv", hot_rows)


def test_garbled_signoff_value_is_refused(tmp_path, hot_rows):
    path = signoff_table(tmp_path)
    path.write_text(path.read_text().replace("-11.81248", "-11.8x"))
    with pytest.raises(CheckError, match="gives s11_hot_low as '-11.8x', which is no number"):
        crossings.hot_low_worst(path, hot_rows)

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_an_existing_work_folder_is_refused(tmp_path, capsys):
    assert crossings.main(["--work", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("error: ")
