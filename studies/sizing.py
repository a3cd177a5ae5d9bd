# --------------------------------------------------------------------------
# sizing.py
# Balun sizing attempts over corners and mismatch
# --------------------------------------------------------------------------

import re
import sys

from sunweave.checks.figures import CheckError
from sunweave.study import at_corner, copy_attempt, run, run_attempts, worst

SPREAD = re.compile(r"^op fast mismatch: .*\bcommon_source_ma=([-+.\deE]+)\.\.([-+.\deE]+)\(sigma ([-+.\deE]+)\)",
                    re.MULTILINE)

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

# Each attempt lists the instance lines that replace or join those of the
# committed netlist, and the instances that it drops. The committed design is
# the last attempt and has no changes.

FIRST_CUT = {
    "XM1":   "XM1 N1 VB1 S1 VSS sg13_lv_nmos w=140u l=0.13u ng=28 m=1",
    "XM2":   "XM2 S1 GB VSS VSS sg13_lv_nmos w=203u l=0.5u ng=29 m=1",
    "XM1R":  "XM1R VB1 VB1 S1R VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1",
    "XM7":   "XM7 DN VB3 S7 VSS sg13_lv_nmos w=89.6u l=0.13u ng=8 m=1",
    "XM9":   "XM9 DP VB3 S9 VSS sg13_lv_nmos w=89.6u l=0.13u ng=8 m=1",
    "XM7S":  "XM7S S7 GB VSS VSS sg13_lv_nmos w=56u l=0.5u ng=8 m=1",
    "XM9S":  "XM9S S9 GB VSS VSS sg13_lv_nmos w=56u l=0.5u ng=8 m=1",
    "XM7R":  "XM7R VB3 VB3 S7R VSS sg13_lv_nmos w=1.77u l=0.13u ng=1 m=1",
    "XM6A":  "XM6A DP G6 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=45 m=1",
    "XM8A":  "XM8A DN G8 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=45 m=1",
    "XMPR6": "XMPR6 D6R GP VDD VDD sg13_lv_pmos w=9.6u l=0.5u ng=3 m=1",
    "XRLB3": "XRLB3 VDD D3 VSS rppd w=4u l=11.715u m=1 b=0",
    "XRLB4": "XRLB4 VDD D4 VSS rppd w=4u l=11.715u m=1 b=0",
    "XCC1":  "XCC1 N1 G3 cap_cmim w=25.765u l=25.765u m=3",
    "XCB4":  "XCB4 G4 VDD cap_cmim w=25.765u l=25.765u m=3",
    "XCCB":  "XCCB D3 G6 cap_cmim w=25.765u l=25.765u m=3",
    "XCCD":  "XCCD D4 G8 cap_cmim w=25.765u l=25.765u m=3",
    "XCCA":  "XCCA D3 S7 cap_cmim w=25.765u l=25.765u m=2",
    "XCCC":  "XCCC D4 S9 cap_cmim w=25.765u l=25.765u m=2",
}
SINGLE_SOURCE = {
    "XM6A": "XM6A DP G6 VSS VSS sg13_lv_nmos w=136u l=0.13u ng=68 m=1",
    "XM8A": "XM8A DN G8 VSS VSS sg13_lv_nmos w=136u l=0.13u ng=68 m=1",
}
SINGLE_REPLICA = {
    "XMPR6": "XMPR6 D6R GP VDD VDD sg13_lv_pmos w=9.6u l=0.5u ng=3 m=1",
}
SECOND_REPLICAS = ("XM6R2", "XM6R3", "XM6R4")

# An attempt with M6 and M8 in one instance each keeps the other three
# instances of each, turned off and at the kit's least width, because the op
# bench reads every instance.
PARKED = {f"XM{side}{unit}": f"XM{side}{unit} {drain} VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"
          for side, drain in (("6", "DP"), ("8", "DN")) for unit in "BCD"}

ATTEMPTS = [
    ("1", "first cut at 0.9 and 1.6 with the real bias chain",           {**FIRST_CUT, **PARKED}, SECOND_REPLICAS),
    ("2", "M1 wider, balun 2 current moved to M6 and M8, one replica",   {**SINGLE_SOURCE, **SINGLE_REPLICA, **PARKED},
     SECOND_REPLICAS),
    ("3", "as 2 with four replica instances",                            {**SINGLE_SOURCE, **PARKED}, ()),
    ("4", "as 3 with M6 and M8 in four instances each, as committed",    {}, ()),
]

# --------------------------------------------------------------------------
# One attempt
# --------------------------------------------------------------------------

def spread(text):
    """Sigma over mean of the common-source current at fast, from what signoff sim printed."""
    found = SPREAD.findall(text)
    if len(found) != 1:
        raise CheckError(f"signoff sim printed {len(found)} spreads of common_source_ma at fast, not 1")
    low, high, sigma = (float(value) for value in found[0])
    if not 0 < low <= high:
        raise CheckError(f"signoff sim printed a common_source_ma range of {low} to {high}")
    return 100 * sigma / ((low + high) / 2)


def measure(label, about, replaced, dropped, work):
    folder = copy_attempt(label, replaced, dropped, ("sparam", "op"), work)

    # signoff sim exits 1 when a row is missed, which is a result here. The
    # figures are read from its tables, which fail when a run did.
    run("signoff sim signoff/balun.toml sparam --out build/signoff/balun.sim.sparam", folder, accepted=(0, 1))
    printed = run("signoff sim signoff/balun.toml op --out build/signoff/balun.sim.op", folder, accepted=(0, 1))
    return {
        "attempt":          label,
        "about":            about,
        "s21_slow_db":      at_corner(folder, "sparam", "gain_p", "slow"),
        "s31_slow_db":      at_corner(folder, "sparam", "gain_n", "slow"),
        "gain_slow_db":     worst(folder, "sparam", ("gain_p_mismatch", "gain_n_mismatch"), min),
        "gain_hot_low_db":  worst(folder, "sparam", ("gain_p_hot_low", "gain_n_hot_low"), min),
        "s11_db":           worst(folder, "sparam", ("s11", "s11_hot_low"), max),
        "gain_error_db":    worst(folder, "sparam", ("gain_error",), max),
        "phase_error_deg":  worst(folder, "sparam", ("phase_error",), max),
        "supply_tt_ma":     at_corner(folder, "op", "supply_current", "tt"),
        "supply_fast_ma":   at_corner(folder, "op", "supply_current", "fast"),
        "supply_worst_ma":  worst(folder, "op", ("supply_current_mismatch", "supply_current_hot"), max),
        "source_spread_pct": spread(printed),
        "headroom_v":       worst(folder, "op", ("headroom", "headroom_hot_low"), min),
        "tail_vce_v":       worst(folder, "op", ("tail_vce", "tail_vce_hot_low"), min),
    }

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def table(results):
    lines = ["| attempt | S21, S31 at slow | worst of 30 at slow | worst of 30 hot low | S11 | gain error | "
             "phase error | supply tt, fast | worst of 60 fast | common-source spread | headroom | tail Vce |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in results:
        lines.append(f"| {row['attempt']} | {row['s21_slow_db']:.2f}, {row['s31_slow_db']:.2f} dB "
                     f"| {row['gain_slow_db']:.2f} dB | {row['gain_hot_low_db']:.2f} dB | {row['s11_db']:.1f} dB "
                     f"| {row['gain_error_db']:.2f} dB | {row['phase_error_deg']:.2f} deg "
                     f"| {row['supply_tt_ma']:.2f}, {row['supply_fast_ma']:.2f} mA | {row['supply_worst_ma']:.2f} mA "
                     f"| {row['source_spread_pct']:.1f} % | {row['headroom_v']:+.3f} V | {row['tail_vce_v']:.3f} V |")
    return "\n".join(lines)


def main(argv=None):
    results = run_attempts(argv, "sizing", "balun sizing attempts on the schematic", ATTEMPTS, measure,
                           "Balun sizing attempts")
    if results is None:
        return 2
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
