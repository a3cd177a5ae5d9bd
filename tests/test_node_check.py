# --------------------------------------------------------------------------
# test_node_check.py
# Balun node budgets, pair symmetry and MIM share
# --------------------------------------------------------------------------

import subprocess
import sys

import pytest

from sunweave import budgets
from sunweave.checks import nodes

from conftest import CASES, ROOT, refused

BUDGETS   = CASES / "nodes_budgets.toml"
FRAGMENT  = CASES / "nodes_schematic.spice"
SCHEMATIC = ROOT / "balun" / "balun.spice"
AREA_UM2  = 4000.0

# Every cap_cmim of balun/balun.spice as w and l in um and its count m
SCHEMATIC_UNITS = {
    "XCIN":   (70.66, 70.66,  3),
    "XCB1":   (57.59, 57.59,  2),
    "XCM2":   (36.44, 36.44,  1),
    "XCC1":   (51.59, 51.59,  1),
    "XCB4":   (51.59, 51.59,  1),
    "XCBASE": (36.44, 36.44,  1),
    "XCCA":   (51.59, 51.59,  1),
    "XCCB":   (51.59, 51.59,  1),
    "XCCC":   (51.59, 51.59,  1),
    "XCCD":   (51.59, 51.59,  1),
    "XCOP":   (57.70, 57.70,  2),
    "XCON":   (57.70, 57.70,  2),
    "XCB2":   (25.77, 25.77,  1),
    "XCB3":   (57.62, 57.62,  1),
    "XCVCS":  (25.77, 25.77,  1),
}

# 3 x 70.66^2 + 2 x 57.59^2 + 2 x 36.44^2 + 6 x 51.59^2 + 4 x 57.7^2 + 2 x 25.77^2 + 57.62^2
#   = 14978.51 + 6633.22 + 2655.75 + 15969.17 + 13317.16 + 1328.19 + 3320.06 um2
HAND_MIM_UM2 = 58202.05


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sunweave.checks.nodes", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def checked(case, budget=BUDGETS, schematic=FRAGMENT, area=AREA_UM2):
    return nodes.check(CASES / case, budget, schematic, area)


def node_row(lines, name):
    """Extracted, route, metal, plate and budget fF of one node, and its status."""
    rows = [line.split(None, 6) for line in lines if line.split()[:1] == [name] and len(line.split()) >= 7]
    assert len(rows) == 1, lines
    return [float(word) for word in rows[0][1:6]], rows[0][6]


def pair_row(lines, label):
    """First and second fF of one pair, and their difference in %."""
    rows = [line.strip()[len(label):].split() for line in lines if line.strip().startswith(label)]
    assert len(rows) == 1, lines
    return [float(word) for word in rows[0][:3]]


def figure(lines, label):
    rows = [line for line in lines if line.strip().startswith(label)]
    assert len(rows) == 1, lines
    return float(rows[0].strip()[len(label):].split()[0])


def variant(tmp_path, old, new, case="nodes_inside.spice"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new))
    return path

# --------------------------------------------------------------------------
# Node budgets
# --------------------------------------------------------------------------

def test_budget_parts_and_extracted_sums_by_hand():
    lines, passed = checked("nodes_inside.spice")
    assert passed

    # RFIN  12.5 of the shared route and two 20 um plates of 5.5230 fF
    # S1    12.5 of the shared route and 3.00 + 2.00 of XM1's metal
    # DP    100 of route and one 10 um plate of 2.1226 fF
    assert node_row(lines, "RFIN")[0] == pytest.approx([22.0, 12.5, 0.0, 11.05, 23.55], abs=0.006)
    assert node_row(lines, "S1")[0] == pytest.approx([17.45, 12.5, 5.0, 0.0, 17.5], abs=0.006)
    assert node_row(lines, "D3")[0] == pytest.approx([22.0, 25.0, 0.5, 0.0, 25.5], abs=0.006)
    assert node_row(lines, "DP")[0] == pytest.approx([90.0, 100.0, 0.0, 2.12, 102.12], abs=0.006)


def test_coupling_counts_on_both_nodes():
    extracted = nodes.read_extracted(CASES / "nodes_inside.spice")

    # S1  12.45 to VSS, 2 from RFIN and 3 from N1
    # D3  21 to VSS and 1 to the inner net x1_n
    assert nodes.node_capacitance(extracted, "S1") == pytest.approx(17.45)
    assert nodes.node_capacitance(extracted, "RFIN") == pytest.approx(22.0)
    assert nodes.node_capacitance(extracted, "D3") == pytest.approx(22.0)
    assert "X1_N" in extracted.nets


def test_pieces_of_a_wired_net_count_for_it(tmp_path):
    # The "rc" extraction splits S1 into two pieces joined by a wire. The
    # 12.45 fF to VSS moves onto the second piece, a wire capacitor between
    # the pieces is S1's own, and the node keeps its 17.45 fF.
    path = variant(tmp_path, "Cw2 S1 VSS 1.245e-14",
                   "Cw2 S1__a_n39090_n48150t16 VSS__label0xt3 1.245e-14\nRw0 S1 S1__a_n39090_n48150t16 3.2\n"
                   "Rw1 VSS VSS__label0xt3 0.5\nCw98 S1 S1__a_n39090_n48150t16 4e-15")
    extracted = nodes.read_extracted(path)
    assert nodes.node_capacitance(extracted, "S1") == pytest.approx(17.45)
    assert "S1__A_N39090_N48150T16" not in extracted.nets
    lines, passed = nodes.check(path, BUDGETS, FRAGMENT, AREA_UM2)
    assert passed
    assert node_row(lines, "S1") == node_row(checked("nodes_inside.spice")[0], "S1")


@pytest.mark.parametrize("case, status", [("nodes_inside.spice", "inside"),
                                          ("nodes_over.spice", "over by 0.05 fF")], ids=["inside", "past"])
def test_node_just_inside_or_just_past_its_budget(case, status):
    lines, passed = checked(case)
    assert node_row(lines, "S1")[1] == status
    assert passed
    if status == "inside":
        assert "  every one of 6 nodes inside its budget" in lines
    else:
        assert "  1 of 6 nodes over their budget: S1 by 0.05 fF" in lines

# --------------------------------------------------------------------------
# Pair symmetry
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, output_pair, symmetry, failure", [
    ("nodes_pairs_first_larger.spice",  (98.91, 90.0), (24.18, 22.0), None),
    ("nodes_pairs_second_larger.spice", (90.0, 98.91), (22.0, 24.18), None),
    ("nodes_dp_past.spice",             (99.09, 90.0), (22.0, 22.0),  "DP and DN differ by 10.10 %"),
    ("nodes_dn_past.spice",             (90.0, 99.09), (22.0, 22.0),  "DP and DN differ by 10.10 %"),
    ("nodes_d3_past.spice",             (90.0, 90.0),  (24.22, 22.0), "D3 and D4 differ by 10.10 %"),
    ("nodes_d4_past.spice",             (90.0, 90.0),  (22.0, 24.22), "D3 and D4 differ by 10.10 %"),
], ids=["first-larger-inside", "second-larger-inside", "dp-past", "dn-past", "d3-past", "d4-past"])
def test_pair_just_inside_or_just_past_ten_percent(case, output_pair, symmetry, failure):
    lines, passed = checked(case)
    for label, values in (("DP, DN", output_pair), ("D3, D4", symmetry)):
        first, second, share = pair_row(lines, label)
        assert (first, second) == pytest.approx(values, abs=0.006)
        assert share == pytest.approx(abs(values[0] - values[1]) / min(values) * 100, abs=0.03)
    failures = [line for line in lines if line.startswith("FAIL")]
    if failure is None:
        assert passed and failures == []
    else:
        assert not passed and failures == [f"FAIL {failure} of the smaller, more than 10 %"]


def test_pair_share_takes_the_smaller_in_either_order():
    assert nodes.pair_share(110.0, 100.0) == pytest.approx(0.1)
    assert nodes.pair_share(100.0, 110.0) == pytest.approx(0.1)

# --------------------------------------------------------------------------
# MIM share
# --------------------------------------------------------------------------

def test_mim_share_of_the_committed_schematic_by_hand():
    assert sum(w * l * m for w, l, m in SCHEMATIC_UNITS.values()) == pytest.approx(HAND_MIM_UM2, abs=0.01)
    found = nodes.read_schematic(SCHEMATIC)
    assert {instance.name for instance in budgets.capacitors(found)} == set(SCHEMATIC_UNITS)
    assert nodes.schematic_mim_um2(found) == pytest.approx(HAND_MIM_UM2, abs=0.01)

    # nodes_balun.spice holds the 20 units of the schematic one by one
    lines, passed = checked("nodes_balun.spice", ROOT / "balun" / "budgets.toml", SCHEMATIC, 150000)
    assert passed
    assert figure(lines, "MIM area, extracted") == pytest.approx(HAND_MIM_UM2, abs=0.01)
    assert figure(lines, "MIM area, schematic") == pytest.approx(HAND_MIM_UM2, abs=0.01)
    assert figure(lines, "MIM share of the area") == pytest.approx(HAND_MIM_UM2 / 150000 * 100, abs=0.01)


@pytest.mark.parametrize("case, ratio, passed", [
    ("nodes_mim_high_inside.spice", 1.009, True),
    ("nodes_mim_high_past.spice",   1.011, False),
    ("nodes_mim_low_inside.spice",  0.991, True),
    ("nodes_mim_low_past.spice",    0.989, False),
], ids=["high-inside", "high-past", "low-inside", "low-past"])
def test_mim_area_just_inside_or_just_past_one_percent(case, ratio, passed):
    lines, verdict = checked(case)
    assert verdict is passed
    assert figure(lines, "extracted over schematic") == pytest.approx(ratio, abs=1e-4)
    assert figure(lines, "MIM share of the area") == pytest.approx(1000 * ratio / AREA_UM2 * 100, abs=0.01)
    assert any(line.startswith("FAIL the extracted MIM area") for line in lines) is not passed


def test_unit_count_multiplies_the_area(tmp_path):
    path = variant(tmp_path, "X0 S1 RFIN cap_cmim l=20u w=20u\nX1 S1 RFIN cap_cmim l=20u w=20u\n",
                   "X0 S1 RFIN cap_cmim l=20u\n+ w=20u m=2\n")
    assert nodes.read_extracted(path).mim_um2 == pytest.approx(1000)


def test_dummy_units_on_one_net_are_left_out(tmp_path):
    path = variant(tmp_path, "X1 S1 RFIN cap_cmim l=20u w=20u\n",
                   "X1 S1 RFIN cap_cmim l=20u w=20u\nX9 VSS VSS cap_cmim l=10u w=10u m=2\n")
    found = nodes.read_extracted(path)
    assert found.mim_um2 == pytest.approx(1000)
    assert found.dummy_um2 == pytest.approx(200)


def test_area_from_the_signoff_report():
    done = run(CASES / "nodes_inside.spice", "--budgets", BUDGETS, "--schematic", FRAGMENT,
               "--report", CASES / "nodes_report.json")
    assert done.returncode == 0, done.stderr
    assert "  block area                     4000.00 um2" in done.stdout.splitlines()

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, status, last", [
    ("nodes_over.spice",    0, "PASS both pairs within 10 % and the MIM area within 1 % of the schematic's"),
    ("nodes_dn_past.spice", 1, "FAIL DP and DN differ by 10.10 % of the smaller, more than 10 %"),
], ids=["pass", "fail"])
def test_module_exit_status(case, status, last):
    done = run(CASES / case, "--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", AREA_UM2)
    assert done.returncode == status and done.stderr == "", done.stderr
    assert done.stdout.splitlines()[-1] == last

# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("nodes_missing.spice",   "net DN is missing from the extracted netlist"),
    ("nodes_garbled.spice",   "line 16 holds a capacitor that is not 'name net net farads'"),
    ("nodes_truncated.spice", "ends before the .ends of subcircuit balun"),
    ("nodes_no_wiring.spice", "holds no wiring capacitor"),
    ("nodes_absent.spice",    "nodes_absent.spice is missing"),
], ids=["missing-net", "garbled", "truncated", "no-wiring", "missing-file"])
def test_bad_extracted_netlist_is_refused(case, message):
    refused(run(CASES / case, "--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", AREA_UM2), message)


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 S1 VSS 1.245e-14", "Cw2 S1 VSS 1.245e-1x", "line 14 holds a capacitor"),
    ("Cw2 S1 VSS 1.245e-14", "Cw2 S1 VSS -1.245e-14", "line 14 holds a capacitor"),
    ("Cw2 S1 VSS 1.245e-14", "Cw2 S1 VSS 1.245e-14 garbage", "line 14 holds a capacitor"),
    ("Rfloat0 net_0_0 0 1e15", "R0 DP DP_1 12.5", "line 26 holds a resistor from net DP to net DP_1, which is no wiring"),
    ("Rfloat0 net_0_0 0 1e15", "Rw0 DP DP__label2xt0 1.2x", "line 26 holds a resistor that is not 'name net net ohms'"),
    ("Rfloat0 net_0_0 0 1e15", "Rw0 DP DP__label2xt0 0", "line 26 holds a resistor that is not 'name net net ohms'"),
    ("Rfloat0 net_0_0 0 1e15", "Lw0 DP DP__label2xt0 1n", "line 26 is not read by this check: Lw0 DP"),
    ("X6 OUTP DP cap_cmim l=10u", "X6 OUTP DP cap_cmim l=10x", "gives cap_cmim X6 l as '10x', which is no length"),
    ("X6 OUTP DP cap_cmim l=10u w=10u", "X6 OUTP DP cap_cmim l=10u w=10u m=0", "X6 m as '0'"),
    (".ends balun", ".ends balun\n.subckt balun RFIN", "opens a second subcircuit"),
    (".ends balun", ".ends balun\nCw99 DP VSS 1e-15", "line 28 lies outside subcircuit balun"),
    (".subckt balun", ".subckt balun_pair", "opens a subcircuit other than balun"),
], ids=["value", "negative", "extra-word", "resistor-between-nets", "garbled-resistor", "zero-resistor",
        "inductor", "length", "count", "second-subcircuit", "after-ends", "other-cell"])
def test_unread_line_is_refused(tmp_path, old, new, message):
    refused(run(variant(tmp_path, old, new), "--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", AREA_UM2),
            message)


@pytest.mark.parametrize("arguments, message", [
    (("--budgets", CASES / "nodes_budgets_garbled.toml", "--schematic", FRAGMENT, "--area", AREA_UM2), "is no TOML"),
    (("--budgets", CASES / "nodes_absent.toml", "--schematic", FRAGMENT, "--area", AREA_UM2), "cannot be read"),
    (("--budgets", BUDGETS, "--schematic", CASES / "nodes_absent.spice", "--area", AREA_UM2),
     "schematic " + str(CASES / "nodes_absent.spice") + " cannot be read"),
    (("--budgets", BUDGETS, "--schematic", SCHEMATIC, "--area", AREA_UM2), "capacitor XCB1 of the netlist has no plate"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT), "one of the arguments --area --report is required"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", "0"), "'0' is no positive area in um2"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", "4e3x"), "'4e3x' is no positive area in um2"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT, "--area", "900"), "less than the extracted MIM area"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT, "--report", CASES / "nodes_report_no_area.json"),
     "has no figure balun.area_um2"),
    (("--budgets", BUDGETS, "--schematic", FRAGMENT, "--report", CASES / "nodes_absent.json"), "cannot be read"),
], ids=["garbled-budgets", "missing-budgets", "missing-schematic", "other-schematic", "no-area", "zero-area",
        "garbled-area", "area-under-mim", "report-without-area", "missing-report"])
def test_bad_budgets_schematic_or_area_is_refused(arguments, message):
    refused(run(CASES / "nodes_inside.spice", *arguments), message)


@pytest.mark.parametrize("case, written", [("nodes_balun.spice", True), ("nodes_garbled.spice", False)],
                         ids=["pass", "garbled"])
def test_make_rule_writes_a_whole_report_or_none(tmp_path, case, written):
    # the Makefile's own rule, run in a folder that holds the files of a sign-off run
    for name in ("sunweave", "balun"):
        (tmp_path / name).symlink_to(ROOT / name)
    run_folder = tmp_path / "build" / "signoff" / "balun"
    (run_folder / "netlists").mkdir(parents=True)
    (run_folder / "netlists" / "balun.spice").write_text((CASES / case).read_text())
    (run_folder / "report.json").write_text('{"figures": {"balun.area_um2": 200000.0}}')
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "build/reports/node_check.txt"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    reports = tmp_path / "build" / "reports"
    if written:
        assert done.returncode == 0, done.stderr
        assert (reports / "node_check.txt").read_text().splitlines()[-1].startswith("PASS")
    else:
        assert done.returncode != 0
        assert "error: extracted netlist build/signoff/balun/netlists/balun.spice line 16" in done.stderr
    assert sorted(path.name for path in reports.iterdir()) == (["node_check.txt"] if written else [])
