# --------------------------------------------------------------------------
# test_resistor_string.py
# resistor_string parameters, netlist, layout, bench and hand check
# --------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from sunweave import models as kit_models
from sunweave.checks import string as string_check
from sunweave.parameters import ParameterError
from sunweave.primitives import resistor_string

from conftest import CASES, ROOT, klayout_group, read_drawn

SCRIPT    = ROOT / "cells" / "resistor_string" / "layout.py"
DEMO      = ROOT / "cells" / "resistor_string" / "demo.toml"
COMMITTED = ROOT / "cells" / "resistor_string" / "resistor_string.spice"
BENCH     = ROOT / "benches" / "string.sch"
LIMITS    = ROOT / "signoff" / "primitives.limits.toml"
LOGS      = CASES / "string_logs"
DRAWN     = [DEMO, CASES / "string_parallel.toml"]

DEMO_VALUES = dict(segment_w=2, segment_l=8, segments=8, taps=4)

METAL1, VIA1, METAL2, CONT = (8, 0), (19, 0), (10, 0), (6, 0)


def demo(**changes):
    return dict(DEMO_VALUES, **changes)


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_demo_has_four_sections_of_two(kit):
    string = resistor_string.parameters(kit, **demo())
    assert string.section == 2 and string.parallel == 1 and string.dummies == 1
    assert string.ports == ["T0", "T1", "T2", "T3", "T4", "VSS"]


@pytest.mark.parametrize("changes, message", [
    (dict(segments=6), "segments 6 is no multiple of taps 4"),
    (dict(segments=3, taps=2), "segments 3 is no multiple of taps 2"),
    (dict(taps=1, segments=8), "taps must be at least 2, not 1"),
    (dict(segments=0), "segments must be at least 1, not 0"),
    (dict(segments=-8), "segments must be at least 1, not -8"),
    (dict(taps=0), "taps must be at least 2, not 0"),
    (dict(parallel=0), "parallel must be at least 1, not 0"),
    (dict(dummies=0), "dummies must be at least 1, not 0"),
    (dict(dummies=-1), "dummies must be at least 1, not -1"),
    (dict(segment_w=0.495), "segment_w must be at least 0.5 um"),
    (dict(segment_l=0.45), "segment_l must be at least 0.5 um"),
    (dict(segment_w=-2), "segment_w must be at least 0.5 um"),
    (dict(segment_w=2.002), "segment_w 2.002 um is off the 5 nm grid"),
    (dict(segment_l=8.001), "segment_l 8.001 um is off the 5 nm grid"),
])
def test_impossible_parameters_are_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=message) as error:
        resistor_string.parameters(kit, **demo(**changes))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name, value, message", [
    ("segment_w", "two", "must be a length"),
    ("segment_l", "8 parsecs", "must be a length"),
    ("segment_l", float("nan"), "must be finite"),
    ("segment_w", True, "must be a number"),
    ("segments", 8.5, "must be a whole number"),
    ("segments", "eight", "must be a whole number"),
    ("taps", None, "must be a whole number"),
    ("parallel", "1.5", "must be a whole number"),
    ("dummies", [1], "must be a whole number"),
])
def test_garbled_parameter_is_refused(kit, name, value, message):
    with pytest.raises(ParameterError, match=message) as error:
        resistor_string.parameters(kit, **demo(**{name: value}))
    assert "\n" not in str(error.value)


def test_demo_table_must_name_every_parameter():
    with pytest.raises(ParameterError, match="give no taps$") as error:
        resistor_string.demo_parameters({key: value for key, value in DEMO_VALUES.items() if key != "taps"})
    assert "\n" not in str(error.value)
    with pytest.raises(ParameterError, match="unknown keys: tapz$"):
        resistor_string.demo_parameters(dict(DEMO_VALUES, tapz=4))
    with pytest.raises(ParameterError, match="give no ring_width, ring_gap$"):
        resistor_string.demo_parameters(DEMO_VALUES, ring=True)
    assert resistor_string.demo_parameters(dict(DEMO_VALUES, ring_width=0.5, ring_gap=1), ring=True) == DEMO_VALUES


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_netlist_has_every_segment(kit):
    lines = resistor_string.netlist(resistor_string.parameters(kit, **demo())).splitlines()
    assert lines[0] == ".subckt resistor_string T0 T1 T2 T3 T4 VSS" and lines[-1] == ".ends"
    segments = [line.split() for line in lines if line.startswith("XR") and not line.startswith("XRDUMMY")]
    assert len(segments) == 8
    assert all(words[3:] == ["VSS", "rppd", "w=2u", "l=8u", "b=0"] for words in segments)
    chain = [segments[0][1]] + [words[2] for words in segments]
    assert chain == ["T0", "N1", "T1", "N3", "T2", "N5", "T3", "N7", "T4"]
    assert all(segments[index][1] == segments[index - 1][2] for index in range(1, 8))
    assert lines.count("XRDUMMY1 VSS VSS VSS rppd w=2u l=8u b=0") == 1
    assert sum(line.startswith("XRDUMMY") for line in lines) == 2
    assert all(" m=" not in line for line in lines)


def test_netlist_repeats_parallel_segments(kit):
    string = resistor_string.parameters(kit, **demo(segments=6, taps=3, parallel=2, dummies=2))
    lines = resistor_string.netlist(string, "string_parallel").splitlines()
    assert lines[0] == ".subckt string_parallel T0 T1 T2 T3 VSS"
    segments = [line for line in lines if line.startswith("XR") and not line.startswith("XRDUMMY")]
    assert len(segments) == 12
    assert sum(line.startswith("XR1_") for line in segments) == 2
    assert [line.split()[1:3] for line in segments[:2]] == [["T0", "N1"], ["T0", "N1"]]
    assert sum(line.startswith("XRDUMMY") for line in lines) == 4


def test_committed_netlist_is_the_demo(kit):
    with open(DEMO, "rb") as handle:
        values = tomllib.load(handle)
    text = resistor_string.netlist(resistor_string.parameters(kit, **resistor_string.demo_parameters(values)))
    assert COMMITTED.read_text().split("\n", 2)[2] == text


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {case: (SCRIPT, case, "string.gds") for case in DRAWN}
    return klayout_group(tmp_path_factory.mktemp("string"), cases)


def drawn(layouts, case):
    return read_drawn(*layouts[case])


def heads(layout, top):
    """Metal1 heads of every rppd instance, left to right, as db.Box pairs."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged().transformed(instance.trans)
        boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.bottom)
        assert len(boxes) == 2
        found.append(tuple(boxes))
    return sorted(found, key=lambda pair: pair[0].left)


def labels(layout, top, layer):
    return {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(layer[0], 25)).each()}


@pytest.mark.parametrize("case, taps, segments, parallel, dummies", [
    (DEMO, 4, 8, 1, 1),
    (CASES / "string_parallel.toml", 3, 6, 2, 2),
])
def test_drawn_string_has_its_ports_and_joints(layouts, case, taps, segments, parallel, dummies):
    layout, top = drawn(layouts, case)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*METAL2))).merged()
    found = heads(layout, top)
    assert len(found) == segments * parallel + 2 * dummies

    # one labelled Metal2 pin per tap, VSS on the ring's Metal1
    names = labels(layout, top, METAL2)
    assert sorted(names) == sorted(f"T{tap}" for tap in range(taps + 1))
    assert list(labels(layout, top, METAL1)) == ["VSS"]
    for name, point in names.items():
        pins = [box for box in top.shapes(layout.layer(10, 2)).each() if box.box.contains(point)]
        assert len(pins) == 1, f"port {name} has {len(pins)} pin shapes"

    # one Metal2 net per node of the chain, and one pad per dummy head
    assert metal2.count() == segments + 1 + 4 * dummies

    def heads_on(polygon):
        return [index for index, pair in enumerate(found) for end in pair if polygon.interacting(db.Region(end))]

    nets = {}
    for name, point in names.items():
        polygons = [polygon for polygon in metal2.each() if polygon.inside(point)]
        assert len(polygons) == 1
        nets[name] = heads_on(db.Region(polygons[0]))
    first = dummies
    last = dummies + segments * parallel - 1
    assert nets["T0"] == list(range(first, first + parallel))
    assert nets[f"T{taps}"] == list(range(last - parallel + 1, last + 1))
    inner = [nets[f"T{tap}"] for tap in range(1, taps)]
    assert all(len(net) == 2 * parallel for net in inner)
    assert inner == sorted(inner)


def test_every_segment_has_the_same_head_pattern(layouts):
    layout, top = drawn(layouts, DEMO)
    layers = {name: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
              for name, layer in (("Metal1", METAL1), ("Via1", VIA1), ("Metal2", METAL2), ("Cont", CONT))}
    patterns = []
    for pair in heads(layout, top):
        pattern = []
        for end in pair:
            window = db.Region(end.enlarged(0, -10))
            shift = db.Trans(-end.left, -end.bottom)
            for name, region in layers.items():
                shapes = sorted(str(polygon) for polygon in (region & window).transformed(shift).merged().each())
                pattern.append((name, tuple(shapes)))
        patterns.append(pattern)
    vias = dict(patterns[0])["Via1"]
    assert len(vias) >= 2, "a head holds fewer than two Via1 cuts"
    assert all(pattern == patterns[0] for pattern in patterns)


# --------------------------------------------------------------------------
# Bench measurement
# --------------------------------------------------------------------------

def bench_figures(tmp_path, stand_in):
    """Figures of the bench's control block run on a stand-in string."""
    control = re.search(r'name=CONTROL only_toplevel=true\nvalue="(.*?)"\}', BENCH.read_text(), re.DOTALL)
    assert control
    deck = tmp_path / "string.sp"
    deck.write_text("* string bench on a stand-in string\n"
                    f".include {stand_in}\n"
                    "x1 0 T1 T2 T3 T4 0 resistor_string\n"
                    "VDD T4 0 {vdd}\n"
                    f"{control.group(1)}\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


@pytest.mark.parametrize("stand_in, worst", [("string_tap1_worst.spice", 1), ("string_tap3_worst.spice", 3)])
def test_bench_takes_the_worst_tap_either_way(tmp_path, stand_in, worst):
    figures = bench_figures(tmp_path, CASES / stand_in)
    shares = {1: 1.02 / 4.02, 2: 2.02 / 4.02, 3: 3.02 / 4.02} if worst == 1 else {1: 1 / 4.02, 2: 2 / 4.02,
                                                                                  3: 3 / 4.02}
    errors = {tap: abs(share - tap / 4) * 100 for tap, share in shares.items()}
    assert max(errors, key=errors.get) == worst
    assert figures["ratio_error_pct"] == pytest.approx(errors[worst], rel=1e-6)
    assert figures["tap_deviation_pct"] == pytest.approx((shares[2] - 0.5) * 100, rel=1e-6)
    assert figures["tap4_v"] == pytest.approx(1.2)
    assert figures["string_current_ua"] == pytest.approx(1.2 / 4020 * 1e6, rel=1e-6)


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def kit_root():
    from sunweave.kit import Kit
    return Kit().root


def spec_folder(tmp_path, replaced=None, missing=None):
    """A signoff spec folder from the case logs, one run swapped or left out."""
    for corner in string_check.CORNERS:
        if corner == missing:
            continue
        folder = tmp_path / "spec" / string_check.BENCH / corner
        folder.mkdir(parents=True)
        source = LOGS / (replaced if replaced and corner == "tt" else f"string_{corner}.txt")
        shutil.copy(source, folder / "run.log")
    return tmp_path / "spec"


def run(spec, report="string_report.json", kit=None):
    return string_check.main([str(spec), str(CASES / report), str(DEMO), "--limits", str(LIMITS),
                              "--kit", str(kit or kit_root())])


def test_middle_tap_spread_of_equal_segments():
    assert string_check.middle_tap_sigma_pct(1.0, 8, 4) == pytest.approx((16 / 512) ** 0.5)
    assert string_check.middle_tap_sigma_pct(1.0, 4, 2) == pytest.approx((4 / 64) ** 0.5)


def test_signed_off_runs_pass(tmp_path, capsys):
    assert run(spec_folder(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "PASS" in out and out.count("string_current_ua") == 3 and out.count("tap1_v") == 3


@pytest.mark.parametrize("case, status", [
    ("string_tt_tap_high_inside.txt", 0),
    ("string_tt_tap_high_past.txt", 1),
    ("string_tt_tap_low_inside.txt", 0),
    ("string_tt_tap_low_past.txt", 1),
    ("string_tt_doubled.txt", 1),
    ("string_tt_swapped.txt", 1),
    ("string_tt_current_high_inside.txt", 0),
    ("string_tt_current_high_past.txt", 1),
    ("string_tt_current_low_inside.txt", 0),
    ("string_tt_current_low_past.txt", 1),
])
def test_log_against_tolerance(tmp_path, capsys, case, status):
    assert run(spec_folder(tmp_path, replaced=case)) == status
    out = capsys.readouterr().out
    assert ("PASS" if status == 0 else "FAIL") in out


def test_swapped_taps_fail_both(tmp_path, capsys):
    assert run(spec_folder(tmp_path, replaced="string_tt_swapped.txt")) == 1
    assert "FAIL 2 of 16" in capsys.readouterr().out


@pytest.mark.parametrize("report, status", [
    ("string_report_high_inside.json", 0),
    ("string_report_high_past.json", 1),
    ("string_report_low_inside.json", 0),
    ("string_report_low_past.json", 1),
])
def test_match_against_band(tmp_path, capsys, report, status):
    assert run(spec_folder(tmp_path), report) == status
    assert ("PASS" if status == 0 else "FAIL 1 of 16") in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("string_tt_truncated.txt", "tap3_v as '8.9999', which is no complete number"),
    ("string_tt_garbled.txt", "tap2_v as '5.999O944801e-01', which is no complete number"),
    ("string_tt_no_current.txt", "has no figure string_current_ua"),
    ("string_tt_twice.txt", "gives tap2_v 2 times"),
    ("string_tt_error.txt", "reports an ngspice error: Error: no such vector t5"),
])
def test_bad_log_fails(tmp_path, capsys, case, message):
    assert run(spec_folder(tmp_path, replaced=case)) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("missing", ["slow", "fast"])
def test_missing_log_fails(tmp_path, capsys, missing):
    assert run(spec_folder(tmp_path, missing=missing)) == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("report, message", [
    ("string_report_garbled.json", "is not JSON"),
    ("string_report_no_match.json", "has no figure spec.string_match"),
    ("missing.json", "cannot be read"),
])
def test_bad_report_fails(tmp_path, capsys, report, message):
    assert run(spec_folder(tmp_path), report) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


def test_kit_without_model_files_fails(tmp_path, capsys):
    assert run(spec_folder(tmp_path), kit=CASES / "pdk_without_files" / "ihp-sg13g2") == 2
    assert "kit model file" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    kit = tmp_path / "kit"
    for relative in (kit_models.RES_CORNERS, kit_models.RES_MODELS, kit_models.RES_MISMATCH, kit_models.R3_CMC):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_root() / relative, kit / relative)
    model_file = kit / kit_models.RES_MODELS
    model_file.write_text(model_file.read_text().replace("+rzspec=35e-6", "+rzspec=35e-6x"))
    assert run(spec_folder(tmp_path), kit=kit) == 2
    assert "gives rzspec as '35e-6x', which is no number" in capsys.readouterr().err
