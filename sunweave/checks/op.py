# --------------------------------------------------------------------------
# op.py
# Balun supply current and headroom from the op bench
# --------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from sunweave.checks.figures import NUMBER, CheckError, post_script

# --------------------------------------------------------------------------
# Bench output names
# --------------------------------------------------------------------------

OP_FILE = "op.txt"

NMOS_DEVICES = ("xm1", "xm2", "xm7", "xm9", "xm7s", "xm9s",
                "xm6a", "xm6b", "xm6c", "xm6d", "xm8a", "xm8b", "xm8c", "xm8d",
                "xpair.xa1", "xpair.xb1", "xmirror.xmo1_1", "xmirror.xco1_1")
PMOS_DEVICES = ("xmp0", "xmpq", "xmpb", "xmpr1", "xmpr2", "xmpr3", "xmpr6", "xtail.xsource")
TAIL_OUTPUTS = 8

SUPPLY_CURRENT = "i(vdd)"
BIAS_CURRENT   = "i(vibias)"
TAIL_NODE      = "v(x1.t)"
QREF_COLLECTOR = "v(x1.qref)"
QREF_EMITTER   = "v(x1.xtail.eref1)"

# Headroom figures and their devices
HEADROOM = (
    ("m1",             "xm1"),
    ("m2",             "xm2"),
    ("m3",             "xpair.xa1"),
    ("m4",             "xpair.xb1"),
    ("m7",             "xm7"),
    ("m9",             "xm9"),
    ("m7s",            "xm7s"),
    ("m9s",            "xm9s"),
    ("m6",             "xm6a"),
    ("m8",             "xm8a"),
    ("mirror_out",     "xmirror.xmo1_1"),
    ("mirror_cascode", "xmirror.xco1_1"),
    ("mpq",            "xmpq"),
)

# Branches out of the balun's VDD net. Count each branch once, at the one
# device named for it, because the pair units carry the tail collector
# currents and would count them twice.
LOAD_DEVICES = ("xm1", "xm6a", "xm6b", "xm6c", "xm6d", "xm8a", "xm8b", "xm8c", "xm8d", "xm7", "xm9")

# Common-source devices of balun 2, whose current the M6 and M8 replica sets
SOURCE_DEVICES = ("xm6a", "xm6b", "xm6c", "xm6d", "xm8a", "xm8b", "xm8c", "xm8d")

MISMATCH_LIMIT = 0.01

NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)
LINE       = re.compile(r"\s*([^\s=]+)\s*=\s*([^\s=]+)\s*")


def device(name, parameter):
    model = "nsg13_lv_pmos" if name in PMOS_DEVICES else "nsg13_lv_nmos"
    return f"@n.x1.{name}.{model}[{parameter}]"


def collector_current(output):
    return f"@q.x1.xtail.xqout{output}.qnpn13g2[ic]"


def emitter(output):
    return f"v(x1.xtail.eout{output})"


def bench_names():
    """Every name that op.txt holds, in the bench's order."""
    names = [SUPPLY_CURRENT, BIAS_CURRENT]
    for name in NMOS_DEVICES + PMOS_DEVICES:
        names += [device(name, parameter) for parameter in ("ids", "vds", "vdss")]
    names += [collector_current(output) for output in range(1, TAIL_OUTPUTS + 1)]
    names.append(TAIL_NODE)
    names += [emitter(output) for output in range(1, TAIL_OUTPUTS + 1)]
    names += [QREF_COLLECTOR, QREF_EMITTER]
    return names


NAMES = bench_names()

BRANCHES = ([device(name, "ids") for name in LOAD_DEVICES + PMOS_DEVICES]
            + [collector_current(output) for output in range(1, TAIL_OUTPUTS + 1)])

FIGURES = (("supply_ma", "branch_sum_ma", "common_source_ma")
           + tuple(f"headroom_{figure}_v" for figure, _ in HEADROOM)
           + ("headroom_min_v", "tail_vce_v", "qref_vce_v"))


# --------------------------------------------------------------------------
# Bench output
# --------------------------------------------------------------------------

def read_value(name, word, path, line):
    if re.fullmatch(NUMBER, word):
        value = float(word)
        if math.isfinite(value):
            return value
    elif not NOT_FINITE.fullmatch(word):
        raise CheckError(f"{path} line {line} gives {name} as {word!r}, which is no number")
    raise CheckError(f"{path} line {line} gives {name} as {word!r}, which is not finite")


def read_op(path):
    """Every value of the op bench's print file, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path} cannot be read: it is not text") from None

    # Each line once, by a known name
    known = set(NAMES)
    values, first_line = {}, {}
    for line, text in enumerate(lines, 1):
        match = LINE.fullmatch(text)
        if not match:
            raise CheckError(f"{path} line {line} reads {text[:80]!r}, which is no 'name = number' line")
        name, word = match.groups()
        if name not in known:
            raise CheckError(f"{path} line {line} gives the unknown name {name}")
        if name in values:
            raise CheckError(f"{path} gives {name} twice, on lines {first_line[name]} and {line}")
        values[name] = read_value(name, word, path, line)
        first_line[name] = line

    # Every name present
    missing = [name for name in NAMES if name not in values]
    if missing:
        others = f" and {len(missing) - 1} other names" if len(missing) > 1 else ""
        raise CheckError(f"{path} has no line for {missing[0]}{others}")
    return values


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(values, source):
    """The operating-point figures of one complete set of bench values."""
    # A reversed reference lowers the supply figure and the branch sum alike,
    # so the reference current is held to its sense on its own.
    if not values[BIAS_CURRENT] > 0:
        raise CheckError(f"{source} gives {BIAS_CURRENT} as {values[BIAS_CURRENT]:.6e} A, where the reference "
                         f"current must flow into the IBIAS pin")

    # Supply and branch currents
    supply_ma = (-values[SUPPLY_CURRENT] + values[BIAS_CURRENT]) * 1e3
    branch_sum_ma = (values[BIAS_CURRENT] + sum(values[name] for name in BRANCHES)) * 1e3
    if not supply_ma > 0:
        raise CheckError(f"{source} gives a supply current of {supply_ma:.6e} mA, which is not positive "
                         f"({SUPPLY_CURRENT} {values[SUPPLY_CURRENT]:.6e} A, "
                         f"{BIAS_CURRENT} {values[BIAS_CURRENT]:.6e} A)")

    # Supply against the branch sum
    apart = abs(supply_ma - branch_sum_ma)
    if apart > MISMATCH_LIMIT * supply_ma:
        raise CheckError(f"{source} gives a supply current of {supply_ma:.6e} mA but a branch sum of "
                         f"{branch_sum_ma:.6e} mA, {apart / supply_ma * 100:.3g} % apart, "
                         f"more than {MISMATCH_LIMIT * 100:g} %")

    # Stack and tail headroom
    results = {"supply_ma": supply_ma, "branch_sum_ma": branch_sum_ma,
               "common_source_ma": sum(values[device(name, "ids")] for name in SOURCE_DEVICES) * 1e3}
    for figure, name in HEADROOM:
        results[f"headroom_{figure}_v"] = values[device(name, "vds")] - values[device(name, "vdss")]
    results["headroom_min_v"] = min(results[f"headroom_{figure}_v"] for figure, _ in HEADROOM)
    results["tail_vce_v"] = min(values[TAIL_NODE] - values[emitter(output)]
                                for output in range(1, TAIL_OUTPUTS + 1))
    results["qref_vce_v"] = values[QREF_COLLECTOR] - values[QREF_EMITTER]
    return results


def operating_point(folder):
    """The figures of the op bench's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"run folder {folder} is missing or is no folder")
    source = folder / OP_FILE
    return figures(read_op(source), source)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    return post_script("python3 -m sunweave.checks.op", "balun supply current and headroom from the op bench", OP_FILE,
                       operating_point, FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
