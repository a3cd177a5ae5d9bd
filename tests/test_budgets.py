# --------------------------------------------------------------------------
# test_budgets.py
# Budget file, plate figure and annotated netlist
# --------------------------------------------------------------------------

import pytest

from sunweave import budgets
from sunweave.checks.figures import CheckError

from conftest import CASES

NETLIST = (CASES / "budgets_small.spice").read_text()
FILE    = (CASES / "budgets_small.toml").read_text()


def written(tmp_path, text):
    path = tmp_path / "budgets.toml"
    path.write_text(text)
    return path


def checked(tmp_path, text=FILE, netlist=NETLIST):
    return budgets.added(budgets.read(written(tmp_path, text)), budgets.instances(netlist))

# --------------------------------------------------------------------------
# Plate
# --------------------------------------------------------------------------

def test_plate_of_a_coupler_unit_by_hand():
    # 25.765 um of MIM, 26.965 um of Metal5
    # area 26.965^2 x 7.1 aF = 5162.6 aF, edge 4 x 26.965 x 27.5 aF = 2966.2 aF
    assert budgets.plate_ff(25.765, 25.765) == pytest.approx(8.1288, abs=1e-3)


def test_plate_of_a_long_unit_takes_both_sides():
    # 11.2 by 41.2 um of Metal5: 461.44 x 7.1 + 104.8 x 27.5 aF
    assert budgets.plate_ff(10, 40) == pytest.approx(3.2762 + 2.882, abs=1e-3)


@pytest.mark.parametrize("width, length", [(0, 10), (10, -1), (float("nan"), 10)], ids=["zero", "negative", "nan"])
def test_plate_of_no_unit_is_refused(width, length):
    with pytest.raises(CheckError, match="has no plate"):
        budgets.plate_ff(width, length)

# --------------------------------------------------------------------------
# Added capacitors
# --------------------------------------------------------------------------

def test_budgets_add_routes_metal_and_plates(tmp_path):
    added = {name: (first, second, value) for name, first, second, value in checked(tmp_path)}
    assert added["CROUTE_RFIN"] == ("RFIN", "VSS", 12.5)
    assert added["CROUTE_S1"] == ("S1", "VSS", 12.5)
    assert added["CROUTE_G3"] == ("G3", "VSS", 25.0)
    assert added["CMETAL_XM1_1"] == ("S1", "N1", 14.7)
    assert added["CPLATE_XCIN"][:2] == ("S1", "VSS")
    assert added["CPLATE_XCIN"][2] == pytest.approx(2 * 44.565, abs=0.01)
    assert added["CPLATE_XCC1"][2] == pytest.approx(4 * 8.1288, abs=0.01)
    assert "CPLATE_XCB1" not in added


def test_annotated_netlist_keeps_the_capacitors_inside_the_subcircuit(tmp_path):
    text = budgets.annotate(NETLIST, budgets.read(written(tmp_path, FILE)))
    lines = text.splitlines()
    assert lines[-1] == ".ends"
    assert "CMETAL_XM1_1 S1 N1 14.7000f" in lines
    assert lines.index("XCB1 VB1 VSS cap_cmim w=22.59u l=22.59u m=13") < lines.index("CROUTE_N1 N1 VSS 25.0000f")

# --------------------------------------------------------------------------
# Refused files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("fF    = 25\n\n[[route]]\nnodes = [\"N1\"]", "fF    = 25\n\n[[route]\nnodes = [\"N1\"]", "is no TOML"),
    ("[plate]", "[plates]", "unknown table plates"),
    ("fF    = 25\n\n[[route]]\nnodes = [\"G3\"]\nfF    = 25", "fF    = 25\n\n[[route]]\nnodes = [\"G3\"]\nfF    = 0",
     "route 3 as 0"),
    ("nodes = [\"G3\"]", "nodes = [\"N1\"]", "gives node N1 two routes"),
    ("[\"S1\", \"VSS\",  2.60]", "[\"S1\", \"VSS\"]", "that is not \\[node, node, fF\\]"),
    ("[\"S1\", \"VSS\",  2.60]", "[\"S1\", \"S1\",  2.60]", "from S1 to itself"),
    ("[\"S1\", \"VSS\",  2.60]", "[\"S1\", \"VSS\",  \"2.60\"]", "as '2.60', not a positive number"),
    ("about      = \"figures made up for the tests\"\n", "", "gives metal 1 no about"),
    ("XCIN = \"S1\"", "XCIN = 1", "plate side of XCIN as 1"),
], ids=["garbled", "unknown table", "zero", "twice", "short capacitor", "self", "text", "no about", "plate number"])
def test_garbled_budget_file_is_refused(tmp_path, old, new, message):
    assert old in FILE
    with pytest.raises(CheckError, match=message):
        budgets.read(written(tmp_path, FILE.replace(old, new)))


def test_missing_budget_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        budgets.read(tmp_path / "none.toml")


def test_budget_file_without_plates_is_refused(tmp_path):
    with pytest.raises(CheckError, match="has no plate table"):
        budgets.read(written(tmp_path, FILE.partition("[plate]")[0]))

# --------------------------------------------------------------------------
# Refused against the netlist
# --------------------------------------------------------------------------

def test_node_missing_from_the_netlist_is_refused(tmp_path):
    with pytest.raises(CheckError, match="node G3 of the budget file is missing from the netlist"):
        checked(tmp_path, netlist=NETLIST.replace("XCC1 G3 N1", "XCC1 G33 N1"))


def test_capacitor_with_no_plate_side_is_refused(tmp_path):
    with pytest.raises(CheckError, match="capacitor XCB1 of the netlist has no plate side"):
        checked(tmp_path, FILE.replace("XCB1 = \"VSS\"\n", ""))


def test_plate_on_the_other_node_is_refused(tmp_path):
    with pytest.raises(CheckError, match="XCC1 has its MINUS plate on G3, where the budget file puts the plate on N1"):
        checked(tmp_path, netlist=NETLIST.replace("XCC1 G3 N1", "XCC1 N1 G3"))


def test_plate_of_a_capacitor_the_netlist_lacks_is_refused(tmp_path):
    with pytest.raises(CheckError, match="capacitor XCB9 of the budget file is missing"):
        checked(tmp_path, FILE + "XCB9 = \"VSS\"\n")


def test_metal_of_a_device_the_netlist_lacks_is_refused(tmp_path):
    with pytest.raises(CheckError, match="device XM1 of the budget file is missing"):
        checked(tmp_path, netlist=NETLIST.replace("XM1 ", "XM11 "))


def test_metal_of_a_capacitor_may_reach_the_substrate(tmp_path):
    added = checked(tmp_path, FILE.replace("[plate]", "[[metal]]\ndevice     = \"XCC1\"\nabout      = \"bank\"\n"
                                          "capacitors = [[\"G3\", \"VSS\", 20.8]]\n\n[plate]"))
    assert ("CMETAL_XCC1_1", "G3", "VSS", 20.8) in added


def test_metal_on_a_node_of_another_device_is_refused(tmp_path):
    with pytest.raises(CheckError, match="gives XM1 metal on G3, which is none of its nodes"):
        checked(tmp_path, FILE.replace("[\"S1\", \"N1\",  14.70]", "[\"S1\", \"G3\",  14.70]"))


@pytest.mark.parametrize("old, new, message", [
    (".subckt balun", ".subckt other", "holds no subcircuit balun"),
    (".ends", "", "has no .ends"),
    ("m=13", "m=1.5", "gives m as '1.5'"),
    ("w=22.59u", "w=22.59", "gives w as '22.59'"),
], ids=["no subcircuit", "no ends", "m", "w"])
def test_garbled_netlist_is_refused(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        checked(tmp_path, netlist=NETLIST.replace(old, new))

# --------------------------------------------------------------------------
# Printed device metal
# --------------------------------------------------------------------------

PRINTED = FILE[FILE.index("[[metal]]"):FILE.index("[plate]")] + "# Capacitance found in each cell\n"


def test_printed_metal_is_read():
    metal = budgets.read_metal(PRINTED, "a print")
    assert [(entry.device, entry.capacitors) for entry in metal] == [("XM1", [("S1", "N1", 14.7), ("S1", "VSS", 2.6)])]


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("[[metal]]", "[[metal]"), "is no TOML"),
    (PRINTED + "\n[plate]\nXCIN = \"S1\"\n", "holds metal, plate, not only"),
    ("# nothing printed\n", "holds nothing"),
    (PRINTED.replace("14.70", "-14.70"), "as -14.7, not a positive number"),
], ids=["garbled", "other table", "empty", "negative"])
def test_garbled_printed_metal_is_refused(text, message):
    with pytest.raises(CheckError, match=message):
        budgets.read_metal(text, "a print")
