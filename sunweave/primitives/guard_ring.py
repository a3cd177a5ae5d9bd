# --------------------------------------------------------------------------
# guard_ring.py
# Closed contacted ptap and ntap rings around a cell
# --------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from sunweave.draw import Box, Canvas, DrawError, from_db
from sunweave.parameters import ParameterError, demo_keywords, number

KINDS      = ("ptap", "ntap")
DEMO_KINDS = ("substrate", "nwell")


def check(kit, kind, width, gap):
    if kind not in KINDS:
        raise ParameterError(f"guard ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    width = number("guard ring width", width, minimum=kit.rule("Act_a"))
    gap = number("guard ring gap", gap, minimum=0)
    if kind == "ntap" and width < kit.rule("NW_NBL") - 1e-9:
        raise ParameterError(f"an ntap ring must be at least {kit.rule('NW_NBL'):g} um wide, not {width:g} um")
    contact_span = 2 * kit.rule("Cnt_c") + kit.rule("Cnt_a")
    if width < contact_span - 1e-9:
        raise ParameterError(f"guard ring width {width:g} um holds no contact: at least {contact_span:g} um")
    for name, value in (("width", width), ("gap", gap)):
        on_grid(kit, f"guard ring {name}", value)
    return width, gap


def on_grid(kit, name, value):
    if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
        raise ParameterError(f"{name} {value:g} um is off the {kit.grid * 1000:g} nm grid")


def ring_region(canvas, inner, width):
    outer = inner.grown(width)
    return db.Region(canvas.box(outer)) - db.Region(canvas.box(inner))


def draw(kit, layout, cell, kind="ptap", width=0.5, gap=1.0, net=None, around=None):
    """Draws the ring into cell around its present contents, or around the box given."""
    width, gap = check(kit, kind, width, gap)
    canvas = Canvas(kit, layout, cell)
    if around is None:
        if cell.bbox().empty():
            raise DrawError(f"cell {cell.name} is empty: there is nothing to ring")
        around = from_db(cell.bbox(), layout.dbu)
    inner = Box(canvas.snap_down(around.left - gap), canvas.snap_down(around.bottom - gap),
                canvas.snap_up(around.right + gap), canvas.snap_up(around.top + gap))
    outer = inner.grown(width)

    # diffusion, implant and well
    canvas.region("Activ", ring_region(canvas, inner, width))
    if kind == "ptap":
        implant = kit.rule("pSD_c1")
        canvas.region("pSD", ring_region(canvas, inner.grown(-implant), width + 2 * implant))
    else:
        canvas.rect("NWell", outer.grown(kit.rule("NW_e")))

    # contacts along the four sides, corners in the top and bottom rows
    inset = kit.rule("Cnt_c")
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]
    rows = sides[:2]
    columns = [side.grown(0, -(kit.rule("Cnt_b") - inset)) for side in sides[2:]]
    for side in rows + columns:
        canvas.contacts(side.grown(-inset))

    # Metal1 strap over the whole ring
    canvas.region("Metal1", ring_region(canvas, inner, width))
    if net:
        canvas.pin("Metal1", Box(inner.left - width, inner.bottom, inner.left, inner.top), net)
    return inner, outer


# --------------------------------------------------------------------------
# Demo cells
# --------------------------------------------------------------------------

@dataclass
class RingDemo:
    kind: str                 # substrate or nwell
    opening_w: float          # inside of the innermost ring, um
    opening_h: float
    ring_width: float         # substrate ring, um
    ring_gap: float           # n-well edge to the substrate ring, um
    well_ring_width: float    # ntap ring, um

    @property
    def ports(self):
        return ["WELL", "VSS"] if self.kind == "nwell" else ["VSS"]


def parameters(kit, kind, opening_w, opening_h, ring_width, ring_gap=None, well_ring_width=None):
    """Checked parameters of one demo cell."""
    if kind not in DEMO_KINDS:
        raise ParameterError(f"demo ring kind must be one of {', '.join(DEMO_KINDS)}, not {kind!r}")
    opening_w = number("opening_w", opening_w, minimum=kit.rule("Act_b"))
    opening_h = number("opening_h", opening_h, minimum=kit.rule("Act_b"))
    for name, value in (("opening_w", opening_w), ("opening_h", opening_h)):
        on_grid(kit, name, value)
    if kind == "substrate":
        extra = [name for name, value in (("ring_gap", ring_gap), ("well_ring_width", well_ring_width))
                 if value is not None]
        if extra:
            raise ParameterError(f"a substrate ring has no well inside, so it takes no {', '.join(extra)}")
        ring_width, _ = check(kit, "ptap", ring_width, 0)
        return RingDemo(kind, opening_w, opening_h, ring_width, 0.0, 0.0)
    missing = [name for name, value in (("ring_gap", ring_gap), ("well_ring_width", well_ring_width))
               if value is None]
    if missing:
        raise ParameterError(f"an nwell ring needs {' and '.join(missing)}")
    well_ring_width, _ = check(kit, "ntap", well_ring_width, 0)
    ring_width, ring_gap = check(kit, "ptap", ring_width, ring_gap)
    if ring_gap < kit.rule("NW_f") - 1e-9:
        raise ParameterError(f"ring_gap {ring_gap:g} um is under the {kit.rule('NW_f'):g} um that a substrate tie "
                             "keeps from an n-well")
    return RingDemo(kind, opening_w, opening_h, ring_width, ring_gap, well_ring_width)


def demo_parameters(demo):
    """The keyword parameters held in a demo table, which must name each one it needs."""
    return demo_keywords(parameters, demo)


def netlist(demo, name):
    """The demo cell's ports. signoff's LVS takes ptap1 and ntap1 as wires, so no device is typed."""
    return f".subckt {name} {' '.join(demo.ports)}\n.ends\n"


def draw_demo(kit, layout, demo, name):
    top = layout.create_cell(name)
    opening = Box(0, 0, demo.opening_w, demo.opening_h)
    if demo.kind == "substrate":
        draw(kit, layout, top, "ptap", demo.ring_width, 0, net="VSS", around=opening)
        return top

    # n-well ring, then the substrate ring around its well
    _, outer = draw(kit, layout, top, "ntap", demo.well_ring_width, 0, net="WELL", around=opening)
    well = outer.grown(kit.rule("NW_e"))
    draw(kit, layout, top, "ptap", demo.ring_width, demo.ring_gap, net="VSS", around=well)
    return top
