# --------------------------------------------------------------------------
# test_route.py
# Shape index, placement and routes of the router
# --------------------------------------------------------------------------

import klayout.db as db
import pytest

from sunweave.draw import Box
from sunweave.route import SPACE, Pin, RouteError, Router, Shapes, placement

METAL3, METAL4, VIA3 = (30, 0), (50, 0), (49, 0)


def router(kit):
    layout = kit.new_layout()
    return layout, Router(kit, layout, layout.create_cell("top"))


def drawn_pins(route, *boxes):
    """Metal3 pins of net A, drawn and known to the router."""
    pins = [Pin("A", "Metal3", box) for box in boxes]
    for pin in pins:
        route.canvas.rect("Metal3", pin.box)
        route.mark("A", "Metal3", pin.box)
    return pins


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# --------------------------------------------------------------------------
# Shape index
# --------------------------------------------------------------------------

@pytest.mark.parametrize("width, space, free", [
    (0.3, SPACE["Metal3"][0] - 0.01, False),
    (0.3, SPACE["Metal3"][0] + 0.01, True),
    (1.0, SPACE["Metal3"][1] - 0.01, False),
    (1.0, SPACE["Metal3"][1] + 0.01, True),
], ids=["narrow-inside", "narrow-past", "wide-inside", "wide-past"])
def test_other_net_just_inside_or_past_the_space(width, space, free):
    shapes = Shapes()
    shapes.add("Metal3", Box(0, 0, width, 5), "A")
    assert shapes.free("Metal3", Box(width + space, 0, width + space + 0.3, 5), "B") is free


@pytest.mark.parametrize("length, free", [(0.99, True), (1.01, False)], ids=["short-run", "long-run"])
def test_wide_space_holds_only_over_a_parallel_run(length, free):
    shapes = Shapes()
    shapes.add("Metal3", Box(0, 0, 1.0, 5), "A")
    assert shapes.free("Metal3", Box(1.22, 0, 1.52, length), "B") is free


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_wide_space_holds_whichever_line_is_wide(order):
    shapes = Shapes()
    wide, narrow = Box(0, 0, 1.0, 5), Box(1.0 + 0.22, 0, 1.52, 5)
    first, second = (wide, narrow) if order == "wide first" else (narrow, wide)
    shapes.add("Metal3", first, "A")
    assert not shapes.free("Metal3", second, "B")


@pytest.mark.parametrize("box", [Box(1, 0, 2, 1), Box(0.5, 0, 2, 1), Box(1.1, 0, 2, 1)],
                         ids=["touching", "overlapping", "near"])
def test_own_net_is_no_obstacle(box):
    shapes = Shapes()
    shapes.add("Metal3", Box(0, 0, 1, 1), "A")
    assert shapes.free("Metal3", box, "A")


@pytest.mark.parametrize("gap, filled", [(0.2, True), (0.22, False)], ids=["inside-the-space", "past-the-space"])
def test_gap_of_one_net_under_the_space_is_filled(kit, gap, filled):
    layout, route = router(kit)
    for net, y in (("A", 0), ("B", 2)):
        for box in (Box(0, y, 1, y + 1), Box(1 + gap, y, 2 + gap, y + 1)):
            route.canvas.rect("Metal3", box)
            route.mark(net, "Metal3", box)
    route.close_gaps()
    drawn = region(layout, route.cell, METAL3)
    assert drawn.count() == (2 if filled else 4)


def test_stranger_blocks_every_net():
    shapes = Shapes()
    shapes.add("Metal4", Box(0, 0, 1, 1), None)
    assert not shapes.free("Metal4", Box(0.2, 0.2, 0.8, 0.8), "A")
    assert shapes.free("Metal3", Box(0.2, 0.2, 0.8, 0.8), "A")


def test_mirror_placement_turns_x_only():
    trans = placement(0, True, 1000, 0)
    assert trans * db.Point(200, 300) == db.Point(800, 300)
    assert placement(1, False, 0, 0) * db.Point(1, 0) == db.Point(0, 1)


@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
def test_mirrored_placement_is_the_image_of_the_turned_one(rotation):
    point = db.Point(200, 300)
    turned = placement(rotation, False, 0, 0) * point
    assert placement(rotation, True, 0, 0) * point == db.Point(-turned.x, turned.y)


# --------------------------------------------------------------------------
# Routes
# --------------------------------------------------------------------------

def test_two_pins_are_joined_and_keep_clear_of_a_stranger(kit):
    layout, route = router(kit)
    first, second = drawn_pins(route, Box(0, 0, 1, 1), Box(20, 10, 21, 11))
    route.block("Metal3", Box(5, -5, 6, 20))
    route.connect("A", [[first], [second]])
    metal3 = region(layout, route.cell, METAL3)
    metal4 = region(layout, route.cell, METAL4)
    cuts = region(layout, route.cell, VIA3)
    assert (metal3 & db.Region(db.Box(5000 - 300, -5000, 6000 + 300, 20000))).is_empty()
    assert not (metal4 & db.Region(db.Box(5000, -5000, 6000, 20000))).is_empty()
    assert not cuts.is_empty() and (cuts - metal3).is_empty() and (cuts - metal4).is_empty()
    assert (metal3 + metal4).merged().count() == 1


def test_mirrored_twin_is_the_image(kit):
    layout, route = router(kit)
    pin = Pin("A", "Metal3", Box(-10, 0, -9, 1))
    far = Pin("A", "Metal3", Box(-10, 10, -9, 11))
    for box in (pin.box, far.box):
        for net, shape in (("A", box), ("B", Box(-box.right, box.bottom, -box.left, box.top))):
            route.canvas.rect("Metal3", shape)
            route.mark(net, "Metal3", shape)
    route.connect("A", [[pin], [far]], twin="B", axis=0.0)
    metal = region(layout, route.cell, METAL3) + region(layout, route.cell, METAL4)
    mirrored = metal.transformed(db.Trans(2, True, 0, 0))
    assert (metal ^ mirrored).is_empty()


def test_fixed_path_over_another_net_is_refused(kit):
    _, route = router(kit)
    route.mark("B", "Metal3", Box(4, -1, 5, 1))
    with pytest.raises(RouteError, match="net A: the fixed path"):
        route.path("A", [(0, 0, "Metal3"), (10, 0, "Metal3")])


def test_pin_buried_under_a_stranger_is_refused(kit):
    _, route = router(kit)
    pin = Pin("A", "Metal2", Box(0, 0, 1, 1))
    route.block("Metal3", Box(-5, -5, 6, 6))
    with pytest.raises(RouteError, match="net A: pin 1 of 2 .* has no free landing"):
        route.connect("A", [[pin], [Pin("A", "Metal2", Box(20, 0, 21, 1))]])


def test_walled_pin_is_refused(kit):
    _, route = router(kit)
    for layer in ("Metal3", "Metal4"):
        for wall in (Box(-4, -4, 5, -3), Box(-4, 4, 5, 5), Box(-4, -4, -3, 5), Box(4, -4, 5, 5)):
            route.block(layer, wall)
    with pytest.raises(RouteError, match="net A: no route reaches pin 2 of 2"):
        route.connect("A", [[Pin("A", "Metal3", Box(20, 0, 21, 1))], [Pin("A", "Metal3", Box(0, 0, 1, 1))]],
                      reach=20000)


@pytest.mark.parametrize("avoid", [True, False])
def test_route_steps_round_another_net_s_metal_when_asked(kit, avoid):
    layout, route = router(kit)
    first, second = drawn_pins(route, Box(0, 0, 1, 1), Box(20, 0, 21, 1))
    route.mark("B", "Metal2", Box(5, -0.5, 16, 1.5))
    route.connect("A", [[first], [second]], avoid=avoid)
    metal = region(layout, route.cell, METAL3) + region(layout, route.cell, METAL4)
    over = metal & db.Region(db.Box(5000, -500, 16000, 1500))
    assert over.is_empty() is avoid

# --------------------------------------------------------------------------
# Wide nets
# --------------------------------------------------------------------------

VIA2, TOP_VIA1, TOP_VIA2, TOP_METAL2 = (29, 0), (125, 0), (133, 0), (134, 0)


def test_wide_net_lands_on_a_narrow_pin_through_a_row_of_cuts(kit):
    layout, route = router(kit)
    pin = Pin("A", "Metal2", Box(0, 0, 4, 0.29))
    route.canvas.rect("Metal2", pin.box)
    route.connect("A", [[pin], [Pin("A", "Metal2", Box(20, 10, 24, 10.29))]], width=2.0)
    cuts = region(layout, route.cell, VIA2)
    inside = cuts & db.Region(db.Box(0, 0, 4000, 290))
    # The 4 um pin lies inside the landing's reach of four times 2 um along
    # it, and its 3.9 um inside the enclosures hold ten cuts at the 0.41 um
    # pitch.
    assert inside.count() == 10 and (cuts - db.Region(db.Box(0, 0, 4000, 290)) - db.Region(db.Box(20000, 10000, 24000, 10290))).is_empty()
    assert region(layout, route.cell, METAL3).merged().bbox().width() >= 2000


def test_wide_net_narrows_only_where_its_width_does_not_pass(kit):
    layout, route = router(kit)
    first, second = drawn_pins(route, Box(0, 0, 2, 2), Box(30, 0, 32, 2))
    for layer in ("Metal3", "Metal4"):
        route.block(layer, Box(14, -400, 15, 0.0))
        route.block(layer, Box(14, 2.0, 15, 400))
    route.connect("A", [[first], [second]], width=2.0)
    slot = region(layout, route.cell, METAL3) & db.Region(db.Box(14000, -40000, 15000, 40000))
    assert not slot.is_empty() and slot.bbox().height() < 2000
    assert (region(layout, route.cell, METAL3) + region(layout, route.cell, METAL4)).merged().count() == 1


def test_stack_adds_no_cut_beside_cuts_already_drawn(kit):
    layout, route = router(kit)
    pin = Pin("A", "Metal2", Box(0, 0, 3, 3))
    route.canvas.rect("Metal2", pin.box)
    for x in (0.3, 0.71, 1.12):
        cut = Box(x, 0.3, x + 0.19, 0.49)
        route.canvas.rect("Via2", cut)
        route.mark("A", "Via2", cut)
    route.connect("A", [[pin], [Pin("A", "Metal2", Box(20, 0, 23, 3))]], width=2.0)
    cuts = region(layout, route.cell, VIA2)
    assert cuts.count() > 3
    assert cuts.space_check(220).is_empty() and cuts.width_check(190).is_empty()


def test_supply_on_the_top_metals_drops_to_its_pins(kit):
    layout = kit.new_layout()
    route = Router(kit, layout, layout.create_cell("top"), step=1.0, width=3.0, layers=("TopMetal2", "TopMetal1"))
    pins = [Pin("VDD", "Metal2", Box(0, 0, 4, 1)), Pin("VDD", "Metal2", Box(60, 40, 64, 41))]
    for pin in pins:
        route.canvas.rect("Metal2", pin.box)
    route.connect("VDD", [[pin] for pin in pins], width=4.8)
    assert region(layout, route.cell, TOP_VIA1).count() >= 4
    assert region(layout, route.cell, TOP_VIA2).count() >= 2
    assert region(layout, route.cell, TOP_METAL2).bbox().width() >= 40000
    assert all(piece.bbox().width() < 6000 and piece.bbox().height() < 6000
               for piece in region(layout, route.cell, METAL3).each())


@pytest.mark.parametrize("width, space, free", [
    (2.5, 2.01, True), (2.6, 4.99, False), (2.6, 5.01, True),
], ids=["narrow-at-the-least-space", "wide-just-inside", "wide-just-past"])
def test_wide_top_metal2_keeps_its_wide_space_over_any_run(width, space, free):
    shapes = Shapes()
    shapes.add("TopMetal2", Box(0, 0, width, 3), "A")
    assert shapes.free("TopMetal2", Box(width + space, 0, width + space + 2, 3), "B") is free


def test_fill_across_a_barely_overlapping_gap_is_no_sliver(kit):
    # The two shapes face each other across 0.17 um over a run of 0.02 um.
    layout, route = router(kit)
    for box in (Box(0, 0, 0.5, 2.4), Box(0.67, -0.58, 1.8, 0.02)):
        route.canvas.rect("Metal3", box)
        route.mark("A", "Metal3", box)
    route.close_gaps()
    drawn = region(layout, route.cell, METAL3)
    assert drawn.count() == 1 and drawn.width_check(200).is_empty()
