# --------------------------------------------------------------------------
# nodes.py
# Balun node capacitance, pair symmetry and MIM share
# --------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sunweave import budgets
from sunweave.checks.figures import CheckError, Parser, read_report_figure
from sunweave.extracted import net_of

CELL        = "balun"
AREA_FIGURE = "balun.area_um2"
CAPACITOR   = "cap_cmim"
PAIRS       = (("DP", "DN"), ("D3", "D4"))
PAIR_LIMIT  = 0.10
MIM_LIMIT   = 0.01

# Parts of the capacitors that sunweave.budgets.added names
PARTS = {"CROUTE_": "route", "CMETAL_": "metal", "CPLATE_": "plate"}

# Magic ties each floating net to node 0 through an Rfloat of 1e15 ohm. An
# extraction with wiring resistance splits a net into pieces joined by
# resistors, and each piece counts for its net. A resistor between two
# nets is no wiring and is refused.
FLOAT_TIE = re.compile(r"Rfloat\d+", re.IGNORECASE)

SCALES    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
VALUE     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


@dataclass
class Extracted:
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)
    mim_um2: float = 0.0
    dummy_um2: float = 0.0


@dataclass
class Node:
    extracted: float
    parts: dict

    @property
    def budget(self):
        return sum(self.parts.values())

# --------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------

def value(word):
    """A SPICE number with its scale, or None for a word that is no finite number."""
    match = VALUE.fullmatch(word)
    if not match:
        return None
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return number if math.isfinite(number) else None


def read_capacitor(words, at, line):
    farads = value(words[3]) if len(words) == 4 else None
    if farads is None or farads <= 0:
        raise CheckError(f"{at} holds a capacitor that is not 'name net net farads' with a positive value: {line}")
    return net_of(words[1]).upper(), net_of(words[2]).upper(), farads * 1e15


def read_wire(words, at, line):
    ohms = value(words[3]) if len(words) == 4 else None
    if ohms is None or ohms <= 0:
        raise CheckError(f"{at} holds a resistor that is not 'name net net ohms' with a positive value: {line}")
    first, second = net_of(words[1]).upper(), net_of(words[2]).upper()
    if first != second:
        raise CheckError(f"{at} holds a resistor from net {first} to net {second}, which is no wiring: {line}")
    return first


def read_device(words, at, line, found):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise CheckError(f"{at} holds a device with no nets or no model: {line}")
    *nets, model = positional
    nets = [net_of(net) for net in nets]
    found.nets.update(net.upper() for net in nets)
    if model.lower() != CAPACITOR:
        return
    if len(nets) != 2:
        raise CheckError(f"{at} gives {CAPACITOR} {words[0]} {len(nets)} nets, not 2")
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    sizes = []
    for key in ("w", "l"):
        metres = value(settings.get(key, ""))
        if metres is None or metres <= 0:
            raise CheckError(f"{at} gives {CAPACITOR} {words[0]} {key} as {settings.get(key)!r}, which is no length")
        sizes.append(metres * 1e6)
    count = settings.get("m", "1")
    if not re.fullmatch(r"[1-9]\d*", count):
        raise CheckError(f"{at} gives {CAPACITOR} {words[0]} m as {count!r}, which is no count of units")

    # A bank fills the holes of its grid with dummy units whose plates are
    # both on VSS. They hold no charge, and LVS drops them as shorted.
    if nets[0].upper() == nets[1].upper():
        found.dummy_um2 += sizes[0] * sizes[1] * int(count)
        return
    found.mim_um2 += sizes[0] * sizes[1] * int(count)


def read_extracted(path):
    """The nets, wiring capacitors in fF and MIM area in um2 of a flat extracted netlist of the balun."""
    where = f"extracted netlist {path}"
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{where} is missing") from None
    except OSError as error:
        raise CheckError(f"{where} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{where} is not text") from None

    # continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((number, line))

    found, state = Extracted(), "before"
    for number, line in lines:
        words, line = line.split(), line.strip()
        if not words or words[0].startswith("*"):
            continue
        head, at = words[0].lower(), f"{where} line {number}"
        if head == ".subckt":
            if state != "before":
                raise CheckError(f"{at} opens a second subcircuit")
            if len(words) < 2 or words[1].lower() != CELL:
                raise CheckError(f"{at} opens a subcircuit other than {CELL}: {line}")
            found.nets.update(net.upper() for net in words[2:])
            state = "inside"
        elif state != "inside":
            raise CheckError(f"{at} lies outside subcircuit {CELL}: {line}")
        elif head == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != CELL):
                raise CheckError(f"{at} closes a subcircuit other than {CELL}: {line}")
            state = "closed"
        elif head.startswith("c"):
            found.capacitors.append(read_capacitor(words, at, line))
            found.nets.update(found.capacitors[-1][:2])
        elif head.startswith("x"):
            read_device(words, at, line, found)
        elif FLOAT_TIE.fullmatch(words[0]) and len(words) == 4 and words[2] == "0":
            continue
        elif head.startswith("r"):
            found.nets.add(read_wire(words, at, line))
        else:
            raise CheckError(f"{at} is not read by this check: {line}")
    if state == "before":
        raise CheckError(f"{where} holds no subcircuit {CELL}")
    if state == "inside":
        raise CheckError(f"{where} ends before the .ends of subcircuit {CELL}")
    if not found.capacitors:
        raise CheckError(f"{where} holds no wiring capacitor")
    return found

# --------------------------------------------------------------------------
# Schematic and budgets
# --------------------------------------------------------------------------

def read_schematic(path):
    """The instances of the balun subcircuit of the committed schematic."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"schematic {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"schematic {path} is not text") from None
    try:
        return budgets.instances(text, CELL)
    except CheckError as error:
        raise CheckError(f"schematic {path}: {error}") from None


def schematic_mim_um2(found):
    return sum(budgets.units(instance) * budgets.length_um(instance, "w") * budgets.length_um(instance, "l")
               for instance in budgets.capacitors(found))


def node_capacitance(extracted, node):
    return sum(femtofarads for first, second, femtofarads in extracted.capacitors
               if node in (first, second) and first != second)


def nodes(budget, found, extracted, path):
    """Each route node and pair node with its extracted capacitance and its budget parts in fF."""
    names = [node for route in budget.routes for node in route.nodes]
    names += [node for pair in PAIRS for node in pair if node not in names]
    rows = {}
    for name in names:
        if name not in extracted.nets:
            raise CheckError(f"net {name} is missing from the extracted netlist {path}")
        capacitance = node_capacitance(extracted, name)
        if capacitance == 0:
            raise CheckError(f"net {name} has no wiring capacitor in the extracted netlist {path}")
        rows[name] = Node(capacitance, {part: 0.0 for part in PARTS.values()})

    routed = {node for route in budget.routes for node in route.nodes}
    for name, first, second, femtofarads in budgets.added(budget, found):
        part = next(part for prefix, part in PARTS.items() if name.startswith(prefix))
        for node in {first, second} & routed:
            rows[node].parts[part] += femtofarads
    return rows


def pair_share(first, second):
    """Difference of two capacitances as a share of the smaller."""
    return abs(first - second) / min(first, second)

# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(extracted_path, budget_path, schematic_path, area_um2):
    """The node, pair and MIM lines of the report, and whether the pairs and the MIM area hold."""
    extracted = read_extracted(extracted_path)
    budget = budgets.read(budget_path)
    found = read_schematic(schematic_path)
    rows = nodes(budget, found, extracted, extracted_path)
    routed = [node for route in budget.routes for node in route.nodes]
    failures = []

    # node budgets
    lines = [f"node check, {extracted_path}",
             f"  {'node':8}{'extracted_ff':>13}{'route_ff':>10}{'metal_ff':>10}{'plate_ff':>10}{'budget_ff':>11}"
             f"  status"]
    over = []
    for name in routed:
        row = rows[name]
        excess = row.extracted - row.budget
        status = f"over by {excess:.2f} fF" if excess > 0 else "inside"
        if excess > 0:
            over.append(f"{name} by {excess:.2f} fF")
        lines.append(f"  {name:8}{row.extracted:13.2f}{row.parts['route']:10.2f}{row.parts['metal']:10.2f}"
                     f"{row.parts['plate']:10.2f}{row.budget:11.2f}  {status}")
    if over:
        lines.append(f"  {len(over)} of {len(routed)} nodes over their budget: {', '.join(over)}")
    else:
        lines.append(f"  every one of {len(routed)} nodes inside its budget")

    # pair symmetry
    lines.append(f"  {'pair':8}{'first_ff':>13}{'second_ff':>10}{'difference':>12}")
    for first, second in PAIRS:
        share = pair_share(rows[first].extracted, rows[second].extracted)
        lines.append(f"  {first + ', ' + second:8}{rows[first].extracted:13.2f}{rows[second].extracted:10.2f}"
                     f"{share * 100:10.2f} %")
        if share > PAIR_LIMIT:
            failures.append(f"{first} and {second} differ by {share * 100:.2f} % of the smaller, "
                            f"more than {PAIR_LIMIT * 100:g} %")

    # MIM share
    schematic_um2 = schematic_mim_um2(found)
    if schematic_um2 <= 0:
        raise CheckError(f"schematic {schematic_path} holds no {CAPACITOR}")
    if extracted.mim_um2 > area_um2:
        raise CheckError(f"the block area of {area_um2:.1f} um2 is less than the extracted MIM area of "
                         f"{extracted.mim_um2:.1f} um2")
    ratio = extracted.mim_um2 / schematic_um2
    lines += [f"  MIM area, extracted       {extracted.mim_um2:12.2f} um2",
              f"  dummy MIM, not counted    {extracted.dummy_um2:12.2f} um2",
              f"  MIM area, schematic       {schematic_um2:12.2f} um2",
              f"  extracted over schematic  {ratio:12.4f}",
              f"  block area                {area_um2:12.2f} um2",
              f"  MIM share of the area     {extracted.mim_um2 / area_um2 * 100:12.2f} %"]
    if abs(ratio - 1) > MIM_LIMIT:
        failures.append(f"the extracted MIM area lies {(ratio - 1) * 100:+.2f} % from the schematic's, "
                        f"more than {MIM_LIMIT * 100:g} %")

    lines += [f"FAIL {failure}" for failure in failures]
    if not failures:
        lines.append(f"PASS both pairs within {PAIR_LIMIT * 100:g} % and the MIM area within "
                     f"{MIM_LIMIT * 100:g} % of the schematic's")
    return lines, not failures

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def area(text):
    number = value(text)
    if number is None or number <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is no positive area in um2")
    return number


def main(argv=None):
    parser = Parser(prog="python3 -m sunweave.checks.nodes",
                    description="balun node capacitance against its budgets, pair symmetry and MIM share")
    parser.add_argument("extracted", help="flat extracted netlist of the balun from signoff")
    parser.add_argument("--budgets", required=True, help="budget file, balun/budgets.toml")
    parser.add_argument("--schematic", required=True, help="committed schematic netlist, balun/balun.spice")
    block = parser.add_mutually_exclusive_group(required=True)
    block.add_argument("--area", type=area, help="block area in um2")
    block.add_argument("--report", help=f"signoff report.json with the figure {AREA_FIGURE}")
    try:
        arguments = parser.parse_args(argv)
        block_um2 = arguments.area or read_report_figure(arguments.report, AREA_FIGURE)
        lines, passed = check(arguments.extracted, arguments.budgets, arguments.schematic, block_um2)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
