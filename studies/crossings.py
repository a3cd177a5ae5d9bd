# --------------------------------------------------------------------------
# crossings.py
# Balun schematic at the corner crossings
# --------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from sunweave.checks.figures import WORD, CheckError
from sunweave.checks.op import HEADROOM
from sunweave.checks.sparam import FIGURES as SPARAM_FIGURES
from sunweave.study import ROOT, printed_figures, run

CONFIG  = "studies/crossings.toml"
LIMITS  = ("signoff/balun.limits.toml", "signoff/balun.toml")
BENCHES = ("sparam", "op")

OP_FIGURES = (("supply_ma",) + tuple(f"headroom_{device}_v" for device, _ in HEADROOM)
              + ("headroom_min_v", "tail_vce_v", "qref_vce_v"))
PRINTED    = {"sparam": SPARAM_FIGURES, "op": OP_FIGURES}

ROWS    = ("gain_p", "gain_n", "s11", "gain_error", "phase_error", "supply_current", "headroom", "tail_vce")
HOT_LOW = ("gain_p_hot_low", "gain_n_hot_low", "s11_hot_low", "tail_vce_hot_low", "headroom_hot_low")

# The hot low rows of the last signoff run, at the locked crossing
SIGNOFF_TABLE = "build/signoff/balun/spec/values.csv"
HOT_LOW_WHERE = "fast temp=85 vdd=1.14"

# label, corner, temperature in C, supply in V
CROSSINGS = [
    ("tt",                         "tt",         None, None),
    ("slow",                       "slow",       None, None),
    ("fast",                       "fast",       None, None),
    ("slow at -40 C",              "slow",       -40,  None),
    ("ss_rc_high",                 "ss_rc_high", None, None),
    ("ff_rc_low",                  "ff_rc_low",  None, None),
    ("ff_rc_low at 85 C, 1.14 V",  "ff_rc_low",  85,   1.14),
    ("fast at 85 C, 1.14 V",       "fast",       85,   1.14),
]
HOT_LOW_CROSSING = "fast at 85 C, 1.14 V"

# --------------------------------------------------------------------------
# Rows and limits
# --------------------------------------------------------------------------

def read_rows(paths, names):
    """The figure, bounds, unit and samples of each named row of the specification files."""
    found = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise CheckError(f"specification {path} cannot be read: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CheckError(f"specification {path} is no TOML file: {error}") from None
        for spec in data.get("spec", []):
            name = spec.get("name")
            if name not in names:
                continue
            if name in found:
                raise CheckError(f"specification {path} gives the row {name} a second time")
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if figure not in PRINTED.get(bench, ()):
                raise CheckError(f"specification {path} gives row {name} the figure {spec.get('figure')!r}, "
                                 f"which this study does not read")
            if "min" not in spec and "max" not in spec:
                raise CheckError(f"specification {path} gives row {name} no bound")
            found[name] = {"bench":   bench,
                           "figure":  figure,
                           "min":     spec.get("min"),
                           "max":     spec.get("max"),
                           "unit":    spec.get("unit", ""),
                           "samples": spec.get("samples", 0)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"no specification of {', '.join(map(str, paths))} holds the row {', '.join(missing)}")
    return {name: found[name] for name in names}


def bound(row):
    """The row's bounds in words."""
    words = []
    if row["min"] is not None:
        words.append(f"at least {row['min']:g} {row['unit']}")
    if row["max"] is not None:
        words.append(f"at most {row['max']:g} {row['unit']}")
    return " and ".join(words)


def shortfall(row, value):
    """How far a value lies past the row's bounds, or 0 where it meets them."""
    short = 0.0
    if row["min"] is not None and value < row["min"]:
        short = row["min"] - value
    if row["max"] is not None and value > row["max"]:
        short = value - row["max"]
    return short

# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

def where(corner, temperature, supply):
    """The where-part that signoff sim prints for one crossing."""
    text = corner
    if temperature is not None:
        text += f" temp={float(temperature)}"
    if supply is not None:
        text += f" vdd={float(supply)}"
    return text

# --------------------------------------------------------------------------
# Worst cases and judgement
# --------------------------------------------------------------------------

def least_headroom(op):
    """The devices with the least Vds less Vdsat, and that value, which must be the printed least."""
    value = min(op[f"headroom_{device}_v"] for device, _ in HEADROOM)
    if value != op["headroom_min_v"]:
        raise CheckError(f"the least device headroom {value} V is not the printed headroom_min_v "
                         f"{op['headroom_min_v']} V")
    return [device for device, _ in HEADROOM if op[f"headroom_{device}_v"] == value], value


def least_gain(sparam):
    """The outputs with the least gain, S21 or S31 or both, and that gain."""
    value = min(sparam["s21_min_db"], sparam["s31_min_db"])
    return [name for name, figure in (("S21", "s21_min_db"), ("S31", "s31_min_db")) if sparam[figure] == value], value


def judge(figures, rows):
    """Each row that a crossing's figures miss, with its value and shortfall."""
    misses = []
    for name, row in rows.items():
        value = figures[row["bench"]][row["figure"]]
        short = shortfall(row, value)
        if short > 0:
            misses.append((name, value, short))
    return misses


def verdict(misses, rows):
    if not misses:
        return "met"
    return "; ".join(f"{name} missed at {value:g} {rows[name]['unit']}, {short:.3g} {rows[name]['unit']} past "
                     f"{bound(rows[name])}" for name, value, short in misses)

# --------------------------------------------------------------------------
# Hot low rows of the last sign-off
# --------------------------------------------------------------------------

def hot_low_worst(path, rows):
    """The worst value of each hot low row at the locked crossing in the sign-off table."""
    try:
        with open(path, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError(f"signoff table {path} cannot be read: {error.strerror}; "
                         f"run signoff run signoff/balun.toml first") from None

    worst = {}
    for name, row in rows.items():
        values = []
        for entry in entries:
            place = entry.get("where") or ""
            if entry.get("row") == name and (place == HOT_LOW_WHERE or place.startswith(f"{HOT_LOW_WHERE} sample ")):
                word = entry.get("value") or ""
                if not WORD.fullmatch(word):
                    raise CheckError(f"signoff table {path} gives {name} as {word!r}, which is no number")
                values.append(float(word))
        expected = row["samples"] or 1
        if len(values) != expected:
            raise CheckError(f"signoff table {path} holds {len(values)} values of {name} at {HOT_LOW_WHERE}, "
                             f"not {expected}")
        worst[name] = min(values) if row["min"] is not None else max(values)
    return worst

# --------------------------------------------------------------------------
# One crossing
# --------------------------------------------------------------------------

def measure(label, corner, temperature, supply, work, cores):
    out = work / "_".join(str(part) for part in (corner, temperature, supply) if part is not None)
    command = f"signoff sim -j {cores} {CONFIG} {' '.join(BENCHES)} --schematic --corner {corner} --samples 0"
    if temperature is not None:
        command += f" --at temp={temperature}"
    if supply is not None:
        command += f" --at vdd={supply}"

    # signoff sim exits 1 when a row is missed, which is a result here.
    printed = run(f"{command} --out {out}", ROOT, accepted=(0, 1))
    place = where(corner, temperature, supply)
    return {"label": label, **{bench: printed_figures(printed, bench, place, PRINTED[bench]) for bench in BENCHES}}

# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def heading(device):
    return device.replace("_", " ") if "_" in device else device.upper()


def sparam_table(results):
    lines = ["| crossing | S11 | S21 | S31 | gain error | phase error | supply |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        sparam, op = result["sparam"], result["op"]
        lines.append(f"| {result['label']} | {sparam['s11_max_db']:.2f} dB | {sparam['s21_min_db']:.2f} dB "
                     f"| {sparam['s31_min_db']:.2f} dB | {sparam['gain_error_db']:.3f} dB "
                     f"| {sparam['phase_error_deg']:.2f} deg | {op['supply_ma']:.3f} mA |")
    return "\n".join(lines)


def headroom_table(results):
    devices = [device for device, _ in HEADROOM]
    lines = ["| crossing | " + " | ".join(heading(device) for device in devices) + " | tail Vce | QREF Vce |",
             "|---|" + "---|" * (len(devices) + 2)]
    for result in results:
        op = result["op"]
        lines.append(f"| {result['label']} | "
                     + " | ".join(f"{op[f'headroom_{device}_v'] * 1000:+.1f}" for device in devices)
                     + f" | {op['tail_vce_v']:.3f} | {op['qref_vce_v']:.3f} |")
    return "\n".join(lines)


def judgement_table(results, rows):
    lines = ["| crossing | least gain | least headroom | judgement |",
             "|---|---|---|---|"]
    for result in results:
        outputs, gain = least_gain(result["sparam"])
        devices, headroom = least_headroom(result["op"])
        misses = judge(result, rows)
        lines.append(f"| {result['label']} | {', '.join(outputs)} at {gain:.2f} dB "
                     f"| {', '.join(heading(device) for device in devices)} at {headroom * 1000:+.1f} mV "
                     f"| {verdict(misses, rows)} |")
    return "\n".join(lines)


def hot_low_table(worst, rows, result):
    lines = ["| row | samples | worst in the sign-off run | this run | bound |",
             "|---|---|---|---|---|"]
    for name, value in worst.items():
        row = rows[name]
        lines.append(f"| {name} | {row['samples'] or 1} | {value:g} {row['unit']} "
                     f"| {result[row['bench']][row['figure']]:g} {row['unit']} | {bound(row)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings", description="balun schematic at the corner crossings")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "crossings"), help="folder for the runs")
    parser.add_argument("--cores", type=int, default=4, help="cores for each signoff sim")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    if work.exists():
        print(f"error: {work} exists; remove it first, so that no result of an earlier commit is read", file=sys.stderr)
        return 2
    try:
        rows = read_rows([ROOT / path for path in LIMITS], ROWS)
        hot_rows = read_rows([ROOT / path for path in LIMITS], HOT_LOW)
        worst = hot_low_worst(ROOT / SIGNOFF_TABLE, hot_rows)
        commit = run("git rev-parse --short HEAD", ROOT).strip()
        work.mkdir(parents=True)
        run("make -s build/benches/sparam.spice build/benches/op.spice", ROOT)
        results = [measure(*crossing, work, arguments.cores) for crossing in CROSSINGS]
        hot_low = next(result for result in results if result["label"] == HOT_LOW_CROSSING)
        tables = [sparam_table(results), headroom_table(results), judgement_table(results, rows),
                  hot_low_table(worst, hot_rows, hot_low)]
    except (CheckError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"Balun crossings of commit {commit}, on the schematic, generated by studies/crossings.py")
    print()
    print("Band figures and supply current")
    print()
    print(tables[0])
    print()
    print("Vds less Vdsat of the stacked devices in mV, and tail Vce and QREF Vce in V")
    print()
    print(tables[1])
    print()
    print("Judgement against the rows " + ", ".join(ROWS))
    print()
    print(tables[2])
    print()
    print(f"Hot low rows at {HOT_LOW_WHERE}, worst of {SIGNOFF_TABLE} against this run's nominal figure")
    print()
    print(tables[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
