# --------------------------------------------------------------------------
# guard_ring.py
# Closed contacted ptap and ntap rings around a cell
# --------------------------------------------------------------------------

import klayout.db as db

from sunweave.draw import Box, Canvas, DrawError, from_db
from sunweave.parameters import ParameterError, number

KINDS = ("ptap", "ntap")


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
        if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
            raise ParameterError(f"guard ring {name} {value:g} um is off the {kit.grid * 1000:g} nm grid")
    return width, gap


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
