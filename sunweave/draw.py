# --------------------------------------------------------------------------
# draw.py
# Rectangles, contacts, via stacks and pins on grid
# --------------------------------------------------------------------------

import math

import klayout.db as db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
TOP_METALS = ["TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]


class DrawError(ValueError):
    pass


class Box:
    """A rectangle in um, edges left, bottom, right, top."""

    def __init__(self, left, bottom, right, top):
        if right < left or top < bottom:
            raise DrawError(f"box ({left}, {bottom}, {right}, {top}) has a negative size")
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


def from_db(box, dbu):
    return Box(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def boxes(layout, cell, layer):
    """Merged shapes of one layer of a cell, as boxes in um from left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((from_db(polygon.bbox(), layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Canvas:
    """Drawing on one cell with the kit's layers, every edge on the kit's grid."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.step = round(kit.grid / layout.dbu)

    def layer(self, name, purpose="drawing"):
        number, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def units(self, value):
        exact = value / self.layout.dbu
        units = round(exact)
        if abs(exact - units) > 1e-6 or units % self.step:
            raise DrawError(f"{value:.6f} um is off the {self.kit.grid * 1000:g} nm grid")
        return units

    def snap_down(self, value):
        return math.floor(value / self.kit.grid + 1e-9) * self.kit.grid

    def snap_up(self, value):
        return math.ceil(value / self.kit.grid - 1e-9) * self.kit.grid

    def snap(self, value):
        return round(value / self.kit.grid) * self.kit.grid

    # ----------------------------------------------------------------------
    # Shapes
    # ----------------------------------------------------------------------

    def box(self, box):
        return db.Box(self.units(box.left), self.units(box.bottom), self.units(box.right), self.units(box.top))

    def rect(self, layer, box, purpose="drawing"):
        if box.width <= 0 or box.height <= 0:
            raise DrawError(f"{layer} rectangle {box} is empty")
        self.cell.shapes(self.layer(layer, purpose)).insert(self.box(box))
        return box

    def region(self, layer, region, purpose="drawing"):
        self.cell.shapes(self.layer(layer, purpose)).insert(region)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layer(layer, "text")).insert(db.Text(text, db.Trans(self.units(x), self.units(y))))

    # ----------------------------------------------------------------------
    # Cut arrays
    # ----------------------------------------------------------------------

    def cuts(self, layer, box, size, space, wide_space=None, wide_count=None):
        """A centred array of square cuts inside box; returns the cut count."""
        found = self.cut_boxes(layer, box, size, space, wide_space, wide_count)
        for cut in found:
            self.rect(layer, cut)
        return len(found)

    def cut_boxes(self, layer, box, size, space, wide_space=None, wide_count=None):
        """The cuts of a centred array inside box, drawn nowhere."""
        def count(length, pitch_space):
            return int((length + pitch_space + 1e-9) // (size + pitch_space))

        columns, rows = count(box.width, space), count(box.height, space)
        if wide_space is not None and columns > wide_count and rows > wide_count:
            space = wide_space
            columns, rows = count(box.width, space), count(box.height, space)
        if columns < 1 or rows < 1:
            raise DrawError(f"{layer} box {box} is too small for one {size:g} um cut")
        pitch = size + space
        left = self.snap_down(box.left + (box.width - (columns * pitch - space)) / 2)
        bottom = self.snap_down(box.bottom + (box.height - (rows * pitch - space)) / 2)
        return [Box(left + column * pitch, bottom + row * pitch, left + column * pitch + size,
                    bottom + row * pitch + size) for column in range(columns) for row in range(rows)]

    def via_rule(self, bottom_metal):
        """Cut layer, size, space, array space and array count of the vias above bottom_metal."""
        rule = self.kit.rule
        level = METALS.index(bottom_metal)
        prefix = "V1" if level == 0 else "Vn"
        return VIAS[level], rule(f"{prefix}_a"), rule(f"{prefix}_b"), rule(f"{prefix}_b1"), int(rule(f"{prefix}_b1_nr"))

    def contacts(self, box):
        rule = self.kit.rule
        return self.cuts("Cont", box, rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_b1"), int(rule("Cnt_b1_nr")))

    def vias(self, bottom_metal, box):
        """Cuts from bottom_metal to the metal above it, inside box."""
        layer, size, space, wide_space, wide_count = self.via_rule(bottom_metal)
        return self.cuts(layer, box, size, space, wide_space, wide_count)

    def via_enclosure(self):
        """Metal enclosure of a via on every side, the larger end rule."""
        rule = self.kit.rule
        return max(rule("V1_c1"), rule("Vn_c1"))

    def via_stack(self, box, bottom_metal, top_metal):
        """Metal pads and vias from bottom_metal up to top_metal, cuts inside box."""
        low, high = METALS.index(bottom_metal), METALS.index(top_metal)
        if high <= low:
            raise DrawError(f"via stack from {bottom_metal} to {top_metal} goes no higher")
        pad = box.grown(self.via_enclosure())
        for level in range(low, high + 1):
            self.rect(METALS[level], pad)
        for level in range(low, high):
            self.vias(METALS[level], box)
        return pad

    def via_pad(self, x, y, bottom_metal, top_metal):
        """The smallest via stack centred at x, y."""
        rule = self.kit.rule
        size = max(rule("V1_a"), rule("Vn_a"))
        return self.via_stack(Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom_metal, top_metal)

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    def pin(self, metal, box, name):
        """A port: metal, its pin shape, and its text on datatype 25 of that metal."""
        if metal not in METALS + TOP_METALS:
            raise DrawError(f"pin {name} must be on metal, not {metal}")
        self.rect(metal, box)
        self.rect(metal, box, "pin")
        x, y = box.centre
        self.label(metal, self.snap(x), self.snap(y), name)
        return box
