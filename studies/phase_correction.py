# --------------------------------------------------------------------------
# phase_correction.py
# Equation 3 against the simulated balun phase error
# --------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from sunweave import phase
from sunweave.checks import psrr_path
from sunweave.checks import sparam as sparam_check
from sunweave.checks.figures import CheckError, read_log_figures, read_wrdata
from sunweave.kit import Kit, KitError
from sunweave.study import NETLIST, ROOT, copy_attempt, edit, instance_lines, run, run_attempts

# --------------------------------------------------------------------------
# Probes, points and limits
# --------------------------------------------------------------------------

# I1 to I4 of the paper's equation 2 are the drain currents of M7, M8, M9
# and M6. Each group's drains move onto a node of their own behind a 0 V
# source, so that the ac analysis reads the group's whole drain current.
PROBES = (
    ("1", ("XM7",)),
    ("2", ("XM8A", "XM8B", "XM8C", "XM8D")),
    ("3", ("XM9",)),
    ("4", ("XM6A", "XM6B", "XM6C", "XM6D")),
)
M6 = ("XM6A", "XM6B", "XM6C", "XM6D")
M8 = ("XM8A", "XM8B", "XM8C", "XM8D")

POINTS = [
    ("balanced",  "the committed design",                                              ()),
    ("m8_wide",   "M8A to M8D widened by half to 51 um each, the first planted fault", M8),
    ("both_wide", "M6A to M6D and M8A to M8D widened by half, both units alike",        M6 + M8),
]
WIDENING    = 1.5
AGREEMENT   = 0.10
CONSISTENCY = 0.01

# The tail node's capacitance after extraction with the base line bypassed
# by 2 pF, at tt (study Emitter array arrangements and the balun tail,
# section 3).
TAIL_CAPACITANCE = 40.2e-15
PAIR_UNITS       = 16
SOURCE_UNITS     = 4

SPARAM_LINE   = "wrdata sparam.txt s_1_1 s_2_1 s_3_1 s_1_2 s_2_2 s_3_2 s_1_3 s_2_3 s_3_3"
CURRENTS_FILE = "currents.txt"
OPERATING     = "phase_op.txt"
RUN           = "build/signoff/balun.sim.sparam/spec/sparam/tt"

OPERATING_VALUES = ("pair_gm", "pair_gds", "pair_cgs", "pair_cgsol",
                    "source_a_gm", "source_a_gds", "source_b_gm", "source_b_gds",
                    "gate_a_gm", "gate_a_gmb", "gate_a_gds", "gate_b_gm", "gate_b_gmb", "gate_b_gds")

DECK_LINES = f"""ac lin 11 0.95e9 1.45e9
wrdata {CURRENTS_FILE} i(v.x1.vprobe1) i(v.x1.vprobe2) i(v.x1.vprobe3) i(v.x1.vprobe4)
op
let pair_gm = @n.x1.xpair.xa1.nsg13_lv_nmos[gm]
let pair_gds = @n.x1.xpair.xa1.nsg13_lv_nmos[gds]
let pair_cgs = @n.x1.xpair.xa1.nsg13_lv_nmos[cgs]
let pair_cgsol = @n.x1.xpair.xa1.nsg13_lv_nmos[cgsol]
let source_a_gm = @n.x1.xm6a.nsg13_lv_nmos[gm]
let source_a_gds = @n.x1.xm6a.nsg13_lv_nmos[gds]
let source_b_gm = @n.x1.xm8a.nsg13_lv_nmos[gm]
let source_b_gds = @n.x1.xm8a.nsg13_lv_nmos[gds]
let gate_a_gm = @n.x1.xm7.nsg13_lv_nmos[gm]
let gate_a_gmb = @n.x1.xm7.nsg13_lv_nmos[gmb]
let gate_a_gds = @n.x1.xm7.nsg13_lv_nmos[gds]
let gate_b_gm = @n.x1.xm9.nsg13_lv_nmos[gm]
let gate_b_gmb = @n.x1.xm9.nsg13_lv_nmos[gmb]
let gate_b_gds = @n.x1.xm9.nsg13_lv_nmos[gds]
print {' '.join(OPERATING_VALUES)} > {OPERATING}
"""

WIDTH = re.compile(r"\bw=([\d.]+)u\b")


# --------------------------------------------------------------------------
# Netlist and deck edits
# --------------------------------------------------------------------------

def probed(text, widened=()):
    """The balun netlist with the four drain probes, and the listed instances widened."""
    lines = instance_lines(text, [name for _, group in PROBES for name in group] + list(widened))

    replaced = {}
    for label, group in PROBES:
        nets = {lines[name].split()[1] for name in group}
        if len(nets) != 1:
            raise CheckError(f"{NETLIST} gives the probe group {', '.join(group)} the drains {', '.join(sorted(nets))}")
        drain = nets.pop()
        for name in group:
            words = lines[name].split()
            words[1] = f"PROBE{label}"
            replaced[name] = " ".join(words)
        replaced[group[0]] += f"\nVPROBE{label} {drain} PROBE{label} 0"

    for name in widened:
        line = replaced.get(name, lines[name])
        widths = WIDTH.findall(line)
        if len(widths) != 1:
            raise CheckError(f"{NETLIST} gives {name} {len(widths)} widths, not 1")
        replaced[name] = WIDTH.sub(f"w={float(widths[0]) * WIDENING:g}u", line)
    return edit(text, replaced, ())


def probed_deck(text):
    """The sparam deck with the ac analysis of the probes and the operating point after its sweep."""
    if text.count(SPARAM_LINE + "\n") != 1:
        raise CheckError(f"the sparam deck holds {text.count(SPARAM_LINE + chr(10))} lines {SPARAM_LINE!r}, not 1")
    return text.replace(SPARAM_LINE + "\n", SPARAM_LINE + "\n" + DECK_LINES)


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------

def read_currents(path):
    """Band frequencies and the four drain currents at each."""
    frequencies, currents = [], []
    for line, values in read_wrdata(path, 3 * len(PROBES)):
        for index in range(1, len(PROBES)):
            if values[3 * index] != values[0]:
                raise CheckError(f"{path} line {line} gives the frequency of I{index + 1} as {values[3 * index]:.12g} Hz, "
                                 f"but that of I1 as {values[0]:.12g} Hz")
        frequencies.append(values[0])
        currents.append([complex(values[3 * index + 1], values[3 * index + 2]) for index in range(len(PROBES))])
    frequencies = np.array(frequencies)
    if len(frequencies) != sparam_check.BAND_POINTS or np.max(abs(frequencies - sparam_check.band())) > \
            sparam_check.TOLERANCE_HZ:
        raise CheckError(f"{path} does not hold the {sparam_check.BAND_POINTS} band points from 0.95 to 1.45 GHz")
    currents = np.array(currents)
    if np.any(currents == 0):
        raise CheckError(f"{path} gives a drain current of zero, so a probe carries nothing")
    return frequencies, currents


def current_phase_error(currents):
    """The same from the drain currents, OUTN holding I1 and I2 and OUTP I3 and I4."""
    i1, i2, i3, i4 = currents.T
    return 180 - np.degrees(abs(np.angle((i3 + i4) / (i1 + i2))))


def analyse(folder, values):
    """Equation 3 from the extracted parameters at each band point, beside the simulated phase error."""
    folder = Path(folder)
    frequencies, s = sparam_check.read_sparam(folder / sparam_check.SPARAM_FILE)
    sparam_check.check_network(frequencies, s, folder / sparam_check.SPARAM_FILE)
    _, currents = read_currents(folder / CURRENTS_FILE)
    operating = read_log_figures(folder / OPERATING, OPERATING_VALUES)

    # The probes must carry the whole output current, so the phase error of
    # the currents equals that of the S-parameters.
    simulated = sparam_check.phase_errors_deg(s)
    from_currents = current_phase_error(currents)
    apart = np.max(abs(simulated - from_currents))
    if apart > CONSISTENCY:
        raise CheckError(f"{folder} gives a phase error from the drain currents {apart:.4f} deg away from the "
                         f"S-parameters', more than {CONSISTENCY} deg")

    rows = []
    for frequency, point_currents, point_simulated in zip(frequencies, currents, simulated):
        row = {"frequency_hz": frequency, "simulated_deg": float(point_simulated)}
        for method in ("fit", "unit_a", "unit_b"):
            extracted = phase.extract(*point_currents, method=method)
            row[method] = extracted
            row[f"{method}_deg"] = abs(phase.phase_error_deg(extracted.gain_a, extracted.gain_b,
                                                             extracted.alpha_deg, extracted.beta_deg))
        row.update(equation_gains(frequency, operating, values))
        rows.append(row)
    return rows


def equation_gains(frequency, operating, values):
    """G_A by equation 4 and G_B of each unit by equation 5, as printed and with the coupler."""
    gm = PAIR_UNITS * operating["pair_gm"]
    ro = 1 / (PAIR_UNITS * operating["pair_gds"])
    cgs = PAIR_UNITS * (operating["pair_cgs"] + operating["pair_cgsol"])
    tail = 1 / complex(0, 2 * math.pi * frequency * TAIL_CAPACITANCE)
    gains = {"gain_a_equation": phase.gain_error_a(gm, ro, cgs, values["XRLB3"], tail, frequency)}
    for unit in ("a", "b"):
        source_gm = SOURCE_UNITS * operating[f"source_{unit}_gm"]
        source_ro = 1 / (SOURCE_UNITS * operating[f"source_{unit}_gds"])
        gate_ro = 1 / operating[f"gate_{unit}_gds"]
        gains[f"gain_b_{unit}_printed"] = phase.gain_error_b(source_gm, source_ro, operating[f"gate_{unit}_gm"],
                                                             gate_ro, values["XRLP"])
        gain, beta = phase.gain_error_b_coupled(source_gm, operating[f"gate_{unit}_gm"],
                                                operating[f"gate_{unit}_gmb"], values["XCCA"], frequency)
        gains[f"gain_b_{unit}_coupled"], gains[f"beta_{unit}_coupled_deg"] = gain, beta
    return gains


def agreement(rows, method="fit"):
    """(predicted, simulated, relative difference) at the band point of the largest simulated phase error."""
    worst = max(rows, key=lambda row: row["simulated_deg"])
    predicted, simulated = worst[f"{method}_deg"], worst["simulated_deg"]
    if not simulated > 0:
        raise CheckError(f"the simulated phase error is {simulated} deg at its largest, so no ratio is formed")
    return predicted, simulated, abs(predicted - simulated) / simulated


# --------------------------------------------------------------------------
# One point
# --------------------------------------------------------------------------

def measure(label, about, widened, work, values):
    folder = copy_attempt(label, {}, (), ("sparam",), work)
    netlist = folder / NETLIST
    netlist.write_text(probed(netlist.read_text(), widened))
    deck = folder / "build/benches/sparam.spice"
    deck.write_text(probed_deck(deck.read_text()))

    # signoff sim exits 1 when a row is missed, which is a result here.
    run("signoff sim signoff/balun.toml sparam --schematic --corner tt --samples 0 "
        "--out build/signoff/balun.sim.sparam", folder, accepted=(0, 1))
    return {"attempt": label, "about": about, "rows": analyse(folder / RUN, values)}


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def band_table(result):
    lines = ["| frequency | G_A | alpha | G_B | beta | equation 3, fit | unit A | unit B | simulated |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in result["rows"]:
        fit = row["fit"]
        lines.append(f"| {row['frequency_hz'] / 1e9:.2f} GHz | {fit.gain_a:+.4f} | {fit.alpha_deg:+.2f} deg "
                     f"| {fit.gain_b:+.4f} | {fit.beta_deg:+.2f} deg | {row['fit_deg']:.3f} deg "
                     f"| {row['unit_a_deg']:.3f} deg | {row['unit_b_deg']:.3f} deg | {row['simulated_deg']:.3f} deg |")
    return "\n".join(lines)


def gain_table(result):
    lines = ["| frequency | G_A extracted | G_A equation 4 | G_B unit A, B extracted | equation 5 printed, A, B "
             "| with coupler, A, B |",
             "|---|---|---|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['frequency_hz'] / 1e9:.2f} GHz | {row['unit_a'].gain_a:+.4f} "
                     f"| {row['gain_a_equation']:+.4f} | {row['unit_a'].gain_b:+.3f}, {row['unit_b'].gain_b:+.3f} "
                     f"| {row['gain_b_a_printed']:+.3f}, {row['gain_b_b_printed']:+.3f} "
                     f"| {row['gain_b_a_coupled']:+.3f}, {row['gain_b_b_coupled']:+.3f} |")
    return "\n".join(lines)


def verdict(apart):
    return "agrees" if apart <= AGREEMENT else "misses"


def summary_table(results):
    lines = [f"| point | largest simulated | equation 3, fit, there | apart | within {AGREEMENT * 100:g} % "
             "| unit A apart | unit B apart |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        predicted, simulated, apart = agreement(result["rows"])
        unit_a = agreement(result["rows"], "unit_a")[2]
        unit_b = agreement(result["rows"], "unit_b")[2]
        lines.append(f"| {result['attempt']} | {simulated:.3f} deg | {predicted:.3f} deg | {apart * 100:.1f} % "
                     f"| {verdict(apart)} | {unit_a * 100:.1f} % | {unit_b * 100:.1f} % |")
    return "\n".join(lines)


def main(argv=None):
    try:
        values = psrr_path.passives(ROOT / NETLIST, Kit().root)
    except (CheckError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    results = run_attempts(argv, "phase_correction", "equation 3 against the balun schematic", POINTS,
                           lambda label, about, widened, work: measure(label, about, widened, work, values),
                           "Phase correction points")
    if results is None:
        return 2
    print(summary_table(results))
    for result in results:
        print()
        print(f"{result['attempt']}")
        print()
        print(band_table(result))
        print()
        print(gain_table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
