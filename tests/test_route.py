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
