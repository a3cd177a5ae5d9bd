# --------------------------------------------------------------------------
# cap_bank.py
# Common-centroid bank of cap_cmim units
# --------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, number, on_grid, whole
from sunweave.pattern import PatternError, grid_pattern
from sunweave.primitives import guard_ring

DEVICE = "cap_cmim"
PCELL  = "cmim"
BOTTOM = "MINUS"
GROUND = "VSS"

PORT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Plan-view distance kept between top-plate metal and bottom-plate metal
# outside the MIM, um. It keeps the fringe from a group's wiring to MINUS
# small against one unit, and it exceeds every metal space that applies
# between those shapes.
SEPARATION = 2.0

RING_KEYS = ("ring_width", "ring_gap")


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class CapBank:
    unit_w: float    # MIM width of one unit, um
    unit_l: float    # MIM length of one unit, um
    groups: dict     # group name to unit count, in port order
    dummies: int     # rings of dummy units around the array
    bus: float = 0.0 # width of the buses, um; 0 for the least

    @property
    def ports(self):
        return list(self.groups) + [BOTTOM, GROUND]

    @property
    def size(self):
        return f"w={self.unit_w:.6g}u l={self.unit_l:.6g}u"

    def pattern(self):
        """Rows of group names, bottom row first, None for a dummy unit."""
        try:
            return grid_pattern(self.groups, self.dummies, dummy=None)
        except PatternError as error:
            raise ParameterError(str(error)) from None


def _side(kit, name, value):
    value = number(name, value, minimum=kit.length("cmim_minLW"))
    return on_grid(name, value, kit.grid)


def _groups(groups):
    if not isinstance(groups, dict) or not groups:
        raise ParameterError(f"groups must be a table of group name to unit count such as {{A = 1, B = 4}}, "
                             f"not {groups!r}")
    checked = {}
    taken = {}
    for name, count in groups.items():
        if not isinstance(name, str) or not PORT_NAME.fullmatch(name):
            raise ParameterError(f"group name {name!r} is no port name: a letter, then letters, digits or _")
        if name.upper() in (BOTTOM, GROUND):
            raise ParameterError(f"group name {name} clashes with the bank's own port {name.upper()}")
        if name.upper() in taken:
            raise ParameterError(f"group names {taken[name.upper()]} and {name} are one SPICE name")
        taken[name.upper()] = name
        checked[name] = whole(f"unit count of {name}", count, minimum=1)
    return checked


def parameters(kit, unit_w, unit_l, groups, dummies=1, bus=0.0):
    """Checked parameters; unit_w and unit_l are the MIM sides of one unit in um."""
    unit_w = _side(kit, "unit_w", unit_w)
    unit_l = _side(kit, "unit_l", unit_l)
    largest = kit.rule("Mim_g")
    if unit_w * unit_l > largest + 1e-9:
        raise ParameterError(f"unit area {unit_w:g} x {unit_l:g} = {unit_w * unit_l:g} um2 is over the kit's "
                             f"largest MIM of {largest:g} um2")
    bus = number("bus", bus, minimum=0.0)
    if bus:
        bus = on_grid("bus", bus, kit.grid)
    bank = CapBank(unit_w=unit_w, unit_l=unit_l, groups=_groups(groups),
                   dummies=whole("dummies", dummies, minimum=0), bus=bus)
    bank.pattern()
    return bank


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo, RING_KEYS if ring else (), RING_KEYS)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def units(bank):
    """(row, column, instance, top net, bottom net) of every unit, bottom row first."""
    counts = {}
    found = []
    for row, names in enumerate(bank.pattern()):
        for column, group in enumerate(names):
            key = group or ""
            counts[key] = counts.get(key, 0) + 1
            if group is None:
                found.append((row, column, f"XCDUMMY{counts[key]}", GROUND, GROUND))
            else:
                found.append((row, column, f"XC{group}_{counts[key]}", group, BOTTOM))
    return found


def netlist(bank, name="cap_bank"):
    lines = [f".subckt {name} {' '.join(bank.ports)}"]
    for _, _, instance, top, bottom in units(bank):
        lines.append(f"{instance} {top} {bottom} {DEVICE} {bank.size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def metal_space(kit, width):
    """Space of Metal2 to Metal5 beside a line of the given width, by the wide-line rules."""
    if width > kit.rule("Mn_f_w"):
        return kit.rule("Mn_f")
    if width > kit.rule("Mn_e_w"):
        return kit.rule("Mn_e")
    return kit.rule("Mn_b")


class _Unit:
    """The cmim PCell variant and its MIM, Metal5 and TopMetal1 boxes."""

    def __init__(self, kit, layout, bank):
        self.cell = kit.pcell(layout, PCELL, w=f"{bank.unit_w:.6g}u", l=f"{bank.unit_l:.6g}u")
        found = {}
        for layer in ("MIM", "Metal5", "TopMetal1"):
            shapes = boxes(layout, self.cell, kit.layer(layer))
            if len(shapes) != 1:
                raise KitError(f"cmim PCell has {len(shapes)} {layer} shapes, not 1")
            found[layer] = shapes[0]
        self.mim, self.plate, self.top = found["MIM"], found["Metal5"], found["TopMetal1"]


class _Channels:
    """Bus places in the channel above each row, from the Metal5 plate edge up.

    The lower part holds the TopMetal2 buses of the groups between two VSS
    buses, and the upper part the Metal4 buses of VSS and MINUS. The parts
    lie SEPARATION apart and SEPARATION from the plates.
    """

    def __init__(self, kit, canvas, groups, dummies, bus=0.0):
        rule = kit.rule
        self.stub = canvas.snap_up(max(rule("TM1_a"), rule("TV2_a") + 2 * rule("TV2_c")))
        self.top_bus = max(canvas.snap_up(max(rule("TM2_a"), rule("TV2_a") + 2 * rule("TV2_d"))), bus)
        self.top_space = rule("TM2_b")
        # A bank that carries signal current through its plates, such as an
        # input block, takes wider buses, which lower the bus resistance
        # along the row.
        self.bottom_bus = max(self.stub, bus)
        self.bottom_space = metal_space(kit, self.bottom_bus)

        # Top-plate buses. Where groups are matched, two VSS buses shield
        # the group buses from the plates below and from the MINUS stubs
        # above. In the 1:4 demo they brought the stray of A to MINUS from
        # 0.43 fF to 0.24 fF above that of one B unit. The lower one takes
        # the dummies' vias, so that the stubs end below the upper one. A
        # single group has no ratio to keep and draws no shields.
        if len(groups) > 1:
            nets = [GROUND] + list(groups) + [GROUND]
        else:
            nets = list(groups) + ([GROUND] if dummies else [])
        self.top = []
        y = SEPARATION
        for net in nets:
            self.top.append((net, (y, y + self.top_bus)))
            y += self.top_bus + self.top_space
        self.top_end = y - self.top_space
        self.landing = {}
        for net, bus in self.top:
            self.landing.setdefault(net, bus)
        self.stub_end = max(self.landing[net][1] for net in self.landing)

        # bottom-plate buses
        self.bottom = []
        self.bottom_start = self.top_end + SEPARATION
        y = self.bottom_start
        for net in ([GROUND] if dummies else []) + [BOTTOM]:
            self.bottom.append((net, (y, y + self.bottom_bus)))
            y += self.bottom_bus + self.bottom_space
        self.height = canvas.snap_up(y)


def draw(kit, layout, bank, name="cap_bank", ring_width=0.5, ring_gap=1.0):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    rule = kit.rule
    unit = _Unit(kit, layout, bank)
    pattern = bank.pattern()
    rows, columns = len(pattern), len(pattern[0])

    # Dummies reach VSS through the same stubs as the active units, so VSS
    # has buses beside the groups and beside MINUS in every channel.
    # A grid that the groups do not fill holds dummy units even without a
    # dummy ring, and they need the VSS buses as well.
    fillers = any(group is None for row in pattern for group in row)
    channel = _Channels(kit, canvas, bank.groups, fillers, bank.bus)
    top_nets = list(bank.groups) + ([GROUND] if GROUND in channel.landing else [])
    bottom_nets = [net for net, _ in channel.bottom]
    stub = channel.stub

    # unit pitch from the plate, MIM and stub spaces
    plate, mim = unit.plate, unit.mim
    wide = max(plate.width, stub)
    pitch_x = canvas.snap_up(max(wide + metal_space(kit, plate.width),
                                 max(unit.top.width, stub) + rule("TM1_b"),
                                 mim.width + rule("Mim_b")))
    pitch_y = canvas.snap_up(plate.height + channel.height)
    middle = canvas.snap(mim.centre[0])

    def row_y(row):
        return row * pitch_y

    def channel_base(row):
        """Bottom of the channel above a row, the top edge of its plates."""
        return row_y(row) + plate.top

    left = plate.left
    right = (columns - 1) * pitch_x + plate.right

    # units, each with the same two stubs
    for row, column, _, top_net, bottom_net in units(bank):
        x0, y0 = column * pitch_x, row_y(row)
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(canvas.units(x0), canvas.units(y0))))
        x = x0 + middle
        span = (x - stub / 2, x + stub / 2)

        # TopMetal1 north over the group buses, TopVia2 onto its own
        base = channel_base(row)
        canvas.rect("TopMetal1", Box(span[0], y0 + unit.top.bottom, span[1], base + channel.stub_end))
        bus = channel.landing[top_net]
        _top_via(canvas, Box(span[0], base + bus[0], span[1], base + bus[1]))

        # Metal5 south over the bottom-plate buses, Via4 onto its own
        below = channel_base(row - 1)
        canvas.rect("Metal5", Box(span[0], below + channel.bottom_start, span[1], y0 + plate.centre[1]))
        bus = dict(channel.bottom)[bottom_net]
        _via4(canvas, Box(span[0], below + bus[0], span[1], below + bus[1]))

    # TopMetal2 buses of the top-plate nets, TopMetal1 spines at the left
    spine_pitch = stub + rule("TM1_b")
    spines = {}
    for index, net in enumerate(reversed(top_nets)):
        x = canvas.snap_down(left - SEPARATION - stub / 2 - index * spine_pitch)
        spines[net] = (x - stub / 2, x + stub / 2)
    bus_left = min(edge for edge, _ in spines.values())
    for row in range(rows):
        base = channel_base(row)
        for net, bus in channel.top:
            canvas.rect("TopMetal2", Box(bus_left, base + bus[0], right, base + bus[1]))
            spine = spines[net]
            _top_via(canvas, Box(spine[0], base + bus[0], spine[1], base + bus[1]))
    first, last = channel_base(0), channel_base(rows - 1)
    top_spines = {}
    for net, spine in spines.items():
        buses = [bus for name, bus in channel.top if name == net]
        top_spines[net] = canvas.rect("TopMetal1", Box(spine[0], first + buses[0][0], spine[1], last + buses[-1][1]))

    # Metal4 buses of the bottom-plate nets, Metal5 spines at the right
    spine_pitch = stub + metal_space(kit, plate.width)
    spines = {}
    for index, net in enumerate(reversed(bottom_nets)):
        x = canvas.snap_up(right + SEPARATION + stub / 2 + index * spine_pitch)
        spines[net] = (x - stub / 2, x + stub / 2)
    bus_right = max(edge for _, edge in spines.values())
    for row in range(rows):
        base = channel_base(row - 1)
        for net, bus in channel.bottom:
            canvas.rect("Metal4", Box(left, base + bus[0], bus_right, base + bus[1]))
            spine = spines[net]
            _via4(canvas, Box(spine[0], base + bus[0], spine[1], base + bus[1]))
    first, last = channel_base(-1), channel_base(rows - 2)
    bottom_spines = {}
    for net, spine in spines.items():
        bus = dict(channel.bottom)[net]
        bottom_spines[net] = canvas.rect("Metal5", Box(spine[0], first + bus[0], spine[1], last + bus[1]))

    # ports of the groups and of MINUS
    for net in bank.groups:
        canvas.pin("TopMetal1", top_spines[net], net)
    canvas.pin("Metal5", bottom_spines[BOTTOM], BOTTOM)

    # substrate ring, and both VSS spines down onto its lower side
    core = from_db(top.bbox(), layout.dbu)
    inner, outer = guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net=GROUND, around=core)
    ring_y = canvas.snap((inner.bottom + outer.bottom) / 2)
    ties = [(top_spines.get(GROUND), "TopMetal1"), (bottom_spines.get(GROUND), "Metal5")]
    for spine, metal in [(spine, metal) for spine, metal in ties if spine is not None]:
        # The stack spans the spine's width so that each pad meets the
        # least metal area.
        x = canvas.snap((spine.left + spine.right) / 2)
        enclosure = canvas.via_enclosure()
        half = max(rule("V1_a"), rule("Vn_a")) / 2
        pad = canvas.via_stack(Box(spine.left + enclosure, ring_y - half, spine.right - enclosure, ring_y + half),
                               "Metal1", "Metal5")
        if metal == "TopMetal1":
            cut = _top_via1(canvas, x, ring_y)
            reach = cut.bottom - rule("TV1_d")
        else:
            reach = pad.bottom
        canvas.rect(metal, Box(spine.left, canvas.snap_down(reach), spine.right, spine.bottom))
    return top


def _top_via(canvas, crossing):
    """TopVia2 cuts where a TopMetal1 line crosses a TopMetal2 bus."""
    rule = canvas.kit.rule
    inset = max(rule("TV2_c"), rule("TV2_d"))
    return canvas.cuts("TopVia2", crossing.grown(-inset), rule("TV2_a"), rule("TV2_b"))


def _via4(canvas, crossing):
    """Via4 cuts where a Metal5 line crosses a Metal4 bus."""
    return canvas.vias("Metal4", crossing.grown(-canvas.via_enclosure()))


def _top_via1(canvas, x, y):
    """One TopVia1 cut at x, y with its Metal5 pad; returns the cut."""
    rule = canvas.kit.rule
    size = rule("TV1_a")
    cut = Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    canvas.rect("Metal5", cut.grown(rule("TV1_c")))
    canvas.rect("TopVia1", cut)
    return cut
