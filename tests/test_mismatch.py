# --------------------------------------------------------------------------
# test_mismatch.py
# Mirror and emitter array sigma estimates
# --------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from sunweave.checks import mismatch
from sunweave.kit import KIT_NAME, pdk_root
from sunweave.models import R3_CMC, RES_CORNERS, RES_MISMATCH, RES_MODELS

from conftest import CASES

LOGS         = CASES / "mismatch_logs"
MIRROR_DEMO  = CASES / "mirror_ratio4_ref1.toml"
EMITTER_DEMO = CASES / "mismatch_emitters_ratio8_ref1.toml"
REPORT       = CASES / "mismatch_report.json"

MODELS         = ("libs.tech", "ngspice", "models")
MOS_PARAMETERS = "libs.tech/ngspice/models/" + mismatch.MOS_PARAMETERS
MOS_MODELS     = "libs.tech/ngspice/models/" + mismatch.MOS_MODELS
HBT_MODELS     = "libs.tech/ngspice/models/" + mismatch.HBT_MODELS
KIT_FILES      = (MOS_PARAMETERS, MOS_MODELS, HBT_MODELS, RES_CORNERS, RES_MODELS, RES_MISMATCH, R3_CMC)

# The kit's own values, which the hand cases below take as well
KIT_MOS = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9, "area_factor": 1e12}


def kit_root():
    return pdk_root() / KIT_NAME


def models_folder(kit=None):
    return (kit or kit_root()).joinpath(*MODELS)


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def spec_folder(tmp_path, mirror="mirror_tt.txt", emitters="emitters_tt.txt"):
    spec = tmp_path / "spec"
    for bench, log in ((mismatch.MIRROR_BENCH, mirror), (mismatch.EMITTER_BENCH, emitters)):
        if log is None:
            continue
        folder = spec / bench / mismatch.TYPICAL
        folder.mkdir(parents=True)
        source = log if isinstance(log, Path) else LOGS / log
        shutil.copy(source, folder / "run.log")
    return spec


def changed_log(tmp_path, log, old, new, count=1):
    """A copy of a committed log with one text replaced, or cut off after it where new is None."""
    text = (LOGS / log).read_text()
    assert text.count(old) == count, f"{old!r} is not in {log} {count} times"
    text = text[:text.index(old) + len(old)] if new is None else text.replace(old, new)
    path = tmp_path / f"changed_{log}"
    path.write_text(text)
    return path


def kit_copy(tmp_path, relative=None, old=None, new=None):
    """A kit folder of links to the kit's files, one file changed or, where new is None, left out."""
    kit = tmp_path / "kit" / KIT_NAME
    for name in KIT_FILES:
        target = kit / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if name != relative:
            target.symlink_to(kit_root() / name)
        elif new is not None:
            text = (kit_root() / name).read_text(errors="replace")
            assert old in text, f"{old!r} is not in {name}"
            target.write_text(text.replace(old, new, 1))
    return models_folder(kit)


def run(spec, report=REPORT, mirror_demo=MIRROR_DEMO, emitter_demo=EMITTER_DEMO, models=None):
    return mismatch.main([str(spec), str(report), str(mirror_demo), str(emitter_demo),
                          "--models", str(models or models_folder())])


def failed_with(capsys, status, message):
    captured = capsys.readouterr()
    assert status == 2, captured.out
    assert message in captured.err, captured.err
    assert len(captured.err.strip().splitlines()) == 1, captured.err


def row(output, cell):
    lines = [line for line in output.splitlines() if line.startswith(cell) and "spec." in line]
    assert len(lines) == 1, output
    return lines[0]


# --------------------------------------------------------------------------
# Kit values
# --------------------------------------------------------------------------

def test_mos_mismatch_comes_from_the_kit():
    assert mismatch.read_mos_mismatch(models_folder()) == pytest.approx(KIT_MOS)


def test_qarea_sigma_comes_from_the_kit():
    assert mismatch.read_qarea_sigma(models_folder()) == pytest.approx(0.1)


def test_rppd_sigma_of_the_demo_resistor():
    # 2/1.2 um, drawn width 2.006 um and effective 2.012 um:
    # sheet 1.5 / sqrt(1.2 x 2.006) = 0.96680 %, width 100 x 0.01 / sqrt(1.2) / 2.012 = 0.45371 %,
    # length 100 x 0.01 / sqrt(2.006) / 1.2 = 0.58837 %, together 1.21932 %.
    # The body is 260 x 1.2 / 2.012 = 155.07 ohm beside 2 x 35 / 2 = 35 ohm of heads,
    # so the resistor spreads by 1.21932 x 155.07 / 190.07 = 0.99479 %.
    assert mismatch.resistor_sigma_pct(models_folder(), 2.0, 1.2, 27) == pytest.approx(0.99479, rel=1e-4)


# --------------------------------------------------------------------------
# Hand-computed estimates
# --------------------------------------------------------------------------

def test_mirror_by_hand():
    # 4/1 um at gm/Id 10 1/V: Vth 3.9 mV um / sqrt(4 um2) = 1.95 mV, so 1.95 %;
    # factuo 0.005 / 2 = 0.25 %, w 4 nm / 4 um = 0.1 %, l 2 nm / 1 um = 0.2 %.
    # unit sqrt(3.8025 + 0.0625 + 0.01 + 0.04) = 1.97864 %,
    # one reference and 4 outputs: 1.97864 x sqrt(1 + 1/4) = 2.21218 %.
    unit = mismatch.unit_sigma_pct(KIT_MOS, 4, 1, 10)
    assert unit == pytest.approx(1.97864, rel=1e-5)
    assert mismatch.mirror_sigma_pct(unit, 1, 4) == pytest.approx(2.21218, rel=1e-5)


def test_long_channel_sink_by_hand():
    # 2/10 um at gm/Id 15 1/V, mirrored 1:8 from one diode unit:
    # Vth term 15 x 3.9 mV um / sqrt(20 um2) = 1.30810 %, factuo 0.005 / sqrt(20) = 0.11180 %,
    # w 4 nm / 2 um = 0.2 %, l 2 nm / 10 um = 0.02 %, unit 1.32817 %,
    # and 1.32817 x sqrt(1 + 1/8) = 1.40873 %.
    unit = mismatch.unit_sigma_pct(KIT_MOS, 2, 10, 15)
    assert unit == pytest.approx(1.32817, rel=1e-5)
    assert mismatch.mirror_sigma_pct(unit, 1, 8) == pytest.approx(1.40873, rel=1e-5)


def test_mirror_counts_by_hand():
    # two references and six outputs: sqrt(1/2 + 1/6) = 0.81650
    assert mismatch.mirror_sigma_pct(1.0, 2, 6) == pytest.approx(0.81650, rel=1e-5)
    assert mismatch.mirror_sigma_pct(1.0, 6, 2) == pytest.approx(0.81650, rel=1e-5)


def test_emitter_array_by_hand():
    # qarea 10 %, rppd 1 %, Nr = 1, r = 8 and V_RE = Vt give k = 0.5:
    # 0.5 x 10 x sqrt(1.125) = 5.30330 % from the area alone, and with the
    # resistor sqrt(0.25 x 100 + 0.25 x 1) x sqrt(1.125) = 5.32975 %.
    drop = mismatch.thermal_voltage(27)
    assert mismatch.area_share(drop, 27) == pytest.approx(0.5)
    assert mismatch.emitter_sigma_pct(10, 1, drop, 27, 1, 8) == pytest.approx(5.32975, rel=1e-5)


def test_emitter_array_with_two_references_by_hand():
    # as above with Nr = 2 and r = 4: sqrt(25.25) x sqrt(1/2 + 1/8) = 3.97256 %
    drop = mismatch.thermal_voltage(27)
    assert mismatch.emitter_sigma_pct(10, 1, drop, 27, 2, 4) == pytest.approx(3.97256, rel=1e-5)


def test_area_share_takes_the_temperature_in_celsius():
    # Vt is 25.8649 mV at 27 C and 30.8630 mV at 85 C, so 33.3039 mV of drop
    # leaves k = 0.43714 and 0.48098.
    assert mismatch.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)
    assert mismatch.area_share(0.0333039, 27) == pytest.approx(0.43714, rel=1e-4)
    assert mismatch.area_share(0.0333039, 85) == pytest.approx(0.48098, rel=1e-4)


def test_estimates_of_the_committed_run(tmp_path):
    # mirror: gm/Id 6.8379 1/V gives 1.33339 % of Vth, and the unit
    # sqrt(1.33339^2 + 0.25^2 + 0.1^2 + 0.2^2) = 1.37486 %, times sqrt(1.25) = 1.53722 %.
    # array: V_RE 33.3039 mV at 27 C gives k = 0.43714, and
    # sqrt((0.43714 x 10)^2 + (0.56286 x 0.99479)^2) x sqrt(1.125) = 4.67443 %.
    # The band edges of the report cases lie a factor of 1.002 either side of 1.5 times these.
    rows = mismatch.check(spec_folder(tmp_path), REPORT, MIRROR_DEMO, EMITTER_DEMO, models_folder())
    estimates = {cell: estimate for cell, _, estimate, _, _ in rows}
    assert estimates["cascode_mirror"] == pytest.approx(1.53722, rel=1e-4)
    assert estimates["emitter_array"] == pytest.approx(4.67443, rel=1e-4)


# --------------------------------------------------------------------------
# Against the sampled sigma
# --------------------------------------------------------------------------

def test_committed_run_passes(tmp_path, capsys):
    assert run(spec_folder(tmp_path)) == 0
    output = capsys.readouterr().out
    assert "0.8569  PASS" in row(output, "cascode_mirror")
    assert "1.2319  PASS" in row(output, "emitter_array")
    assert "PASS every sampled sigma" in output


@pytest.mark.parametrize("report, mirror, emitter", [
    ("mismatch_report_mirror_high_past.json",    "FAIL", "PASS"),
    ("mismatch_report_mirror_high_inside.json",  "PASS", "PASS"),
    ("mismatch_report_mirror_low_past.json",     "FAIL", "PASS"),
    ("mismatch_report_mirror_low_inside.json",   "PASS", "PASS"),
    ("mismatch_report_emitter_high_past.json",   "PASS", "FAIL"),
    ("mismatch_report_emitter_high_inside.json", "PASS", "PASS"),
    ("mismatch_report_emitter_low_past.json",    "PASS", "FAIL"),
    ("mismatch_report_emitter_low_inside.json",  "PASS", "PASS"),
    ("mismatch_report_both_past.json",           "FAIL", "FAIL"),
])
def test_band_edges(tmp_path, capsys, report, mirror, emitter):
    status = run(spec_folder(tmp_path), CASES / report)
    output = capsys.readouterr().out
    assert row(output, "cascode_mirror").endswith(mirror)
    assert row(output, "emitter_array").endswith(emitter)
    failed = (mirror, emitter).count("FAIL")
    assert status == (1 if failed else 0)
    if failed:
        assert f"FAIL {failed} of 2 sampled sigmas" in output


# --------------------------------------------------------------------------
# Bench logs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, status", [
    ("9.8950000000e-01", 2),
    ("1.0105000000e+00", 2),
    ("9.9050000000e-01", 0),
    ("1.0095000000e+00", 0),
    ("5.0000000000e-01", 2),
])
def test_unit_probe_must_carry_the_unit_current(tmp_path, capsys, ratio, status):
    log = changed_log(tmp_path, "mirror_tt.txt", "unit_probe_ratio = 9.9999842886e-01", f"unit_probe_ratio = {ratio}")
    result = run(spec_folder(tmp_path, mirror=log))
    if status == 2:
        failed_with(capsys, result, "does not have the size of the demo unit")
    else:
        assert result == 0


@pytest.mark.parametrize("old, new, message", [
    ("unit_gm_id = 6.8379288436e+00", "unit_gm_id = nan", "which is no complete number"),
    ("unit_gm_id = 6.8379288436e+00", "unit_gm_id = -6.8379288436e+00", "which is not positive"),
    ("unit_gm_id = 6.83", None, "which is no complete number"),
    ("out_current_ua = 2.00", None, "has no figure unit_gm_id"),
    ("unit_probe_ratio = 9.9999842886e-01", "", "has no figure unit_probe_ratio"),
    ("No. of Data Rows : 1\nratio_error_pct", "Error: no such vector x1.sr1\nratio_error_pct",
     "reports an ngspice error"),
])
def test_bad_mirror_log_fails(tmp_path, capsys, old, new, message):
    log = changed_log(tmp_path, "mirror_tt.txt", old, new)
    failed_with(capsys, run(spec_folder(tmp_path, mirror=log)), message)


def test_mirror_log_without_the_unit_probe_fails(tmp_path, capsys):
    # a committed log of the mirror bench from before it had the unit probe
    failed_with(capsys, run(spec_folder(tmp_path, mirror=CASES / "mirror_tt.log")), "has no figure unit_gm_id")


@pytest.mark.parametrize("old, new, message", [
    ("reference emitter 0.03", None, "ends inside its operating point line"),
    ("ratio_error_pct = 4.13", None, "has 0 operating point lines"),
    ("reference emitter 0.0333039", "reference emitter nan", "has 0 operating point lines"),
    ("reference emitter 0.0333039", "reference emitter -0.0333039", "no drop across a conducting"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "", "names 0 analysis temperatures"),
    ("Doing analysis at TEMP = 27.000000", "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 85.000000",
     "names 2 analysis temperatures"),
    ("No. of Data Rows : 1\n", "simulation(s) aborted\n", "reports an ngspice error"),
])
def test_bad_emitters_log_fails(tmp_path, capsys, old, new, message):
    log = changed_log(tmp_path, "emitters_tt.txt", old, new)
    failed_with(capsys, run(spec_folder(tmp_path, emitters=log)), message)


def test_emitters_log_temperature_reaches_the_estimate(tmp_path):
    log = changed_log(tmp_path, "emitters_tt.txt", "TEMP = 27.000000", "TEMP = 85.000000")
    rows = mismatch.check(spec_folder(tmp_path, emitters=log), REPORT, MIRROR_DEMO, EMITTER_DEMO, models_folder())
    _, _, estimate, _, notes = rows[1]
    assert "at 85 C" in notes[0] and "k 0.4810" in notes[1]
    assert estimate > 4.67443 * 1.05


@pytest.mark.parametrize("mirror, emitters", [(None, "emitters_tt.txt"), ("mirror_tt.txt", None)])
def test_missing_log_fails(tmp_path, capsys, mirror, emitters):
    failed_with(capsys, run(spec_folder(tmp_path, mirror, emitters)), "cannot be read")


# --------------------------------------------------------------------------
# Reports and demo files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("report, message", [
    ("mismatch_report_no_mirror.json", "has no figure spec.mirror_match"),
    ("mismatch_report_no_emitter.json", "has no figure spec.emitter_match"),
    ("mismatch_report_nan.json", "no positive number"),
    ("report_truncated.json", "is not JSON"),
    ("missing.json", "cannot be read"),
])
def test_bad_report_fails(tmp_path, capsys, report, message):
    failed_with(capsys, run(spec_folder(tmp_path), CASES / report), message)


@pytest.mark.parametrize("mirror, emitter, message", [
    ("mirror_no_ratio.toml", EMITTER_DEMO, "give ratio as None, which is no count"),
    ("mirror_garbled.toml", EMITTER_DEMO, "give w as 'four', which is no size in um"),
    ("mirror_truncated.toml", EMITTER_DEMO, "are not TOML"),
    ("missing.toml", EMITTER_DEMO, "cannot be read"),
    (MIRROR_DEMO, "emitters_no_ratio.toml", "give ratio as None, which is no count"),
    (MIRROR_DEMO, "emitters_garbled.toml", "give resistor_l as '1.2 parsecs', which is no size in um"),
    (MIRROR_DEMO, "missing.toml", "cannot be read"),
])
def test_bad_demo_fails(tmp_path, capsys, mirror, emitter, message):
    failed_with(capsys, run(spec_folder(tmp_path), mirror_demo=CASES / mirror, emitter_demo=CASES / emitter), message)


def test_demo_without_resistor_size_fails(tmp_path, capsys):
    demo = tmp_path / "demo.toml"
    demo.write_text(EMITTER_DEMO.read_text().replace("resistor_w       = 2.0\n", ""))
    failed_with(capsys, run(spec_folder(tmp_path), emitter_demo=demo), "give resistor_w as None")


# --------------------------------------------------------------------------
# Kit files
# --------------------------------------------------------------------------

def test_copied_kit_gives_the_same_result(tmp_path, capsys):
    assert run(spec_folder(tmp_path), models=kit_copy(tmp_path)) == 0


@pytest.mark.parametrize("relative, old, new, message", [
    (HBT_MODELS, "qarea='agauss(1, 0.1,", "qarea='agauss(1, O.1,", "whose mean and sigma are no numbers"),
    (HBT_MODELS, ".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'", ".param qarea=0.1",
     "not agauss(mean, sigma, mm_ok)"),
    (HBT_MODELS, ".param qarea=", "* .param qarea=", "0 lines for .param qarea"),
    (HBT_MODELS, "qarea='agauss(1, 0.1,", "qarea='agauss(2, 0.1,", "not a mean of 1 and a positive sigma"),
    (HBT_MODELS, "m=1 area=qarea", "m=1", "does not draw one device with m=1 area=qarea"),
    (MOS_PARAMETERS, ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", "", "0 lines for .param sg13g2_lv_nmos_delvto_mm"),
    (MOS_PARAMETERS, "sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = 0,005", "which is no number"),
    (MOS_MODELS, "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*1e12)",
     "gives delvto of sg13_lv_nmos as"),
    (MOS_MODELS, "sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e6)",
     "2 area factors"),
    (MOS_MODELS, "agauss(l, sg13g2_lv_nmos_dl_mm,", "agauss(l, 2*sg13g2_lv_nmos_dl_mm,", "gives l of sg13_lv_nmos as"),
    (RES_MISMATCH, "+smm_rsh=1.5", "+smm_rsh=x1.5", "gives smm_rsh as 'x1.5'"),
    (MOS_MODELS, None, None, "cannot be read"),
    (HBT_MODELS, None, None, "cannot be read"),
    (R3_CMC, None, None, "cannot be read"),
])
def test_bad_kit_file_fails(tmp_path, capsys, relative, old, new, message):
    failed_with(capsys, run(spec_folder(tmp_path), models=kit_copy(tmp_path, relative, old, new)), message)


def test_models_folder_outside_a_kit_fails(tmp_path, capsys):
    models = tmp_path / "models"
    models.mkdir()
    for name in (MOS_PARAMETERS, MOS_MODELS, HBT_MODELS):
        (models / Path(name).name).symlink_to(kit_root() / name)
    failed_with(capsys, run(spec_folder(tmp_path), models=models), "is not the libs.tech/ngspice/models folder")
