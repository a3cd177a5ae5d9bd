# --------------------------------------------------------------------------
# cascode_mirror.py
# Self-biased wide-swing sg13_lv_nmos cascode current mirror
# --------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, finger_width, number, on_grid, whole
from sunweave.pattern import PatternError, row_pattern
from sunweave.primitives import guard_ring

PORTS        = ["IREF", "OUT", "VSS"]
DEVICE       = "sg13_lv_nmos"
RESISTOR     = "rppd"
GATES_A_UNIT = 2

# Metal2 tracks over the diffusion of each row, bottom to top
MIRROR_TRACKS  = ("VSS", "SOURCE")
CASCODE_TRACKS = ("SOURCE", "OUT", "GATE")

# Gate bus width in um, and the space kept beside the row for the
# resistor on the right and the gate line riser on the left
GATE_BUS = 0.4
END_GAP  = 1.0

RING_KEYS = ("ring_width", "ring_gap")


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class CascodeMirror:
    w: float                      # mirror device width of one unit, um
    l: float                      # mirror device length, um
    fingers: int                  # mirror device fingers of one unit
    cascode_w: float              # cascode device width of one unit, um
    cascode_l: float              # cascode device length, um
    cascode_fingers: int          # cascode device fingers of one unit
    ratio: int                    # output units for each reference unit
    references: int               # reference units
    dummies: int                  # dummy units at each row end
    resistor_w: float             # rppd width, um
    resistor_l: float             # rppd length, um
    finger_width: float           # mirror finger width, um
    cascode_finger_width: float   # cascode finger width, um

    @property
    def counts(self):
        return {"R": self.references, "O": self.references * self.ratio}

    @property
    def pieces(self):
        """Two-finger devices in the mirror and in the cascode of one unit."""
        return self.fingers // GATES_A_UNIT, self.cascode_fingers // GATES_A_UNIT

    def pattern(self):
        try:
            return row_pattern(self.counts, self.dummies)
        except PatternError as error:
            raise ParameterError(f"ratio {self.ratio} with {self.references} reference units: {error}") from None


def _length(kit, name, value, device="nmos"):
    value = number(name, value, minimum=kit.length(f"{device}_minL"), maximum=kit.length(f"{device}_maxL"))
    return on_grid(name, value, kit.grid)


def _finger(kit, name, width, fingers, tracks):
    """Checked finger width of a device of one unit."""
    grid = kit.grid
    if fingers % GATES_A_UNIT:
        raise ParameterError(f"{name} finger count {fingers} is odd: each piece holds {GATES_A_UNIT} fingers "
                             "about a shared drain")
    least = max(minimum_finger(kit, tracks), kit.length("nmos_minW"))
    finger = finger_width(name, width, fingers, grid, least, kit.length("nmos_maxW") / GATES_A_UNIT,
                          f"its {len(tracks)} Metal2 tracks need")
    return finger


def minimum_finger(kit, tracks):
    """Least finger width that holds the given Metal2 tracks with their via pads."""
    pad = max(kit.rule("V1_a"), kit.rule("Vn_a")) + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1"))
    least = len(tracks) * pad + (len(tracks) + 1) * track_space(kit)
    return round(least / kit.grid + 0.5 - 1e-9) * kit.grid


def track_space(kit):
    """Space between Metal2 tracks, the wide-line rule since most tracks are wide."""
    return max(kit.rule("Mn_b"), kit.rule("Mn_e"))


def parameters(kit, w, l, ratio, cascode_w, cascode_l, fingers=2, cascode_fingers=2, references=1, dummies=1,
               resistor_w=0.5, resistor_l=5.5):
    """Checked parameters; widths are the totals of one unit."""
    l = _length(kit, "l", l)
    cascode_l = _length(kit, "cascode_l", cascode_l)
    w = number("w", w, minimum=0)
    cascode_w = number("cascode_w", cascode_w, minimum=0)
    fingers = whole("fingers", fingers, minimum=1)
    cascode_fingers = whole("cascode_fingers", cascode_fingers, minimum=1)
    ratio = whole("ratio", ratio, minimum=1)
    references = whole("references", references, minimum=1)
    dummies = whole("dummies", dummies, minimum=1)
    finger = _finger(kit, "mirror", w, fingers, MIRROR_TRACKS)
    cascode_finger = _finger(kit, "cascode", cascode_w, cascode_fingers, CASCODE_TRACKS)
    resistor_w = on_grid("resistor_w", number("resistor_w", resistor_w, minimum=kit.length("rppd_minW")), kit.grid)
    resistor_l = on_grid("resistor_l", number("resistor_l", resistor_l, minimum=kit.length("rppd_minL")), kit.grid)
    mirror = CascodeMirror(w=w, l=l, fingers=fingers, cascode_w=cascode_w, cascode_l=cascode_l,
                           cascode_fingers=cascode_fingers, ratio=ratio, references=references, dummies=dummies,
                           resistor_w=resistor_w, resistor_l=resistor_l, finger_width=finger,
                           cascode_finger_width=cascode_finger)
    mirror.pattern()
    return mirror


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo, RING_KEYS if ring else (), RING_KEYS)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def units(mirror):
    """Kind, number and source link net of each column, left to right."""
    counts = {"R": 0, "O": 0, "X": 0}
    found = []
    for kind in mirror.pattern():
        counts[kind] += 1
        source = "VSS" if kind == "X" else f"S{kind}{counts[kind]}"
        found.append((kind, counts[kind], source))
    return found


def netlist(mirror, name="cascode_mirror"):
    # The cascode gates sit on IREF and the mirror gates one rppd drop lower
    # on GATE, where the reference cascode drain also lands. The mirror drains
    # then sit near that drop instead of a full Vgs, so the output stays in
    # saturation down to about two Vdsat with no bias pin of its own.
    mirror_size = f"w={mirror.finger_width * GATES_A_UNIT:.6g}u l={mirror.l:.6g}u ng={GATES_A_UNIT}"
    cascode_size = f"w={mirror.cascode_finger_width * GATES_A_UNIT:.6g}u l={mirror.cascode_l:.6g}u ng={GATES_A_UNIT}"
    drains = {"R": "GATE", "O": "OUT", "X": "VSS"}
    mirror_pieces, cascode_pieces = mirror.pieces
    lines = [f".subckt {name} {' '.join(PORTS)}",
             f"XRB IREF GATE VSS {RESISTOR} w={mirror.resistor_w:.6g}u l={mirror.resistor_l:.6g}u"]
    for kind, count, source in units(mirror):
        gate, cascode_gate = ("VSS", "VSS") if kind == "X" else ("GATE", "IREF")
        for piece in range(1, mirror_pieces + 1):
            lines.append(f"XM{kind}{count}_{piece} {source} {gate} VSS VSS {DEVICE} {mirror_size}")
        for piece in range(1, cascode_pieces + 1):
            lines.append(f"XC{kind}{count}_{piece} {drains[kind]} {cascode_gate} {source} VSS {DEVICE} {cascode_size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------


class _Piece:
    """One two-finger PCell variant and the shapes that the routing needs."""

    def __init__(self, kit, layout, canvas, finger_width, length):
        rule = kit.rule
        self.cell = kit.pcell(layout, "nmos", w=f"{finger_width * GATES_A_UNIT:.6g}u", l=f"{length:.6g}u",
                              ng=str(GATES_A_UNIT))
        active = boxes(layout, self.cell, kit.layer("Activ"))
        self.gates = boxes(layout, self.cell, kit.layer("GatPoly"))
        self.strips = boxes(layout, self.cell, kit.layer("Metal1"))
        if len(active) != 1 or len(self.gates) != GATES_A_UNIT or len(self.strips) != GATES_A_UNIT + 1:
            raise KitError(f"nmos PCell piece has {len(active)} Activ, {len(self.gates)} gates and "
                           f"{len(self.strips)} Metal1 strips, not 1, {GATES_A_UNIT} and {GATES_A_UNIT + 1}")
        self.active = active[0]
        pad = max(rule("V1_a"), rule("Vn_a")) + 2 * canvas.via_enclosure()
        overhang = max(0.0, pad / 2 - (self.strips[0].centre[0] - self.active.left))
        self.pitch = canvas.snap_up(self.active.width + max(rule("Act_b"), rule("M1_b") + 2 * overhang))


def _tracks(canvas, bottom, height, count):
    """Metal2 tracks spread over a diffusion, bottom to top, as (bottom, top) pairs."""
    gap = track_space(canvas.kit)
    track = canvas.snap_down((height - (count + 1) * gap) / count)
    gap = canvas.snap_down((height - count * track) / (count + 1))
    return [(bottom + gap + index * (track + gap), bottom + gap + index * (track + gap) + track)
            for index in range(count)]


def draw(kit, layout, mirror, name="cascode_mirror", ring_width=0.5, ring_gap=1.0):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    rule = kit.rule
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()
    pad = via + 2 * enclosure

    lower = _Piece(kit, layout, canvas, mirror.finger_width, mirror.l)
    upper = _Piece(kit, layout, canvas, mirror.cascode_finger_width, mirror.cascode_l)
    lower_count, upper_count = mirror.pieces
    lower_height, upper_height = lower.active.height, upper.active.height

    # column pitch, wide enough for the wide-line space between the source
    # links of neighbouring columns, and the offsets of both devices in it
    span = (upper_count - 1) * upper.pitch + upper.strips[-1].centre[0] - upper.strips[0].centre[0]
    column = canvas.snap_up(max(lower_count * lower.pitch, upper_count * upper.pitch,
                                span + pad + track_space(kit)))
    column = canvas.snap_up(column / 2) * 2
    lower_offset = canvas.snap_down((column - lower_count * lower.pitch) / 2)
    upper_offset = canvas.snap_down((column - upper_count * upper.pitch) / 2)

    # rows: mirror gate contacts below its diffusion, cascode gate contacts above
    gate_metal = 2 * rule("M1_c1") + rule("Cnt_a")
    upper_bottom = canvas.snap_up(lower_height + 2 * rule("Gat_c") + rule("Gat_b"))
    upper_top = upper_bottom + upper_height
    lower_gate = (-rule("M1_b") - gate_metal, -rule("M1_b"))
    upper_gate = (upper_top + rule("M1_b"), upper_top + rule("M1_b") + gate_metal)
    lower_bus = (lower_gate[1] - GATE_BUS, lower_gate[1])
    upper_bus = (upper_gate[0], upper_gate[0] + GATE_BUS)
    lower_tracks = dict(zip(MIRROR_TRACKS, _tracks(canvas, 0.0, lower_height, len(MIRROR_TRACKS))))
    upper_tracks = dict(zip(CASCODE_TRACKS, _tracks(canvas, upper_bottom, upper_height, len(CASCODE_TRACKS))))

    def cut(x, track):
        return Box(x - via / 2, track[0] + enclosure, x + via / 2, track[1] - enclosure)

    def gate(piece, x0, y0, metal, below):
        """Poly bar, contacts and gate Metal1 of one piece; returns the bar centre."""
        gates = [finger.moved(x0, y0) for finger in piece.gates]
        contact = (metal[0] + rule("M1_c1"), metal[1] - rule("M1_c1"))
        poly = (contact[0] - rule("Cnt_d"), contact[1] + rule("Cnt_d"))
        edge = y0 if below else y0 + piece.active.height
        bar = Box(gates[0].left, poly[0], gates[-1].right, poly[1])
        canvas.rect("GatPoly", bar)
        for finger in gates:
            reach = (poly[1], edge) if below else (edge, poly[0])
            canvas.rect("GatPoly", Box(finger.left, reach[0], finger.right, reach[1]))
        canvas.contacts(Box(bar.left + rule("Cnt_d"), contact[0], bar.right - rule("Cnt_d"), contact[1]))
        canvas.rect("Metal1", Box(bar.left, metal[0], bar.right, metal[1]))
        return canvas.snap((gates[0].left + gates[-1].right) / 2)

    pattern = mirror.pattern()
    for index, (kind, _, source_net) in enumerate(units(mirror)):
        left = index * column
        centre = canvas.snap(left + column / 2)
        dummy = kind == "X"

        # mirror pieces: sources on VSS, drain on the unit's own source link
        drains = []
        for piece in range(lower_count):
            x0 = left + lower_offset + piece * lower.pitch - lower.active.left
            top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(canvas.units(x0), 0)))
            strips = [strip.moved(x0, 0) for strip in lower.strips]
            middle = gate(lower, x0, 0.0, lower_gate, below=True)
            for strip in strips[::2]:
                canvas.via_stack(cut(canvas.snap(strip.centre[0]), lower_tracks["VSS"]), "Metal1", "Metal2")
            drain = canvas.snap(strips[1].centre[0])
            canvas.via_stack(cut(drain, lower_tracks["SOURCE"]), "Metal1", "Metal2")
            drains.append(drain)
            if dummy:
                canvas.rect("Metal1", Box(strips[0].left, lower_gate[0], strips[-1].right, 0.0))
            else:
                canvas.via_stack(cut(middle, lower_bus), "Metal1", "Metal2")

        # cascode pieces: sources on the link, drain on GATE or OUT
        sources = []
        for piece in range(upper_count):
            x0 = left + upper_offset + piece * upper.pitch - upper.active.left
            top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(canvas.units(x0), canvas.units(upper_bottom))))
            strips = [strip.moved(x0, upper_bottom) for strip in upper.strips]
            middle = gate(upper, x0, upper_bottom, upper_gate, below=False)
            for strip in strips[::2]:
                x = canvas.snap(strip.centre[0])
                canvas.via_stack(cut(x, upper_tracks["SOURCE"]), "Metal1", "Metal2")
                sources.append(x)
            if dummy:
                canvas.rect("Metal1", Box(strips[0].left, upper_top, strips[-1].right, upper_gate[1]))
            else:
                drain_track = upper_tracks["GATE" if kind == "R" else "OUT"]
                canvas.via_stack(cut(canvas.snap(strips[1].centre[0]), drain_track), "Metal1", "Metal2")
                canvas.via_stack(cut(middle, upper_bus), "Metal1", "Metal2")

        # source link from the mirror drains up to the cascode sources
        link = lower_tracks["SOURCE"]
        canvas.rect("Metal2", Box(min(drains + [centre]) - pad / 2, link[0], max(drains + [centre]) + pad / 2, link[1]))
        link = upper_tracks["SOURCE"]
        canvas.rect("Metal2", Box(min(sources) - pad / 2, link[0], max(sources) + pad / 2, link[1]))
        canvas.rect("Metal2", Box(centre - pad / 2, lower_tracks["SOURCE"][0], centre + pad / 2, link[1]))

        # Each output link looks like the others to the netlist match, so a
        # label gives it the schematic's name for the bench probes.
        if not dummy:
            canvas.label("Metal2", centre, canvas.snap((link[0] + link[1]) / 2), source_net)

    # resistor right of the row, its ends on the two gate lines
    right = len(pattern) * column
    resistor = kit.pcell(layout, RESISTOR, w=f"{mirror.resistor_w:.6g}u", l=f"{mirror.resistor_l:.6g}u")
    ends = boxes(layout, resistor, kit.layer("Metal1"))
    if len(ends) != 2:
        raise KitError(f"rppd PCell has {len(ends)} Metal1 terminals, not 2")
    ends.sort(key=lambda box: box.bottom)
    body = from_db(resistor.bbox(), layout.dbu)
    resistor_x = canvas.snap_up(right + END_GAP - body.left)
    resistor_y = canvas.snap((lower_bus[0] + lower_bus[1]) / 2 - ends[0].centre[1])
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(canvas.units(resistor_x), canvas.units(resistor_y))))
    low_end, high_end = (end.moved(resistor_x, resistor_y) for end in ends)
    resistor_centre = canvas.snap(low_end.centre[0])
    for end in (low_end, high_end):
        y = canvas.snap(end.centre[1])
        canvas.via_stack(Box(resistor_centre - via / 2, y - via / 2, resistor_centre + via / 2, y + via / 2),
                         "Metal1", "Metal2")
    high_y = canvas.snap(high_end.centre[1])
    canvas.rect("Metal2", Box(resistor_centre - pad / 2, min(high_y - pad / 2, upper_bus[0]),
                              resistor_centre + pad / 2, max(high_y + pad / 2, upper_bus[1])))
    resistor_right = resistor_centre + pad / 2

    # gate line riser left of the row, joining the mirror gates to the reference drains
    riser = -END_GAP
    for track in (lower_bus, upper_tracks["GATE"]):
        canvas.via_stack(cut(riser, track), "Metal2", "Metal3")
    canvas.rect("Metal3", Box(riser - pad / 2, lower_bus[0], riser + pad / 2, upper_tracks["GATE"][1]))

    # buses and their ports
    first, last = 0.0, right
    canvas.rect("Metal2", Box(riser - pad / 2, lower_bus[0], resistor_right, lower_bus[1]))
    canvas.rect("Metal2", Box(riser - pad / 2, upper_tracks["GATE"][0], last, upper_tracks["GATE"][1]))
    canvas.rect("Metal2", Box(first, lower_tracks["VSS"][0], last, lower_tracks["VSS"][1]))
    canvas.pin("Metal2", Box(first, upper_tracks["OUT"][0], last, upper_tracks["OUT"][1]), "OUT")
    canvas.pin("Metal2", Box(first, upper_bus[0], resistor_right, upper_bus[1]), "IREF")

    # substrate ring, and the VSS track into its left side
    core = from_db(top.bbox(), layout.dbu)
    inner, _ = guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net="VSS", around=core)
    tie = canvas.snap(inner.left - ring_width / 2)
    vss = lower_tracks["VSS"]
    canvas.rect("Metal2", Box(tie - pad / 2, vss[0], first, vss[1]))
    canvas.via_stack(cut(tie, vss), "Metal1", "Metal2")
    return top
