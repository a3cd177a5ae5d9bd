# --------------------------------------------------------------------------
# device_group.py
# Plain row of nmos, pmos and rppd devices in a ring
# --------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, finger_width, key_faults, number, on_grid, whole
from sunweave.primitives import guard_ring

KINDS  = ("nmos", "pmos", "rppd")
MOS    = ("nmos", "pmos")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd"}
GROUND = "VSS"
NAME   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

DEVICE_KEYS  = ("name", "kind", "w", "l", "fingers", "nets", "flip")
DEVICE_NEEDS = ("name", "kind", "w", "l", "nets")
RING_KEYS    = ("ring_width", "ring_gap")
WELL_KEY     = "well_ring_width"

# Source and drain buses as a fraction of the narrowest finger, and the
# gate bus, um
BUS      = 0.3
GATE_BUS = 0.4

# Layers of neighbouring devices that must keep apart, with the rule that
# spaces them. Each pair applies both ways round.
SPACINGS = (("Activ",    "Activ",    "Act_b"),
            ("GatPoly",  "GatPoly",  "Gat_b"),
            ("GatPoly",  "Activ",    "Gat_d"),
            ("Cont",     "Cont",     "Cnt_b"),
            ("Metal1",   "Metal1",   "M1_b"),
            ("Metal2",   "Metal2",   "Mn_b"),
            ("pSD",      "pSD",      "pSD_b"),
            ("pSD",      "Activ",    "pSD_d"),
            ("pSD",      "GatPoly",  "pSD_j"),
            ("SalBlock", "SalBlock", "Sal_b"),
            ("SalBlock", "Activ",    "Sal_d"),
            ("SalBlock", "GatPoly",  "Sal_d"),
            ("EXTBlock", "EXTBlock", "EXTB_b"),
            ("EXTBlock", "pSD",      "EXTB_c"))

# Two pmos side by side lie in one n-well, and their pSD may overlap.
SHARED = ("pSD",)


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # nmos, pmos or rppd
    w: float             # total width, um
    l: float             # gate or resistor length, um
    fingers: int = 1
    nets: tuple = ()     # drain, gate, source; or plus, minus
    flip: bool = False   # source on the upper row, drain on the lower

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)


@dataclass(frozen=True)
class DeviceGroup:
    devices: tuple
    well: str = None     # n-well net of a pmos group

    @property
    def ports(self):
        """Nets in order of first appearance, then the well, then VSS."""
        last = [self.well, GROUND] if self.well else [GROUND]
        nets = []
        for net in (net for device in self.devices for net in device.nets):
            if net not in nets and net not in last:
                nets.append(net)
        return nets + last


def parameters(kit, devices, well=None):
    """Checked devices of one group: nmos and rppd, or pmos alone in the well given."""
    if isinstance(devices, (str, Device)) or not isinstance(devices, (list, tuple)):
        raise ParameterError(f"devices must be a list of Device, not {devices!r}")
    if not devices:
        raise ParameterError("a device group needs at least one device")
    checked = []
    for index, device in enumerate(devices, 1):
        if not isinstance(device, Device):
            raise ParameterError(f"device {index} must be a Device, not {device!r}")
        checked.append(_device(kit, device))
    _distinct("device names", [device.name for device in checked])

    pmos = [device for device in checked if device.kind == "pmos"]
    others = [device for device in checked if device.kind != "pmos"]
    if pmos and others:
        raise ParameterError(f"a group holds nmos and rppd devices or pmos devices alone, not {others[0].kind} "
                             f"{others[0].name} beside pmos {pmos[0].name}")
    if pmos:
        if well is None:
            raise ParameterError("a pmos group needs well, the net of its n-well ring")
        well = _net("well", well)
        if well.upper() == GROUND:
            raise ParameterError(f"well {well} cannot be {GROUND}, which the substrate ring carries")
    elif well is not None:
        raise ParameterError(f"an nmos and rppd group has no n-well, so it takes no well ({well!r})")
    _distinct("nets", [net for device in checked for net in device.nets] + [well or GROUND, GROUND])
    return DeviceGroup(tuple(checked), well)


def _device(kit, device):
    name = device.name
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ParameterError(f"device name {name!r} must start with a letter and hold only letters, digits "
                             "and underscores")
    try:
        return _sized(kit, device)
    except ParameterError as error:
        raise ParameterError(f"device {name}: {error}") from None


def _sized(kit, device):
    kind = device.kind
    if kind not in KINDS:
        raise ParameterError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if not isinstance(device.flip, bool):
        raise ParameterError(f"flip must be true or false, not {device.flip!r}")
    if isinstance(device.nets, str) or not isinstance(device.nets, (list, tuple)):
        raise ParameterError(f"nets must be a list of net names, not {device.nets!r}")
    nets = tuple(_net("net", net) for net in device.nets)
    fingers = whole("fingers", device.fingers, minimum=1)

    if kind == "rppd":
        if len(nets) != 2:
            raise ParameterError(f"an rppd takes two nets (plus, minus), not {len(nets)}")
        if fingers != 1:
            raise ParameterError(f"an rppd takes one finger, not {fingers}")
        if device.flip:
            raise ParameterError("flip swaps the rows of a MOS device, and an rppd has none")
        w = _length(kit, "w", device.w, "rppd_minW", "rppd_maxW")
        l = _length(kit, "l", device.l, "rppd_minL", "rppd_maxL")
        return Device(device.name, kind, w, l, 1, nets, False)

    if len(nets) != 3:
        raise ParameterError(f"an {kind} takes three nets (drain, gate, source), not {len(nets)}")
    most = kit.count(f"{kind}_maxNG")
    if fingers > most:
        raise ParameterError(f"fingers must be at most the PCell's {most}, not {fingers}")
    w = on_grid("w", number("w", device.w, minimum=kit.length(f"{kind}_minW")), kit.grid)
    l = _length(kit, "l", device.l, f"{kind}_minL", f"{kind}_maxL")
    finger_width(kind, w, fingers, kit.grid, kit.length(f"{kind}_minW"), kit.length(f"{kind}_maxW"),
                 f"an {kind} finger needs")
    return Device(device.name, kind, w, l, fingers, nets, device.flip)


def _length(kit, name, value, least, most):
    value = number(name, value, minimum=kit.length(least), maximum=kit.length(most))
    return on_grid(name, value, kit.grid)


def _net(name, value):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ParameterError(f"{name} name {value!r} must start with a letter and hold only letters, digits "
                             "and underscores")
    return value


def _distinct(what, names):
    """Refuses two names that differ in case only, which SPICE takes as one; device names also once each."""
    spelled = {}
    for name in names:
        spelled.setdefault(name.upper(), []).append(name)
    for spellings in spelled.values():
        if len(set(spellings)) > 1:
            raise ParameterError(f"{what} {' and '.join(sorted(set(spellings)))} differ in case only, "
                                 "which SPICE takes as one name")
        if what == "device names" and len(spellings) > 1:
            raise ParameterError(f"device name {spellings[0]} is given {len(spellings)} times")


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table of [[device]] entries, which must name each one it needs."""
    required = ["device"]
    if ring:
        required += list(RING_KEYS) + ([WELL_KEY] if "well" in demo else [])
    faults = key_faults(demo, required, ("device", "well", *RING_KEYS, WELL_KEY))
    if faults:
        raise ParameterError(f"demo parameters {faults}")
    if WELL_KEY in demo and "well" not in demo:
        raise ParameterError(f"demo parameters give no well, so they take no {WELL_KEY}")

    entries = demo["device"]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ParameterError("demo parameters give device as something other than [[device]] tables")
    devices = []
    for index, entry in enumerate(entries, 1):
        faults = key_faults(entry, DEVICE_NEEDS, DEVICE_KEYS, plural=False)
        if faults:
            raise ParameterError(f"demo device {index} {faults}")
        nets = tuple(entry["nets"]) if isinstance(entry["nets"], list) else entry["nets"]
        devices.append(Device(entry["name"], entry["kind"], entry["w"], entry["l"], entry.get("fingers", 1),
                              nets, entry.get("flip", False)))
    values = {"devices": devices}
    if "well" in demo:
        values["well"] = demo["well"]
    return values


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def netlist(group, name="device_group"):
    lines = [f".subckt {name} {' '.join(group.ports)}"]
    for device in group.devices:
        size = f"w={device.w:.6g}u l={device.l:.6g}u"
        if device.kind == "rppd":
            plus, minus = device.nets
            lines.append(f"X{device.name} {plus} {minus} {GROUND} {MODELS['rppd']} {size} m=1 b=0")
        else:
            drain, gate, source = device.nets
            bulk = group.well or GROUND
            lines.append(f"X{device.name} {drain} {gate} {source} {bulk} {MODELS[device.kind]} {size} "
                         f"ng={device.fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

@dataclass
class Terminal:
    row: str     # lower, upper or gate
    net: str
    box: Box     # Metal2, um


@dataclass
class Rows:
    """Metal2 rows shared by every MOS device of a group, in um above the diffusion bottoms."""
    lower: tuple
    upper: tuple
    gate: tuple
    strip_space: float   # Metal1 from a strip to the gate Metal1, um

    def contact_base(self, height):
        """Bottom of the gate Metal1 above a diffusion of this height."""
        return max(height, self.upper[1]) + self.strip_space


@dataclass
class Outline:
    """A PCell variant and its shapes, moved so its diffusion or body starts at 0, 0."""
    cell: object
    offset: tuple        # x, y of the variant in the device
    body: Box            # Activ of a MOS device, PolyRes of an rppd
    gates: list
    strips: list         # Metal1, left to right; an rppd's heads bottom to top


def _outline(kit, layout, canvas, device):
    if device.kind == "rppd":
        cell = kit.pcell(layout, "rppd", w=f"{device.w:.6g}u", l=f"{device.l:.6g}u", b="0")
        bodies = boxes(layout, cell, kit.layer("PolyRes"))
        heads = sorted(boxes(layout, cell, kit.layer("Metal1")), key=lambda box: box.bottom)
        if len(bodies) != 1 or len(heads) != 2:
            raise KitError(f"rppd PCell has {len(bodies)} PolyRes bodies and {len(heads)} Metal1 heads, not 1 and 2")
        body, gates, strips = bodies[0], [], heads
    else:
        cell = kit.pcell(layout, device.kind, w=f"{device.w:.6g}u", l=f"{device.l:.6g}u", ng=str(device.fingers))
        active = boxes(layout, cell, kit.layer("Activ"))
        gates = boxes(layout, cell, kit.layer("GatPoly"))
        strips = boxes(layout, cell, kit.layer("Metal1"))
        if len(active) != 1 or len(gates) != device.fingers or len(strips) != device.fingers + 1:
            raise KitError(f"{device.kind} PCell of {device.name} has {len(active)} Activ, {len(gates)} gates and "
                           f"{len(strips)} Metal1 strips, not 1, {device.fingers} and {device.fingers + 1}")
        body = active[0]
    dx, dy = canvas.snap(-body.left), canvas.snap(-body.bottom)
    return Outline(cell, (dx, dy), body.moved(dx, dy), [gate.moved(dx, dy) for gate in gates],
                   [strip.moved(dx, dy) for strip in strips])


def spread_finger(kit):
    """Least finger width that holds both buses apart as fractions of the finger."""
    pad = max(kit.rule("V1_a"), kit.rule("Vn_a")) + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    by_pad = pad / BUS
    by_space = 3 * _row_space(kit) / (1 - 2 * BUS)
    return round(max(by_pad, by_space) / kit.grid + 0.5) * kit.grid


def _row_space(kit):
    # Rows run the length of the device and most are wider than the
    # wide-metal width, so they keep the wide-metal space.
    return max(kit.rule("Mn_b"), kit.rule("Mn_e"))


def _rows(kit, canvas, heights):
    if not heights:
        return None
    rule = kit.rule
    pad = max(rule("V1_a"), rule("Vn_a")) + 2 * canvas.via_enclosure()
    space = _row_space(kit)

    # Both buses inside the narrowest diffusion where they fit as fractions of
    # it, else buses one via pad wide from its bottom, the upper one above it
    # where the finger is too narrow. A bus stays within the wide-metal run,
    # so that buses of neighbouring devices keep the plain space, and a bus
    # one pad wide is long enough for the least Metal1 area of a pad on the
    # short strip of a finger under 0.3 um.
    narrow = min(heights)
    if narrow >= spread_finger(kit) - 1e-9:
        bus = min(canvas.snap_down(narrow * BUS), rule("Mn_e_cr"))
        gap = canvas.snap_down((narrow - 2 * bus) / 3)
        lower = (gap, gap + bus)
        upper = (canvas.snap_down(narrow - gap - bus), canvas.snap_down(narrow - gap))
    else:
        bus = max(pad, canvas.snap_up(rule("M1_d") / pad))
        lower = (0.0, bus)
        bottom = max(bus + space, canvas.snap_down(narrow - bus))
        upper = (bottom, bottom + bus)

    # gate row above every diffusion and every gate contact
    rows = Rows(lower, upper, (0.0, 0.0), rule("M1_b"))
    bottom = max([upper[1] + space] + [rows.contact_base(height) for height in heights])
    rows.gate = (bottom, bottom + GATE_BUS)
    return rows


def _draw_mos(kit, layout, cell, device, outline, rows):
    canvas = Canvas(kit, layout, cell)
    rule = kit.rule
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()
    pad = via + 2 * enclosure
    cell.insert(db.CellInstArray(outline.cell.cell_index(), db.Trans(*map(canvas.units, outline.offset))))

    # poly bar with its contacts above the diffusion, one contact wide at least
    base = rows.contact_base(outline.body.height)
    contact_bottom = base + rule("M1_c1")
    contact_top = contact_bottom + rule("Cnt_a")
    poly_bottom, poly_top = contact_bottom - rule("Cnt_d"), contact_top + rule("Cnt_d")
    left, right = outline.gates[0].left, outline.gates[-1].right
    least = rule("Cnt_a") + 2 * rule("Cnt_d")
    if right - left < least:
        left = canvas.snap_down((left + right - least) / 2)
        right = left + least
    canvas.rect("GatPoly", Box(left, poly_bottom, right, poly_top))
    for gate in outline.gates:
        canvas.rect("GatPoly", Box(gate.left, gate.top - rule("Gat_c"), gate.right, poly_bottom))
    canvas.contacts(Box(left + rule("Cnt_d"), contact_bottom, right - rule("Cnt_d"), contact_top))

    # gate Metal1 up to the gate row, with its vias there
    canvas.rect("Metal1", Box(left, base, right, rows.gate[1]))
    canvas.vias("Metal1", Box(left + enclosure, rows.gate[0] + enclosure, right - enclosure, rows.gate[1] - enclosure))

    # Even strips are sources and odd strips drains, as the PCell's own S pin
    # on the first strip has it. A strip that ends short of its row is
    # carried on to it in Metal1.
    for index, strip in enumerate(outline.strips):
        row = rows.upper if (index % 2 == 1) != device.flip else rows.lower
        if row[0] < strip.bottom or row[1] > strip.top:
            canvas.rect("Metal1", Box(strip.left, min(strip.bottom, row[0]), strip.right, max(strip.top, row[1])))
        x = canvas.snap(strip.centre[0])
        canvas.via_stack(Box(x - via / 2, row[0] + enclosure, x + via / 2, row[1] - enclosure), "Metal1", "Metal2")

    first = canvas.snap(outline.strips[0].centre[0]) - pad / 2
    last = canvas.snap(outline.strips[-1].centre[0]) + pad / 2
    drain, gate, source = device.nets
    lower, upper = (drain, source) if device.flip else (source, drain)
    return [Terminal("lower", lower, Box(first, rows.lower[0], last, rows.lower[1])),
            Terminal("upper", upper, Box(first, rows.upper[0], last, rows.upper[1])),
            Terminal("gate", gate, Box(first, rows.gate[0], last, rows.gate[1]))]


def _draw_rppd(kit, layout, cell, device, outline):
    canvas = Canvas(kit, layout, cell)
    rule = kit.rule
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()
    cell.insert(db.CellInstArray(outline.cell.cell_index(), db.Trans(*map(canvas.units, outline.offset))))

    # Via1 along each head, and a Metal2 pad over it tall enough for the
    # least Metal2 area on a narrow head
    plus, minus = device.nets
    terminals = []
    for head, row, net in zip(outline.strips, ("lower", "upper"), (minus, plus)):
        middle = canvas.snap(head.centre[1])
        canvas.vias("Metal1", Box(head.left + enclosure, middle - via / 2, head.right - enclosure, middle + via / 2))
        half = max(via / 2 + enclosure, canvas.snap_up(rule("Mn_d") / head.width / 2))
        terminals.append(Terminal(row, net, Box(head.left, middle - half, head.right, middle + half)))
    return terminals


def _reach(kit, layout, cell, terminals):
    """Extent in x of each spaced layer of a drawn device, in its own um."""
    layers = {name for spacing in SPACINGS for name in spacing[:2]}
    reach = {}
    for name in layers:
        found = boxes(layout, cell, kit.layer(name))
        if name == "Metal2":
            found += [terminal.box for terminal in terminals]
        if found:
            reach[name] = (min(box.left for box in found), max(box.right for box in found))
    return reach


def _next_x(kit, canvas, left, right):
    """Least x of the right device that keeps every spacing from the left one, each at (device, reach, x)."""
    (left_device, left_reach, left_x), (right_device, right_reach) = left, right
    shared = left_device.kind == right_device.kind == "pmos"
    x = left_x
    for first, second, name in SPACINGS:
        if shared and (first in SHARED or second in SHARED):
            continue
        for near, far in ((first, second), (second, first)):
            if near in left_reach and far in right_reach:
                x = max(x, left_x + left_reach[near][1] + kit.rule(name) - right_reach[far][0])
    return canvas.snap_up(x)


def draw(kit, layout, group, name="device_group", ring_width=0.5, ring_gap=1.0, well_ring_width=1.0):
    ring_width, ring_gap = guard_ring.check(kit, "ptap", ring_width, ring_gap)
    if group.well:
        well_ring_width, _ = guard_ring.check(kit, "ntap", well_ring_width, ring_gap)
        if ring_gap < kit.rule("NW_f") - 1e-9:
            raise ParameterError(f"ring_gap {ring_gap:g} um is under the {kit.rule('NW_f'):g} um that a substrate "
                                 "tie keeps from an n-well")
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)

    outlines = [_outline(kit, layout, canvas, device) for device in group.devices]
    rows = _rows(kit, canvas, [outline.body.height for device, outline in zip(group.devices, outlines)
                               if device.kind in MOS])

    # Each device is drawn in a cell of its own to measure its reach, placed
    # at the least spacing from its left neighbour, and flattened into the top.
    placed = []
    left = None
    for device, outline in zip(group.devices, outlines):
        scratch = layout.create_cell(f"{name}_{device.name}")
        if device.kind in MOS:
            terminals = _draw_mos(kit, layout, scratch, device, outline, rows)
        else:
            terminals = _draw_rppd(kit, layout, scratch, device, outline)
        reach = _reach(kit, layout, scratch, terminals)
        x = 0.0 if left is None else _next_x(kit, canvas, left, (device, reach))
        instance = top.insert(db.CellInstArray(scratch.cell_index(), db.Trans(canvas.units(x), 0)))
        instance.flatten(1)
        layout.delete_cell(scratch.cell_index())
        placed.append([Terminal(terminal.row, terminal.net, terminal.box.moved(x, 0)) for terminal in terminals])
        left = (device, reach, x)

    _pins(canvas, placed)
    _rings(kit, layout, top, group, ring_width, ring_gap, well_ring_width)
    return top


def _pins(canvas, placed):
    """One Metal2 pin for each terminal, or for each run of neighbours on one net along one row."""
    runs = []
    for index, terminals in enumerate(placed):
        for terminal in terminals:
            run = next((run for run in runs if run[-1][0] == index - 1 and _joins(run[-1][1], terminal)), None)
            if run is None:
                runs.append([(index, terminal)])
            else:
                run.append((index, terminal))
    for run in runs:
        first, last = run[0][1], run[-1][1]
        canvas.pin("Metal2", Box(first.box.left, first.box.bottom, last.box.right, first.box.top), first.net)


def _joins(left, right):
    """Neighbours' terminals on one net along one row, at the same height."""
    return (left.row == right.row and left.net == right.net
            and abs(left.box.bottom - right.box.bottom) < 1e-9 and abs(left.box.top - right.box.top) < 1e-9)


def _rings(kit, layout, top, group, ring_width, ring_gap, well_ring_width):
    core = from_db(top.bbox(), layout.dbu)
    if group.well:
        _, outer = guard_ring.draw(kit, layout, top, "ntap", well_ring_width, ring_gap, net=group.well, around=core)
        core = outer.grown(kit.rule("NW_e"))
    guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net=GROUND, around=core)
