# --------------------------------------------------------------------------
# emitter_array.py
# Degenerated npn13G2 mirror with pmos base-current compensation
# --------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, finger_width, number, on_grid, whole
from sunweave.pattern import PatternError, row_pattern
from sunweave.primitives import guard_ring

PORTS     = ["IREF", "C", "BASE", "VBP", "VDD", "VSS"]
NPN       = "npn13G2"
RESISTOR  = "rppd"
PMOS      = "sg13_lv_pmos"
NPN_SIZE  = "Nx=1"

RING_KEYS = ("ring_width", "ring_gap", "well_ring_width")

# Collector buses above the row and the straps that cross them, um
BUS_WIDTH   = 0.6
STRAP_WIDTH = 0.5

# pmos source and drain buses as fractions of the finger width
PMOS_BUS = 0.3

# The QREF collector feeds the follower's gate, so its bus comes first above
# the row and reaches the follower without crossing the other buses.
BUS_ORDER = ("IREF", "C", "VSS")


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class Pmos:
    w: float             # total width, um
    l: float             # gate length, um
    fingers: int
    finger_width: float  # um

    def size(self):
        return f"w={self.w:.6g}u l={self.l:.6g}u ng={self.fingers}"


@dataclass
class EmitterArray:
    ratio: int           # output units for each reference unit
    references: int      # reference units
    dummies: int         # dummy units at each row end
    resistor_w: float    # rppd width, um
    resistor_l: float    # rppd length, um
    follower: Pmos       # pmos follower from the QREF collector to the base line
    source: Pmos         # pmos current source that feeds the base line

    @property
    def counts(self):
        return {"R": self.references, "O": self.references * self.ratio}

    def pattern(self):
        try:
            return row_pattern(self.counts, self.dummies)
        except PatternError as error:
            raise ParameterError(f"ratio {self.ratio} with {self.references} reference units: {error}") from None


def parameters(kit, ratio, resistor_w, resistor_l, references=1, dummies=1,
               follower_w=32, follower_l=0.13, follower_fingers=8,
               source_w=16, source_l=0.5, source_fingers=4):
    """Checked parameters of the reference units and ratio times as many output units."""
    ratio = whole("ratio", ratio, minimum=1)
    references = whole("references", references, minimum=1)
    dummies = whole("dummies", dummies, minimum=0)
    resistor_w = on_grid("resistor_w", number("resistor_w", resistor_w, minimum=kit.length("rppd_minW")), kit.grid)
    resistor_l = on_grid("resistor_l", number("resistor_l", resistor_l, minimum=kit.length("rppd_minL")), kit.grid)
    follower = pmos_size(kit, "follower", follower_w, follower_l, follower_fingers)
    source = pmos_size(kit, "source", source_w, source_l, source_fingers)
    array = EmitterArray(ratio=ratio, references=references, dummies=dummies, resistor_w=resistor_w,
                         resistor_l=resistor_l, follower=follower, source=source)
    array.pattern()
    return array


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo, RING_KEYS if ring else (), RING_KEYS)


def pmos_size(kit, name, w, l, fingers):
    grid = kit.grid
    l = on_grid(f"{name}_l", number(f"{name}_l", l, minimum=kit.length("pmos_minL"),
                                    maximum=kit.length("pmos_maxL")), grid)
    w = number(f"{name}_w", w, minimum=0)
    fingers = whole(f"{name}_fingers", fingers, minimum=1)
    finger = finger_width(name, w, fingers, grid, minimum_pmos_finger(kit), kit.length("pmos_maxW"),
                          "its source and drain buses need")
    return Pmos(w=w, l=l, fingers=fingers, finger_width=finger)


def minimum_pmos_finger(kit):
    """Least finger width that holds the source and drain buses."""
    pad = max(kit.rule("V1_a"), kit.rule("Vn_a")) + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    by_pad = pad / PMOS_BUS
    by_space = 3 * kit.rule("Mn_b") / (1 - 2 * PMOS_BUS)
    return round(max(by_pad, by_space) / kit.grid + 0.5) * kit.grid


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def unit_names(array):
    """(npn, resistor, collector, emitter) names of each unit in row order."""
    counts = {"R": 0, "O": 0, "X": 0}
    names = []
    for unit in array.pattern():
        counts[unit] += 1
        if unit == "R":
            names.append((f"XQREF{counts[unit]}", f"XRREF{counts[unit]}", "IREF", f"EREF{counts[unit]}"))
        elif unit == "O":
            names.append((f"XQOUT{counts[unit]}", f"XROUT{counts[unit]}", "C", f"EOUT{counts[unit]}"))
        else:
            names.append((f"XQDUMMY{counts[unit]}", f"XRDUMMY{counts[unit]}", "VSS", "VSS"))
    return names


def netlist(array, name="emitter_array"):
    resistor = f"w={array.resistor_w:.6g}u l={array.resistor_l:.6g}u b=0"
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for npn, degeneration, collector, emitter in unit_names(array):
        base = "VSS" if collector == "VSS" else "BASE"
        lines.append(f"{npn} {collector} {base} {emitter} VSS {NPN} {NPN_SIZE}")
        lines.append(f"{degeneration} {emitter} VSS VSS {RESISTOR} {resistor}")
    lines.append(f"XFOLLOWER VSS IREF BASE BASE {PMOS} {array.follower.size()}")
    lines.append(f"XSOURCE BASE VBP VDD VDD {PMOS} {array.source.size()}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def _rising(layout, cell, layer):
    """Merged shapes of one layer of a cell, as boxes in um from bottom to top."""
    return sorted(boxes(layout, cell, layer), key=lambda box: (box.bottom, box.left))


@dataclass
class NpnCell:
    """The kit's npn13G2 cell and where its terminals lie, in its own um."""
    cell: object
    outline: Box
    ring: Box
    collector: Box
    base: Box
    emitter: Box


def _npn_cell(kit, layout):
    cell = kit.device_cell(layout, NPN)
    metal1 = _rising(layout, cell, kit.layer("Metal1"))
    metal2 = _rising(layout, cell, kit.layer("Metal2"))
    active = _rising(layout, cell, kit.layer("Activ"))
    if len(metal1) != 3 or len(metal2) != 1 or not active:
        raise KitError(f"{NPN} device cell has {len(metal1)} Metal1 and {len(metal2)} Metal2 shapes, not 3 and 1")
    base, _, collector = metal1
    emitter = metal2[0]
    if not (base.top < emitter.bottom and collector.bottom > emitter.top):
        raise KitError(f"{NPN} device cell does not hold its base below and its collector above the emitter")
    ring = max(active, key=lambda box: box.width * box.height)
    return NpnCell(cell, from_db(cell.bbox(), layout.dbu), ring, collector, base, emitter)


def _resistor_cell(kit, layout, array):
    cell = kit.pcell(layout, "rppd", w=f"{array.resistor_w:.6g}u", l=f"{array.resistor_l:.6g}u", b="0")
    heads = _rising(layout, cell, kit.layer("Metal1"))
    if len(heads) != 2:
        raise KitError(f"rppd PCell has {len(heads)} Metal1 heads, not 2")
    return cell, from_db(cell.bbox(), layout.dbu), heads[0], heads[1]


def _pad_length(canvas):
    """Length in x of a one-via pad that holds the least metal area."""
    rule = canvas.kit.rule
    short = max(rule("V1_a"), rule("Vn_a")) + 2 * canvas.via_enclosure()
    return max(short, canvas.snap_up(max(rule("Mn_d"), rule("M1_d")) / short))


def _pad(canvas, x, y, bottom_metal, top_metal):
    """A via stack centred at x, y, long enough in x for the least metal area."""
    rule = canvas.kit.rule
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()
    half = _pad_length(canvas) / 2 - enclosure
    return canvas.via_stack(Box(x - half, y - via / 2, x + half, y + via / 2), bottom_metal, top_metal)


def draw(kit, layout, array, name="emitter_array", ring_width=0.5, ring_gap=1.0, well_ring_width=1.0):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    rule = kit.rule
    enclosure = canvas.via_enclosure()
    via = max(rule("V1_a"), rule("Vn_a"))

    npn = _npn_cell(kit, layout)
    resistor, resistor_outline, resistor_low, resistor_high = _resistor_cell(kit, layout, array)
    pitch = canvas.snap_up(max(npn.outline.width, npn.ring.width + rule("Act_b")))

    # resistor under each device, its upper head on the emitter strap
    resistor_gap = max(rule("Rppd_c"), rule("pSD_b"))
    resistor_y = canvas.snap_down(npn.outline.bottom - resistor_gap - resistor_outline.top)
    resistor_x = canvas.snap(-(resistor_outline.left + resistor_outline.right) / 2)
    upper_head = resistor_high.moved(resistor_x, resistor_y)
    lower_head = resistor_low.moved(resistor_x, resistor_y)

    # collector buses above the row, bottom to top
    space = canvas.snap_up(2 * rule("Mn_b"))
    buses = [bus for bus in BUS_ORDER if bus != "VSS" or array.dummies]
    bus_y = {}
    bottom = canvas.snap_up(npn.outline.top + space)
    for bus in buses:
        bus_y[bus] = (bottom, bottom + BUS_WIDTH)
        bottom += BUS_WIDTH + space
    strap_top = bus_y[buses[-1]][1]
    half = STRAP_WIDTH / 2
    base_y = canvas.snap((npn.base.bottom + npn.base.top) / 2)
    pad_half = _pad_length(canvas) / 2
    base_pads = (canvas.snap(npn.base.left + pad_half), canvas.snap(npn.base.right - pad_half))

    # units
    pattern = array.pattern()
    for index, (kind, (_, _, collector, emitter_net)) in enumerate(zip(pattern, unit_names(array))):
        x = index * pitch
        top.insert(db.CellInstArray(npn.cell.cell_index(), db.Trans(canvas.units(x), 0)))
        top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(canvas.units(x + resistor_x),
                                                                    canvas.units(resistor_y))))

        # collector strap across every bus, its pad a wide-line space above the emitter plate
        bar = npn.collector.moved(x, 0)
        pad_bottom = canvas.snap_up(max(bar.bottom, npn.emitter.top + rule("Mn_e")))
        middle = pad_bottom + enclosure + via / 2
        canvas.via_stack(Box(bar.left + enclosure, pad_bottom + enclosure, bar.right - enclosure, middle + via / 2),
                         "Metal1", "Metal2")
        canvas.rect("Metal2", Box(x - half, middle, x + half, strap_top))
        bus = bus_y[collector]
        canvas.vias("Metal2", Box(x - half + enclosure, bus[0] + enclosure, x + half - enclosure, bus[1] - enclosure))

        # base at both ends of its bar, up to the base line on active units only
        for centre in base_pads:
            pad = _pad(canvas, x + centre, base_y, "Metal1", "Metal2")
            if kind != "X":
                canvas.vias("Metal2", pad.grown(-enclosure))

        # emitter strap down to the resistor's upper head
        emitter = npn.emitter.moved(x, 0)
        head = upper_head.moved(x, 0)
        head_y = canvas.snap((head.bottom + head.top) / 2)
        canvas.rect("Metal2", Box(x - half, head_y, x + half, emitter.bottom + enclosure))

        # Extraction cannot tell symmetric units apart, so each emitter strap
        # is labelled with its net, which keeps EREF1 and the others by name
        # for the benches' probes.
        if kind != "X":
            canvas.label("Metal2", x, canvas.snap((head_y + emitter.bottom) / 2), emitter_net)
        canvas.via_stack(Box(head.left + enclosure, head_y - via / 2, head.right - enclosure, head_y + via / 2),
                         "Metal1", "Metal2")

        if kind == "X":
            # dummy: base to collector on Metal1, emitter to collector on Metal2
            collector_bar, base_bar = npn.collector.moved(x, 0), npn.base.moved(x, 0)
            plate = canvas.snap_up(via + 2 * enclosure)
            canvas.rect("Metal1", Box(collector_bar.left, base_bar.bottom, collector_bar.left + plate, collector_bar.top))
            canvas.rect("Metal2", Box(x - half, emitter.top - enclosure, x + half, middle))

    # resistor ground bus under the lower heads
    first, last = 0, (len(pattern) - 1) * pitch
    ground = Box(first + lower_head.left, lower_head.bottom - BUS_WIDTH, last + lower_head.right, lower_head.top)
    canvas.rect("Metal1", ground)

    # bus pins over the active units
    active = [index * pitch for index, kind in enumerate(pattern) if kind != "X"]
    span = (active[0] - half - enclosure, active[-1] + half + enclosure)
    for bus in buses:
        if bus != "VSS":
            canvas.pin("Metal3", Box(span[0], bus_y[bus][0], span[1], bus_y[bus][1]), bus)
    base_bus = (base_y - via / 2 - enclosure, base_y + via / 2 + enclosure)
    base_span = (active[0] + npn.base.left, active[-1] + npn.base.right)
    canvas.pin("Metal3", Box(base_span[0], base_bus[0], base_span[1], base_bus[1]), "BASE")
    if array.dummies:
        canvas.rect("Metal3", Box(npn.base.left, base_bus[0], base_span[0], base_bus[1]))

    # substrate ring around the npn row
    core = from_db(top.bbox(), layout.dbu)
    inner, outer = guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net="VSS", around=core)
    canvas.rect("Metal1", Box(inner.left, ground.bottom, ground.left, ground.top))
    canvas.rect("Metal1", Box(ground.right, ground.bottom, inner.right, ground.top))
    ring_left = canvas.snap(inner.left - ring_width / 2)
    ring_right = canvas.snap(inner.right + ring_width / 2)
    if array.dummies:
        bus = bus_y["VSS"]
        canvas.rect("Metal3", Box(ring_left - via / 2 - enclosure, bus[0], last + half, bus[1]))
        canvas.via_stack(Box(ring_left - via / 2, bus[0] + enclosure, ring_left + via / 2, bus[1] - enclosure),
                         "Metal1", "Metal3")

    # compensation: follower and current source, each in its own n-well ring
    well_space = canvas.snap_up(max(rule("NW_b1"), rule("NW_b")))
    follower_left = outer.right + ring_gap + rule("NW_e") + well_ring_width + ring_gap
    follower = _pmos(kit, layout, top, array.follower, follower_left, base_y, lower_is_even=True)
    follower_inner, follower_outer = guard_ring.draw(kit, layout, top, "ntap", well_ring_width, ring_gap,
                                                     around=follower.outline)
    source_left = follower_outer.right + 2 * rule("NW_e") + well_space + well_ring_width + ring_gap
    source = _pmos(kit, layout, top, array.source, source_left, base_y, lower_is_even=False)
    source_inner, source_outer = guard_ring.draw(kit, layout, top, "ntap", well_ring_width, ring_gap,
                                                 net="VDD", around=source.outline)

    # base line across both pmos lower buses and the follower's well ring
    canvas.rect("Metal3", Box(base_span[1], base_bus[0], source.lower.right, base_bus[1]))
    for pmos in (follower, source):
        canvas.vias("Metal2", Box(pmos.lower.left + enclosure, base_bus[0] + enclosure,
                                  pmos.lower.right - enclosure, base_bus[1] - enclosure))
    for side in (follower_inner.left - well_ring_width / 2, follower_inner.right + well_ring_width / 2):
        _pad(canvas, canvas.snap(side), base_y, "Metal1", "Metal3")

    # follower drain to the substrate ring
    drain = follower.upper
    canvas.rect("Metal2", Box(ring_right - via / 2 - enclosure, drain.bottom, drain.left, drain.top))
    canvas.via_stack(Box(ring_right - via / 2, drain.bottom + enclosure, ring_right + via / 2, drain.top - enclosure),
                     "Metal1", "Metal2")

    # current source to its VDD ring
    supply = source.upper
    source_ring = canvas.snap(source_inner.right + well_ring_width / 2)
    canvas.rect("Metal2", Box(supply.right, supply.bottom, source_ring + via / 2 + enclosure, supply.top))
    canvas.via_stack(Box(source_ring - via / 2, supply.bottom + enclosure, source_ring + via / 2,
                         supply.top - enclosure), "Metal1", "Metal2")

    # QREF collector down to the follower gate
    gate_pad = _pad(canvas, canvas.snap(follower.gate.centre[0]), follower.gate.centre[1], "Metal1", "Metal3")
    reference = bus_y["IREF"]
    canvas.rect("Metal3", Box(span[1], reference[0], gate_pad.right, reference[1]))
    canvas.rect("Metal3", Box(gate_pad.left, gate_pad.bottom, gate_pad.right, reference[1]))

    # current source gate pin
    pad = _pad(canvas, canvas.snap(source.gate.centre[0]), source.gate.centre[1], "Metal1", "Metal3")
    canvas.pin("Metal3", pad, "VBP")
    return top


@dataclass
class PmosPlace:
    outline: Box   # diffusion, gate bar and buses
    lower: Box     # Metal2 bus on the lower strips' net
    upper: Box     # Metal2 bus on the other strips' net
    gate: Box      # Metal1 over the gate contacts


def _pmos(kit, layout, top, size, left, lower_y, lower_is_even):
    """One pmos PCell with its gate contacts above and two Metal2 buses across it."""
    canvas = Canvas(kit, layout, top)
    rule = kit.rule
    cell = kit.pcell(layout, "pmos", w=f"{size.w:.6g}u", l=f"{size.l:.6g}u", ng=str(size.fingers))
    active = _rising(layout, cell, kit.layer("Activ"))
    fingers = sorted(_rising(layout, cell, kit.layer("GatPoly")), key=lambda box: box.left)
    strips = sorted(_rising(layout, cell, kit.layer("Metal1")), key=lambda box: box.left)
    if len(active) != 1 or len(fingers) != size.fingers or len(strips) != size.fingers + 1:
        raise KitError(f"pmos PCell has {len(active)} Activ, {len(fingers)} gates and {len(strips)} Metal1 strips, "
                       f"not 1, {size.fingers} and {size.fingers + 1}")
    active = active[0]
    wf = active.height
    enclosure = canvas.via_enclosure()
    via = max(rule("V1_a"), rule("Vn_a"))

    # buses inside the diffusion, the lower one centred on lower_y
    bus = canvas.snap_down(wf * PMOS_BUS)
    gap = canvas.snap_down((wf - 2 * bus) / 3)
    y0 = canvas.snap(lower_y - gap - bus / 2 - active.bottom)
    x0 = canvas.snap_up(left - active.left)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(canvas.units(x0), canvas.units(y0))))
    lower_y = (y0 + active.bottom + gap, y0 + active.bottom + gap + bus)
    upper_y = (y0 + active.top - gap - bus, y0 + active.top - gap)

    # gate bar with its contacts above the diffusion
    here = [strip.moved(x0, y0) for strip in strips]
    gates = [finger.moved(x0, y0) for finger in fingers]
    diffusion_top = y0 + active.top
    metal_bottom = diffusion_top + rule("M1_b")
    contact_bottom = metal_bottom + rule("M1_c1")
    contact_top = contact_bottom + rule("Cnt_a")
    metal_top = max(contact_top + rule("M1_c1"), metal_bottom + via + 2 * enclosure)
    poly_bottom, poly_top = contact_bottom - rule("Cnt_d"), contact_top + rule("Cnt_d")
    bar = Box(gates[0].left, poly_bottom, gates[-1].right, poly_top)
    canvas.rect("GatPoly", bar)
    for finger in gates:
        canvas.rect("GatPoly", Box(finger.left, finger.top - rule("Gat_c"), finger.right, poly_bottom))
    canvas.contacts(Box(bar.left + rule("Cnt_d"), contact_bottom, bar.right - rule("Cnt_d"), contact_top))
    gate = canvas.rect("Metal1", Box(bar.left, metal_bottom, bar.right, metal_top))

    # strips onto their buses
    for index, strip in enumerate(here):
        even = index % 2 == 0
        rows = lower_y if even == lower_is_even else upper_y
        x = canvas.snap(strip.centre[0])
        canvas.via_stack(Box(x - via / 2, rows[0] + enclosure, x + via / 2, rows[1] - enclosure), "Metal1", "Metal2")
    first = canvas.snap(here[0].centre[0]) - via / 2 - enclosure
    last = canvas.snap(here[-1].centre[0]) + via / 2 + enclosure
    lower = canvas.rect("Metal2", Box(first, lower_y[0], last, lower_y[1]))
    upper = canvas.rect("Metal2", Box(first, upper_y[0], last, upper_y[1]))
    outline = Box(min(first, x0 + active.left), y0 + active.bottom, max(last, x0 + active.right), metal_top)
    return PmosPlace(outline, lower, upper, gate)
