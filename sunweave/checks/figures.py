# --------------------------------------------------------------------------
# figures.py
# Bench logs, reports, layouts and kit files for checks
# --------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# ngspice prints every figure in exponent form, so a number cut short by a
# truncated log loses its exponent and is refused.
NUMBER = r"[-+]?\d\.\d+[eE][-+]\d+"
ERRORS = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", re.IGNORECASE | re.MULTILINE)


# wrdata writes every value in exponent form. A value in any plain form is
# read, and only a word that is no number or a value that is not finite is
# refused.
WORD       = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class CheckError(RuntimeError):
    pass


def read_gds(path):
    """A layout file as a klayout.db Layout; a missing or garbled file is refused."""
    if not Path(path).is_file():
        raise CheckError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"layout {path} cannot be read: {str(error).splitlines()[0]}") from None
    return layout


def read_log_text(path):
    """The text of one bench log that reports no ngspice error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"bench log {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"bench log {path} is not text") from None
    failed = ERRORS.search(text)
    if failed:
        line = text[failed.start():].splitlines()[0].strip()
        raise CheckError(f"bench log {path} reports an ngspice error: {line[:80]}")
    return text


def read_log_figures(path, names, text=None):
    """Figures printed once each as 'name = number' in one bench log."""
    text = read_log_text(path) if text is None else text
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if not lines:
            raise CheckError(f"bench log {path} has no figure {name}")
        if len(lines) > 1:
            raise CheckError(f"bench log {path} gives {name} {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise CheckError(f"bench log {path} gives {name} as {lines[0]!r}, which is no complete number")
        figures[name] = float(lines[0])
    return figures


def read_word(word, path, line):
    if WORD.fullmatch(word):
        value = float(word)
        if math.isfinite(value):
            return value
    elif not NOT_FINITE.fullmatch(word):
        raise CheckError(f"{path} line {line} holds {word!r}, which is no number")
    raise CheckError(f"{path} line {line} holds {word!r}, which is not finite")


def read_wrdata(path, columns):
    """The rows of one wrdata file as line numbers and values, each row of the given width."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path} cannot be read: it is not text") from None

    rows = []
    for line, text in enumerate(lines, 1):
        words = text.split()
        if not words:
            continue
        if len(words) != columns:
            raise CheckError(f"{path} line {line} holds {len(words)} columns, not {columns}")
        rows.append((line, [read_word(word, path, line) for word in words]))
    return rows


def read_report_figure(path, figure):
    """One positive figure of a signoff report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"signoff report {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"signoff report {path} is not JSON: it is not text") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"signoff report {path} is not JSON: {error.msg} at line {error.lineno}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or figure not in figures:
        raise CheckError(f"signoff report {path} has no figure {figure}")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"signoff report {path} gives {figure} as {value!r}, which is no positive number")
    return float(value)


def read_kit_file(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"kit model file {path} cannot be read: {error.strerror}") from None


def read_subcircuit_text(path, name):
    """The one .subckt block of a kit model file with this name."""
    text = read_kit_file(path)
    blocks = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(blocks) != 1:
        raise CheckError(f"kit model file {path} has {len(blocks)} subcircuits {name}, not 1")
    return blocks[0]


def read_demo(path, counts=(), sizes=()):
    """Counts and sizes in um of one demo file."""
    try:
        with open(path, "rb") as handle:
            demo = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"demo parameters {path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"demo parameters {path} are not TOML: {error}") from None
    values = {}
    for name in counts:
        value = demo.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CheckError(f"demo parameters {path} give {name} as {value!r}, which is no count")
        values[name] = value
    for name in sizes:
        value = demo.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise CheckError(f"demo parameters {path} give {name} as {value!r}, which is no size in um")
        values[name] = float(value)
    return values


# --------------------------------------------------------------------------
# Bench post scripts
# --------------------------------------------------------------------------

# argparse prints its usage as a second line and exits with 2, so its
# errors are raised as check errors instead.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def post_script(prog, description, bench_file, measure, names, argv=None):
    """Runs a bench post script on one run folder; prints its figures and returns the exit code."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("folder", nargs="?", help=f"run folder holding {bench_file}, by default $SIGNOFF_DIR")
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CheckError("no run folder is given and SIGNOFF_DIR is not set")
        results = measure(folder)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {results[name]:.6e}")
    return 0
