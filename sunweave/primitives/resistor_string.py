# --------------------------------------------------------------------------
# resistor_string.py
# Tapped serpentine string of matched rppd segments
# --------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, boxes, from_db
from sunweave.kit import KitError
from sunweave.parameters import ParameterError, demo_keywords, number, on_grid, whole
from sunweave.primitives import guard_ring

RESISTOR = "rppd"

# Metal2 pin stub beyond the joint bar, um
PIN_LENGTH = 0.5

# Layers of the PCell that neighbouring segments must keep apart, with the
# rule that spaces them: the same layer on both sides, or two layers.
SPACINGS = (("SalBlock", "SalBlock", "Sal_b"),
            ("EXTBlock", "EXTBlock", "EXTB_b"),
            ("pSD", "pSD", "pSD_b"),
            ("EXTBlock", "pSD", "EXTB_c"),
            ("SalBlock", "GatPoly", "Sal_d"),
            ("GatPoly", "GatPoly", "Gat_b"),
            ("Metal1", "Metal1", "M1_b"))

RING_KEYS = ("ring_width", "ring_gap")


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class ResistorString:
    segment_w: float   # rppd width of each segment, um
    segment_l: float   # rppd length of each segment, um
    segments: int      # series positions from T0 to the top end
    taps: int          # equal sections, T1 to Tn at their tops
    parallel: int      # segments side by side at each series position
    dummies: int       # dummy segments at each row end

    @property
    def section(self):
        """Series positions in one section."""
        return self.segments // self.taps

    @property
    def ports(self):
        return [f"T{tap}" for tap in range(self.taps + 1)] + ["VSS"]

    def node(self, position):
        """Net between series positions position and position + 1, counted from 1; T0 for 0."""
        if position % self.section == 0:
            return f"T{position // self.section}"
        return f"N{position}"


def _size(kit, name, value, limit):
    return on_grid(name, number(name, value, minimum=kit.length(limit)), kit.grid)


def parameters(kit, segment_w, segment_l, segments, taps, parallel=1, dummies=1):
    """Checked parameters of one string."""
    segment_w = _size(kit, "segment_w", segment_w, "rppd_minW")
    segment_l = _size(kit, "segment_l", segment_l, "rppd_minL")
    segments = whole("segments", segments, minimum=1)
    taps = whole("taps", taps, minimum=2)
    parallel = whole("parallel", parallel, minimum=1)
    dummies = whole("dummies", dummies, minimum=1)
    if segments % taps:
        raise ParameterError(f"segments {segments} is no multiple of taps {taps}: "
                             "every section must hold the same number of segments")
    return ResistorString(segment_w=segment_w, segment_l=segment_l, segments=segments, taps=taps,
                          parallel=parallel, dummies=dummies)


def demo_parameters(demo, ring=False):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo, RING_KEYS if ring else (), RING_KEYS)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def netlist(string, name="resistor_string"):
    size = f"w={string.segment_w:.6g}u l={string.segment_l:.6g}u b=0"
    lines = [f".subckt {name} {' '.join(string.ports)}"]
    for position in range(1, string.segments + 1):
        low, high = string.node(position - 1), string.node(position)
        for segment in range(1, string.parallel + 1):
            lines.append(f"XR{position}_{segment} {low} {high} VSS {RESISTOR} {size}")
    for dummy in range(1, 2 * string.dummies + 1):
        lines.append(f"XRDUMMY{dummy} VSS VSS VSS {RESISTOR} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

@dataclass
class Segment:
    """The rppd PCell variant and its shapes, in its own um."""
    cell: object
    body: Box
    heads: tuple         # Metal1 heads, bottom then top
    outlines: dict       # layer name to the bounding box of its shapes


def segment_cell(kit, layout, string):
    cell = kit.pcell(layout, RESISTOR, w=f"{string.segment_w:.6g}u", l=f"{string.segment_l:.6g}u", b="0")
    bodies = boxes(layout, cell, kit.layer("PolyRes"))
    heads = sorted(boxes(layout, cell, kit.layer("Metal1")), key=lambda box: box.bottom)
    if len(bodies) != 1 or len(heads) != 2:
        raise KitError(f"rppd PCell has {len(bodies)} PolyRes bodies and {len(heads)} Metal1 heads, not 1 and 2")
    outlines = {}
    for layer in {name for spacing in SPACINGS for name in spacing[:2]}:
        shapes = boxes(layout, cell, kit.layer(layer))
        if not shapes:
            raise KitError(f"rppd PCell draws no {layer}")
        outlines[layer] = shapes[0]
        for shape in shapes[1:]:
            outlines[layer] = outlines[layer].joined(shape)
    return Segment(cell, bodies[0], tuple(heads), outlines)


def segment_pitch(kit, canvas, segment):
    """Least distance between the bodies of neighbouring segments, on grid."""
    body = segment.body
    gap = 0.0
    for left_layer, right_layer, rule in SPACINGS:
        right_reach = segment.outlines[left_layer].right - body.right
        left_reach = body.left - segment.outlines[right_layer].left
        gap = max(gap, right_reach + left_reach + kit.rule(rule))
    return canvas.snap_up(body.width + gap)


def draw(kit, layout, string, name="resistor_string", ring_width=0.5, ring_gap=1.0):
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    rule = kit.rule
    via = max(rule("V1_a"), rule("Vn_a"))
    enclosure = canvas.via_enclosure()

    segment = segment_cell(kit, layout, string)
    pitch = segment_pitch(kit, canvas, segment)
    x0 = -segment.body.left
    y0 = -segment.body.bottom

    # one row: dummies, the series positions left to right, dummies
    count = string.segments * string.parallel + 2 * string.dummies
    pads = []
    for index in range(count):
        x = index * pitch + x0
        top.insert(db.CellInstArray(segment.cell.cell_index(), db.Trans(canvas.units(x), canvas.units(y0))))

        # the same Metal1, Via1 and Metal2 pad on every head
        ends = []
        for head in segment.heads:
            head = head.moved(x, y0)
            middle = canvas.snap(head.centre[1])
            cuts = Box(head.left + enclosure, middle - via / 2, head.right - enclosure, middle + via / 2)
            ends.append(canvas.via_stack(cuts, "Metal1", "Metal2"))
        pads.append(tuple(ends))

    # series positions, each its segments' pads at both ends
    first = string.dummies
    groups = [pads[first + position * string.parallel:first + (position + 1) * string.parallel]
              for position in range(string.segments)]

    def bar(group_from, group_to, end):
        left, right = groups[group_from][0][end], groups[group_to][-1][end]
        canvas.rect("Metal2", Box(left.left, left.bottom, right.right, left.top))

    # Parallel segments are joined at both ends, and position p meets
    # position p + 1 at the top when p is odd and at the bottom when even,
    # so node p always lies at the top for odd p.
    if string.parallel > 1:
        for position in range(string.segments):
            bar(position, position, 0)
            bar(position, position, 1)
    for position in range(1, string.segments):
        bar(position - 1, position, position % 2)

    # tap and end pins beside their joints, outside the row
    for position in range(0, string.segments + 1, string.section):
        end = position % 2
        if position == 0:
            ends = groups[0][0][end], groups[0][-1][end]
        elif position == string.segments:
            ends = groups[-1][0][end], groups[-1][-1][end]
        else:
            ends = groups[position - 1][-1][end], groups[position][0][end]
        x = canvas.snap((ends[0].left + ends[-1].right) / 2)
        pad = ends[0]
        if end:
            stub = Box(x - pad.height / 2, pad.top, x + pad.height / 2, pad.top + PIN_LENGTH)
        else:
            stub = Box(x - pad.height / 2, pad.bottom - PIN_LENGTH, x + pad.height / 2, pad.bottom)
        canvas.pin("Metal2", stub, string.node(position))

    # substrate ring, and the dummy heads tied to its sides on Metal1
    core = from_db(top.bbox(), layout.dbu)
    inner, _ = guard_ring.draw(kit, layout, top, "ptap", ring_width, ring_gap, net="VSS", around=core)
    left_dummies, right_dummies = pads[:first], pads[count - first:]
    for end in (0, 1):
        near, far = left_dummies[0][end], left_dummies[-1][end]
        canvas.rect("Metal1", Box(inner.left, near.bottom, far.right, near.top))
        near, far = right_dummies[-1][end], right_dummies[0][end]
        canvas.rect("Metal1", Box(far.left, near.bottom, inner.right, near.top))
    return top
