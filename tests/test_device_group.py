# --------------------------------------------------------------------------
# test_device_group.py
# device_group parameters, netlist and drawn groups
# --------------------------------------------------------------------------

import tomllib
from collections import Counter

import klayout.db as db
import pytest

from sunweave.parameters import ParameterError
from sunweave.primitives import device_group
from sunweave.primitives.device_group import Device

from conftest import CASES, ROOT, failed_cleanly, klayout_group, read_drawn, type_netlist

CELL      = ROOT / "cells" / "device_group"
SCRIPT    = CELL / "layout.py"
NETLIST   = CELL / "netlist.py"
DEMO      = CELL / "demo.toml"
PMOS      = CELL / "pmos.toml"
BALUN     = ROOT / "balun" / "balun.spice"
COMMITTED = {DEMO: CELL / "device_group.spice", PMOS: CELL / "device_group_pmos.spice"}

ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
ABOVE_METAL2 = [(29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]


def nmos(name="M7", w=67.2, l=0.13, fingers=8, nets=("DN", "VB3", "S7"), flip=False):
    return Device(name=name, kind="nmos", w=w, l=l, fingers=fingers, nets=nets, flip=flip)


def pmos(name="MP0", w=40, l=0.5, fingers=10, nets=("GP", "GP", "VDD")):
    return Device(name=name, kind="pmos", w=w, l=l, fingers=fingers, nets=nets)


def rppd(name="RB3", w=1, l=60, nets=("G3", "VB2"), **changes):
    return Device(name=name, kind="rppd", w=w, l=l, nets=nets, **changes)


def read_table(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_demo_group_holds_the_balun_devices(kit):
    group = device_group.parameters(kit, **device_group.demo_parameters(read_table(DEMO)))
    assert [device.name for device in group.devices] == ["M7", "M7S", "RB6"]
    assert group.devices[1].flip and group.devices[1].finger_width == 4.8
    assert group.well is None and group.ports == ["DN", "VB3", "S7", "GB", "G6", "VCS", "VSS"]


def test_pmos_group_takes_the_well_before_vss(kit):
    group = device_group.parameters(kit, **device_group.demo_parameters(read_table(PMOS)))
    assert group.well == "VDD" and group.ports == ["GP", "GB", "VB1", "VDD", "VSS"]


@pytest.mark.parametrize("device", [
    nmos(w=0.15, l=0.13, fingers=1),
    nmos(w=10, l=10, fingers=1),
    nmos(w=15, l=0.13, fingers=100),
    rppd(w=0.5, l=0.5),
    rppd(w=0.5, l=1000),
])
def test_devices_at_the_kit_limits_are_taken(kit, device):
    assert device_group.parameters(kit, [device]).devices == (device,)


@pytest.mark.parametrize("device, message", [
    (nmos(w=0.145, fingers=1), "device M7: w must be at least 0.15 um, not 0.145 um"),
    (nmos(w=67.202), "device M7: w 67.202 um is off the 5 nm grid"),
    (nmos(l=0.125), "device M7: l must be at least 0.13 um, not 0.125 um"),
    (nmos(l=10.005), "device M7: l must be at most 10 um, not 10.005 um"),
    (nmos(l=0.132), "device M7: l 0.132 um is off the 5 nm grid"),
    (nmos(fingers=0), "device M7: fingers must be at least 1, not 0"),
    (nmos(w=15.15, fingers=101), "device M7: fingers must be at most the PCell's 100, not 101"),
    (nmos(w=10.005, fingers=1), "device M7: nmos finger width 10.005 um makes a device wider than the PCell's 10 um"),
    (nmos(w=1, fingers=3), "device M7: nmos finger width 1/3 = 0.333333 um is off the 5 nm grid"),
    (nmos(w=0.255, fingers=1), "device M7: nmos finger width 0.255 um is under 0.3 um and no multiple of 10 nm"),
    (nmos(w=0.28, fingers=2), "device M7: nmos finger width 0.28/2 = 0.14 um is below the 0.15 um that an nmos"),
    (pmos(w=0.145, fingers=1), "device MP0: w must be at least 0.15 um, not 0.145 um"),
    (pmos(l=10.005), "device MP0: l must be at most 10 um, not 10.005 um"),
    (rppd(w=0.495), "device RB3: w must be at least 0.5 um, not 0.495 um"),
    (rppd(l=0.495), "device RB3: l must be at least 0.5 um, not 0.495 um"),
    (rppd(l=1000.005), "device RB3: l must be at most 1000 um, not 1000 um"),
    (rppd(w=1.002), "device RB3: w 1.002 um is off the 5 nm grid"),
    (rppd(w=4, l=4.698), "device RB3: l 4.698 um is off the 5 nm grid"),
    (rppd(fingers=2), "device RB3: an rppd takes one finger, not 2"),
    (rppd(flip=True), "device RB3: flip swaps the rows of a MOS device, and an rppd has none"),
    (rppd(nets=("G3", "VB2", "VSS")), "device RB3: an rppd takes two nets (plus, minus), not 3"),
    (rppd(nets=("G3",)), "device RB3: an rppd takes two nets (plus, minus), not 1"),
    (nmos(nets=("DN", "VB3")), "device M7: an nmos takes three nets (drain, gate, source), not 2"),
    (nmos(nets=("DN", "VB3", "S7", "VSS")), "device M7: an nmos takes three nets (drain, gate, source), not 4"),
    (nmos(nets="DN VB3 S7"), "device M7: nets must be a list of net names"),
    (nmos(nets=("DN", "3B", "S7")), "device M7: net name '3B' must start with a letter"),
    (nmos(nets=("DN", "V-B3", "S7")), "device M7: net name 'V-B3' must start with a letter"),
    (nmos(flip="yes"), "device M7: flip must be true or false, not 'yes'"),
    (Device(name="M7", kind="nfet", w=1, l=0.13, nets=("D", "G", "S")), "device M7: kind must be one of nmos, pmos, "
                                                                            "rppd, not 'nfet'"),
    (nmos(name="7M"), "device name '7M' must start with a letter"),
    (nmos(name="M 7"), "device name 'M 7' must start with a letter"),
    (nmos(w="sixty"), "device M7: w must be a length"),
    (nmos(fingers=8.5), "device M7: fingers must be a whole number"),
])
def test_impossible_device_is_refused(kit, device, message):
    with pytest.raises(ParameterError) as error:
        device_group.parameters(kit, [device])
    assert str(error.value).startswith(message) and "\n" not in str(error.value)


@pytest.mark.parametrize("devices, well, message", [
    ([], None, "a device group needs at least one device"),
    (nmos(), None, "devices must be a list of Device"),
    ([nmos(), "M7S"], None, "device 2 must be a Device, not 'M7S'"),
    ([nmos(), nmos(nets=("S7", "GB", "VSS"))], None, "device name M7 is given 2 times"),
    ([nmos(), nmos(name="m7")], None, "device names M7 and m7 differ in case only"),
    ([nmos(), rppd(nets=("dn", "VCS"))], None, "nets DN and dn differ in case only"),
    ([nmos(nets=("DN", "VB3", "vss"))], None, "nets VSS and vss differ in case only"),
    ([nmos(), pmos()], "VDD", "a group holds nmos and rppd devices or pmos devices alone, not nmos M7 beside pmos MP0"),
    ([pmos(), rppd()], "VDD", "a group holds nmos and rppd devices or pmos devices alone, not rppd RB3 beside pmos MP0"),
    ([pmos()], None, "a pmos group needs well, the net of its n-well ring"),
    ([pmos()], "VSS", "well VSS cannot be VSS, which the substrate ring carries"),
    ([pmos()], "vss", "well vss cannot be VSS"),
    ([pmos()], "1VDD", "well name '1VDD' must start with a letter"),
    ([pmos()], "vdd", "nets VDD and vdd differ in case only"),
    ([nmos()], "VDD", "an nmos and rppd group has no n-well, so it takes no well ('VDD')"),
])
def test_impossible_group_is_refused(kit, devices, well, message):
    with pytest.raises(ParameterError) as error:
        device_group.parameters(kit, devices, well)
    assert str(error.value).startswith(message) and "\n" not in str(error.value)


def test_demo_table_must_name_every_parameter():
    table = read_table(DEMO)
    rings = {key: table[key] for key in device_group.RING_KEYS}
    assert set(device_group.demo_parameters(table, ring=True)) == {"devices"}
    cases = [
        ({}, False, "demo parameters give no device$"),
        (rings, True, "demo parameters give no device$"),
        (dict(table, ring_gapp=1), True, "hold unknown keys: ring_gapp$"),
        ({"device": table["device"]}, True, "give no ring_width, ring_gap$"),
        (dict(table, well="VDD"), True, "give no well_ring_width$"),
        (dict(table, well_ring_width=1), True, "give no well, so they take no well_ring_width$"),
        (dict(table, device=table["device"][0]), True, "give device as something other than"),
        (dict(table, device=[dict(table["device"][0], flipp=True)]), True, "demo device 1 holds unknown keys: flipp$"),
        (dict(table, device=[{"name": "M7", "kind": "nmos"}]), True, "demo device 1 gives no w, l, nets$"),
    ]
    for values, ring, message in cases:
        with pytest.raises(ParameterError, match=message) as error:
            device_group.demo_parameters(values, ring=ring)
        assert "\n" not in str(error.value)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_netlist_types_each_kind_as_the_balun_schematic(kit):
    group = device_group.parameters(kit, [nmos(), rppd()])
    assert device_group.netlist(group, "unit_a").splitlines() == [
        ".subckt unit_a DN VB3 S7 G3 VB2 VSS",
        "XM7 DN VB3 S7 VSS sg13_lv_nmos w=67.2u l=0.13u ng=8 m=1",
        "XRB3 G3 VB2 VSS rppd w=1u l=60u m=1 b=0",
        ".ends"]
    group = device_group.parameters(kit, [pmos()], well="VDD")
    assert device_group.netlist(group).splitlines() == [
        ".subckt device_group GP VDD VSS",
        "XMP0 GP GP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1",
        ".ends"]


def test_flip_changes_no_netlist_line(kit):
    plain = device_group.netlist(device_group.parameters(kit, [nmos()]))
    assert device_group.netlist(device_group.parameters(kit, [nmos(flip=True)])) == plain


BALUN_CASES = [DEMO, PMOS, CASES / "group_m6.toml", CASES / "group_bias.toml", CASES / "group_small.toml",
               CASES / "group_resistors.toml"]


@pytest.mark.parametrize("case", BALUN_CASES, ids=[case.stem for case in BALUN_CASES])
def test_every_device_line_is_the_balun_schematic_line(kit, case):
    group = device_group.parameters(kit, **device_group.demo_parameters(read_table(case), ring=True))
    schematic = set(BALUN.read_text().splitlines())
    lines = device_group.netlist(group).splitlines()[1:-1]
    assert len(lines) == len(group.devices)
    assert [line for line in lines if line not in schematic] == []


@pytest.mark.parametrize("demo", list(COMMITTED), ids=[path.name for path in COMMITTED])
def test_committed_netlist_is_the_demo(kit, demo):
    group = device_group.parameters(kit, **device_group.demo_parameters(read_table(demo), ring=True))
    committed = COMMITTED[demo]
    assert committed.read_text().split("\n", 2)[2] == device_group.netlist(group, committed.stem)


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "are missing"),
    ("group_garbled.toml", "device M7: w must be a length"),
    ("group_device_unknown_key.toml", "demo device 2 holds unknown keys: flipp"),
])
def test_bad_table_types_no_netlist(tmp_path, case, message):
    run = type_netlist(NETLIST, CASES / case, tmp_path / "group.spice")
    failed_cleanly(run, message, tmp_path)
    assert case in run.stderr


# --------------------------------------------------------------------------
# Drawn groups
# --------------------------------------------------------------------------

# Each case's Metal2 pins, one net name for each pin. Neighbours that share
# a net along one row share one pin.
PINS = {
    DEMO: ["S7", "DN", "VB3", "VSS", "GB", "VCS", "G6"],
    PMOS: ["VDD", "GP", "GP", "GB", "VB1"],
    CASES / "group_m6.toml": ["VSS", "DP", "G6"],
    CASES / "group_input.toml": ["S1", "N1", "VB1", "VSS", "S1", "GM2", "N1", "VDD"],
    CASES / "group_bias.toml": ["VDD", "GP", "GP", "QREF", "GB", "VB1", "VB2", "VB3", "D6R"],
    CASES / "group_small.toml": ["VSS", "GB", "GB", "S1R", "VB1", "VB1", "TR", "VB2", "VB2", "TRD", "TR", "TR",
                                 "S7R", "VB3", "VB3", "VSS", "D6R", "VCS", "VCS", "GB"],
    CASES / "group_resistors.toml": ["VB2", "G3", "G4", "VCS", "G6", "G8", "D3", "D4", "VDD", "DP", "DN", "VDD",
                                     "VSS", "S1R", "S7R", "TRD", "VCS", "D6R", "GM2", "GB"],
    CASES / "group_edges.toml": ["S1", "D1", "G1", "D1", "S1", "S1", "P", "S2", "D2", "G2", "S2", "P"],
}

# The rings of each case by net, inner first
RINGS = {case: ["VSS"] for case in PINS}
RINGS[PMOS] = RINGS[CASES / "group_bias.toml"] = ["VDD", "VSS"]

REFUSED = {
    CASES / "missing.toml": "are missing",
    CASES / "group_garbled.toml": "device M7: w must be a length",
    CASES / "group_device_unknown_key.toml": "demo device 2 holds unknown keys: flipp",
    CASES / "group_pmos_gap.toml": "ring_gap 0.235 um is under the 0.24 um that a substrate tie keeps from an n-well",
}


def case_id(case):
    return case.stem if case.parent == CASES else f"demo {case.name}"


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {case: (SCRIPT, case, "group.gds") for case in list(PINS) + list(REFUSED)}
    return klayout_group(tmp_path_factory.mktemp("group"), cases)


def drawn(layouts, case):
    return read_drawn(*layouts[case])


def pins(layout, top, layer):
    """(net, pin box) of every label on a metal, each inside exactly one pin shape."""
    found = []
    shapes = [shape.box for shape in top.shapes(layout.layer(layer[0], 2)).each()]
    for shape in top.shapes(layout.layer(layer[0], 25)).each():
        point = shape.text.trans.disp
        under = [box for box in shapes if box.contains(point)]
        assert len(under) == 1, f"label {shape.text.string} lies on {len(under)} pin shapes"
        found.append((shape.text.string, under[0]))
    return found


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def instances(layout, top):
    """PCell instances by device kind, each as its Activ or PolyRes box, left to right."""
    found = {}
    for instance in top.each_inst():
        kind = instance.cell.name.split("$")[0]
        layer = POLYRES if kind == "rppd" else ACTIV
        shapes = db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer))).transformed(instance.trans)
        found.setdefault(kind, []).append(shapes.bbox())
    return {kind: sorted(bodies, key=lambda box: box.left) for kind, bodies in found.items()}


@pytest.mark.parametrize("case", list(PINS), ids=[case_id(case) for case in PINS])
def test_each_device_has_its_nets_on_metal2_pins(kit, layouts, case):
    layout, top = drawn(layouts, case)
    found = pins(layout, top, METAL2)
    assert Counter(net for net, _ in found) == Counter(PINS[case])
    group = device_group.parameters(kit, **device_group.demo_parameters(read_table(case), ring=True))
    assert {net for device in group.devices for net in device.nets} == set(PINS[case])

    # every pin is whole Metal2, and no two pins touch
    metal2 = region(layout, top, METAL2)
    for net, box in found:
        assert (db.Region(box) - metal2).is_empty()
        touching = [other for other, other_box in found if other_box != box and other_box.touches(box)]
        assert touching == [], f"pin {net} touches {touching}"

    # the devices, in one row with their bottoms aligned, and nothing above Metal2
    drawn_kinds = instances(layout, top)
    assert Counter({kind: len(bodies) for kind, bodies in drawn_kinds.items()}) == Counter(
        device.kind for device in group.devices)
    assert len({body.bottom for bodies in drawn_kinds.values() for body in bodies}) == 1
    assert all(region(layout, top, layer).is_empty() for layer in ABOVE_METAL2)


@pytest.mark.parametrize("case", list(PINS), ids=[case_id(case) for case in PINS])
def test_each_group_sits_in_closed_rings(layouts, case):
    layout, top = drawn(layouts, case)
    metal1 = region(layout, top, METAL1)
    activ = region(layout, top, ACTIV)
    rings = []
    for net, box in pins(layout, top, METAL1):
        ring = [polygon for polygon in metal1.each() if polygon.touches(box)]
        assert len(ring) == 1 and ring[0].holes() == 1, f"ring {net} is not one closed Metal1 shape"
        diffusion = (activ & db.Region(ring[0])).merged()
        assert diffusion.count() == 1 and next(diffusion.each()).holes() == 1, f"ring {net} has no closed Activ"
        rings.append((net, ring[0]))
    rings.sort(key=lambda ring: ring[1].bbox().area())
    assert [net for net, _ in rings] == RINGS[case]

    # the innermost ring around every Metal2 pin, each further ring around the last
    inside = region(layout, top, METAL2).bbox()
    for _, ring in rings:
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        assert hole.contains(inside.p1) and hole.contains(inside.p2)
        inside = ring.bbox()


def test_neighbours_on_one_net_share_one_bus(kit, layouts):
    layout, top = drawn(layouts, CASES / "group_m6.toml")
    found = dict(pins(layout, top, METAL2))
    bodies = instances(layout, top)["nmos"]
    cuts = region(layout, top, VIA1)
    for net in ("DP", "VSS"):
        assert found[net].left < bodies[0].left + 500 and found[net].right > bodies[-1].right - 500
        assert (cuts & db.Region(found[net])).count() == 4 * 9, f"{net} does not reach every strip of its row"


def test_neighbours_on_one_net_in_other_rows_keep_their_pins(layouts):
    layout, top = drawn(layouts, CASES / "group_small.toml")
    found = pins(layout, top, METAL2)
    gb = sorted((box for net, box in found if net == "GB"), key=lambda box: (box.left, box.bottom))
    assert len(gb) == 3 and gb[0].left == gb[1].left and gb[0].bottom != gb[1].bottom
    vss = sorted((box for net, box in found if net == "VSS"), key=lambda box: box.left)
    assert [box.bottom for box in vss] == [vss[0].bottom] * 2 and vss[0].right < vss[1].left


@pytest.mark.parametrize("case, first, second, rule", [
    (CASES / "group_m6.toml", "nmos", "nmos", "Act_b"),
    (CASES / "group_bias.toml", "pmos", "pmos", "Act_b"),
    (DEMO, "nmos", "rppd", "Sal_d"),
    (CASES / "group_edges.toml", "rppd", "nmos", "Sal_d"),
    (CASES / "group_resistors.toml", "rppd", "rppd", "Sal_b"),
], ids=["nmos-nmos", "pmos-pmos", "nmos-rppd", "rppd-nmos", "rppd-rppd"])
def test_neighbours_keep_the_least_legal_space(kit, layouts, case, first, second, rule):
    layout, top = drawn(layouts, case)
    kinds = instances(layout, top)
    bodies = sorted(((kind, box) for kind, boxes in kinds.items() for box in boxes), key=lambda item: item[1].left)
    gaps = {round((right.left - left.right) * layout.dbu, 3)
            for (left_kind, left), (right_kind, right) in zip(bodies, bodies[1:])
            if (left_kind, right_kind) == (first, second)}
    # an rppd body carries SalBlock beyond it on each side
    reach = kit.rule("Sal_c") * ((first == "rppd") + (second == "rppd"))
    assert gaps == {round(kit.rule(rule) + reach, 3)}


@pytest.mark.parametrize("case, message", list(REFUSED.items()), ids=[case.stem for case in REFUSED])
def test_bad_table_draws_no_layout(layouts, case, message):
    run, output = layouts[case]
    failed_cleanly(run, message, output.parent)
    assert case.name in run.stderr
