# --------------------------------------------------------------------------
# study.py
# Shared steps of the balun studies
# --------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sunweave.checks.figures import CheckError

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = "balun/balun.spice"
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
NAME    = re.compile(r"\w+")
SPEC    = "build/signoff/balun.sim.{bench}/spec"

# --------------------------------------------------------------------------
# Commands
# --------------------------------------------------------------------------

def run(command, folder, accepted=(0,)):
    result = subprocess.run(command, cwd=folder, shell=True, capture_output=True, text=True)
    if result.returncode not in accepted:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:]
        raise CheckError(f"{command.split()[0]} failed in {folder}: {tail[0] if tail else 'no output'}")
    return result.stdout

# --------------------------------------------------------------------------
# Netlist edits
# --------------------------------------------------------------------------

def instance_names(lines):
    return [line.split()[0].upper() if line.strip() and not line.startswith(("*", ".")) else None for line in lines]


def instance_lines(text, wanted):
    """The one line of each wanted instance of the netlist."""
    lines = text.splitlines()
    names = instance_names(lines)
    for name in wanted:
        if names.count(name) != 1:
            raise CheckError(f"{NETLIST} holds {names.count(name)} instances named {name}, not 1")
    return {name: lines[names.index(name)] for name in wanted}


def edit(text, replaced, dropped):
    """The netlist with the attempt's instance lines replaced and dropped."""
    instance_lines(text, list(replaced) + list(dropped))
    lines = text.splitlines()
    names = instance_names(lines)
    kept = []
    for line, name in zip(lines, names):
        if name in dropped:
            continue
        kept.append(replaced.get(name, line))
    return "\n".join(kept) + "\n"

# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

def printed_figures(text, bench, place, names):
    """The named figures of the one line that signoff sim printed for a bench at a place."""
    heads = [line.partition(": ") for line in text.splitlines() if line.startswith(f"{bench} ")]
    bodies = [body for head, colon, body in heads if colon and head == f"{bench} {place}"]
    if len(bodies) != 1:
        raise CheckError(f"signoff sim printed {len(bodies)} {bench} lines at {place}, not 1")

    # signoff sim parts the pairs with a comma and one space, so a pair
    # with other spacing is refused rather than trimmed.
    figures = {}
    for item in bodies[0].split(", "):
        name, equals, word = item.partition("=")
        if not equals or not NAME.fullmatch(name):
            raise CheckError(f"signoff sim printed {item!r} on the {bench} line at {place}, "
                             f"which is no 'name=number' pair")
        if name in figures:
            raise CheckError(f"signoff sim printed {name} twice on the {bench} line at {place}")
        if not re.fullmatch(NUMBER, word):
            raise CheckError(f"signoff sim printed {name} as {word!r} on the {bench} line at {place}, "
                             f"which is no number")
        figures[name] = float(word)

    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"signoff sim printed no {', '.join(missing)} on the {bench} line at {place}")
    return {name: figures[name] for name in names}

def printed_range(text, bench, place, name):
    """The least and greatest value of one figure on the mismatch line that signoff sim printed at a place."""
    heads = [line.partition(": ") for line in text.splitlines() if line.startswith(f"{bench} ")]
    bodies = [body for head, colon, body in heads if colon and head == f"{bench} {place} mismatch"]
    if len(bodies) != 1:
        raise CheckError(f"signoff sim printed {len(bodies)} {bench} mismatch lines at {place}, not 1")
    found = re.findall(rf"(?:^|, ){name}=({NUMBER})\.\.({NUMBER})\(sigma {NUMBER}\)(?=, |$)", bodies[0])
    if len(found) != 1:
        raise CheckError(f"signoff sim printed {len(found)} ranges of {name} on the {bench} mismatch line at {place}, "
                         f"not 1")
    low, high = (float(value) for value in found[0])
    if low > high:
        raise CheckError(f"signoff sim printed a {name} range from {low} down to {high} at {place}")
    return low, high

# --------------------------------------------------------------------------
# Sign-off tables
# --------------------------------------------------------------------------

def table_values(folder, bench, keep, about):
    """The numbers that signoff wrote for one bench, of the table rows that keep accepts."""
    path = folder / SPEC.format(bench=bench) / "values.csv"
    try:
        with open(path, newline="") as handle:
            values = [row["value"] for row in csv.DictReader(handle) if keep(row)]
    except OSError as error:
        raise CheckError(f"signoff table {path} cannot be read: {error.strerror}") from None
    try:
        return path, [float(value) for value in values]
    except ValueError:
        raise CheckError(f"signoff table {path} holds a value of {about} that is no number") from None


def worst(folder, bench, rows, pick):
    """The least or greatest value that signoff wrote for some rows of one bench."""
    path, values = table_values(folder, bench, lambda row: row.get("row") in rows, ", ".join(rows))
    if not values:
        raise CheckError(f"signoff table {path} holds no value of {', '.join(rows)}")
    return pick(values)


def at_corner(folder, bench, row, corner):
    """The one value that signoff wrote for a row at a corner without samples."""
    path, values = table_values(folder, bench, lambda entry: entry.get("row") == row and entry.get("where") == corner,
                                row)
    if len(values) != 1:
        raise CheckError(f"signoff table {path} holds {len(values)} values of {row} at {corner}, not 1")
    return values[0]

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def copy_attempt(label, replaced, dropped, benches, work, change=None):
    """A copy of the committed project with the attempt's netlist and the benches built; returns its folder.

    change, when given, takes the copy's folder and the edited netlist text
    and returns the text to write.
    """
    folder = work / f"attempt_{label}"
    folder.mkdir(parents=True)
    run(f"git -C {ROOT} archive HEAD | tar -x -C {folder}", folder)
    netlist = folder / NETLIST
    text = edit(netlist.read_text(), replaced, dropped)
    netlist.write_text(change(folder, text) if change else text)
    run("make -s " + " ".join(f"build/benches/{bench}.spice" for bench in benches), folder)
    return folder


def run_attempts(argv, prog, description, attempts, measure, title):
    """Measures each attempt in a copy of its own and prints the title and their list; returns the results or None."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / prog), help="folder for the copies")
    parser.add_argument("--jobs", type=int, default=1, help="attempts run side by side")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    if work.exists():
        print(f"error: {work} exists; remove it first, so that no result of an earlier commit is read", file=sys.stderr)
        return None

    # Name the commit before the attempts run. Each copy is archived from
    # HEAD when its attempt starts, so commit nothing until the run ends.
    commit = run("git rev-parse --short HEAD", ROOT).strip()
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda attempt: measure(*attempt, work), attempts))
    except (CheckError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return None
    print(f"{title} of commit {commit}, on the schematic")
    print()
    named = {}
    for row in results:
        named.setdefault(row["attempt"], row["about"])
    for attempt, about in named.items():
        print(f"{attempt}: {about}")
    print()
    return results
