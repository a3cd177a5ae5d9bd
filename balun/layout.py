# --------------------------------------------------------------------------
# layout.py
# Balun layout for klayout -zz -r
# --------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from sunweave.budgets import instances, length_um, units
from sunweave.checks.figures import CheckError
from sunweave.draw import Box, DrawError, from_db
from sunweave.primitives import cap_bank, cascode_mirror, device_group, diff_pair, emitter_array, guard_ring
from sunweave.route import SPACE, Pin, Router, placement
from sunweave.script import write_layout

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

# Device groups and their members, left to right. True flips a transistor
# so that its drain takes the lower row. Unit B is drawn like unit A and
# placed mirrored, so its members run in the same order.
GROUPS = {
    "group_input":  [("XRL1", False), ("XM1", False), ("XM2", True)],
    "group_unit_a": [("XM7S", True), ("XM7", False), ("XM6A", False), ("XM6B", False), ("XM6C", False),
                     ("XM6D", False)],
    "group_unit_b": [("XM9S", True), ("XM9", False), ("XM8A", False), ("XM8B", False), ("XM8C", False),
                     ("XM8D", False)],
    "group_rb3":    [("XRB3", False)],
    "group_rb4":    [("XRB4", False)],
    "group_rb6":    [("XRB6", False)],
    "group_rb8":    [("XRB8", False)],
    "group_rlb3":   [("XRLB3", False)],
    "group_rlb4":   [("XRLB4", False)],
    "group_rln":    [("XRLN", False)],
    "group_rlp":    [("XRLP", False)],
    "group_bias":   [("XMB0", False), ("XM6S", True), ("XM6R1", False), ("XM6R2", False), ("XM6R3", False),
                     ("XM6R4", False), ("XM7R", False), ("XM3R", False), ("XMTD", False), ("XM1R", False)],
    "group_bias_resistors": [("XRS6", False), ("XRM2", False), ("XRS1", False), ("XRS3", False), ("XRS2", False)],
    "group_bias_pmos": [("XMPR1", False), ("XMPR2", False), ("XMPR3", False), ("XMP0", False), ("XMPQ", False),
                        ("XMPB", False), ("XMPR6", False)],
}

CELLS      = {"XPAIR": "balun_pair", "XMIRROR": "balun_mirror", "XTAIL": "emitter_tail"}
CAPACITORS = ["XCIN", "XCB1", "XCM2", "XCC1", "XCB4", "XCBASE", "XCCA", "XCCB", "XCCC", "XCCD", "XCOP", "XCON",
              "XCB2", "XCB3", "XCVCS"]


class LayoutError(DrawError):
    pass


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"parameter table {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"parameter table {path} cannot be read: {error}") from None


def schematic_devices(path):
    """The top-level instances of the schematic, each of which the layout must draw once."""
    try:
        text = Path(path).read_text()
        found = {instance.name: instance for instance in instances(text)}
    except OSError as error:
        raise LayoutError(f"schematic {path} cannot be read: {error}") from None
    except CheckError as error:
        raise LayoutError(f"schematic {path}: {error}") from None
    drawn = set(CAPACITORS) | set(CELLS) | {member for members in GROUPS.values() for member, _ in members}
    missing = sorted(drawn - set(found))
    if missing:
        raise LayoutError(f"schematic {path} holds no {', '.join(missing)}, which the layout draws")
    extra = sorted(set(found) - drawn)
    if extra:
        raise LayoutError(f"schematic {path} holds {', '.join(extra)}, which no cell of the layout draws")
    return found


def device(instance, flip):
    kind = KINDS.get(instance.model)
    if kind is None:
        raise LayoutError(f"schematic device {instance.name} is a {instance.model}, which no group draws")
    if units(instance) != 1:
        raise LayoutError(f"schematic device {instance.name} has m={units(instance)}; the layout draws one")
    w, l = length_um(instance, "w"), length_um(instance, "l")
    if kind == "rppd":
        return device_group.Device(name=instance.name[1:], kind=kind, w=w, l=l, fingers=1,
                                   nets=tuple(instance.nodes[:2]))
    fingers = instance.parameters.get("ng", "1")
    if not fingers.isdigit():
        raise LayoutError(f"schematic device {instance.name} gives ng as {fingers!r}, not a count of fingers")
    return device_group.Device(name=instance.name[1:], kind=kind, w=w, l=l, fingers=int(fingers),
                               nets=tuple(instance.nodes[:3]), flip=flip)


def draw_cells(kit, layout, table, found):
    cells = {}
    ring = (table["ring_width"], table["ring_gap"])

    # primitive cells as signed off
    pair = read_table(table["pair"])
    cells["balun_pair"] = diff_pair.draw(kit, layout, diff_pair.parameters(
        kit, **diff_pair.demo_parameters(pair, ring=True)), "balun_pair", pair["ring_width"], pair["ring_gap"])
    mirror = read_table(table["mirror"])
    cells["balun_mirror"] = cascode_mirror.draw(kit, layout, cascode_mirror.parameters(
        kit, **cascode_mirror.demo_parameters(mirror, ring=True)), "balun_mirror", mirror["ring_width"],
        mirror["ring_gap"])
    tail = read_table(table["tail"])
    cells["emitter_tail"] = emitter_array.draw(kit, layout, emitter_array.parameters(
        kit, **emitter_array.demo_parameters(tail, ring=True)), "emitter_tail", tail["ring_width"],
        tail["ring_gap"], tail["well_ring_width"])

    # one bank for each capacitor
    for name in CAPACITORS:
        instance = found[name]
        bank = cap_bank.parameters(kit, length_um(instance, "w"), length_um(instance, "l"),
                                   {"PLUS": units(instance)}, 0, table["bus"])
        cells[name] = cap_bank.draw(kit, layout, bank, f"cap_{name[1:].lower()}", *ring)

    # device groups
    for name, members in GROUPS.items():
        devices = [device(found[member], flip) for member, flip in members]
        well = "VDD" if devices[0].kind == "pmos" else None
        group = device_group.parameters(kit, devices, well=well)
        cells[name] = device_group.draw(kit, layout, group, name, *ring, table["well_ring"])
    return cells


def capacitor_ports(instance):
    plus, minus = instance.nodes[:2]
    return {"PLUS": plus, "MINUS": minus, "VSS": "VSS"}


# --------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------

class Floor:
    """Places cells by the lower left corner of their outline."""

    def __init__(self, router, layout):
        self.router = router
        self.layout = layout
        self.placed = {}
        self.trans = {}
        self.pins = {}

    def outline(self, cell, mirror=False, rotation=0):
        trans = placement(rotation, mirror, 0, 0)
        return from_db(cell.bbox().transformed(trans), self.layout.dbu)

    def put(self, key, cell, left, bottom, mirror=False, rotation=0, ports=None):
        shape = self.outline(cell, mirror, rotation)
        x, y = left - shape.left, bottom - shape.bottom
        pins = self.router.place(cell, x, y, mirror=mirror, rotation=rotation, ports=ports)
        placed = shape.moved(x, y)
        self.placed[key] = placed
        dbu = self.layout.dbu
        self.trans[key] = placement(rotation, mirror, round(x / dbu), round(y / dbu))
        for pin in pins:
            self.pins.setdefault(pin.net, []).append((key, pin))
        return placed

    def local(self, key, box):
        """A box of a placed cell's own coordinates in the top cell's."""
        return from_db(self.router.canvas.box(box).transformed(self.trans[key]), self.layout.dbu)

    def terminals(self, net, keys=None):
        """Pins of a net, one terminal a pin, from the cells named or from all."""
        found = [[pin] for key, pin in self.pins.get(net, []) if keys is None or key in keys]
        if not found:
            raise LayoutError(f"net {net} has no pin in {keys or 'the layout'}")
        return found


def place(floor, cells, found, table):
    """Places every cell; returns the height at which DP and DN cross."""
    gap, channel, axis = table["gap"], table["channel"], table["axis_gap"]
    size = {key: floor.outline(cell) for key, cell in cells.items()}

    def ports(name):
        return capacitor_ports(found[name])

    def pair(left_key, right_key, inner, top, mirror_left=False, capacitor=False, rotation=0):
        """A mirror pair of cells, the left one's right edge inner from the axis."""
        box = floor.outline(cells[left_key], rotation=rotation)
        extra = (lambda key: {"ports": ports(key)}) if capacitor else (lambda key: {})
        floor.put(left_key, cells[left_key], -inner - box.width, top - box.height, mirror=mirror_left,
                  rotation=rotation, **extra(left_key))
        floor.put(right_key, cells[right_key], inner, top - box.height, mirror=not mirror_left, rotation=rotation,
                  **extra(right_key))

    # Outputs along the top edge, COP on the right and CON its mirror. Both
    # are turned upside down, so that PLUS faces the loads below and MINUS
    # the output port above.
    top = 0.0
    pair("XCON", "XCOP", axis, top, capacitor=True, rotation=2)
    y = top - size["XCOP"].height - gap
    pair("group_rln", "group_rlp", axis, y, mirror_left=True)

    # balun 2 units below, with the crossing channel between
    y -= size["group_rlp"].height + 2 * channel
    crossing_y = y + channel - 2
    pair("group_unit_a", "group_unit_b", axis, y)
    unit = size["group_unit_a"]
    y -= unit.height + channel / 2

    # The M6 and M8 gate resistors lie across the channel below the units,
    # turned so that their G6 and G8 heads end above the couplers' plates.
    coupler = size["XCCB"]
    resistor = floor.outline(cells["group_rb6"], rotation=3)
    pair("group_rb6", "group_rb8", axis + coupler.width - resistor.height, y, rotation=3)
    y -= resistor.height + channel / 2

    # couplers, CCB and CCD by the axis, CCA and CCC outside them
    pair("XCCB", "XCCD", axis, y, capacitor=True)
    pair("XCCA", "XCCC", axis + coupler.width + gap, y, mirror_left=True, capacitor=True)
    y -= coupler.height + channel

    # balun 1 pair on the axis, its loads beside it and its gate networks
    # outside the tail
    box = size["balun_pair"]
    floor.put("balun_pair", cells["balun_pair"], -box.width / 2, y - box.height,
              ports={"D1": "D3", "D2": "D4", "G1": "G3", "G2": "G4", "S": "T", "VSS": "VSS"})
    pair("group_rlb3", "group_rlb4", box.width / 2 + gap, y)
    tail = size["emitter_tail"]
    pair("XCC1", "XCB4", tail.width / 2 + gap, y, mirror_left=True, capacitor=True)
    pair("group_rb3", "group_rb4", tail.width / 2 + 2 * gap + size["XCC1"].width, y)
    y -= box.height + gap

    # tail below the pair
    floor.put("emitter_tail", cells["emitter_tail"], -tail.width / 2, y - tail.height,
              ports={"IREF": "QREF", "C": "T", "BASE": "BASE", "VBP": "GP", "VDD": "VDD", "VSS": "VSS"})
    core = Box(min(box.left for box in floor.placed.values()), min(box.bottom for box in floor.placed.values()),
               max(box.right for box in floor.placed.values()), top)

    # input stage on the M3 side, RFIN at its outer edge
    right = core.left - channel
    cin = floor.outline(cells["XCIN"], rotation=1)
    floor.put("XCIN", cells["XCIN"], right - cin.width, top - cin.height, rotation=1, ports=ports("XCIN"))
    y = top - cin.height - gap
    stage = size["group_input"]
    floor.put("group_input", cells["group_input"], right - stage.width, y - stage.height)
    y -= stage.height + gap
    cb1 = size["XCB1"]
    floor.put("XCB1", cells["XCB1"], right - cb1.width, y - cb1.height, ports=ports("XCB1"))
    cm2 = size["XCM2"]
    floor.put("XCM2", cells["XCM2"], right - cb1.width - gap - cm2.width, y - cm2.height, ports=ports("XCM2"))

    # Bias chain along the bottom edge, devices above their capacitors. The
    # bias routes run along the row between its outer groups, so the small
    # nmos group sits above the row, where they do not wall its pins in.
    lift = table["bias_lift"]
    y = min(box.bottom for box in floor.placed.values()) - channel - lift
    x = core.left
    resistors = floor.outline(cells["group_bias_resistors"], rotation=1)
    floor.put("group_bias_resistors", cells["group_bias_resistors"], x, y - resistors.height, rotation=1)
    x += resistors.width + channel
    height = resistors.height
    for key in ("group_bias", "group_bias_pmos", "balun_mirror"):
        box = size[key]
        extra = {"ports": {"IREF": "IBIAS", "OUT": "GP", "VSS": "VSS"}} if key == "balun_mirror" else {}
        top = y + lift if key == "group_bias" else y
        floor.put(key, cells[key], x, top - box.height, **extra)
        x += box.width + channel
        height = max(height, box.height if key != "group_bias" else 0)
    y -= height + channel
    x = core.left
    for key in ("XCB3", "XCB2", "XCVCS", "XCBASE"):
        box = size[key]
        floor.put(key, cells[key], x, y - box.height, ports=ports(key))
        x += box.width + channel
    return crossing_y


# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------

# Metal of the supplies
SUPPLY_METALS = ("TopMetal2", "TopMetal1")

# Cells whose VSS pins return the signal path's current, and which the
# supply on the top metals reaches. The bias chain's branches carry tens
# of microamperes and return through the substrate rings' routes.
SUPPLY_CELLS  = ("group_input", "group_unit_a", "group_unit_b", "emitter_tail")
RING_SUPPLIED = "emitter_tail"

# The rest of the core and the input stage, then the bias chain, in the
# order they are routed after the mirrored nets. M1's gate is an AC
# ground through CB1, so VB1 takes the width of the signal routes.
SIGNALS = ["T", "N1", "S1", "RFIN", "VB1"]
ROWS    = ["N1", "S1"]
BIAS    = ["TR", "TRD", "VB2", "S1R", "S7R", "D6R", "GM2", "VB3", "VCS", "GB", "GP", "QREF", "BASE", "IBIAS"]


def block_plates(router, floor, cells, layout, kit):
    # Routes stay out from under the capacitor plates, where they would
    # load the bottom plate and its node.
    mim = layout.layer(*kit.layer("MIM"))
    for name in CAPACITORS:
        plates = from_db(cells[name].bbox_per_layer(mim), layout.dbu)
        placed = floor.local(name, plates)
        for layer in ("Metal3", "Metal4"):
            router.block(layer, placed.grown(1.5))


def half(terminals, side):
    # The pair's buses span both halves, so each of two mirrored nets takes
    # the half of its bus on its own side of the axis.
    found = []
    for terminal in terminals:
        pins = []
        for pin in terminal:
            box = pin.box
            if box.left < 0 < box.right:
                box = Box(box.left, box.bottom, 0, box.top) if side < 0 else Box(0, box.bottom, box.right, box.top)
            pins.append(Pin(pin.net, pin.layer, box))
        found.append(pins)
    return found


def port(router, floor, net, layer, box):
    router.canvas.pin(layer, box, net)
    router.mark(net, layer, box)
    floor.pins.setdefault(net, []).append(("port", Pin(net, layer, box)))


def crossing(router, y, table):
    """The one crossing of DP and DN on the axis; returns the ends of each on the M3 side.

    DP crosses at y on Metal3 and rises on Metal4 on the axis, and DN steps
    down across it at the mirror points of its two Metal4 legs, so that
    each net has the same length on each metal.
    """
    width = table["rf"]
    space = SPACE["Metal3"][1]
    step = width + space
    reach, rise = 2 * step, 2 * (width + space)
    low, middle, high = y, y + rise / 2, y + rise
    router.path("DP", [(-reach, low, "Metal3"), (0, low, "Metal3"), (0, low, "Metal4"), (0, high, "Metal4"),
                       (0, high, "Metal3"), (reach, high, "Metal3")], width)
    router.path("DN", [(-reach, high, "Metal3"), (-step, high, "Metal3"), (-step, high, "Metal4"),
                       (-step, middle, "Metal4"), (-step, middle, "Metal3"), (step, middle, "Metal3"),
                       (step, middle, "Metal4"), (step, low, "Metal4"), (step, low, "Metal3"),
                       (reach, low, "Metal3")], width)

    def end(net, x, y):
        return [Pin(net, "Metal3", Box(x - width / 2, y - width / 2, x + width / 2, y + width / 2))]

    return end("DP", -reach, low), end("DN", -reach, high)


def segments(terminals, length, snap):
    """Each pin as terminals of at most length um along its long side, so that a long row takes several stacks."""
    found = []
    for terminal in terminals:
        for pin in terminal:
            box = pin.box
            along = max(box.width, box.height)
            count = max(1, math.ceil(along / length - 1e-9))
            step = along / count
            for index in range(count):
                low = box.left if box.width >= box.height else box.bottom
                low, high = snap(low + index * step), snap(low + (index + 1) * step)
                if index == count - 1:
                    high = box.right if box.width >= box.height else box.top
                if box.width >= box.height:
                    part = Box(low, box.bottom, high, box.top)
                else:
                    part = Box(box.left, low, box.right, high)
                found.append([Pin(pin.net, pin.layer, part)])
    return found


def supplied(key, pin):
    """True for a VSS pin that the supply on the top metals reaches."""
    return key in SUPPLY_CELLS and (pin.layer != "Metal1" or key == RING_SUPPLIED)


def supplies(router, floor, table):
    """VDD and VSS on the top metals, dropped through cut arrays onto every pin that carries current."""
    power = Router(router.kit, router.layout, router.cell, step=table["supply_step"], width=table["drop"],
                   layers=SUPPLY_METALS)
    power.shapes, power.drawn = router.shapes, router.drawn
    segment = table["segment"]
    snap = router.canvas.snap
    jobs = [("VDD", segments(floor.terminals("VDD"), segment, snap)),
            ("VSS", segments([[pin] for key, pin in floor.pins["VSS"] if supplied(key, pin) or key == "port"],
                             segment, snap))]
    for net, terminals in jobs:
        power.reserve(net, terminals)
    for net, terminals in jobs:
        power.connect(net, terminals, width=table["supply"], avoid=False)


def route(router, floor, table, crossing_y):
    rf, gate, ties = table["rf"], table["gate"], table["ties"]
    left = [key for key, box in floor.placed.items() if box.right <= 0]
    dp_end, dn_end = crossing(router, crossing_y, table)

    # the core's mirrored nets, then the rest of the core, the input stage
    # and the bias chain
    jobs = [("S7", floor.terminals("S7"), dict(twin="S9", axis=0.0, width=rf)),
            ("G6", floor.terminals("G6"), dict(twin="G8", axis=0.0, width=gate))]
    # Long rows of the signal path take a landing every segment, so that
    # their current spreads over several routes.
    snap, segment = router.canvas.snap, table["segment"]
    jobs += [("DP", segments(floor.terminals("DP", left), segment, snap) + [dp_end],
              dict(twin="DN", axis=0.0, width=rf)),
             ("DN", segments(floor.terminals("DN", left), segment, snap) + [dn_end],
              dict(twin="DP", axis=0.0, width=rf)),
             ("OUTN", floor.terminals("OUTN"), dict(twin="OUTP", axis=0.0, width=rf))]
    jobs += [("D3", half(floor.terminals("D3"), -1), dict(width=rf)), ("D4", half(floor.terminals("D4"), 1), dict(width=rf)),
             ("G3", half(floor.terminals("G3"), -1), dict(width=gate)),
             ("G4", half(floor.terminals("G4"), 1), dict(width=gate))]
    jobs += [(net, segments(floor.terminals(net), segment, snap) if net in ROWS else floor.terminals(net),
              dict(width=rf)) for net in SIGNALS]

    # The bias chain's pins stand close together, and routes that step
    # round other nets there would wall some pins in, so its nets and the
    # substrate rings take the shortest path over other metal. The VSS port
    # on TopMetal2 is a pin of both, which joins the rings to the supply.
    jobs += [(net, floor.terminals(net), dict(avoid=False)) for net in BIAS]
    rings = [[pin] for key, pin in floor.pins["VSS"] if not supplied(key, pin)]
    ring_jobs = [("VSS", rings, dict(width=ties, avoid=False))]

    # The supplies take their landings while every signal pin is marked,
    # so that no supply stack covers a pin that a signal must still reach.
    router.shadow(jobs + ring_jobs)
    supplies(router, floor, table)
    jobs += ring_jobs
    for net, terminals, options in jobs:
        landing = {key: value for key, value in options.items() if key != "avoid"}
        router.reserve(net, terminals, **{"width": table["signal"], **landing})
    router.unshadow()
    for net, terminals, options in jobs:
        router.connect(net, terminals, **{"width": table["signal"], **options})
    router.close_gaps(pin for pins in floor.pins.values() for _, pin in pins)


# --------------------------------------------------------------------------
# Block
# --------------------------------------------------------------------------

def build(kit, layout, table, name):
    if name != "balun":
        raise LayoutError(f"the balun layout writes the top cell balun, not {name}")
    for key in ("schematic", "pair", "mirror", "tail", "ring_width", "ring_gap", "well_ring", "outer_ring", "gap",
                "channel", "axis_gap", "signal", "rf", "gate", "ties", "supply", "supply_step", "drop", "segment", "bus", "port",
                "bias_lift"):
        if key not in table:
            raise LayoutError(f"layout table has no {key}")
    found = schematic_devices(table["schematic"])
    try:
        cells = draw_cells(kit, layout, table, found)
    except CheckError as error:
        raise LayoutError(f"schematic {table['schematic']}: {error}") from None
    top = layout.create_cell("balun")
    router = Router(kit, layout, top, step=0.5, width=table["signal"])
    floor = Floor(router, layout)
    crossing_y = place(floor, cells, found, table)
    block_plates(router, floor, cells, layout, kit)

    core = floor.placed["XCIN"]
    for box in floor.placed.values():
        core = core.joined(box)
    margin = table["channel"]
    edge = core.grown(margin)
    # ports on the edges: RFIN and the outputs on top above their plates'
    # spines, IBIAS, VDD and VSS below
    wide = table["port"]
    for net in ("RFIN", "OUTP", "OUTN"):
        spine = next(pin for _, pin in floor.pins[net])
        x = router.canvas.snap(spine.box.centre[0])
        port(router, floor, net, "Metal4", Box(x - wide / 2, edge.top - wide, x + wide / 2, edge.top))
    mirror = next(pin for _, pin in floor.pins["IBIAS"])
    x = router.canvas.snap(mirror.box.centre[0])
    port(router, floor, "IBIAS", "Metal4", Box(x - 1, edge.bottom, x + 1, edge.bottom + 2))
    supply = 2 * table["supply"]
    for net, x in (("VSS", -supply), ("VDD", supply)):
        port(router, floor, net, "TopMetal2", Box(x - supply / 2, edge.bottom, x + supply / 2, edge.bottom + supply / 2))

    # The block's substrate ring carries no label, so that the VSS port is
    # the TopMetal2 pin alone, where the supply's current returns.
    inner, outer = guard_ring.draw(kit, layout, top, "ptap", table["outer_ring"], 0.0, around=edge)
    ring = Box(inner.left - table["outer_ring"], inner.bottom, inner.left, inner.top)
    router.mark("VSS", "Metal1", ring)
    floor.pins.setdefault("VSS", []).append(("ring", Pin("VSS", "Metal1", ring)))

    route(router, floor, table, crossing_y)
    return top


write_layout(build, globals())
