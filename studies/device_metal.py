# --------------------------------------------------------------------------
# device_metal.py
# Extracted own metal of the balun's signal devices
# --------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sunweave.budgets import GROUND, instances, length_um, plate_ff
from sunweave.checks.figures import CheckError
from sunweave.kit import KLAYOUT_FOLDER, KIT_NAME, KitError, pdk_root

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = "balun/balun.spice"
WORK    = "build/study/device_metal"
CONFIG  = "device_metal.toml"
SCRIPT  = "studies/device_metal.py"
LAYOUT  = "studies/device_metal_layout.py"

SIGNAL   = ("RFIN", "S1", "N1", "G3", "G4", "D3", "D4", "T", "S7", "S9", "G6", "G8", "DP", "DN", "OUTP", "OUTN")
LEAST_FF = 0.05
RATIO    = (0.75, 1.33)

# Ring of every lone device, as the balun's primitive cells draw theirs
RING = {"ring_width": 0.5, "ring_gap": 1.0}

# model, device of the layout script, ports in the model's node order
DEVICES    = {"sg13_lv_nmos": ("nmos", ("D", "G", "S", GROUND)),
              "rppd":         ("rppd", ("PLUS", "MINUS", GROUND))}
UNIT_PORTS = ("PLUS", "MINUS", GROUND)

# --------------------------------------------------------------------------
# Primitive cells
# --------------------------------------------------------------------------

@dataclass
class Primitive:
    cell: str
    script: str
    table: str
    schematic: str


# The balun instantiates these by cell name, so each is drawn from its own
# table by the layout script that the Makefile runs for it.
PRIMITIVES = {
    "balun_pair":   Primitive("balun_pair", "cells/diff_pair/layout.py", "cells/diff_pair/balun_pair.toml",
                              "cells/diff_pair/balun_pair.spice"),
    "emitter_tail": Primitive("emitter_tail", "cells/emitter_array/layout.py", "cells/emitter_array/tail.toml",
                              "cells/emitter_array/emitter_tail.spice"),
}
# The plate is compared on the single-group demo, drawn as the balun's
# capacitors are. The 1:4 demo's MINUS buses run beside the VSS buses of its
# dummy ring and carry about 14 times the plate.
BANK        = Primitive("cap_bank_3p", "cells/cap_bank/layout.py", "cells/cap_bank/bank_3p.toml",
                        "cells/cap_bank/cap_bank_3p.spice")
BANK_SCRIPT = "cells/cap_bank/layout.py"
BOTTOM      = "MINUS"
CAPACITOR   = "cap_cmim"

# Corners that an analog configuration needs, as the primitives' sign-off has them
CORNERS = """\
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"
vdd     = 1.14
temp    = 85

[[corner]]
name    = "fast"
process = "ff"
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
vdd     = 1.26
temp    = -40
"""

# --------------------------------------------------------------------------
# Cells to extract
# --------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    ports: tuple
    about: str
    script: str
    table: dict          # parameters of the layout script, or None for a primitive's own table
    primitive: Primitive
    schematic: str       # the one-device schematic, or None for a primitive's own
    joined: tuple = ()   # ports in labelled pieces


def read_netlist(path):
    """The instances of the balun subcircuit of a netlist file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"netlist {path} cannot be read: {error.strerror}") from None
    try:
        return instances(text)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None


def size_word(value):
    return f"{value:g}".replace(".", "p")


def whole_parameter(instance, key, default=None):
    value = instance.parameters.get(key, default)
    if value is None or not re.fullmatch(r"\d+", value):
        raise CheckError(f"netlist instance {instance.name} gives {key} as {value!r}, not a whole number")
    return int(value)


def device_cell(instance):
    """The lone-device cell that stands for one nmos or rppd instance."""
    device, ports = DEVICES[instance.model]
    if len(instance.nodes) != len(ports):
        raise CheckError(f"netlist instance {instance.name} has {len(instance.nodes)} nodes, "
                         f"not the {len(ports)} of {instance.model}")
    if whole_parameter(instance, "m", "1") != 1:
        raise CheckError(f"netlist instance {instance.name} has m={instance.parameters['m']}; "
                         f"this study draws one device an instance")
    w, l = length_um(instance, "w"), length_um(instance, "l")
    where = "kit PCell extracted alone in a substrate ring"
    if device == "nmos":
        ng = whole_parameter(instance, "ng", "1")
        name = f"nmos_w{size_word(w)}_l{size_word(l)}_ng{ng}"
        about = f"{instance.model} {w:g}/{l:g} um, {ng} finger{'s' * (ng != 1)}, {where}"
        table = {"device": device, "w": w, "l": l, "ng": ng}
        line = f"XD1 {' '.join(ports)} {instance.model} w={w:g}u l={l:g}u ng={ng}"
    else:
        if whole_parameter(instance, "b", "0") != 0:
            raise CheckError(f"netlist instance {instance.name} has b={instance.parameters['b']}; "
                             f"this study draws straight rppd (b=0) only")
        name = f"rppd_w{size_word(w)}_l{size_word(l)}"
        about = f"{instance.model} {w:g}/{l:g} um, {where}"
        table = {"device": device, "w": w, "l": l}
        line = f"XR1 {' '.join(ports)} {instance.model} w={w:g}u l={l:g}u b=0"
    schematic = f".subckt {name} {' '.join(ports)}\n{line}\n.ends\n"

    # A lone nmos PCell has no straps, so each finger's metal and gate
    # carries its own label and signoff joins the pieces of each port.
    joined = ports[:-1] if device == "nmos" else ()
    return Cell(name, ports, about, LAYOUT, table | RING, None, schematic, joined)


def bank_cell(instance):
    """The single-group cap_bank cell that stands for one cap_cmim instance."""
    if len(instance.nodes) != len(UNIT_PORTS) - 1:
        raise CheckError(f"netlist instance {instance.name} has {len(instance.nodes)} nodes, not the 2 of "
                         f"{CAPACITOR}")
    w, l = length_um(instance, "w"), length_um(instance, "l")
    count = whole_parameter(instance, "m", "1")
    name = f"bank_w{size_word(w)}_l{size_word(l)}_n{count}"
    about = (f"cap_bank of {count} unit{'s' * (count != 1)} of {w:g}/{l:g} um, one group and no dummies, "
             f"primitive cell extracted whole with its ring, less the plate of the plate table")
    units = "\n".join(f"XCPLUS_{number} PLUS MINUS {CAPACITOR} w={w:g}u l={l:g}u" for number in range(1, count + 1))
    schematic = f".subckt {name} {' '.join(UNIT_PORTS)}\n{units}\n.ends\n"
    table = {"unit_w": w, "unit_l": l, "groups": {"PLUS": count}, "dummies": 0} | RING
    return Cell(name, UNIT_PORTS, about, BANK_SCRIPT, table, None, schematic)


def unit_cell(width, length):
    """A lone cap_cmim unit, whose plate is compared with the bank's."""
    name = f"cmim_w{size_word(width)}_l{size_word(length)}"
    schematic = f".subckt {name} {' '.join(UNIT_PORTS)}\nXC1 PLUS MINUS cap_cmim w={width:g}u l={length:g}u\n.ends\n"
    table = {"device": "cmim", "w": width, "l": length}
    return Cell(name, UNIT_PORTS, "", LAYOUT, table | RING, None, schematic)


def subcircuit_ports(path, cell):
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"schematic {path} cannot be read: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return tuple(words[2:])
    raise CheckError(f"schematic {path} holds no subcircuit {cell}")


def primitive_cell(primitive, about):
    ports = subcircuit_ports(ROOT / primitive.schematic, primitive.cell)
    return Cell(primitive.cell, ports, about, primitive.script, None, primitive, None)


def signal_cells(found):
    """Each instance with a node on a signal net, and the cell that stands for it."""
    chosen = []
    for instance in found:
        if not set(instance.nodes) & set(SIGNAL):
            continue
        if instance.model in DEVICES:
            cell = device_cell(instance)
        elif instance.model == CAPACITOR:
            cell = bank_cell(instance)
        elif instance.model in PRIMITIVES:
            primitive = PRIMITIVES[instance.model]
            cell = primitive_cell(primitive, f"{primitive.cell} from {primitive.table}, "
                                             f"primitive cell extracted whole with its rings")
            if len(cell.ports) != len(instance.nodes):
                raise CheckError(f"netlist instance {instance.name} has {len(instance.nodes)} nodes, "
                                 f"not the {len(cell.ports)} ports of {primitive.schematic}")
        else:
            continue
        chosen.append((instance, cell))
    return chosen

# --------------------------------------------------------------------------
# Work folder
# --------------------------------------------------------------------------

def table_text(cell):
    lines = [f"# {cell.name}.toml", f"# Generated by {SCRIPT}.", ""]
    for key, value in cell.table.items():
        if isinstance(value, dict):
            words = "{" + ", ".join(f"{name} = {count}" for name, count in value.items()) + "}"
        else:
            words = f'"{value}"' if isinstance(value, str) else f"{value:g}"
        lines.append(f"{key:<10} = {words}")
    return "\n".join(lines) + "\n"


def config_text(cells):
    names = ", ".join(f'"{cell.name}"' for cell in cells)
    lines = [f"# {CONFIG}", f"# Generated by {SCRIPT}: the cells for signoff extract.", "",
             'kind = "analog"', f'kit  = "{KIT_NAME}"', "", CORNERS,
             "[library]", f"cells     = [{names}]", 'layout    = "gds/{cell}.gds"',
             'schematic = "schematics/{cell}.spice"']
    for cell in cells:
        lines += ["", "[[cell]]", f'name   = "{cell.name}"', f'ports  = "{" ".join(cell.ports)}"']
        if cell.joined:
            lines.append(f"joined = [{', '.join(f'{chr(34)}{port}{chr(34)}' for port in cell.joined)}]")
    return "\n".join(lines) + "\n"


def prepare(cells, work):
    """Writes each cell's schematic and table and the configuration into the work folder."""
    for folder in ("gds", "schematics", "tables", "tmp"):
        (work / folder).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        schematic = work / "schematics" / f"{cell.name}.spice"
        if cell.primitive:
            shutil.copy(ROOT / cell.primitive.schematic, schematic)
        else:
            schematic.write_text(f"* {cell.name}.spice\n* Generated by {SCRIPT}.\n{cell.schematic}")
            (work / "tables" / f"{cell.name}.toml").write_text(table_text(cell))
    (work / CONFIG).write_text(config_text(cells))

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def last_line(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    return lines[-1].strip() if lines else "no output"


def draw(cell, work, kit_path):
    # The kit's PCell library writes and deletes one fixed file in the
    # temporary folder, so every klayout run gets a folder of its own.
    scratch = work / "tmp" / cell.name
    scratch.mkdir()
    table = ROOT / cell.primitive.table if cell.primitive else work / "tables" / f"{cell.name}.toml"
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(ROOT), KLAYOUT_PATH=str(kit_path), TMPDIR=str(scratch))
    command = ["klayout", "-zz", "-rd", f"kit={KIT_NAME}", "-rd", f"demo={table}",
               "-rd", f"output={work / 'gds' / cell.name}.gds", "-r", str(ROOT / cell.script)]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"klayout did not draw {cell.name}: {error}") from None
    if result.returncode != 0 or not (work / "gds" / f"{cell.name}.gds").is_file():
        raise CheckError(f"klayout failed to draw {cell.name}: {last_line(result)}")


def signoff(arguments, work):
    try:
        result = subprocess.run(["signoff", *arguments], cwd=work, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"signoff {arguments[0]} did not run: {error}") from None
    if result.returncode != 0:
        failed = [line.strip() for line in result.stdout.splitlines() if line.startswith("FAIL")]
        raise CheckError(f"signoff {arguments[0]} failed: {failed[0] if failed else last_line(result)}")
    return result.stdout


def extract(cells, work, cores):
    """Draws every cell and extracts them; returns the signoff command."""
    prepare(cells, work)
    signoff(["validate", CONFIG], work)
    try:
        kit_path = pdk_root() / KIT_NAME / KLAYOUT_FOLDER
    except KitError as error:
        raise CheckError(str(error)) from None
    with ThreadPoolExecutor(max_workers=cores) as pool:
        list(pool.map(lambda cell: draw(cell, work, kit_path), cells))
    arguments = ["extract", "-j", str(cores), CONFIG, *(cell.name for cell in cells)]
    signoff(arguments, work)
    return "signoff " + " ".join(arguments)

# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_extracted(text, cell, where):
    """The ports and the wiring capacitors (net, net, fF) of one extracted netlist."""
    ports, capacitors, inside, closed = None, [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell or inside or closed:
                raise CheckError(f"extracted netlist {where} holds a subcircuit line {line.strip()!r} "
                                 f"other than the one of {cell}")
            ports, inside = tuple(words[2:]), True
        elif head == ".ends":
            if not inside:
                raise CheckError(f"extracted netlist {where} has .ends outside subcircuit {cell}")
            inside, closed = False, True
        elif head.startswith("c"):
            if not inside:
                raise CheckError(f"extracted netlist {where} has capacitor {words[0]} outside subcircuit {cell}")
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                raise CheckError(f"extracted netlist {where} has a capacitor line {line.strip()!r} "
                                 f"that is not 'name net net farads'")
            farads = float(words[3])
            if not math.isfinite(farads) or farads <= 0:
                raise CheckError(f"extracted netlist {where} gives capacitor {words[0]} {words[3]} F, "
                                 f"which is no positive capacitance")
            capacitors.append((words[1], words[2], farads * 1e15))
    if ports is None or not closed:
        raise CheckError(f"extracted netlist {where} holds no whole subcircuit {cell}")
    return ports, capacitors


def read_extracted_file(path, cell):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"extracted netlist {path} of {cell} is missing") from None
    except OSError as error:
        raise CheckError(f"extracted netlist {path} of {cell} cannot be read: {error.strerror}") from None
    return read_extracted(text, cell, path)


def on_balun_nets(capacitors, ports, nodes):
    """Sums of the capacitors per pair of balun nets, and the fF that touch a net inside the cell."""
    if len(ports) != len(nodes):
        raise CheckError(f"the cell's ports {' '.join(ports)} do not match the instance's nodes {' '.join(nodes)}")
    net_of = dict(zip(ports, nodes))
    sums, inner = {}, 0.0
    for first, second, femtofarads in capacitors:
        if first not in net_of or second not in net_of:
            inner += femtofarads
            continue
        pair = ordered(net_of[first], net_of[second])
        if pair[0] != pair[1]:
            sums[pair] = sums.get(pair, 0.0) + femtofarads
    return sums, inner


def less_plate(sums, instance):
    """The sums of a capacitor's bank with the plate that the budget file adds taken off its MINUS node."""
    if instance.nodes[1] == GROUND:
        return sums
    pair = ordered(instance.nodes[1], GROUND)
    plate = whole_parameter(instance, "m", "1") * plate_ff(length_um(instance, "w"), length_um(instance, "l"))
    extracted = sums.get(pair, 0.0)

    # Magic's plate is a little larger than plate_ff's for a lone unit, so a
    # bank that extracts less than 90 % of its plate means a wrong map.
    if extracted < 0.9 * plate:
        raise CheckError(f"{instance.name} extracted {extracted:.2f} fF from {pair[0]} to {GROUND}, "
                         f"less than its plate of {plate:.2f} fF")
    return sums | {pair: max(extracted - plate, 0.0)}


def rank(node):
    if node in SIGNAL:
        return (0, SIGNAL.index(node), node)
    return (1, node == GROUND, node)


def ordered(first, second):
    """A pair with its signal node first and VSS last."""
    return tuple(sorted((first, second), key=rank))


def kept(sums):
    """The pairs on a signal node of at least the least capacitance, largest first."""
    rows = [(pair, value) for pair, value in sums.items()
            if (pair[0] in SIGNAL or pair[1] in SIGNAL) and value >= LEAST_FF]
    return sorted(rows, key=lambda row: (-row[1], row[0]))

# --------------------------------------------------------------------------
# Printed blocks
# --------------------------------------------------------------------------

def block(device, about, rows):
    """One [[metal]] table of the budget file."""
    lines = ["[[metal]]", f'device     = "{device}"', f'about      = "{about}"', "capacitors = ["]
    firsts = [f'"{first}",' for (first, _), _ in rows]
    seconds = [f'"{second}",' for (_, second), _ in rows]
    values = [f"{value:.2f}" for _, value in rows]
    width = [max(map(len, column), default=0) for column in (firsts, seconds, values)]
    for first, second, value in zip(firsts, seconds, values):
        lines.append(f"    [{first:<{width[0]}} {second:<{width[1]}} {value:>{width[2]}}],")
    lines.append("]")
    return "\n".join(lines)


def commit_words():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CheckError(f"git cannot name the commit of {ROOT}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")

# --------------------------------------------------------------------------
# Plate of the cap_bank demo
# --------------------------------------------------------------------------

def active_units(path):
    """The MIM sides in um and the count of units that are no dummies, from a cap_bank table."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        counts = list(table["groups"].values())
        width, length = float(table["unit_w"]), float(table["unit_l"])
    except OSError as error:
        raise CheckError(f"cap_bank table {path} cannot be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, AttributeError, TypeError, ValueError) as error:
        raise CheckError(f"cap_bank table {path} gives no unit_w, unit_l and groups: {error}") from None
    if not counts or not all(isinstance(count, int) and count > 0 for count in counts):
        raise CheckError(f"cap_bank table {path} gives group counts {counts}, not whole numbers of units")
    return width, length, sum(counts)


def between(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def plate_lines(bank, unit, width, length, count):
    """The printed comparison of the bank's and a lone unit's plate with plate_ff, and the bank's ratio."""
    computed = plate_ff(width, length)
    bank_ff, unit_ff = between(bank, BOTTOM, GROUND), between(unit, BOTTOM, GROUND)
    ratio = bank_ff / (count * computed)
    rows = [(f"{BOTTOM} to {GROUND} of the bank, extracted", bank_ff, "fF"),
            (f"plate_ff times {count} units", count * computed, "fF"),
            ("ratio", ratio, ""),
            (f"{BOTTOM} to {GROUND} of one unit alone, extracted", unit_ff, "fF"),
            ("plate_ff of one unit", computed, "fF"),
            ("ratio", unit_ff / computed, "")]
    lines = [f"# Plate of {BANK.cell} ({BANK.table}), {count} active units of {width:g}/{length:g} um"]
    lines += [f"#   {label:<42} {value:8.2f} {unit}".rstrip() for label, value, unit in rows]
    return lines, ratio

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def measure(netlist, work, cores):
    """Extracts every cell; returns the printed lines and the plate ratio."""
    chosen = signal_cells(read_netlist(netlist))
    cells = list({cell.name: cell for _, cell in chosen}.values())
    width, length, count = active_units(ROOT / BANK.table)
    bank, unit = primitive_cell(BANK, ""), unit_cell(width, length)
    commit = commit_words()
    command = extract(cells + [bank, unit], work, cores)

    read = {cell.name: read_extracted_file(work / "build" / "extracted" / f"{cell.name}.spice", cell.name)
            for cell in cells + [bank, unit]}
    for cell in cells + [bank, unit]:
        if read[cell.name][0] != cell.ports:
            raise CheckError(f"extracted netlist of {cell.name} has ports {' '.join(read[cell.name][0])}, "
                             f"not {' '.join(cell.ports)}")

    blocks, users = [], {}
    for instance, cell in chosen:
        if instance.model == CAPACITOR:
            sums, _ = on_balun_nets(read[cell.name][1], cell.ports, instance.nodes + [GROUND])
            sums = less_plate(sums, instance)
        else:
            sums, _ = on_balun_nets(read[cell.name][1], cell.ports, instance.nodes)
        blocks.append(block(instance.name, cell.about, kept(sums)))
        users.setdefault(cell.name, []).append(instance.name)

    column = max(len(cell.name) for cell in cells)
    totals = ["# Capacitance found in each cell, and the part on nets inside it that no balun node takes"]
    for cell in cells:
        capacitors = read[cell.name][1]
        _, inner = on_balun_nets(capacitors, cell.ports, cell.ports)
        total = sum(value for *_, value in capacitors)
        totals.append(f"#   {cell.name:<{column}} {total:8.2f} fF, {inner:6.2f} fF inside, "
                      f"for {', '.join(users[cell.name])}")
    folder = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    ran = [f"# {command}", f"#   in {folder}, at {commit}, generated by {SCRIPT}"]
    plate, ratio = plate_lines(read[bank.name][1], read[unit.name][1], width, length, count)
    return "\n\n".join(blocks) + "\n\n" + "\n".join(totals + [""] + ran + [""] + plate), ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="device_metal", description="extracted own metal of the balun's "
                                                                      "signal devices")
    parser.add_argument("--work", default=str(ROOT / WORK), help="folder for the layouts and the extraction")
    parser.add_argument("--netlist", default=str(ROOT / NETLIST), help="balun netlist")
    parser.add_argument("--cores", type=int, default=4, help="cores for klayout and signoff")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    if work.exists():
        print(f"error: {work} exists; remove it first, so that no result of an earlier commit is read", file=sys.stderr)
        return 1
    try:
        text, ratio = measure(arguments.netlist, work, max(1, arguments.cores))
    except (CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    if not RATIO[0] <= ratio <= RATIO[1]:
        print(f"error: the extracted plate of {BANK.cell} is {ratio:.2f} times plate_ff, "
              f"outside {RATIO[0]:g} to {RATIO[1]:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
