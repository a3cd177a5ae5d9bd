# --------------------------------------------------------------------------
# extracted.py
# Device probes of a bench deck on extracted netlists
# --------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sunweave.checks.figures import ERRORS, CheckError

TOP      = "balun"
INSTANCE = "x1"
MOS      = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN      = ("npn13g2",)
ADDITIVE = ("ids", "ic", "ib", "gm", "gds", "gmb", "gmbs")

# Magic's extraction with wiring resistance names each further piece of a
# net NET__SUFFIX, where the suffix names a label or a place. Nets whose
# names differ only in trailing underscores, as LVS names equal nets,
# are told apart by taking the suffix whole.
PIECE = re.compile(r"(.+?)__((?:[a-z]+\d+x[nt]\d+)|(?:[aw]_n?\d+_n?\d+[nt]\d+))", re.IGNORECASE)

PROBE = re.compile(r"@([nq])\.x1\.([\w.]+)\.(nsg13_lv_nmos|nsg13_lv_pmos|qnpn13g2)\[(\w+)\]", re.IGNORECASE)
NODE  = re.compile(r"\bv\(x1\.([\w.]+)\)", re.IGNORECASE)


@dataclass
class Device:
    name: str        # instance name, lower case, without the subcircuit path
    model: str       # lower case
    nets: list       # flat net names, lower case
    length: float    # um, 0 for a device with no l
    width: float     # um of one finger, 0 for a device with no w
    fingers: int


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def net_of(node):
    """The net that a node of an extraction belongs to: the node itself, or the net of which it is a piece."""
    match = PIECE.fullmatch(node)
    return match.group(1) if match else node


def _length(word):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(u|n|m|p)?", word.lower())
    if not match:
        raise CheckError(f"netlist length {word!r} is no number")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_subcircuits(text, where):
    """Subcircuits of a netlist as name to (ports, lines of instance words)."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt with no name")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(words)
    return found


def _device(words, prefix, nets):
    positional = [word for word in words[1:] if "=" not in word]
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    model = positional[-1].lower()
    flat = [nets.get(net.lower(), f"{prefix}{net.lower()}") for net in map(net_of, positional[:-1])]
    fingers = int(settings.get("ng", "1"))
    width = _length(settings["w"]) / fingers if "w" in settings else 0.0
    length = _length(settings["l"]) if "l" in settings else 0.0
    return Device(words[0].lower(), model, flat, length, width, fingers)


def flatten(subcircuits, name=TOP, prefix="", nets=None):
    """Every device below one subcircuit as path to Device, nets as the extraction names them."""
    if name not in subcircuits:
        raise CheckError(f"the schematic holds no subcircuit {name}")
    ports, lines = subcircuits[name]
    nets = nets or {port: port for port in ports}
    found = {}
    for words in lines:
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        path = words[0].lower()
        if model in subcircuits and model not in MOS and model not in NPN:
            inner_ports = subcircuits[model][0]
            outer = [word.lower() for word in words[1:] if "=" not in word][:-1]
            if len(outer) != len(inner_ports):
                raise CheckError(f"instance {path} of {model} has {len(outer)} nets for {len(inner_ports)} ports")
            mapped = {port: nets.get(net, f"{prefix}{net}") for port, net in zip(inner_ports, outer)}
            for inner, device in flatten(subcircuits, model, f"{prefix}{path}_", mapped).items():
                found[f"{path}.{inner}"] = device
        else:
            found[path] = _device(words, prefix, nets)
    return found


def is_extracted(subcircuits):
    """A flat extraction holds the top cell alone, with no subcircuit of the schematic's."""
    if TOP not in subcircuits:
        raise CheckError(f"the bench netlist holds no subcircuit {TOP}")
    models = {[word for word in words[1:] if "=" not in word][-1].lower() for words in subcircuits[TOP][1]}
    return not (models & (set(subcircuits) - {TOP}))


# --------------------------------------------------------------------------
# Matching
# --------------------------------------------------------------------------

def _orientation(device, finger, known):
    """+1 or -1 where a finger can stand for a device, drain for drain or swapped; None where not.

    An extracted net that the schematic does not name, as a net that LVS
    matched among equals, matches any net.
    """
    if finger.model != device.model:
        return None

    def same(wanted, found):
        return found == wanted or found not in known

    if device.model in NPN:
        return 1 if same(device.nets[0], finger.nets[0]) and same(device.nets[1], finger.nets[1]) else None
    if abs(finger.length - device.length) > 1e-6 or abs(finger.width - device.width) > 1e-6:
        return None
    drain, gate, source = device.nets[:3]
    if not same(gate, finger.nets[1]):
        return None
    if same(drain, finger.nets[0]) and same(source, finger.nets[2]):
        return 1
    if same(drain, finger.nets[2]) and same(source, finger.nets[0]):
        return -1
    return None


def assign(schematic, extracted):
    """Schematic device path to its extracted fingers, each as (finger, orientation sign).

    Fingers whose nets the schematic names all are taken first, and the
    fingers with unnamed nets go to the devices that are still short.
    """
    known = {net for device in schematic.values() for net in device.nets}
    fingers = sorted((device for device in extracted.values() if device.model in MOS or device.model in NPN),
                     key=lambda device: _order(device.name))
    free = list(fingers)
    taken = {}
    probed = [(path, device) for path, device in sorted(schematic.items())
              if device.model in MOS or device.model in NPN]
    for exact in (True, False):
        for path, device in probed:
            count = (device.fingers if device.model in MOS else 1) - len(taken.get(path, []))
            if count <= 0:
                continue
            found = []
            for finger in free:
                if exact and any(net not in known for net in finger.nets):
                    continue
                sign = _orientation(device, finger, known)
                if sign is not None:
                    found.append((finger, sign))
                    if len(found) == count:
                        break
            if exact and len(found) < count:
                continue
            if len(found) < count:
                raise CheckError(f"schematic device {path} ({device.model}, {' '.join(device.nets[:3])}) has "
                                 f"{count} fingers left, but the extraction holds {len(found)} that fit")
            for finger, _ in found:
                free.remove(finger)
            taken.setdefault(path, []).extend(found)
    return taken


def _order(name):
    match = re.fullmatch(r"x(\d+)", name)
    return (0, int(match.group(1))) if match else (1, name)


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def rewrite(deck, schematic, taken):
    """The deck with each schematic probe replaced by a vector of the extracted fingers.

    Returns the deck and the vector names to put back in what it prints.
    """
    names = {}
    lines = []
    for line in deck.splitlines():
        lets = []

        def vector(original, expression):
            name = names.setdefault(original, f"probe_{len(names) + 1}")
            lets.append(f"let {name} = {expression}")
            return name

        def device_probe(match):
            kind, path, inner, parameter = match.groups()
            path = path.lower()
            if path not in taken:
                raise CheckError(f"deck probe {match.group(0)} names no device of the schematic")
            fingers = taken[path]
            parameter = parameter.lower()
            # The kit's MOS model orients each finger by its own terminal
            # voltages, so a finger drawn with drain and source swapped reads
            # the same ids and vds as the others. Currents and conductances
            # add over the fingers, and voltages are read on one.
            if parameter in ADDITIVE:
                terms = [f"@{kind}.{INSTANCE}.{finger.name}.{inner}[{parameter}]" for finger, _ in fingers]
                return vector(match.group(0), " + ".join(terms))
            finger = max(fingers, key=lambda pair: pair[1])[0]
            return vector(match.group(0), f"@{kind}.{INSTANCE}.{finger.name}.{inner}[{parameter}]")

        def node_probe(match):
            path = match.group(1).lower()
            if "." not in path:
                return match.group(0)
            device_path, _, net = path.rpartition(".")
            for probe, fingers in taken.items():
                owner, _, _ = probe.rpartition(".")
                device = schematic[probe]
                if owner == device_path and device.model in NPN and device.nets[2] == f"{owner.replace('.', '_')}_{net}":
                    return vector(match.group(0), f"v({INSTANCE}.{fingers[0][0].nets[2]})")
            raise CheckError(f"deck probe {match.group(0)} names an inner net that no extracted device carries")

        if not line.lstrip().startswith("*"):
            line = PROBE.sub(device_probe, line)
            line = NODE.sub(node_probe, line)
        lines.extend(lets)
        lines.append(line)
    return "\n".join(lines) + "\n", names


def bench_body(deck):
    """The deck without its own models, cells and default parameters, which signoff's header gives."""
    kept = []
    for line in deck.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in (".lib", ".include", ".param", ".end"):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def restore(folder, names):
    """Puts the schematic's probe names back in every printed file of the run."""
    for path in Path(folder).glob("*.txt"):
        text = path.read_text()
        for original, name in sorted(names.items(), key=lambda item: -len(item[1])):
            text = re.sub(rf"\b{name}\b", lambda match: original, text)
        path.write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m sunweave.extracted DECK POST...", file=sys.stderr)
        return 2
    deck_path, post = Path(argv[0]), argv[1:]
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not os.environ.get("SIGNOFF_DIR") or not header or not netlist:
            raise CheckError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, as signoff sets them")
        try:
            deck = deck_path.read_text()
            cells = Path(netlist).read_text()
        except OSError as error:
            raise CheckError(f"cannot read the bench: {error}") from None
        lines = deck.splitlines()
        body = bench_body("\n".join(lines[1:]))
        subcircuits = read_subcircuits(cells, netlist)
        names = {}
        if is_extracted(subcircuits):
            schematic = flatten(read_subcircuits(_schematic_text(deck), "the deck's schematic"))
            extracted = flatten(subcircuits)
            body, names = rewrite(body, schematic, assign(schematic, extracted))
        run = folder / "run.sp"
        run.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}.end\n")
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    simulation = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(simulation.stdout + simulation.stderr)
    text = simulation.stdout + simulation.stderr
    failed = ERRORS.search(text)
    if simulation.returncode != 0 or failed:
        where = text[failed.start():].splitlines()[0].strip() if failed else f"status {simulation.returncode}"
        print(f"error: ngspice failed on {run}: {where}", file=sys.stderr)
        return 1
    restore(folder, names)
    return subprocess.run(post + [str(folder)]).returncode


def _schematic_text(deck):
    """The committed schematic netlists that the deck includes for a standalone run."""
    root = Path(os.environ.get("ROOT") or Path.cwd())
    texts = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = root / words[1][len("$ROOT/"):]
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise CheckError(f"cannot read the schematic {path}: {error}") from None
    if not texts:
        raise CheckError("the deck includes no $ROOT netlist, so its probes cannot be traced")
    return "\n".join(texts)


if __name__ == "__main__":
    sys.exit(main())
