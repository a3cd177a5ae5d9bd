# --------------------------------------------------------------------------
# route.py
# Grid routes between placed cells
# --------------------------------------------------------------------------

import heapq
import math
from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, DrawError, METALS, from_db

HORIZONTAL = "Metal3"  # metal of horizontal steps
VERTICAL   = "Metal4"  # metal of vertical steps
LAYERS     = METALS + ["TopMetal1", "TopMetal2"]
PAD        = 0.29    # um, a via and its enclosure on every side
PAD_LONG   = 0.5     # um, the long side of a pad, which meets the metal area rules
BIN        = 10.0    # um, side of one bin of the shape index
ROUTE      = (HORIZONTAL, VERTICAL)
CUT_ABOVE  = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
              "TopMetal1": "TopVia2"}
CUTS       = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
              "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
              "TopVia2": ("TopMetal1", "TopMetal2")}
VIA_COST    = 4      # grid steps that one change of metal costs
WRONG_WAY   = 3      # cost of a step across a metal's own direction
OVER_COST   = 2      # grid steps that a step over or under another net's metal costs
WIDE_EFFORT = 8      # a search wider than the narrowest gives up after this share of its reach
ALONG       = 4      # length of a wide landing's pad along its pin, in pad widths

# Space to another net's shape on each layer: the least space, the space
# beside a line wider than the threshold, and the space where both pass
# 10 um (M1.b, M1.e, M1.f, Mn.b, Mn.e, Mn.f, TM1.b, TM2.b, TM2.bR).
# TM2.bR holds beside a TopMetal2 line wider than 2.5 um over a run of
# 50 um, which a route's short pieces never show one at a time, so the
# wide space holds there over any run.
SPACE = {"Metal1":    (0.18, 0.22, 0.3),
         "Metal2":    (0.21, 0.24, 0.39),
         "Metal3":    (0.21, 0.24, 0.39),
         "Metal4":    (0.21, 0.24, 0.39),
         "Metal5":    (0.21, 0.24, 0.39),
         "TopMetal1": (1.64, 1.64, 1.64),
         "TopMetal2": (2.0, 5.0, 2.5)}
WIDE  = 10.0     # um, width and run beyond which the widest space holds
RUN   = 1.0      # um, parallel run beyond which a wide line's space holds
REACH = 0.6      # um, the largest space of Metal1 to Metal5
MIN_WIDTH = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}


class RouteError(DrawError):
    pass


@dataclass
class Pin:
    net: str
    layer: str
    box: Box


def overlaps(first, second):
    return (first.left < second.right and second.left < first.right
            and first.bottom < second.top and second.bottom < first.top)


def inside(box, outer):
    return (outer.left <= box.left and box.right <= outer.right
            and outer.bottom <= box.bottom and box.top <= outer.top)


def touches(first, second):
    return (first.left <= second.right and second.left <= first.right
            and first.bottom <= second.top and second.bottom <= first.top)


def placement(rotation, mirror, x, y):
    """Quarter turns counterclockwise, then a mirror image about the y axis when asked, then a shift in dbu."""
    turned = db.Trans(rotation, False, 0, 0)
    if mirror:
        turned = db.Trans(2, True, 0, 0) * turned
    return db.Trans(x, y) * turned


# --------------------------------------------------------------------------
# Shape index
# --------------------------------------------------------------------------

class Shapes:
    """Boxes on each layer with the net each belongs to, None for a stranger."""

    def __init__(self):
        self.bins = {}

    def _keys(self, layer, box):
        for column in range(math.floor(box.left / BIN), math.floor(box.right / BIN) + 1):
            for row in range(math.floor(box.bottom / BIN), math.floor(box.top / BIN) + 1):
                yield layer, column, row

    def add(self, layer, box, net):
        for key in self._keys(layer, box):
            self.bins.setdefault(key, []).append((box, net))

    def drop(self, layer, box, net):
        for key in self._keys(layer, box):
            self.bins[key].remove((box, net))

    def near(self, layer, box):
        seen = set()
        for key in self._keys(layer, box):
            for entry in self.bins.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    def free(self, layer, box, net):
        """True where box keeps its space from every shape of another net."""
        least, wide, _ = SPACE[layer]
        for other, owner in self.near(layer, box.grown(max(REACH, least, wide))):
            if owner is not None and owner == net:
                continue
            if overlaps(box.grown(space(layer, box, other) - 1e-6), other):
                return False
        return True


def space(layer, first, second):
    """The space that two shapes of a layer must keep, by their widths and their parallel run."""
    least, wide, threshold = SPACE[layer]
    across = (min(first.width, first.height), min(second.width, second.height))
    run_x = min(first.right, second.right) - max(first.left, second.left)
    run_y = min(first.top, second.top) - max(first.bottom, second.bottom)
    run = max(run_x, run_y)
    if layer == "TopMetal2" and max(across) > threshold:
        return wide
    if min(across) > WIDE and run > WIDE:
        return max(REACH, least)
    if max(across) > threshold and run > RUN:
        return wide
    return least


# --------------------------------------------------------------------------
# Router
# --------------------------------------------------------------------------

class Router:
    def __init__(self, kit, layout, cell, step=0.5, width=0.3, layers=ROUTE):
        self.kit = kit
        self.layers = tuple(layers)
        self.layout = layout
        self.cell = cell
        self.canvas = Canvas(kit, layout, cell)
        self.step = step
        self.width = width
        self.shapes = Shapes()
        self.reserved = {}
        self.drawn = {}

    # ----------------------------------------------------------------------
    # Placed cells
    # ----------------------------------------------------------------------

    def place(self, child, x, y, mirror=False, rotation=0, ports=None):
        """Places child with its origin at x, y, mirrored about its y axis when asked; returns its pins."""
        canvas = self.canvas
        trans = placement(rotation, mirror, canvas.units(x), canvas.units(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        pins = []
        for layer in LAYERS:
            number = self.layout.layer(*self.kit.layer(layer, "pin"))
            text = self.layout.layer(*self.kit.layer(layer, "text"))
            labels = [(shape.text.string, shape.text.trans.disp) for shape in child.shapes(text).each()
                      if shape.is_text()]
            for shape in child.shapes(number).each():
                box = shape.box
                names = [name for name, point in labels if box.contains(point)]
                if len(names) != 1:
                    raise RouteError(f"{child.name}: a {layer} pin shape carries {len(names)} labels, not 1")
                net = names[0] if ports is None else ports.get(names[0])
                if net is not None:
                    pins.append(Pin(net, layer, from_db(box.transformed(trans), self.layout.dbu)))
        pieces = []
        for layer in LAYERS + list(CUTS):
            index = self.layout.layer(*self.kit.layer(layer))
            found = child.begin_shapes_rec(index)
            while not found.at_end():
                shape = found.shape()
                placed = db.ICplxTrans(trans) * found.trans()
                if shape.is_box():
                    boxes = [shape.box.transformed(placed)]
                else:
                    boxes = [piece.bbox() for piece in shape.polygon.transformed(placed).decompose_trapezoids()]
                pieces.extend((layer, from_db(box, self.layout.dbu)) for box in boxes)
                found.next()
        owners = self._owners(child, pieces, pins)
        for (layer, box), owner in zip(pieces, owners):
            self.shapes.add(layer, box, owner)
        return pins

    def _owners(self, child, pieces, pins):
        """The net of each piece, by the metal and cuts that join it to a pin; None where none does."""
        parent = list(range(len(pieces)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        index = Shapes()
        for number, (layer, box) in enumerate(pieces):
            index.add(layer, box, number)
        for number, (layer, box) in enumerate(pieces):
            if layer in CUTS:
                joined = [(metal, overlaps) for metal in CUTS[layer]]
            else:
                joined = [(layer, touches)]
            for metal, meets in joined:
                for other, other_number in index.near(metal, box):
                    if other_number != number and meets(box, other):
                        parent[root(other_number)] = root(number)
        nets = {}
        for pin in pins:
            for other, other_number in index.near(pin.layer, pin.box):
                if touches(pin.box, other):
                    group = root(other_number)
                    if nets.get(group, pin.net) != pin.net:
                        raise RouteError(f"{child.name}: pins {nets[group]} and {pin.net} are one conductor")
                    nets[group] = pin.net
        return [nets.get(root(number)) for number in range(len(pieces))]

    def block(self, layer, box):
        self.shapes.add(layer, box, None)

    def mark(self, net, layer, box):
        """Records metal drawn outside the router, such as a port or a strap."""
        self.shapes.add(layer, box, net)
        self.drawn.setdefault((layer, net), []).append(box)

    def close_gaps(self, pins=()):
        """Fills every gap and notch under the least space between metal of one net.

        Routes and stacks of one net may end short of each other or of the
        net's pins, and the kit's space rules count such a gap as a fault
        whichever nets the shapes carry.
        """
        found = {}
        for (layer, net), boxes in self.drawn.items():
            region = found.setdefault((layer, net), db.Region())
            region.insert(db.Region([self.canvas.box(box) for box in boxes]))

            # the net's metal in the placed cells beside its routes
            least = SPACE[layer][0]
            for box in boxes:
                for other, owner in self.shapes.near(layer, box.grown(least)):
                    if owner == net and overlaps(box.grown(least), other):
                        dbu = self.layout.dbu
                        region.insert(db.Box(*(round(edge / dbu) for edge in
                                               (other.left, other.bottom, other.right, other.top))))
        for pin in pins:
            if (pin.layer, pin.net) in found:
                found[(pin.layer, pin.net)].insert(self.canvas.box(pin.box))
        for (layer, net), region in found.items():
            half = self.canvas.units(self.canvas.snap_up(SPACE[layer][0] / 2))
            least = self.canvas.units(self.kit.rule(MIN_WIDTH.get(layer, "Mn_a")))
            region.merge()
            step = self.canvas.step

            # A fill where two shapes barely overlap across the gap is a
            # sliver, so a thin fill takes the first of its widenings to the
            # layer's least width that leaves no narrow neck.
            extra = region.sized(half).sized(-half) - region
            fill = db.Region()
            for polygon in extra.each():
                box = polygon.bbox()
                choices = [polygon]
                if box.height() < least:
                    choices = [db.Box(box.left - least, box.bottom, box.right + least, box.bottom + least),
                               db.Box(box.left - least, box.top - least, box.right + least, box.top)]
                elif box.width() < least:
                    choices = [db.Box(box.left, box.bottom - least, box.left + least, box.top + least),
                               db.Box(box.right - least, box.bottom - least, box.right, box.top + least)]
                window = db.Region(box.enlarged(4 * least, 4 * least))
                for choice in choices + [polygon]:
                    merged = ((region + fill + db.Region(choice)).merged() & window)
                    if merged.width_check(least).is_empty() and merged.space_check(2 * half).is_empty():
                        fill.insert(choice)
                        break
                else:
                    fill.insert(polygon)
            if not fill.is_empty():
                self.canvas.region(layer, fill.merged() - region)

    # ----------------------------------------------------------------------
    # Shapes of one route
    # ----------------------------------------------------------------------

    def _pad(self, x, y, size=PAD):
        if size <= PAD + 1e-9:
            return Box(x - PAD_LONG / 2, y - PAD / 2, x + PAD_LONG / 2, y + PAD / 2)
        return self._square(x, y, size)

    def _square(self, x, y, size):
        """A square of side size about x, y on the grid, of exactly that side where size is on the grid."""
        side = self.canvas.snap_up(size)
        left, bottom = self.canvas.snap_down(x - size / 2), self.canvas.snap_down(y - size / 2)
        return Box(left, bottom, left + side, bottom + side)

    def stack(self, x, y, low, high, size=PAD, on=None, clip=None, clip_up=None):
        """Metal pads and cuts from metal low to metal high at x, y, as (kind, layer, box).

        On the metal named by on, a pin that already meets the area rules,
        the pad is only the cut's enclosure, so that it fits a narrow bus.
        A wide stack on such a pin keeps its pads inside clip, the pin's
        box, where the cuts fit, up to the metal clip_up or all the way, and
        fills every overlap with cuts.
        """
        rule = self.kit.rule
        order = LAYERS
        first, last = sorted((order.index(low), order.index(high)))
        least = {"TopMetal1": max(rule("TV1_a") + 2 * rule("TV1_d"), rule("TM1_a")),
                 "TopMetal2": max(rule("TV2_a") + 2 * rule("TV2_d"), rule("TM2_a"))}
        parts = []
        for level in range(first, last + 1):
            layer = order[level]
            above = order[level + 1] if level < last else None
            below = order[level - 1] if level > first else None
            need = None
            if layer in least:
                need = least[layer]
                if "TopMetal2" in (above, below):
                    need = max(need, rule("TV2_a") + 2 * rule("TV2_c"))
            elif "TopMetal1" in (above, below):
                need = rule("TV1_a") + 2 * rule("TV1_c")
            clipped = clip_up is None or LAYERS.index(layer) <= LAYERS.index(clip_up)
            if clip is not None and size > PAD + 1e-9 and clipped:
                box = self._clipped(x, y, size, clip, need or PAD)
            elif need is not None or (clip is not None and size > PAD + 1e-9):
                box = self._square(x, y, max(size, need or 0))
            elif layer == on and size <= PAD + 1e-9:
                box = self._square(x, y, PAD)
            else:
                box = self._pad(x, y, size)
            parts.append(("metal", layer, box))
        metals = [box for _, _, box in parts]
        for level in range(first, last):
            if size <= PAD + 1e-9:
                box = self._square(x, y, PAD)
            else:
                box = self._cut_room(order[level], metals[level - first], metals[level - first + 1], x, y)
            parts.append(("cut", order[level], box))
        return parts

    def _cut_room(self, layer, lower, upper, x, y):
        """Where the cuts above metal layer may stand, inside the enclosures of both pads; empty at x, y if nowhere."""
        rule = self.kit.rule
        if layer in METALS[:-1]:
            below = above = self.canvas.via_enclosure()
        elif layer == "Metal5":
            below, above = rule("TV1_c"), rule("TV1_d")
        else:
            below, above = rule("TV2_c"), rule("TV2_d")
        left = max(lower.left + below, upper.left + above)
        right = min(lower.right - below, upper.right - above)
        bottom = max(lower.bottom + below, upper.bottom + above)
        top = min(lower.top - below, upper.top - above)
        if right < left:
            left = right = x
        if top < bottom:
            bottom = top = y
        return Box(left, bottom, right, top)

    def _clipped(self, x, y, size, clip, need):
        """A pad at x, y inside clip, and grown about x, y to need where narrower.

        Along a pin the pad reaches ALONG times size, so that a narrow row
        takes a long row of cuts, and across it size.
        """
        if clip.width >= clip.height:
            window = Box(x - ALONG * size / 2, y - size / 2, x + ALONG * size / 2, y + size / 2)
        else:
            window = Box(x - size / 2, y - ALONG * size / 2, x + size / 2, y + ALONG * size / 2)
        left, right = max(self.canvas.snap_down(window.left), clip.left), min(self.canvas.snap_up(window.right), clip.right)
        bottom, top = max(self.canvas.snap_down(window.bottom), clip.bottom), min(self.canvas.snap_up(window.top), clip.top)
        if right - left < need:
            left, right = self.canvas.snap_down(x - need / 2), self.canvas.snap_up(x + need / 2)
        if top - bottom < need:
            bottom, top = self.canvas.snap_down(y - need / 2), self.canvas.snap_up(y + need / 2)

        # a pad that the clip leaves under the least metal area grows along its length
        short = min(right - left, top - bottom)
        length = self.canvas.snap_up(self.kit.rule("Mn_d") / short + 1e-9)
        if right - left < length and right - left >= top - bottom:
            left, right = self.canvas.snap_down(x - length / 2), self.canvas.snap_up(x + length / 2)
        elif top - bottom < length and top - bottom > right - left:
            bottom, top = self.canvas.snap_down(y - length / 2), self.canvas.snap_up(y + length / 2)
        return Box(left, bottom, right, top)

    def _cut(self, layer, box):
        """The cut layer and the cut that a stack part of kind cut draws."""
        name, size, _ = self._cut_rule(layer)
        return name, self._square(*box.centre, size)

    def _cut_rule(self, layer):
        """Cut layer, size and space of the cut above a metal layer."""
        rule = self.kit.rule
        if layer == "Metal5":
            return "TopVia1", rule("TV1_a"), rule("TV1_b")
        if layer == "TopMetal1":
            return "TopVia2", rule("TV2_a"), rule("TV2_b")
        return CUT_ABOVE[layer], max(rule("V1_a"), rule("Vn_a")), max(rule("V1_b"), rule("Vn_b"))

    def _single(self, layer, box):
        """True where a stack part of kind cut has room for one cut only."""
        _, size, space = self._cut_rule(layer)
        across, along = sorted((box.width, box.height))
        return across < size - 1e-9 or along < 2 * size + space - 1e-9

    def _cut_free(self, layer, box):
        """A new cut keeps the cut space from every other cut of its layer, or is one of them."""
        name, cut = self._cut(layer, box)
        space = self._cut_rule(layer)[2]
        for other, _ in self.shapes.near(name, cut.grown(space)):
            same = all(abs(first - second) < 1e-6 for first, second in
                       zip((other.left, other.bottom, other.right, other.top), (cut.left, cut.bottom, cut.right, cut.top)))
            if not same and overlaps(cut.grown(space - 1e-6), other):
                return False
        return True

    def _free(self, parts, net, mirror=None):
        for kind, layer, box in parts:
            if kind != "metal":
                if self._single(layer, box) and not self._cut_free(layer, box):
                    return False
                continue
            if not self.shapes.free(layer, box, net):
                return False
            if mirror is not None:
                twin = self.mirrored(box, mirror[0])
                if overlaps(twin.grown(SPACE[layer][1]), box) and not touches(twin, box):
                    return False
                if not self.shapes.free(layer, twin, mirror[1]):
                    return False
        return True

    def mirrored(self, box, axis):
        return Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)

    def _commit(self, parts, net):
        for kind, layer, box in parts:
            if kind == "metal":
                self.canvas.rect(layer, box)
                self.shapes.add(layer, box, net)
                self.drawn.setdefault((layer, net), []).append(box)
                continue
            if self._single(layer, box):
                name, cut = self._cut(layer, box)
                self.canvas.rect(name, cut)
                self.shapes.add(name, cut, net)
                continue
            if layer in METALS[:-1]:
                name, size, space, wide_space, wide_count = self.canvas.via_rule(layer)
                cuts = self.canvas.cut_boxes(name, box, size, space, wide_space, wide_count)
                space = wide_space
            else:
                name, size, space = self._cut_rule(layer)
                cuts = self.canvas.cut_boxes(name, box, size, space)

            # Where the stack stands on cuts already drawn, as a bank's
            # spine does on its bus or two stacks of one net on one pin,
            # only the cuts that keep the array space from them are added.
            # The wider space of a large array holds between the two.
            drawn = [cut for cut in cuts if not any(overlaps(cut.grown(space - 1e-6), other)
                                                    for other, _ in self.shapes.near(name, cut.grown(space)))]
            for cut in drawn:
                self.canvas.rect(name, cut)
                self.shapes.add(name, cut, net)

    def _wire(self, layer, start, end, width):
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        return ("metal", layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    # ----------------------------------------------------------------------
    # Nets
    # ----------------------------------------------------------------------

    def _access(self, pin, inset):
        """Landing points inside a pin shape, nearest its centre first."""
        box = pin.box
        snap = self.canvas.snap

        def positions(low, high):
            if high - low < 2 * inset:
                return [snap((low + high) / 2)]
            first, last = low + inset, high - inset
            count = int((last - first) / self.step + 1e-9)
            middle = (first + last) / 2
            values = [snap(first + index * self.step) for index in range(count + 1)] + [snap(last)]
            return sorted(set(values), key=lambda value: abs(value - middle))

        xs, ys = positions(box.left, box.right), positions(box.bottom, box.top)
        return sorted(((x, y) for x in xs for y in ys),
                      key=lambda point: abs(point[0] - box.centre[0]) + abs(point[1] - box.centre[1]))

    def _landings(self, net, terminal, width, size, mirror, limit):
        """Grid nodes that a terminal reaches, each with the stack and jog that reach it.

        A pin at or below the lower routing metal lands on it and one above
        it on the upper, so that no two cuts of one layer stand side by
        side. A wide net lands through the widest stack that is free, from
        its full size down to one cut.
        """
        rule = self.kit.rule
        least = max([PAD] + [{"TopMetal1": rule("TM1_a"), "TopMetal2": rule("TM2_a")}.get(layer, 0)
                             for layer in self.layers])
        sizes = self._narrower(size, least)
        for tried in sizes:
            found = self._landings_of(net, terminal, min(width, max(tried, self.width)), tried, mirror, limit)
            if found:
                return found
        return {}

    def _landings_of(self, net, terminal, width, size, mirror, limit):
        found = {}
        lower = min(range(2), key=lambda level: LAYERS.index(self.layers[level]))
        for pin in terminal:
            level = lower if LAYERS.index(pin.layer) <= LAYERS.index(self.layers[lower]) else 1 - lower
            layer = self.layers[level]
            clip = pin.box if size > PAD + 1e-9 else None
            sample = self.stack(0, 0, pin.layer, layer, size, on=pin.layer,
                                clip=pin.box.moved(-pin.box.centre[0], -pin.box.centre[1]) if clip else None) \
                if pin.layer != layer else []
            inset = max([box.width / 2 for kind, name, box in sample if kind == "metal"], default=PAD_LONG / 2)
            # Where the pin already stands on cuts to the metal below, as a
            # bank's spine does on its bus, a landing may only share one.
            points = self._access(pin, inset)[:limit]
            if pin.layer != layer:
                rising = LAYERS.index(pin.layer) < LAYERS.index(layer)
                first = CUT_ABOVE[pin.layer] if rising else CUT_ABOVE[LAYERS[LAYERS.index(pin.layer) - 1]]
                cuts = [other for other, _ in self.shapes.near(first, pin.box) if inside(other, pin.box)]
                if cuts:
                    points = [other.centre for other in cuts][:limit]
            for x, y in points:
                # The nodes one step further out serve a pin whose nearest
                # nodes lie too close to a neighbouring pin.
                columns = range(math.floor(x / self.step) - 1, math.ceil(x / self.step) + 2)
                rows = range(math.floor(y / self.step) - 1, math.ceil(y / self.step) + 2)
                nodes = sorted(((column, row) for column in columns for row in rows),
                               key=lambda node: abs(node[0] * self.step - x) + abs(node[1] * self.step - y))
                # A wide stack on a narrow pin stands on the pin's own
                # footprint all the way up, with long rows of cuts, and takes
                # its full size above the pin where the footprint is not free.
                variants = [None, pin.layer] if clip is not None else [None]
                for column, row in dict.fromkeys(nodes):
                    gx, gy = column * self.step, row * self.step
                    node = (column, row, level)
                    for clip_up in variants:
                        parts = self.stack(x, y, pin.layer, layer, size, on=pin.layer, clip=clip, clip_up=clip_up) \
                            if pin.layer != layer else []
                        parts.append(self._wire(layer, (x, y), (gx, y), width))
                        parts.append(self._wire(layer, (gx, y), (gx, gy), width))
                        parts.append(("metal", layer, self._pad(gx, gy, size)))

                        # A pad inside its pin adds no metal, so only the rest is checked.
                        added = [part for part in parts if not (part[0] == "metal" and part[1] == pin.layer
                                                                 and inside(part[2], pin.box))]
                        if node not in found and self._free(added, net, mirror) and self._self_clear(parts):
                            found[node] = parts
                            break
                    if node in found:
                        break
        return found

    def _edge(self, net, start, end, width, size, mirror):
        (c0, r0, level), (c1, r1, other) = start, end
        if level != other:
            parts = self.stack(c0 * self.step, r0 * self.step, self.layers[0], self.layers[1], size)
        else:
            layer = self.layers[level]
            parts = [self._wire(layer, (c0 * self.step, r0 * self.step), (c1 * self.step, r1 * self.step), width)]
        return parts if self._free(parts, net, mirror) else None

    def _key(self, net, terminal):
        return net, tuple((pin.layer, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top) for pin in terminal)

    def shadow(self, jobs):
        """Marks every pin of the jobs on the routing metal it lands on, while the landings are taken.

        A landing then keeps its space from the other nets' pins, which
        take theirs later. The marks are dropped again by unshadow.
        """
        self.shadows = []
        low, high = sorted(self.layers, key=LAYERS.index)
        for net, terminals, options in jobs:
            for terminal in terminals:
                for pin in terminal:
                    if LAYERS.index(pin.layer) < LAYERS.index(low):
                        layer = low
                    elif LAYERS.index(pin.layer) > LAYERS.index(high):
                        layer = high
                    else:
                        continue
                    self.shapes.add(layer, pin.box, net)
                    self.shadows.append((layer, pin.box, net))

    def unshadow(self):
        for layer, box, net in self.shadows:
            self.shapes.drop(layer, box, net)
        self.shadows = []

    def reserve(self, net, terminals, width=None, size=PAD, twin=None, axis=None):
        """Takes the landing nearest the centre of each terminal before any route is drawn.

        The landing's metal enters the shape index under its net, so that
        no other net's route covers a pin that is still to be reached.
        """
        width = width or self.width
        size = max(size, width)
        mirror = (axis, twin) if twin is not None else None
        for index, terminal in enumerate(terminals):
            found = self._landings(net, terminal, width, size, mirror, 60)
            if not found:
                raise RouteError(f"net {net}: pin {index + 1} of {len(terminals)} at "
                                 f"{terminal[0].box} has no free landing")
            node, parts = next(iter(found.items()))
            self.reserved[self._key(net, terminal)] = {node: parts}
            for kind, layer, box in parts:
                if kind == "metal":
                    self.shapes.add(layer, box, net)
                    if mirror is not None:
                        self.shapes.add(layer, self.mirrored(box, axis), twin)

    def connect(self, net, terminals, width=None, size=PAD, twin=None, axis=None, reach=400000, avoid=True):
        """Joins the terminals of one net, each a list of Pin shapes of which one is reached.

        Routes run on Metal3 and Metal4 over a grid of step um, found one
        terminal at a time from the routes already drawn. With twin and axis
        the mirror image of every shape is drawn for the net twin as well,
        and must be as free. With avoid, a step over or under another net's
        metal costs more, so that signals cross as little as they can.
        """
        width = width or self.width
        size = max(size, width)
        mirror = (axis, twin) if twin is not None else None
        landings = []
        for index, terminal in enumerate(terminals):
            found = self.reserved.get(self._key(net, terminal)) or self._landings(net, terminal, width, size, mirror, 60)
            if not found:
                raise RouteError(f"net {net}: pin {index + 1} of {len(terminals)} at "
                                 f"{terminal[0].box} has no free landing")
            landings.append(found)
        order = sorted(range(1, len(terminals)),
                       key=lambda index: self._distance(next(iter(landings[0])), landings[index]))
        tree = set()
        for index in order:
            sources = tree or set(landings[0])
            shared = [node for node in landings[index] if node in sources]
            # A wide net that finds no way at its full width, such as out
            # of a row of close pins, takes the widest one that passes.
            path, tried = None, width
            if shared:
                path = [shared[0]]
            else:
                widths = self._narrower(width)
                for tried in widths:
                    effort = reach if tried == widths[-1] else reach // WIDE_EFFORT
                    path = self._search(net, sources, landings[index], tried, max(size, tried), mirror, effort, avoid)
                    if path is not None:
                        break
            if path is None:
                raise RouteError(f"net {net}: no route reaches pin {index + 1} of {len(terminals)} at "
                                 f"{terminals[index][0].box}")
            drawn = []
            if not tree:
                drawn.extend(landings[0][path[0]])
            drawn.extend(landings[index][path[-1]])
            for first, second in zip(path, path[1:]):
                drawn.extend(self._edge(net, first, second, tried, max(size, tried), mirror))
            self._commit(drawn, net)
            if mirror is not None:
                self._commit([(kind, layer, self.mirrored(box, axis)) for kind, layer, box in drawn], twin)
            tree.update(path)

    def _narrower(self, width, least=None):
        """Widths from width down to least, by default the router's own, each about 0.7 of the one before."""
        least = self.width if least is None else least
        even = 2 * self.kit.grid
        widths = [width]
        while widths[-1] > least + 1e-9:
            widths.append(max(least, math.floor(widths[-1] * 0.7 / even + 1e-9) * even))
        return widths

    def _over(self, parts, net):
        """True where a piece of route lies over or under metal of another net."""
        for kind, layer, box in parts:
            if kind != "metal":
                continue
            for other_layer in METALS:
                if other_layer == layer:
                    continue
                for other, owner in self.shapes.near(other_layer, box):
                    if owner != net and overlaps(box, other):
                        return True
        return False

    def _distance(self, node, targets):
        return min(abs(node[0] - other[0]) + abs(node[1] - other[1]) for other in targets)

    def _search(self, net, sources, targets, width, size, mirror, reach, avoid=True):
        """A* from any source node to any target node; returns the nodes of the path."""
        left = min(node[0] for node in targets)
        right = max(node[0] for node in targets)
        bottom = min(node[1] for node in targets)
        top = max(node[1] for node in targets)

        def guess(node):
            dx = max(left - node[0], 0, node[0] - right)
            dy = max(bottom - node[1], 0, node[1] - top)
            return dx + dy

        queue, cost, previous = [], {}, {}
        for node in sources:
            cost[node] = 0
            previous[node] = None
            heapq.heappush(queue, (guess(node), 0, node))
        goals = set(targets)
        expanded = 0
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, math.inf):
                continue
            if node in goals:
                path = [node]
                while previous.get(path[-1]) is not None:
                    path.append(previous[path[-1]])
                path.reverse()
                return path
            expanded += 1
            if expanded > reach:
                return None
            column, row, level = node
            steps = [((column + 1, row, level), 1), ((column - 1, row, level), 1),
                     ((column, row + 1, level), 1), ((column, row - 1, level), 1),
                     ((column, row, 1 - level), VIA_COST)]
            for following, step in steps:
                if following[2] == level and following[:2] != node[:2]:
                    across = (following[0] != column) == (level == 1)
                    step = step * (WRONG_WAY if across else 1)
                total = spent + step
                if total >= cost.get(following, math.inf):
                    continue
                parts = self._edge(net, node, following, width, size, mirror)
                if parts is None:
                    continue
                if avoid and self._over(parts, net):
                    total += OVER_COST
                    if total >= cost.get(following, math.inf):
                        continue
                cost[following] = total
                previous[following] = node
                heapq.heappush(queue, (total + guess(following), total, following))
        return None

    def _self_clear(self, parts):
        """The merged metal of one piece of route has no space or notch under the least space."""
        for layer in {layer for kind, layer, _ in parts if kind == "metal"}:
            region = db.Region()
            for kind, name, box in parts:
                if kind == "metal" and name == layer:
                    region.insert(self.canvas.box(box))
            region.merge()
            least = self.canvas.units(SPACE[layer][0])
            if not region.space_check(least).is_empty() or not region.notch_check(least).is_empty():
                return False
        return True

    def path(self, net, points, width=None, size=PAD):
        """A fixed path of (x, y, layer) points; a change of layer draws a via stack."""
        width = width or self.width
        parts = []
        for (x0, y0, layer0), (x1, y1, layer1) in zip(points, points[1:]):
            if layer0 != layer1:
                if (x0, y0) != (x1, y1):
                    raise RouteError(f"net {net}: a change of metal must keep its point")
                parts.extend(self.stack(x0, y0, layer0, layer1, size))
            else:
                parts.append(self._wire(layer0, (x0, y0), (x1, y1), width))
        if not self._free(parts, net) or not self._self_clear(parts):
            raise RouteError(f"net {net}: the fixed path {points} meets another net")
        self._commit(parts, net)
