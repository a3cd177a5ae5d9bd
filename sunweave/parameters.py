# --------------------------------------------------------------------------
# parameters.py
# Checked generator parameters
# --------------------------------------------------------------------------

import inspect
import math
import re

SUFFIXES = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}


class ParameterError(ValueError):
    pass


def number(name, value, minimum=None, maximum=None):
    """A length in um from a number or a string such as '80', '80u' or '130n'."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-z]*)\s*", value)
        if not match or match.group(2) not in SUFFIXES:
            raise ParameterError(f"{name} must be a length such as 0.13 or '130n', not {value!r}")
        value = float(match.group(1)) * SUFFIXES[match.group(2)]
    elif isinstance(value, (int, float)):
        value = float(value)
    else:
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    if minimum is not None and value < minimum - 1e-9:
        raise ParameterError(f"{name} must be at least {minimum:g} um, not {value:g} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ParameterError(f"{name} must be at most {maximum:g} um, not {value:g} um")
    return value


def whole(name, value, minimum=None):
    if isinstance(value, bool) or not isinstance(value, int):
        if isinstance(value, str) and re.fullmatch(r"\s*\d+\s*", value):
            value = int(value)
        elif isinstance(value, float) and value.is_integer():
            value = int(value)
        else:
            raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if minimum is not None and value < minimum:
        raise ParameterError(f"{name} must be at least {minimum}, not {value}")
    return value


def on_grid(name, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} {value:g} um is off the {grid * 1000:g} nm grid")
    return round(steps) * grid


def finger_width(name, width, fingers, grid, least, most, needs):
    """One finger of a device on grid between least and most, in whole 10 nm under 0.3 um."""
    finger = width / fingers
    steps = finger / grid
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} finger width {width:g}/{fingers} = {finger:.6g} um is off the "
                             f"{grid * 1000:g} nm grid")
    finger = round(steps) * grid
    if finger < 0.3 and round(finger / 0.01, 6) % 1:
        raise ParameterError(f"{name} finger width {finger:g} um is under 0.3 um and no multiple of 10 nm")
    if finger > most + 1e-9:
        raise ParameterError(f"{name} finger width {finger:g} um makes a device wider than the PCell's {most:g} um")
    if finger < least - 1e-9:
        raise ParameterError(f"{name} finger width {width:g}/{fingers} = {finger:g} um is below the {least:g} um "
                             f"that {needs}")
    return finger


def demo_keywords(function, demo, required=(), allowed=()):
    """The keyword parameters of function held in a demo table.

    The table must give every parameter that has no default and every key
    of required, and may hold besides them only the keys of allowed.
    """
    signature = inspect.signature(function).parameters
    names = list(signature)[1:]
    needed = [name for name in names if signature[name].default is inspect.Parameter.empty]
    faults = key_faults(demo, needed + list(required), names + list(allowed))
    if faults:
        raise ParameterError(f"demo parameters {faults}")
    return {name: demo[name] for name in names if name in demo}


def key_faults(table, needed, allowed, plural=True):
    """What a table lacks of the keys needed and holds besides the keys allowed, as words; empty if nothing."""
    missing = [key for key in needed if key not in table]
    unknown = [key for key in table if key not in allowed]
    give, hold = ("give", "hold") if plural else ("gives", "holds")
    faults = []
    if missing:
        faults.append(f"{give} no {', '.join(missing)}")
    if unknown:
        faults.append(f"{hold} unknown keys: {', '.join(unknown)}")
    return " and ".join(faults)
