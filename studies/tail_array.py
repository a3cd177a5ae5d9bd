# --------------------------------------------------------------------------
# tail_array.py
# Emitter array arrangements over mismatch, after extraction
# --------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from sunweave.checks import mismatch
from sunweave.checks.figures import CheckError, read_demo, read_log_figures
from sunweave.kit import Kit
from sunweave.study import ROOT, run

DEMO  = "cells/emitter_array/demo.toml"
GDS   = "build/gds/emitter_array.gds"
SPEC  = "build/signoff/primitives.sim.emitters/spec"
MATCH = "emitter_match"
RATIO = 8

TAIL       = "cells/emitter_array/tail.toml"
TAIL_GDS   = "build/gds/emitter_tail.gds"
TAIL_SPEC  = "build/signoff/primitives.sim.tail/spec"
TAIL_SIGMA = re.compile(r"^tail tt mismatch: .*\bratio_deviation_pct=\S+?\(sigma ([-+.\deE]+)\)", re.MULTILINE)
CROSSINGS  = {"cold low": ("slow", -40, 1.14), "hot low": ("fast", 85, 1.14)}
CAPACITANCES = ("tail_capacitance_ff", "held_capacitance_ff", "bypassed_capacitance_ff")

# label, reference units, emitter resistor w and l in um
ARRANGEMENTS = [
    ("1:8 at 33 mV",    1, 2.0, 1.2),
    ("1:8 at 110 mV",   1, 2.0, 4.45),
    ("1:8 at 150 mV",   1, 2.0, 6.2),
    ("2:16 at 70 mV",   2, 2.0, 5.75),
    ("2:16 at 110 mV",  2, 2.0, 9.2),
    ("4:32 at 100 mV",  4, 1.0, 8.35),
]

# --------------------------------------------------------------------------
# One arrangement
# --------------------------------------------------------------------------

def set_units(demo, references, resistor_w, resistor_l):
    """Replaces the reference count and the emitter resistor size of a demo file."""
    text = demo.read_text()
    for key, value in (("references", references), ("resistor_w", resistor_w), ("resistor_l", resistor_l)):
        text, count = re.subn(rf"^{key}(\s*)=\s*\S+", rf"{key}\g<1>= {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise CheckError(f"{demo} holds {count} lines for {key}, not 1")
    demo.write_text(text)


def prepare(folder, references, resistor_w, resistor_l):
    """A copy of the committed project with the demo's units and resistors replaced."""
    folder.mkdir(parents=True)
    run(f"git -C {ROOT} archive HEAD | tar -x -C {folder}", folder)
    set_units(folder / DEMO, references, resistor_w, resistor_l)


def sigma_of(folder):
    """The emitter_match sigma that signoff wrote for the typical corner."""
    path = folder / SPEC / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row.get("row") == MATCH and (row.get("where") or "").startswith("tt,")]
    except OSError as error:
        raise CheckError(f"signoff table {path} cannot be read: {error.strerror}") from None
    if len(rows) != 1:
        raise CheckError(f"signoff table {path} holds {len(rows)} typical {MATCH} rows, not 1")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise CheckError(f"signoff table {path} gives {MATCH} as {rows[0]['value']!r}, which is no number") from None
    if not value > 0:
        raise CheckError(f"signoff table {path} gives {MATCH} as {value}, which is no sigma")
    return value


def printed_sigma(text):
    """The signed deviation sigma that signoff sim prints for the tail's samples."""
    found = TAIL_SIGMA.findall(text)
    if len(found) != 1:
        raise CheckError(f"signoff sim printed {len(found)} sigmas of the tail's ratio_deviation_pct, not 1")
    value = float(found[0])
    if not value > 0:
        raise CheckError(f"signoff sim printed a tail sigma of {found[0]}, which is no sigma")
    return value


def estimate_pct(references, resistor_w, resistor_l, drop, temperature):
    """The hand estimate of sunweave.checks.mismatch for one arrangement."""
    models = Kit().root / "libs.tech" / "ngspice" / "models"
    qarea = 100 * mismatch.read_qarea_sigma(models)
    resistor = mismatch.resistor_sigma_pct(models, resistor_w, resistor_l, temperature)
    return mismatch.emitter_sigma_pct(qarea, resistor, drop, temperature, references, RATIO)


def measure(label, references, resistor_w, resistor_l, work):
    folder = work / re.sub(r"\W+", "_", label).strip("_")
    prepare(folder, references, resistor_w, resistor_l)
    run(f"make -s {GDS} build/benches/emitters.spice", folder)

    layout = db.Layout()
    layout.read(str(folder / GDS))
    box = layout.top_cell().dbbox()

    # signoff sim exits 1 when a row is missed, which is a result here. The
    # figures are read from its tables and logs, which fail when a run did.
    run("signoff sim signoff/primitives.toml emitters --samples 30", folder, accepted=(0, 1))
    sigma = sigma_of(folder)
    typical = folder / SPEC / "emitters" / "tt" / "run.log"
    drop, temperature = mismatch.read_emitter_log(typical)

    run("signoff sim signoff/primitives.toml emitters --corner slow --at temp=-40 --at vdd=1.14 --samples 0",
        folder, accepted=(0, 1))
    cold = folder / SPEC / "emitters" / "slow_temp_-40.0_vdd_1.14" / "run.log"
    crossing = read_log_figures(cold, ("vce_tail_v", "vce_ref_v", "source_margin_v"))
    return {
        "arrangement":  label,
        "sigma_pct":    sigma,
        "estimate_pct": estimate_pct(references, resistor_w, resistor_l, drop, temperature),
        "v_re_mv":      drop * 1000,
        "vce_tail_v":   crossing["vce_tail_v"],
        "vce_ref_v":    crossing["vce_ref_v"],
        "margin_v":     crossing["source_margin_v"],
        "area_um2":     box.width() * box.height(),
    }


def measure_tail(work):
    """The balun tail cell as committed, over mismatch and at both low-supply crossings."""
    folder = work / "balun_tail"
    folder.mkdir(parents=True)
    run(f"git -C {ROOT} archive HEAD | tar -x -C {folder}", folder)
    run(f"make -s {TAIL_GDS} build/benches/tail.spice", folder)
    tail = read_demo(folder / TAIL, ("references",), ("resistor_w", "resistor_l"))

    layout = db.Layout()
    layout.read(str(folder / TAIL_GDS))
    box = layout.top_cell().dbbox()

    sigma = printed_sigma(run("signoff sim signoff/primitives.toml tail --samples 30", folder, accepted=(0, 1)))
    typical = folder / TAIL_SPEC / "tail" / "tt" / "run.log"
    drop, temperature = mismatch.read_emitter_log(typical)
    result = {
        "sigma_pct":    sigma,
        "estimate_pct": estimate_pct(tail["references"], tail["resistor_w"], tail["resistor_l"], drop, temperature),
        "v_re_mv":      drop * 1000,
        "area_um2":     box.width() * box.height(),
        "tt":           read_log_figures(typical, ("vce_tail_v",) + CAPACITANCES),
    }
    for name, (corner, temperature, supply) in CROSSINGS.items():
        out = f"build/study/{name.replace(' ', '_')}"
        run(f"signoff sim signoff/primitives.toml tail --corner {corner} --at temp={temperature} --at vdd={supply} "
            f"--samples 0 --out {out}", folder, accepted=(0, 1))
        log = folder / out / "spec" / "tail" / f"{corner}_temp_{float(temperature)}_vdd_{supply}" / "run.log"
        result[name] = read_log_figures(log, ("vce_tail_v", "vce_ref_v", "source_margin_v") + CAPACITANCES)
    return result


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def table(results):
    lines = ["| arrangement | signed sigma, tt | estimate | V_RE, tt | tail Vce, cold low | QREF Vce, cold low "
             "| follower margin, cold low | area |",
             "|---|---|---|---|---|---|---|---|"]
    for row in results:
        lines.append(f"| {row['arrangement']} | {row['sigma_pct']:.2f} % | {row['estimate_pct']:.2f} % "
                     f"| {row['v_re_mv']:.0f} mV "
                     f"| {row['vce_tail_v']:.3f} V | {row['vce_ref_v']:.3f} V | {row['margin_v']:.3f} V "
                     f"| {row['area_um2']:.0f} um2 |")
    return "\n".join(lines)


def tail_table(tail):
    lines = [f"Balun tail: signed sigma {tail['sigma_pct']:.2f} % at tt against an estimate of "
             f"{tail['estimate_pct']:.2f} %, V_RE {tail['v_re_mv']:.1f} mV at tt, area {tail['area_um2']:.1f} um2",
             "",
             "| point | tail Vce | QREF Vce | follower margin | C, base free | C, base held | C, base bypassed |",
             "|---|---|---|---|---|---|---|"]
    for name in ("tt", *CROSSINGS):
        row = tail[name]
        vce_ref = f"{row['vce_ref_v']:.3f} V" if "vce_ref_v" in row else ""
        margin = f"{row['source_margin_v']:.3f} V" if "source_margin_v" in row else ""
        lines.append(f"| {name} | {row['vce_tail_v']:.3f} V | {vce_ref} | {margin} "
                     + "".join(f"| {row[figure]:.1f} fF " for figure in CAPACITANCES) + "|")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tail_array", description="emitter array arrangements after extraction")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "tail_array"), help="folder for the copies")
    parser.add_argument("--jobs", type=int, default=2, help="arrangements run side by side")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    if work.exists():
        print(f"error: {work} exists; remove it first, so that no result of an earlier commit is read", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            tail = pool.submit(measure_tail, work)
            results = list(pool.map(lambda arrangement: measure(*arrangement, work), ARRANGEMENTS))
            tail = tail.result()
    except (CheckError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    commit = run("git rev-parse --short HEAD", ROOT).strip()
    print(f"Emitter array arrangements of commit {commit}, after extraction")
    print()
    print(table(results))
    print()
    print(tail_table(tail))
    return 0


if __name__ == "__main__":
    sys.exit(main())
