# --------------------------------------------------------------------------
# diff_pair.py
# Common-centroid sg13_lv_nmos differential pair
# --------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, finger_width, number, on_grid, whole
from sunweave.pattern import row_pattern
from sunweave.primitives import guard_ring

PORTS        = ["D1", "D2", "G1", "G2", "S", "VSS"]
DEVICE       = "sg13_lv_nmos"
GATES_A_UNIT = 2
RING_KEYS    = ("ring_width", "ring_gap")

# Bus widths as fractions of the finger width, and the gate bus width in um
DRAIN_BUS   = 0.2
SOURCE_BUS  = 0.3
GATE_BUS    = 0.4


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class DiffPair:
    w: float             # total width of side 1, um
    l: float             # gate length, um
    fingers: tuple       # fingers of side 1 and side 2
    dummies: int         # dummy units at each row end
    finger_width: float  # um

    @property
    def units(self):
        return tuple(count // GATES_A_UNIT for count in self.fingers)

    @property
    def widths(self):
        return tuple(round(self.finger_width * count, 6) for count in self.fingers)

    def pattern(self):
        return row_pattern({"A": self.units[0], "B": self.units[1]}, self.dummies)


def parameters(kit, w, l, fingers, dummies=1):
    """Checked parameters; fingers is one count for both sides or a pair."""
    grid = kit.grid
    l = on_grid("l", number("l", l, minimum=kit.length("nmos_minL"), maximum=kit.length("nmos_maxL")), grid)
    w = number("w", w, minimum=0)
    if isinstance(fingers, (list, tuple)):
        if len(fingers) != 2:
            raise ParameterError(f"fingers must be one count or two, not {fingers!r}")
        counts = tuple(whole("fingers", count, minimum=1) for count in fingers)
    else:
        counts = (whole("fingers", fingers, minimum=1),) * 2
    for count in counts:
        if count % GATES_A_UNIT:
            raise ParameterError(f"finger count {count} is odd: each unit holds {GATES_A_UNIT} fingers about a shared drain")
    dummies = whole("dummies", dummies, minimum=1)

    finger = finger_width("side 1", w, counts[0], grid, max(minimum_finger(kit), kit.length("nmos_minW")),
                          kit.length("nmos_maxW") / GATES_A_UNIT, "the drain and source buses need")
    pair = DiffPair(w=w, l=l, fingers=counts, dummies=dummies, finger_width=finger)
    pair.pattern()
    return pair


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo, RING_KEYS if ring else (), RING_KEYS)


def minimum_finger(kit):
    """Least finger width that holds two drain buses and the source bus."""
    pad = max(kit.rule("V1_a"), kit.rule("Vn_a")) + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    space = kit.rule("Mn_b")
    by_pad = pad / DRAIN_BUS
    by_space = 4 * space / (1 - 2 * DRAIN_BUS - SOURCE_BUS)
    return round(max(by_pad, by_space) / kit.grid + 0.5) * kit.grid


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def netlist(pair, name="diff_pair"):
    size = f"w={pair.finger_width * GATES_A_UNIT:.6g}u l={pair.l:.6g}u ng={GATES_A_UNIT}"
    nets = {"A": "D1 G1 S VSS", "B": "D2 G2 S VSS", "X": "VSS VSS VSS VSS"}
    prefixes = {"A": "XA", "B": "XB", "X": "XD"}
    counts = {"A": 0, "B": 0, "X": 0}
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for unit in pair.pattern():
        counts[unit] += 1
        lines.append(f"{prefixes[unit]}{counts[unit]} {nets[unit]} {DEVICE} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------


def draw(kit, layout, pair, name="diff_pair", ring_width=0.5, ring_gap=1.0):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    rule = kit.rule

    unit_cell = kit.pcell(layout, "nmos", w=f"{pair.finger_width * GATES_A_UNIT:.6g}u",
                          l=f"{pair.l:.6g}u", ng=str(GATES_A_UNIT))
    active = boxes(layout, unit_cell, kit.layer("Activ"))
    fingers = boxes(layout, unit_cell, kit.layer("GatPoly"))
    strips = boxes(layout, unit_cell, kit.layer("Metal1"))
    if len(active) != 1 or len(fingers) != GATES_A_UNIT or len(strips) != GATES_A_UNIT + 1:
        raise KitError(f"nmos PCell unit has {len(active)} Activ, {len(fingers)} gates and "
                       f"{len(strips)} Metal1 strips, not 1, {GATES_A_UNIT} and {GATES_A_UNIT + 1}")
    active = active[0]
    wf = active.height

    # unit pitch
    pad = max(rule("V1_a"), rule("Vn_a")) + 2 * canvas.via_enclosure()
    overhang = max(0.0, pad / 2 - (strips[0].centre[0] - active.left))
    pitch = canvas.snap_up(active.width + max(rule("Act_b"), rule("M1_b") + 2 * overhang))

    # buses across the row, bottom to top
    drain_bus = canvas.snap_down(wf * DRAIN_BUS)
    source_bus = canvas.snap_down(wf * SOURCE_BUS)
    gap = canvas.snap_down((wf - 2 * drain_bus - source_bus) / 4)
    d1_y = (gap, gap + drain_bus)
    s_y = (d1_y[1] + gap, d1_y[1] + gap + source_bus)
    d2_y = (s_y[1] + gap, s_y[1] + gap + drain_bus)

    # gate contacts above the diffusion, mirrored below it for side 1
    gate_metal_bottom = wf + rule("M1_b")
    contact_bottom = gate_metal_bottom + rule("M1_c1")
    contact_top = contact_bottom + rule("Cnt_a")
    gate_metal_top = contact_top + rule("M1_c1")
    poly_bottom, poly_top = contact_bottom - rule("Cnt_d"), contact_top + rule("Cnt_d")
    g2_y = (gate_metal_bottom, gate_metal_bottom + GATE_BUS)
    g1_y = (wf - g2_y[1], wf - g2_y[0])
    stub_top = g2_y[1] + canvas.via_enclosure()
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()

    def flipped(box):
        return Box(box.left, wf - box.top, box.right, wf - box.bottom)

    pattern = pair.pattern()
    for index, kind in enumerate(pattern):
        x0 = index * pitch - active.left
        top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(canvas.units(x0), 0)))
        here = [strip.moved(x0, 0) for strip in strips]
        gates = [finger.moved(x0, 0) for finger in fingers]
        centre = canvas.snap((gates[0].left + gates[-1].right) / 2)
        place = flipped if kind == "A" else (lambda box: box)

        # poly bar, contacts, gate Metal1 and stub
        bar = Box(gates[0].left, poly_bottom, gates[-1].right, poly_top)
        canvas.rect("GatPoly", place(bar))
        for gate in gates:
            canvas.rect("GatPoly", place(Box(gate.left, gate.top - rule("Gat_c"), gate.right, poly_bottom)))
        canvas.contacts(place(Box(bar.left + rule("Cnt_d"), contact_bottom, bar.right - rule("Cnt_d"), contact_top)))
        canvas.rect("Metal1", place(Box(bar.left, gate_metal_bottom, bar.right, gate_metal_top)))
        canvas.rect("Metal1", place(Box(centre - pad / 2, gate_metal_bottom, centre + pad / 2, stub_top)))

        if kind == "X":
            # dummy: gate, drain and sources joined in one plate
            canvas.rect("Metal1", Box(here[0].left, wf, here[-1].right, gate_metal_top))
            continue

        # drain, sources and gate onto their buses
        drain_y = d1_y if kind == "A" else d2_y
        gate_y = g1_y if kind == "A" else g2_y
        for strip, bus in zip(here, (s_y, drain_y, s_y)):
            x = canvas.snap(strip.centre[0])
            canvas.via_stack(Box(x - via / 2, bus[0] + enclosure, x + via / 2, bus[1] - enclosure), "Metal1", "Metal2")
        canvas.via_stack(Box(centre - via / 2, gate_y[0] + enclosure, centre + via / 2, gate_y[1] - enclosure),
                         "Metal1", "Metal2")

    # buses and their ports
    first = -active.left + strips[0].left
    last = (len(pattern) - 1) * pitch - active.left + strips[-1].right
    for port, (bottom, top_y) in (("G1", g1_y), ("D1", d1_y), ("S", s_y), ("D2", d2_y), ("G2", g2_y)):
        canvas.pin("Metal2", Box(first, bottom, last, top_y), port)

    # substrate ring and the dummy ties into it
    core = from_db(top.bbox(), layout.dbu)
    inner, _ = guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net="VSS", around=core)
    dummies = [index for index, kind in enumerate(pattern) if kind == "X"]
    left = [index for index in dummies if index < len(pattern) / 2]
    right = [index for index in dummies if index > len(pattern) / 2]
    if left:
        x = max(left) * pitch - active.left + strips[-1].right
        canvas.rect("Metal1", Box(inner.left, gate_metal_bottom, x, gate_metal_top))
    if right:
        x = min(right) * pitch - active.left + strips[0].left
        canvas.rect("Metal1", Box(x, gate_metal_bottom, inner.right, gate_metal_top))
    return top
