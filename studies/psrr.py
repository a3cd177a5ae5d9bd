# --------------------------------------------------------------------------
# psrr.py
# Balun supply rejection attempts on the M2 gate line
# --------------------------------------------------------------------------

import re
import sys

from sunweave.checks.figures import CheckError
from sunweave.study import NUMBER, copy_attempt, printed_figures, run, run_attempts

CORNERS = ("tt", "slow", "fast")
FIGURES = ("psrr_db", "psrr_p_db", "psrr_n_db", "sink_sensitivity_pct_per_v", "psrr_sweep_min_db",
           "psrr_sweep_worst_mhz")

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

# Each attempt lists the instance lines that replace those of the committed
# netlist, the instances that it drops and the net of the M2 gate, which the
# psrr bench probes. The committed design is the last attempt and has no
# changes.

ATTEMPTS = [
    ("1", "M2 on the gate line GB with no filter, as in study Balun sizing",
     {"XM2": "XM2 S1 GB VSS VSS sg13_lv_nmos w=182u l=0.5u ng=26 m=1"}, ("XRM2", "XCM2"), "gb"),
    ("2", "RM2 of rppd 0.5/72.71 um and CM2 of 8 cap_cmim units",
     {"XRM2": "XRM2 GB GM2 VSS rppd w=0.5u l=72.71u m=1 b=0",
      "XCM2": "XCM2 GM2 VSS cap_cmim w=25.765u l=25.765u m=8"}, (), "gm2"),
    ("3", "RM2 of rppd 0.5/145.69 um and CM2 of 2 cap_cmim units, as committed", {}, (), "gm2"),
]
PROBE = "let sink_gate = v(x1.gm2)"
DECK  = "build/benches/psrr.spice"

# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

def sample_range(text, bench, corner, name):
    """(least, greatest) of one figure over the samples that signoff sim ran at a corner."""
    lines = re.findall(rf"^{bench} {corner} mismatch: (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise CheckError(f"signoff sim printed {len(lines)} sample lines for {bench} at {corner}, not 1")
    found = re.findall(rf"(?:^|, ){name}=({NUMBER})\.\.({NUMBER})\(sigma {NUMBER}\)", lines[0])
    if len(found) != 1:
        raise CheckError(f"signoff sim printed no sample range of {name} for {bench} at {corner}")
    low, high = (float(value) for value in found[0])
    if low > high:
        raise CheckError(f"signoff sim printed a range of {name} from {low} to {high} at {corner}")
    return low, high


def slow_gain(text):
    """Least S21 or S31 over the samples at slow."""
    return min(sample_range(text, "sparam", "slow", name)[0] for name in ("s21_min_db", "s31_min_db"))


def worst_s11(text):
    """Greatest S11 over the three corners."""
    return max(printed_figures(text, "sparam", corner, ("s11_max_db",))["s11_max_db"] for corner in CORNERS)


# --------------------------------------------------------------------------
# One attempt
# --------------------------------------------------------------------------

def probe(text, gate):
    """The psrr deck with the M2 gate probed on one net."""
    if text.count(PROBE) != 1:
        raise CheckError(f"the psrr deck holds {text.count(PROBE)} lines {PROBE!r}, not 1")
    return text.replace(PROBE, f"let sink_gate = v(x1.{gate})")


def measure(label, about, replaced, dropped, gate, work):
    folder = copy_attempt(label, replaced, dropped, ("sparam", "psrr"), work)
    deck = folder / DECK
    deck.write_text(probe(deck.read_text(), gate))

    # signoff sim exits 1 when a row is missed, which is a result here. The
    # stretch sweep row is missed in every attempt.
    psrr = run("signoff sim signoff/balun.toml psrr --schematic --out build/signoff/balun.sim.psrr", folder,
               accepted=(0, 1))
    sparam = run("signoff sim signoff/balun.toml sparam --schematic --out build/signoff/balun.sim.sparam", folder,
                 accepted=(0, 1))
    result = {"attempt": label, "about": about,
              "corners": {corner: printed_figures(psrr, "psrr", corner, FIGURES) for corner in CORNERS},
              "psrr_samples_db": sample_range(psrr, "psrr", "tt", "psrr_db")}
    result["gain_slow_samples_db"] = slow_gain(sparam)
    result["s11_db"] = worst_s11(sparam)
    return result


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def corner_table(results):
    lines = ["| attempt | corner | psrr_db | psrr_p_db | psrr_n_db | M2 sink sensitivity | least over 1 to 100 MHz |",
             "|---|---|---|---|---|---|---|"]
    for row in results:
        for corner in CORNERS:
            figures = row["corners"][corner]
            lines.append(f"| {row['attempt']} | {corner} | {figures['psrr_db']:.1f} dB | {figures['psrr_p_db']:.1f} dB "
                         f"| {figures['psrr_n_db']:.1f} dB | {figures['sink_sensitivity_pct_per_v']:.1f} %/V "
                         f"| {figures['psrr_sweep_min_db']:.1f} dB at {figures['psrr_sweep_worst_mhz']:.0f} MHz |")
    return "\n".join(lines)


def sample_table(results):
    lines = ["| attempt | psrr_db over 30 samples at tt | worst of 30 S21, S31 at slow | S11 at the corners |",
             "|---|---|---|---|"]
    for row in results:
        low, high = row["psrr_samples_db"]
        lines.append(f"| {row['attempt']} | {low:.1f} to {high:.1f} dB | {row['gain_slow_samples_db']:.2f} dB "
                     f"| {row['s11_db']:.1f} dB |")
    return "\n".join(lines)


def main(argv=None):
    results = run_attempts(argv, "psrr", "balun supply rejection attempts on the schematic", ATTEMPTS, measure,
                           "Balun supply rejection attempts")
    if results is None:
        return 2
    print(corner_table(results))
    print()
    print(sample_table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
