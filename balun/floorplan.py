# --------------------------------------------------------------------------
# floorplan.py
# Floorplan picture and placement table of the balun
# --------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from sunweave.checks.figures import CheckError, Parser, read_gds
from sunweave.draw import METALS, TOP_METALS, Box, from_db
from sunweave.kit import KIT_NAME, Kit, KitError

SCRIPT         = "balun/floorplan.py"
TOP_NAME       = "balun"
AXIS_CELL      = "balun_pair"
SIZE_LIMIT     = 200_000
PICTURE_WIDTH  = 800
LEGEND_COLUMNS = 4
PORT_COLOUR    = "#b00000"

# Fill colour of each kind, in legend order
KINDS = {
    "pair":               "#f4a6a6",
    "tail":               "#c9b8e8",
    "mirror":             "#f7e08a",
    "nmos or rppd group": "#b9e0b0",
    "pmos group":         "#f9c98f",
    "capacitor bank":     "#b8d4ee",
}
NAMED_CELLS = {"balun_pair": "pair", "emitter_tail": "tail", "balun_mirror": "mirror"}


@dataclass
class Placement:
    name: str
    kind: str
    box: Box


@dataclass
class Port:
    name: str
    x: float
    y: float


@dataclass
class Floorplan:
    source: str
    outline: Box
    placements: list
    ports: list
    axis: float


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def kind_of(name):
    """The kind of a sub-cell, from its name."""
    if name in NAMED_CELLS:
        return NAMED_CELLS[name]
    if name.startswith("cap_"):
        return "capacitor bank"
    if name.startswith("group_"):
        return "pmos group" if "_pmos" in name else "nmos or rppd group"
    raise CheckError(f"sub-cell {name} has no kind: a sub-cell of {TOP_NAME} is named cap_..., group_... "
                     f"or one of {', '.join(NAMED_CELLS)}")


def read_top(path):
    layout = read_gds(path)
    tops = [cell.name for cell in layout.top_cells()]
    if TOP_NAME not in tops:
        raise CheckError(f"layout {path} has no top cell {TOP_NAME}, only {', '.join(tops) or 'none'}")
    return layout, layout.cell(TOP_NAME)


def placements_of(layout, top):
    """Every sub-cell instance of the top cell, array members one by one."""
    placements = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.bbox().empty():
            raise CheckError(f"sub-cell {cell.name} of {TOP_NAME} is empty")
        kind = kind_of(cell.name)
        for transformation in instance.cell_inst.each_cplx_trans():
            box = cell.bbox().transformed(transformation)
            placements.append(Placement(cell.name, kind, from_db(box, layout.dbu)))
    return sorted(placements, key=lambda placement: (placement.box.bottom, placement.box.left, placement.name))


def ports_of(kit, layout, top):
    """The texts of the top cell on the metal text layers, by name and position."""
    ports = []
    for metal in METALS + TOP_METALS:
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                ports.append(Port(shape.text.string, point.x * layout.dbu, point.y * layout.dbu))
    return sorted(ports, key=lambda port: (port.name, port.x, port.y))


def read_floorplan(path, kit):
    layout, top = read_top(path)
    placements = placements_of(layout, top)
    pairs = [placement for placement in placements if placement.name == AXIS_CELL]
    if len(pairs) != 1:
        raise CheckError(f"layout {path} has {len(pairs)} {AXIS_CELL} instances in {TOP_NAME}, "
                         f"so its symmetry axis is not defined")
    return Floorplan(str(path), from_db(top.bbox(), layout.dbu), placements, ports_of(kit, layout, top),
                     pairs[0].box.centre[0])


# --------------------------------------------------------------------------
# Placement table
# --------------------------------------------------------------------------

def table(floorplan):
    header = ["cell", "kind", "x (um)", "y (um)", "width (um)", "height (um)"]
    rows = [[placement.name, placement.kind, f"{placement.box.left:.3f}", f"{placement.box.bottom:.3f}",
             f"{placement.box.width:.3f}", f"{placement.box.height:.3f}"] for placement in floorplan.placements]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]

    def line(cells):
        padded = [cell.ljust(width) if column < 2 else cell.rjust(width)
                  for column, (cell, width) in enumerate(zip(cells, widths))]
        return "| " + " | ".join(padded) + " |"

    rule = "|" + "|".join("-" * (width + 1) + (":" if column >= 2 else "-")
                          for column, width in enumerate(widths)) + "|"
    outline = floorplan.outline
    return "\n".join([
        opening("Balun placement", floorplan.source),
        "",
        f"The sub-cells of the top cell {TOP_NAME} are placed as below, each by the lower-left corner and size "
        f"of its bounding box, ordered by y and then x.",
        "",
        line(header),
        rule,
        *(line(row) for row in rows),
        "",
        f"The symmetry axis runs at x = {floorplan.axis:.3f} um, through the centre of {AXIS_CELL}.",
        f"The block is {outline.width:.3f} um wide and {outline.height:.3f} um high, "
        f"an area of {outline.width * outline.height:.1f} um2.",
    ]) + "\n"


# --------------------------------------------------------------------------
# Picture
# --------------------------------------------------------------------------

def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def cell_label(placement, base):
    """The cell name centred in its box, turned upright in a tall box and sized to fit."""
    box, name = placement.box, placement.name
    upright = box.height > box.width
    along, across = (box.height, box.width) if upright else (box.width, box.height)
    size = min(base, 0.9 * along / (0.6 * len(name)), 0.6 * across)
    x, y = box.centre
    turn = f' transform="rotate(-90 {number(x)} {number(-y)})"' if upright else ""
    return (f'<text x="{number(x)}" y="{number(-y)}" font-size="{number(size)}" text-anchor="middle" '
            f'dominant-baseline="central"{turn}>{escape(name)}</text>')


def legend(floorplan, base, left, top, width):
    kinds = [kind for kind in KINDS if any(placement.kind == kind for placement in floorplan.placements)]
    entries = [(f'<rect class="{kind.replace(" ", "-")}" x="0" y="{number(-0.4 * base)}" width="{number(base)}" '
                f'height="{number(0.8 * base)}"/>', kind) for kind in kinds]
    entries.append((f'<circle cx="{number(0.5 * base)}" cy="0" r="{number(0.3 * base)}" fill="{PORT_COLOUR}"/>',
                    "port label"))
    entries.append((f'<line class="axis" x1="{number(0.5 * base)}" y1="{number(-0.6 * base)}" '
                    f'x2="{number(0.5 * base)}" y2="{number(0.6 * base)}"/>', "symmetry axis"))
    lines = []
    for index, (mark, name) in enumerate(entries):
        row, column = divmod(index, LEGEND_COLUMNS)
        x, y = left + column * width / LEGEND_COLUMNS, top + (row + 0.5) * 2 * base
        lines.append(f'<g transform="translate({number(x)} {number(y)})">{mark}'
                     f'<text x="{number(1.5 * base)}" y="0" font-size="{number(base)}" '
                     f'dominant-baseline="central">{escape(name)}</text></g>')
    rows = -(-len(entries) // LEGEND_COLUMNS)
    return lines, rows * 2 * base


def picture(floorplan):
    """The floorplan as SVG, in um with y turned downwards."""
    outline = floorplan.outline
    base = max(outline.width, outline.height) / 70
    margin = 4 * base
    left, top = outline.left - margin, -outline.top - margin
    width = outline.width + 2 * margin
    legend_lines, legend_height = legend(floorplan, base, left + margin, -outline.bottom + margin, outline.width)
    height = outline.height + 2 * margin + legend_height + base
    stroke = 0.08 * base

    styles = [f"#outline {{ fill: #ffffff; stroke: #000000; stroke-width: {number(2 * stroke)} }}",
              *(f".{kind.replace(' ', '-')} {{ fill: {colour}; fill-opacity: 0.85; stroke: #303030; "
                f"stroke-width: {number(stroke)} }}" for kind, colour in KINDS.items()),
              f".axis {{ stroke: #000000; stroke-width: {number(2 * stroke)}; "
              f"stroke-dasharray: {number(base)} {number(0.6 * base)} }}",
              "text { font-family: sans-serif; fill: #202020 }",
              f".port {{ fill: {PORT_COLOUR}; font-weight: bold }}"]
    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        opening("Balun floorplan", floorplan.source),
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{PICTURE_WIDTH}" '
        f'height="{round(PICTURE_WIDTH * height / width)}" '
        f'viewBox="{number(left)} {number(top)} {number(width)} {number(height)}">',
        "<style>", *styles, "</style>",
        f'<rect id="outline" x="{number(outline.left)}" y="{number(-outline.top)}" width="{number(outline.width)}" '
        f'height="{number(outline.height)}"/>',
    ]

    # Larger boxes below smaller ones
    for placement in sorted(floorplan.placements, key=lambda placement: -placement.box.width * placement.box.height):
        box = placement.box
        lines.append(f'<rect class="{placement.kind.replace(" ", "-")}" x="{number(box.left)}" '
                     f'y="{number(-box.top)}" width="{number(box.width)}" height="{number(box.height)}">'
                     f'<title>{escape(placement.name)}</title></rect>')
    lines += [cell_label(placement, base) for placement in floorplan.placements]

    axis = number(floorplan.axis)
    lines.append(f'<line id="axis" class="axis" x1="{axis}" y1="{number(-outline.top - margin / 2)}" '
                 f'x2="{axis}" y2="{number(-outline.bottom + margin / 2)}"/>')

    # Port marks
    for port in floorplan.ports:
        lines.append(f'<circle cx="{number(port.x)}" cy="{number(-port.y)}" r="{number(0.3 * base)}" '
                     f'fill="{PORT_COLOUR}"/>')
        lines.append(f'<text class="port" x="{number(port.x + 0.5 * base)}" y="{number(-port.y)}" '
                     f'font-size="{number(base)}" dominant-baseline="central">{escape(port.name)}</text>')

    lines += legend_lines
    lines.append("</svg>")
    return check_size("\n".join(lines) + "\n")


def check_size(text):
    size = len(text.encode())
    if size > SIZE_LIMIT:
        raise CheckError(f"the floorplan picture would take {size} bytes, more than {SIZE_LIMIT}")
    return text


# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------

def opening(title, source):
    """The comment that opens a generated file."""
    # A comment cannot hold two dashes in a row, so a source path that has
    # them is written with a space between.
    return f"<!-- {title}, generated by {SCRIPT} from {re.sub('-(?=-)', '- ', source)}. -->"


def write_outputs(outputs):
    """Writes every output through a .partial file, and none when one cannot be written."""
    written = []
    try:
        for path, text in outputs:
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f"{path.name}.partial")
            written.append(partial)
            partial.write_text(text, encoding="utf-8")
        for (path, _), partial in zip(outputs, written):
            os.replace(partial, path)
    except OSError as error:
        raise CheckError(f"the outputs cannot be written: {error}") from None
    finally:
        for partial in written:
            partial.unlink(missing_ok=True)


def main(argv=None):
    parser = Parser(prog=f"python3 {SCRIPT}", description="floorplan picture and placement table of the balun")
    parser.add_argument("layout", help="balun layout, build/gds/balun.gds")
    parser.add_argument("--svg", required=True, help="floorplan picture to write")
    parser.add_argument("--table", required=True, help="placement table to write, in Markdown")
    parser.add_argument("--kit", default=KIT_NAME, help=f"process kit under $PDK_ROOT, by default {KIT_NAME}")
    try:
        arguments = parser.parse_args(argv)
        floorplan = read_floorplan(arguments.layout, Kit(arguments.kit))
        write_outputs([(arguments.svg, picture(floorplan)), (arguments.table, table(floorplan))])
    except (CheckError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    outline = floorplan.outline
    print(f"{arguments.svg}, {arguments.table}: {len(floorplan.placements)} sub-cells, "
          f"block {outline.width:.3f} x {outline.height:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
