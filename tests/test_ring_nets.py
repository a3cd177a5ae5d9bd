# --------------------------------------------------------------------------
# test_ring_nets.py
# Guard ring demo nets against their ports
# --------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from sunweave.checks import ring_nets
from sunweave.draw import Box, Canvas
from sunweave.primitives import guard_ring

from conftest import CASES, ROOT

CELLS    = ROOT / "cells" / "guard_ring"
LAYERS   = ("Activ", "pSD", "NWell", "Cont", "Metal1")

# The nwell demo's substrate ring runs from -2.74 to -2.24 um on the left
# and from 8.24 to 8.74 um on the right, and its ntap ring from -1 to 0 um
# on the left. These boxes cross one side of a ring and touch no other.
TOP_CUT       = Box(3.0, 6.0, 4.0, 7.5)
BOTTOM_CUT    = Box(3.0, -3.5, 4.0, -2.0)
BRIDGE        = Box(-2.5, 1.8, -0.5, 2.2)
RIGHT_SIDE    = (8.49, 2.0)
OPENING       = (3.0, 2.0)


# --------------------------------------------------------------------------
# Layouts
# --------------------------------------------------------------------------

def demo(kit, name, top_name=None):
    with open(CELLS / f"{name}.toml", "rb") as handle:
        ring = guard_ring.parameters(kit, **guard_ring.demo_parameters(tomllib.load(handle)))
    layout = kit.new_layout()
    top = guard_ring.draw_demo(kit, layout, ring, top_name or name)
    return layout, top


def cut(kit, layout, top, box):
    """Clears every drawn layer of the ring inside box."""
    hole = db.Region(Canvas(kit, layout, top).box(box))
    for layer in LAYERS:
        shapes = top.shapes(layout.layer(*kit.layer(layer)))
        region = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(region)


def relabel(kit, layout, top, old, new=None):
    shapes = top.shapes(layout.layer(*kit.layer("Metal1", "text")))
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == old]:
        if new is None:
            shapes.erase(shape)
        else:
            shape.text = db.Text(new, shape.text.trans)


def run(tmp_path, layout, name, schematic=None, extracted=None):
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    schematic = schematic or CELLS / f"{name}.spice"
    extracted = extracted or CASES / f"ring_{name.split('_')[0]}_extracted.spice"
    return ring_nets.main(["--cell", str(gds), str(schematic), str(extracted)])


# --------------------------------------------------------------------------
# Demo cells
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["substrate_ring", "nwell_ring"])
def test_demo_ring_passes(tmp_path, capsys, kit, name):
    layout, _ = demo(kit, name)
    assert run(tmp_path, layout, name) == 0
    assert f"PASS {name}" in capsys.readouterr().out


def test_nwell_demo_has_one_net_for_each_port(tmp_path, capsys, kit):
    layout, _ = demo(kit, "nwell_ring")
    run(tmp_path, layout, "nwell_ring")
    out = capsys.readouterr().out
    assert "VSS             ptap\n" in out
    assert "WELL            ntap/nwell\n" in out
    assert "2 ring nets for 2 ports" in out


# --------------------------------------------------------------------------
# Layout faults
# --------------------------------------------------------------------------

def test_bridge_between_rings_fails(tmp_path, capsys, kit):
    layout, top = demo(kit, "nwell_ring")
    Canvas(kit, layout, top).rect("Metal1", BRIDGE)
    assert run(tmp_path, layout, "nwell_ring") == 1
    out = capsys.readouterr().out
    assert "the ports VSS and WELL are one net in the layout" in out
    assert "FAIL nwell_ring" in out


def test_missing_label_fails(tmp_path, capsys, kit):
    layout, top = demo(kit, "nwell_ring")
    relabel(kit, layout, top, "WELL")
    assert run(tmp_path, layout, "nwell_ring") == 1
    out = capsys.readouterr().out
    assert "the ntap/nwell net at" in out and "carries no port label" in out
    assert "the port WELL names no ring net in the layout" in out


def test_ring_cut_in_two_leaves_a_piece_unlabelled(tmp_path, capsys, kit):
    layout, top = demo(kit, "nwell_ring")
    cut(kit, layout, top, TOP_CUT)
    cut(kit, layout, top, BOTTOM_CUT)
    assert run(tmp_path, layout, "nwell_ring") == 1
    assert "the ptap net at (" in capsys.readouterr().out


def test_ring_cut_in_two_with_both_pieces_labelled_fails(tmp_path, capsys, kit):
    layout, top = demo(kit, "nwell_ring")
    cut(kit, layout, top, TOP_CUT)
    cut(kit, layout, top, BOTTOM_CUT)
    Canvas(kit, layout, top).label("Metal1", *RIGHT_SIDE, "VSS")
    assert run(tmp_path, layout, "nwell_ring") == 1
    assert "the port VSS names 2 separate ring nets in the layout" in capsys.readouterr().out


def test_label_off_the_ring_fails(tmp_path, capsys, kit):
    layout, top = demo(kit, "substrate_ring")
    Canvas(kit, layout, top).label("Metal1", *OPENING, "VSS")
    assert run(tmp_path, layout, "substrate_ring") == 1
    assert "the label VSS lies on no ring net" in capsys.readouterr().out


def test_label_that_is_no_port_fails(tmp_path, capsys, kit):
    layout, top = demo(kit, "substrate_ring")
    relabel(kit, layout, top, "VSS", "GND")
    assert run(tmp_path, layout, "substrate_ring") == 1
    out = capsys.readouterr().out
    assert "the label GND names no port of the schematic" in out
    assert "the port VSS names no ring net in the layout" in out


# --------------------------------------------------------------------------
# Extracted netlist faults
# --------------------------------------------------------------------------

def test_extracted_net_that_is_no_port_fails(tmp_path, capsys, kit):
    layout, _ = demo(kit, "nwell_ring")
    assert run(tmp_path, layout, "nwell_ring", extracted=CASES / "ring_extracted_internal.spice") == 1
    assert "the extracted Cw1 reaches a_120_40#, which is no port" in capsys.readouterr().out


def test_extracted_ports_in_other_order_fail(tmp_path, capsys, kit):
    layout, _ = demo(kit, "nwell_ring")
    assert run(tmp_path, layout, "nwell_ring", extracted=CASES / "ring_extracted_swapped.spice") == 1
    assert "the extracted ports VSS WELL are not the schematic's WELL VSS" in capsys.readouterr().out


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("schematic, extracted, message", [
    (CASES / "ring_schematic_device.spice",  None, "line 4 is not read by this check: XD1"),
    (CASES / "ring_schematic_no_ends.spice", None, "holds no whole .subckt"),
    (CASES / "ring_no_schematic.spice",      None, "cannot be read: No such file"),
    (None, CASES / "ring_extracted_garbled.spice", "line 4 is not read by this check: Cw0"),
    (None, CASES / "ring_extracted_other.spice",   "holds substrate_ring, not nwell_ring"),
    (None, CASES / "ring_no_extraction.spice",     "cannot be read: No such file"),
])
def test_bad_netlist_is_refused(tmp_path, capsys, kit, schematic, extracted, message):
    layout, _ = demo(kit, "nwell_ring")
    assert run(tmp_path, layout, "nwell_ring", schematic, extracted) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


def test_missing_layout_is_refused(tmp_path, capsys):
    code = ring_nets.main(["--cell", str(tmp_path / "nwell_ring.gds"), str(CELLS / "nwell_ring.spice"),
                           str(CASES / "ring_nwell_extracted.spice")])
    assert code == 2 and "layout" in capsys.readouterr().err


def test_garbled_layout_is_refused(tmp_path, capsys):
    gds = tmp_path / "nwell_ring.gds"
    gds.write_text("this is no GDS stream\n")
    code = ring_nets.main(["--cell", str(gds), str(CELLS / "nwell_ring.spice"),
                           str(CASES / "ring_nwell_extracted.spice")])
    assert code == 2 and "cannot be read" in capsys.readouterr().err


def test_layout_of_another_cell_is_refused(tmp_path, capsys, kit):
    layout, _ = demo(kit, "nwell_ring", top_name="other_ring")
    gds = tmp_path / "nwell_ring.gds"
    layout.write(str(gds))
    code = ring_nets.main(["--cell", str(gds), str(CELLS / "nwell_ring.spice"),
                           str(CASES / "ring_nwell_extracted.spice")])
    assert code == 2 and "has top cells other_ring, not nwell_ring alone" in capsys.readouterr().err
