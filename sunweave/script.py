# --------------------------------------------------------------------------
# script.py
# Running demo layout scripts under klayout
# --------------------------------------------------------------------------

import os
import sys
import tomllib
from pathlib import Path

from sunweave.kit import Kit, KitError
from sunweave.draw import DrawError
from sunweave.parameters import ParameterError
from sunweave.pattern import PatternError

ERRORS = (KitError, DrawError, ParameterError, PatternError, OSError, tomllib.TOMLDecodeError)


def fail(message):
    sys.stderr.write(f"error: {message}\n")
    sys.exit(1)


def read_demo(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        fail(f"demo parameters {path} are missing")
    except tomllib.TOMLDecodeError as error:
        fail(f"demo parameters {path} cannot be read: {error}")


def write_layout(build, variables):
    """Builds one top cell from its demo parameters and writes it whole or not at all."""
    output = variables.get("output")
    demo = variables.get("demo")
    if not output or not demo:
        fail("give -rd demo=PARAMETERS.toml -rd output=CELL.gds")
    partial = Path(f"{output}.partial")
    try:
        kit = Kit(variables.get("kit") or "ihp-sg13g2")
        layout = kit.new_layout()
        top = build(kit, layout, read_demo(demo))
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(partial), options_for(layout))
        os.replace(partial, output)
    except ERRORS as error:
        partial.unlink(missing_ok=True)
        fail(str(error))
    except Exception:
        partial.unlink(missing_ok=True)
        raise
    print(f"{output}: {top.name}")


def options_for(layout):
    import klayout.db as db
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return options


def write_text(path, text):
    partial = Path(f"{path}.partial")
    partial.write_text(text)
    os.replace(partial, path)
