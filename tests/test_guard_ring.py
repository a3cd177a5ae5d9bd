# --------------------------------------------------------------------------
# test_guard_ring.py
# Closed ptap and ntap rings
# --------------------------------------------------------------------------

import klayout.db as db
import pytest

from sunweave.draw import Box, Canvas
from sunweave.parameters import ParameterError
from sunweave.primitives import guard_ring

CORE = Box(0, 0, 12.5, 4.2)


def ringed(kit, kind, width, gap):
    layout = kit.new_layout()
    cell = layout.create_cell("core")
    Canvas(kit, layout, cell).rect("Metal2", CORE)
    guard_ring.draw(kit, layout, cell, kind, width, gap, net="VSS")
    return layout, cell


def merged(kit, layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()


@pytest.mark.parametrize("kind, width, gap", [("ptap", 0.5, 1.0), ("ptap", 0.3, 0.0), ("ntap", 1.0, 0.5)])
def test_ring_is_one_closed_shape_around_the_cell(kit, kind, width, gap):
    layout, cell = ringed(kit, kind, width, gap)
    core = Canvas(kit, layout, cell).box(CORE)
    for layer in ("Activ", "Metal1"):
        region = merged(kit, layout, cell, layer)
        assert region.count() == 1, f"{layer} ring is {region.count()} shapes"
        polygon = next(region.each())
        assert polygon.holes() == 1, f"{layer} ring has {polygon.holes()} holes"
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        assert (db.Region(core) - hole).is_empty()
        assert polygon.bbox().width() * layout.dbu == pytest.approx(CORE.width + 2 * (gap + width), abs=0.011)


def test_ring_has_contacts_on_every_side(kit):
    layout, cell = ringed(kit, "ptap", 0.5, 1.0)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Cont"))))
    ring = merged(kit, layout, cell, "Activ")
    inset = round(kit.rule("Cnt_c") / layout.dbu)
    assert (contacts - ring.sized(-inset)).is_empty()
    outer = ring.bbox()
    band = round(0.5 / layout.dbu)
    sides = [db.Box(outer.left, outer.bottom, outer.right, outer.bottom + band),
             db.Box(outer.left, outer.top - band, outer.right, outer.top),
             db.Box(outer.left, outer.bottom + band, outer.left + band, outer.top - band),
             db.Box(outer.right - band, outer.bottom + band, outer.right, outer.top - band)]
    pitch = kit.rule("Cnt_a") + kit.rule("Cnt_b1")
    for side in sides:
        length = max(side.width(), side.height()) * layout.dbu
        assert (contacts & db.Region(side)).count() >= length / pitch - 2


def test_ptap_ring_has_implant_and_no_well(kit):
    layout, cell = ringed(kit, "ptap", 0.5, 1.0)
    assert not merged(kit, layout, cell, "pSD").is_empty()
    assert merged(kit, layout, cell, "NWell").is_empty()


def test_ntap_ring_sits_in_its_well(kit):
    layout, cell = ringed(kit, "ntap", 1.0, 1.0)
    well = merged(kit, layout, cell, "NWell")
    assert (merged(kit, layout, cell, "Activ") - well).is_empty()
    assert merged(kit, layout, cell, "pSD").is_empty()


@pytest.mark.parametrize("kind, width, gap, message", [
    ("ntap", 0.995, 1.0, "at least 1 um wide"),
    ("ptap", 0.29, 1.0, "holds no contact"),
    ("ptap", 0.5, -0.005, "at least 0"),
    ("ptap", 0.502, 1.0, "off the 5 nm grid"),
    ("nwell", 1.0, 1.0, "kind must be one of"),
    ("ptap", "wide", 1.0, "must be a length"),
])
def test_bad_ring_is_refused(kit, kind, width, gap, message):
    with pytest.raises(ParameterError, match=message):
        ringed(kit, kind, width, gap)


# --------------------------------------------------------------------------
# Demo cells
# --------------------------------------------------------------------------

NWELL_DEMO = {"kind": "nwell", "opening_w": 6, "opening_h": 4, "ring_width": 0.5, "well_ring_width": 1.0}


def test_nwell_demo_at_the_well_spacing_is_drawn(kit):
    demo = guard_ring.parameters(kit, **NWELL_DEMO, ring_gap=0.24)
    layout = kit.new_layout()
    top = guard_ring.draw_demo(kit, layout, demo, "nwell_ring")
    well = merged(kit, layout, top, "NWell")
    tie = merged(kit, layout, top, "Activ") - well
    assert demo.ports == ["WELL", "VSS"]
    assert well.separation_check(tie, round(0.24 / layout.dbu)).is_empty()
    assert not well.separation_check(tie, round(0.245 / layout.dbu)).is_empty()


@pytest.mark.parametrize("values, message", [
    (dict(NWELL_DEMO, ring_gap=0.235),                     "ring_gap 0.235 um is under the 0.24 um"),
    (dict(NWELL_DEMO),                                     "an nwell ring needs ring_gap"),
    (dict(NWELL_DEMO, kind="substrate", ring_gap=1.0),     "takes no ring_gap, well_ring_width"),
    (dict(NWELL_DEMO, kind="ptap", ring_gap=1.0),          "demo ring kind must be one of substrate, nwell"),
    (dict(NWELL_DEMO, opening_w=6.002, ring_gap=1.0),      "opening_w 6.002 um is off the 5 nm grid"),
    (dict(NWELL_DEMO, well_ring_width=0.995, ring_gap=1.0), "at least 1 um wide"),
])
def test_bad_demo_ring_is_refused(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        guard_ring.parameters(kit, **values)
