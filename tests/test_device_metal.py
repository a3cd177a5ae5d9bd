# --------------------------------------------------------------------------
# test_device_metal.py
# Readers and sums of the device metal study
# --------------------------------------------------------------------------

import importlib.util
import tomllib

import pytest

from sunweave.budgets import ENCLOSURE_UM, plate_ff
from sunweave.checks.figures import CheckError
from sunweave.draw import boxes
from sunweave.kit import KLAYOUT_FOLDER

from conftest import CASES, ROOT, klayout, read_drawn

SPEC = importlib.util.spec_from_file_location("device_metal", ROOT / "studies" / "device_metal.py")
device_metal = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(device_metal)

CELL      = "nmos_w2_l0p13_ng2"
EXTRACTED = CASES / "device_metal_extracted.spice"
GARBLED   = CASES / "device_metal_garbled.spice"

# Instances of the balun that the study measures, as the netlist holds them
SIGNAL_DEVICES = ["XCIN", "XM1", "XM2", "XRL1", "XCC1", "XRB3", "XRB4", "XCB4", "XPAIR", "XRLB3", "XRLB4", "XTAIL",
                  "XCCA", "XM7", "XM7S", "XCCB", "XRB6", "XM6A", "XM6B", "XM6C", "XM6D", "XCCC", "XM9", "XM9S",
                  "XCCD", "XRB8", "XM8A", "XM8B", "XM8C", "XM8D", "XRLP", "XRLN", "XCOP", "XCON"]


def extracted():
    return device_metal.read_extracted_file(EXTRACTED, CELL)

# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

def test_extracted_netlist_gives_ports_and_capacitors_in_femtofarads():
    ports, capacitors = extracted()
    assert ports == ("D", "G", "S", "VSS")
    assert len(capacitors) == 7
    assert capacitors[0] == ("D", "S", pytest.approx(1.5))
    assert capacitors[3] == ("G", "VSS", pytest.approx(0.0499))


def test_garbled_capacitor_line_is_refused():
    with pytest.raises(CheckError, match="'Cw1 D S one' that is not 'name net net farads'"):
        device_metal.read_extracted_file(GARBLED, CELL)


def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(CheckError, match=f"of {CELL} is missing"):
        device_metal.read_extracted_file(tmp_path / f"{CELL}.spice", CELL)


def test_extracted_netlist_of_another_cell_is_refused():
    with pytest.raises(CheckError, match="other than the one of rppd_w4_l4p815"):
        device_metal.read_extracted_file(EXTRACTED, "rppd_w4_l4p815")


def test_extracted_netlist_cut_short_is_refused():
    text = EXTRACTED.read_text().replace(f".ends {CELL}\n", "")
    with pytest.raises(CheckError, match=f"holds no whole subcircuit {CELL}"):
        device_metal.read_extracted(text, CELL, "cut.spice")


def test_negative_capacitor_is_refused():
    text = EXTRACTED.read_text().replace("Cw2 D VSS 3e-16", "Cw2 D VSS -3e-16")
    with pytest.raises(CheckError, match="no positive capacitance"):
        device_metal.read_extracted(text, CELL, "negative.spice")

# --------------------------------------------------------------------------
# Balun nets
# --------------------------------------------------------------------------

def test_cell_nets_map_to_the_instance_and_sum_per_pair():
    ports, capacitors = extracted()
    sums, inner = device_metal.on_balun_nets(capacitors, ports, ["N1", "VB1", "S1", "VSS"])
    assert sums == {("S1", "N1"):  pytest.approx(1.75), ("N1", "VSS"): pytest.approx(0.3),
                    ("VB1", "VSS"): pytest.approx(0.0499), ("S1", "VSS"): pytest.approx(2.0),
                    ("N1", "VB1"): pytest.approx(0.0501)}
    assert inner == pytest.approx(0.1)


def test_ports_on_one_balun_net_leave_no_capacitor():
    ports, capacitors = extracted()
    sums, _ = device_metal.on_balun_nets(capacitors, ports, ["DP", "G6", "VSS", "VSS"])
    assert sums == {("DP", "VSS"): pytest.approx(2.05), ("G6", "VSS"): pytest.approx(0.0499),
                    ("G6", "DP"): pytest.approx(0.0501)}


def test_ports_that_do_not_fit_the_instance_are_refused():
    ports, capacitors = extracted()
    with pytest.raises(CheckError, match="do not match the instance's nodes"):
        device_metal.on_balun_nets(capacitors, ports, ["N1", "VB1", "S1"])


@pytest.mark.parametrize("value, rows", [(0.0499, []), (0.0501, [(("G6", "VSS"), 0.0501)])])
def test_least_capacitance_is_kept_and_less_is_dropped(value, rows):
    assert device_metal.kept({("G6", "VSS"): value}) == rows


def test_pairs_without_a_signal_node_are_dropped_and_the_rest_sorted_largest_first():
    sums = {("VB1", "VSS"): 3.0, ("S1", "VSS"): 0.4, ("S1", "N1"): 2.0}
    assert device_metal.kept(sums) == [(("S1", "N1"), 2.0), (("S1", "VSS"), 0.4)]

# --------------------------------------------------------------------------
# Printed blocks
# --------------------------------------------------------------------------

def test_block_is_printed_in_the_budget_form():
    text = device_metal.block("XM1", "sg13_lv_nmos 210/0.13 um", [(("S1", "N1"), 14.7), (("S1", "VSS"), 2.614)])
    assert text == ('[[metal]]\n'
                    'device     = "XM1"\n'
                    'about      = "sg13_lv_nmos 210/0.13 um"\n'
                    'capacitors = [\n'
                    '    ["S1", "N1",  14.70],\n'
                    '    ["S1", "VSS",  2.61],\n'
                    ']')
    assert tomllib.loads(text)["metal"][0]["capacitors"][1] == ["S1", "VSS", 2.61]

# --------------------------------------------------------------------------
# Balun netlist
# --------------------------------------------------------------------------

def test_every_signal_device_of_the_balun_is_measured_and_sizes_are_shared():
    chosen = device_metal.signal_cells(device_metal.read_netlist(ROOT / "balun" / "balun.spice"))
    assert [instance.name for instance, _ in chosen] == SIGNAL_DEVICES
    cells = {instance.name: cell for instance, cell in chosen}
    assert cells["XM1"].joined == ("D", "G", "S") and cells["XRL1"].joined == ()
    assert cells["XM6A"].name == cells["XM8D"].name
    assert cells["XCC1"].name == cells["XCCD"].name
    assert cells["XPAIR"].ports == ("D1", "D2", "G1", "G2", "S", "VSS")


def test_cells_are_named_by_their_sizes():
    chosen = device_metal.signal_cells(device_metal.read_netlist(CASES / "budgets_small.spice"))
    assert [(instance.name, cell.name) for instance, cell in chosen] == [
        ("XCIN", "bank_w70p655_l70p655_n2"), ("XM1", "nmos_w210_l0p13_ng42"), ("XCC1", "bank_w25p765_l25p765_n4")]


def test_bank_metal_is_given_less_its_plate():
    instance = device_metal.read_netlist(CASES / "budgets_small.spice")[2]
    plate = 4 * plate_ff(25.765, 25.765)
    sums = {("G3", "VSS"): 20.0, ("N1", "VSS"): plate + 8.0, ("N1", "G3"): 11.0}
    assert device_metal.less_plate(sums, instance)[("N1", "VSS")] == pytest.approx(8.0)


def test_bank_with_less_than_its_plate_is_refused():
    instance = device_metal.read_netlist(CASES / "budgets_small.spice")[2]
    with pytest.raises(CheckError, match="less than its plate"):
        device_metal.less_plate({("N1", "VSS"): 0.85 * 4 * plate_ff(25.765, 25.765)}, instance)


def test_missing_netlist_is_refused_before_any_work(tmp_path, capsys):
    work = tmp_path / "work"
    assert device_metal.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(work)]) == 1
    error = capsys.readouterr()
    assert error.out == "" and error.err.startswith("error: netlist") and len(error.err.splitlines()) == 1
    assert not work.exists()


def test_netlist_without_the_balun_is_refused_before_any_work(tmp_path, capsys):
    netlist, work = tmp_path / "other.spice", tmp_path / "work"
    netlist.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    assert device_metal.main(["--netlist", str(netlist), "--work", str(work)]) == 1
    error = capsys.readouterr()
    assert error.out == "" and "holds no subcircuit balun" in error.err and len(error.err.splitlines()) == 1
    assert not work.exists()


def test_work_folder_that_exists_is_refused(tmp_path, capsys):
    assert device_metal.main(["--work", str(tmp_path)]) == 1
    assert "exists" in capsys.readouterr().err

# --------------------------------------------------------------------------
# Plate
# --------------------------------------------------------------------------

def test_plate_ratio_counts_active_units_only():
    assert device_metal.active_units(ROOT / "cells" / "cap_bank" / "demo.toml") == (10.0, 10.0, 5)
    unit = plate_ff(10, 10)
    lines, ratio = device_metal.plate_lines([("MINUS", "VSS", 5 * unit), ("A", "MINUS", 9.0)],
                                            [("VSS", "MINUS", unit)], 10.0, 10.0, 5)
    assert ratio == pytest.approx(1.0) and len(lines) == 7


def test_cmim_plate_is_the_mim_grown_by_the_enclosure(tmp_path, kit):
    table, output = tmp_path / "unit.toml", tmp_path / "unit.gds"
    table.write_text('device = "cmim"\nw = 25.765\nl = 25.765\nring_width = 0.5\nring_gap = 1.0\n')
    run = klayout(ROOT / "studies" / "device_metal_layout.py", {"kit": "ihp-sg13g2", "demo": table, "output": output})
    layout, top = read_drawn(run, output)
    mim, plate = (boxes(layout, top, kit.layer(layer)) for layer in ("MIM", "Metal5"))
    assert len(mim) == 1 and len(plate) == 1
    grown = mim[0].grown(ENCLOSURE_UM)
    for edge in ("left", "bottom", "right", "top"):
        assert getattr(plate[0], edge) == pytest.approx(getattr(grown, edge), abs=1e-6)

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def test_failed_klayout_run_is_one_error(tmp_path, kit):
    cell = device_metal.Cell("nmos_broken", ("D", "G", "S", "VSS"), "", device_metal.LAYOUT,
                             {"device": "nmos", "w": 2, "l": 0.13} | device_metal.RING, None,
                             ".subckt nmos_broken D G S VSS\n.ends\n")
    device_metal.prepare([cell], tmp_path)
    with pytest.raises(CheckError, match="klayout failed to draw nmos_broken: error: .*an nmos needs ng$"):
        device_metal.draw(cell, tmp_path, kit.root / KLAYOUT_FOLDER)
    assert not (tmp_path / "gds" / "nmos_broken.gds").exists()


def test_failed_signoff_run_is_one_error(tmp_path):
    (tmp_path / "broken.toml").write_text('kind = "analog"\nkit = "ihp-sg13g2"\nunknown = 1\n')
    with pytest.raises(CheckError, match="^signoff validate failed: "):
        device_metal.signoff(["validate", "broken.toml"], tmp_path)
