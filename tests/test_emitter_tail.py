# --------------------------------------------------------------------------
# test_emitter_tail.py
# The balun tail demo of emitter_array
# --------------------------------------------------------------------------

import tomllib

import pytest

from conftest import ROOT, failed_cleanly, klayout, klayout_group, port_cuts, read_drawn, type_netlist

CELL      = ROOT / "cells" / "emitter_array"
SCRIPT    = CELL / "layout.py"
NETLISTER = CELL / "netlist.py"
TAIL      = CELL / "tail.toml"
COMMITTED = CELL / "emitter_tail.spice"
GRID      = 0.005

# Parameter lines that make the tail fail: key, value, message
WRONG = [
    ("ratio",      7,       "cannot share one centroid"),
    ("resistor_l", 2.142,   "off the 5 nm grid"),
    ("resistor_w", '"two"', "must be a length"),
]


def tail_values():
    with open(TAIL, "rb") as handle:
        return tomllib.load(handle)


def wrong_copy(folder, key, value):
    """A copy of the tail parameters with one line replaced."""
    folder.mkdir()
    lines = TAIL.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == key]
    assert len(found) == 1, key
    lines[found[0]] = f"{key} = {value}"
    copy = folder / "tail.toml"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# --------------------------------------------------------------------------
# Parameters and netlist
# --------------------------------------------------------------------------

def test_tail_is_one_reference_and_eight_outputs():
    values = tail_values()
    assert values["ratio"] == 8 and values["references"] == 1


def test_netlist_has_the_units_and_resistors_of_the_file(tmp_path):
    values = tail_values()
    output = tmp_path / "emitter_tail.spice"
    run = type_netlist(NETLISTER, TAIL, output)
    assert run.returncode == 0, run.stderr
    lines = output.read_text().splitlines()
    assert lines[2] == ".subckt emitter_tail IREF C BASE VBP VDD VSS" and lines[-1] == ".ends"

    resistor = f"rppd w={values['resistor_w']:g}u l={values['resistor_l']:g}u b=0"
    references = [line for line in lines if line.startswith("XQREF")]
    outputs = [line for line in lines if line.startswith("XQOUT")]
    resistors = [line for line in lines if line.startswith(("XRREF", "XROUT", "XRDUMMY"))]
    assert references == ["XQREF1 IREF BASE EREF1 VSS npn13G2 Nx=1"]
    assert len(outputs) == 8 and all(line.split()[1:3] == ["C", "BASE"] for line in outputs)
    assert len(resistors) == 1 + 8 + 2 * values["dummies"]
    assert all(line.endswith(resistor) for line in resistors)
    assert all(" m=" not in line for line in lines)


def test_committed_netlist_is_the_typed_one(tmp_path):
    output = tmp_path / "emitter_tail.spice"
    run = type_netlist(NETLISTER, TAIL, output)
    assert run.returncode == 0, run.stderr
    assert COMMITTED.read_text().split("\n", 2)[2] == output.read_text().split("\n", 2)[2]


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

# The tail runs as a klayout process of its own, so that one drawn case
# shows the real exit status. The wrong tails share one klayout run.
def test_tail_builds(tmp_path):
    output = tmp_path / "emitter_tail.gds"
    run = klayout(SCRIPT, {"demo": TAIL, "output": output})
    layout, top = read_drawn(run, output)
    assert top.name == "emitter_tail"
    reference, reference_cuts = port_cuts(layout, top, "IREF", 30, 29)
    tail, tail_cuts = port_cuts(layout, top, "C", 30, 29)
    assert abs(reference - tail) <= GRID
    assert tail_cuts == 8 * reference_cuts


@pytest.fixture(scope="module")
def wrong_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parameters")
    copies = {key: wrong_copy(folder / key, key, value) for key, value, _ in WRONG}
    cases = {key: (SCRIPT, copy, "emitter_tail.gds") for key, copy in copies.items()}
    runs = klayout_group(tmp_path_factory.mktemp("output"), cases)
    return {key: (copies[key], *runs[key]) for key in copies}


@pytest.mark.parametrize("key, value, message", WRONG)
def test_wrong_parameter_fails_cleanly(wrong_layouts, key, value, message):
    copy, layout, drawn = wrong_layouts[key]
    output = drawn.parent

    failed_cleanly(layout, message, output)

    netlist = type_netlist(NETLISTER, copy, output / "emitter_tail.spice")
    failed_cleanly(netlist, message, output)
