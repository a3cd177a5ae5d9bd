# --------------------------------------------------------------------------
# budgets.py
# Balun design point under the floorplan's parasitic budgets
# --------------------------------------------------------------------------

import sys

from sunweave import budgets
from sunweave.study import at_corner, copy_attempt, printed_range, run, run_attempts, worst

BENCHES  = ("sparam", "op", "psrr")
OUT      = "build/signoff/balun.sim.all"
METAL    = "studies/device_metal.py"

# cores of one attempt's extraction
METAL_CORES = 2
VARIANTS = ("schematic", "budgets")

# Mismatch runs of the sparam bench that print S11
SAMPLED  = ("tt", "slow", "fast temp=85 vdd=1.14")

# Design targets of the budget run (Sunweave architecture, section 1.5)
GAIN_TARGET_DB    = -2.0
S11_TARGET_DB     = -11.0
SUPPLY_TARGET_MA  = 5.7

# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

# Each attempt lists the instance lines that replace or join those of the
# committed netlist, the instances that it drops, and the plate sides that
# differ from the committed budget file. The committed design is the last
# attempt and has no changes.

BEFORE = {
    "XCIN":  "XCIN RFIN S1 cap_cmim w=70.66u l=70.66u m=2",
    "XM1":   "XM1 N1 VB1 S1 VSS sg13_lv_nmos w=210u l=0.13u ng=42 m=1",
    "XM1R":  "XM1R VB1 VB1 S1R VSS sg13_lv_nmos w=1.31u l=0.13u ng=1 m=1",
    "XM2":   "XM2 S1 GM2 VSS VSS sg13_lv_nmos w=182u l=0.5u ng=26 m=1",
    "XRL1":  "XRL1 VDD N1 VSS rppd w=4u l=4.815u m=1 b=0",
    "XRB3":  "XRB3 G3 VB2 VSS rppd w=1u l=7.47u m=1 b=0",
    "XRB4":  "XRB4 G4 VB2 VSS rppd w=1u l=7.47u m=1 b=0",
    "XRB6":  "XRB6 G6 VCS VSS rppd w=1u l=19.075u m=1 b=0",
    "XRB8":  "XRB8 G8 VCS VSS rppd w=1u l=19.075u m=1 b=0",
    "XMPR6": "XMPR6 D6R GP VDD VDD sg13_lv_pmos w=28.8u l=0.5u ng=8 m=1",
}
MOVED = {
    "XCIN":  "XCIN S1 RFIN cap_cmim w=70.66u l=70.66u m=3",
    "XM1":   "XM1 N1 VB1 S1 VSS sg13_lv_nmos w=168u l=0.13u ng=28 m=1",
    "XM1R":  "XM1R VB1 VB1 S1R VSS sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1",
    "XM2":   "XM2 S1 GM2 VSS VSS sg13_lv_nmos w=168u l=0.5u ng=24 m=1",
    "XRB3":  "XRB3 G3 VB2 VSS rppd w=1u l=30u m=1 b=0",
    "XRB4":  "XRB4 G4 VB2 VSS rppd w=1u l=30u m=1 b=0",
    "XRB6":  "XRB6 G6 VCS VSS rppd w=1u l=76u m=1 b=0",
    "XRB8":  "XRB8 G8 VCS VSS rppd w=1u l=76u m=1 b=0",
    "XMPR6": "XMPR6 D6R GP VDD VDD sg13_lv_pmos w=31.68u l=0.5u ng=9 m=1",
}

LARGE = {
    "XCC1":  "XCC1 G3 N1 cap_cmim w=51.59u l=51.59u m=1",
    "XCB4":  "XCB4 G4 VDD cap_cmim w=51.59u l=51.59u m=1",
    "XCCA":  "XCCA D3 S7 cap_cmim w=51.59u l=51.59u m=1",
    "XCCB":  "XCCB G6 D3 cap_cmim w=51.59u l=51.59u m=1",
    "XCCC":  "XCCC D4 S9 cap_cmim w=51.59u l=51.59u m=1",
    "XCCD":  "XCCD G8 D4 cap_cmim w=51.59u l=51.59u m=1",
    "XCOP":  "XCOP DP OUTP cap_cmim w=57.7u l=57.7u m=2",
    "XCON":  "XCON DN OUTN cap_cmim w=57.7u l=57.7u m=2",
}
SMALL = {name: f"{name} {nodes} cap_cmim w=25.77u l=25.77u m=4"
         for name, nodes in (("XCC1", "G3 N1"), ("XCB4", "G4 VDD"), ("XCCA", "D3 S7"), ("XCCB", "G6 D3"),
                             ("XCCC", "D4 S9"), ("XCCD", "G8 D4"))}
SMALL |= {"XCOP": "XCOP DP OUTP cap_cmim w=22.59u l=22.59u m=13",
          "XCON": "XCON DN OUTN cap_cmim w=22.59u l=22.59u m=13"}
UNTAILED = {
    "XMPQ":  "XMPQ QREF GP VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32 m=1",
    "XRLB3": "XRLB3 VDD D3 VSS rppd w=4u l=8.205u m=1 b=0",
    "XRLB4": "XRLB4 VDD D4 VSS rppd w=4u l=8.205u m=1 b=0",
}
WIDE    = {
    "XM7S":  "XM7S S7 GB VSS VSS sg13_lv_nmos w=35u l=0.5u ng=5 m=1",
    "XM9S":  "XM9S S9 GB VSS VSS sg13_lv_nmos w=35u l=0.5u ng=5 m=1",
    "XMPR6": "XMPR6 D6R GP VDD VDD sg13_lv_pmos w=31.68u l=0.5u ng=9 m=1",
}


def sinks(width, replica_width, replica_fingers):
    """M7S and M9S at one width, and the M6 and M8 replica feed at one size."""
    return {
        "XM7S":  f"XM7S S7 GB VSS VSS sg13_lv_nmos w={width}u l=0.5u ng=5 m=1",
        "XM9S":  f"XM9S S9 GB VSS VSS sg13_lv_nmos w={width}u l=0.5u ng=5 m=1",
        "XMPR6": f"XMPR6 D6R GP VDD VDD sg13_lv_pmos w={replica_width}u l=0.5u ng={replica_fingers} m=1",
    }


RL1_315 = {"XRL1": "XRL1 VDD N1 VSS rppd w=4u l=4.596u m=1 b=0"}
RL1_330 = {"XRL1": "XRL1 VDD N1 VSS rppd w=4u l=4.815u m=1 b=0"}
THREE   = {"XCOP": "XCOP DP OUTP cap_cmim w=57.7u l=57.7u m=3",
           "XCON": "XCON DN OUTN cap_cmim w=57.7u l=57.7u m=3"}

ATTEMPTS = [
    ("A", "before the move, CIN in two units with its plate on S1",
     {**WIDE, **SMALL, **UNTAILED, **BEFORE}, (), {"XCIN": "S1"}),
    ("B", "M1 current into M6 and M8, M1 narrower, gate resistors four times longer, CIN in three units "
          "with its plate on RFIN", {**WIDE, **SMALL, **UNTAILED, **MOVED, **RL1_330}, (), {}),
    ("C", "as B with RL1 at 315 ohm", {**WIDE, **SMALL, **UNTAILED, **MOVED, **RL1_315}, (), {}),
    ("D", "as C with the couplers in one unit and the output blocks in two",
     {**WIDE, **LARGE, **UNTAILED, **MOVED, **RL1_315}, (), {}),
    ("E", "as D with the tail 6 % up and its loads 6 % down, M2 8 % down, RB3 and RB4 twice as long, and the "
          "output blocks in three units", {**WIDE, **THREE, **RL1_315}, (), {}),
    ("F", "as E with RL1 at 330 ohm", {**WIDE, **THREE, **RL1_330}, (), {}),
    ("G", "as F with the output blocks in two units and RL1 at 322 ohm", WIDE, (), {}),
    ("H", "as G with M7S and M9S at 30 um and the M6 and M8 replica feed 6 % up", sinks(30, 33.44, 9), (), {}),
    ("I", "as G with M7S and M9S at 26 um and the replica feed 9 % up", sinks(26, 34.56, 9), (), {}),
    ("P", "as J with CIN turned, its plate on S1", {"XCIN": "XCIN RFIN S1 cap_cmim w=70.66u l=70.66u m=3"}, (),
     {"XCIN": "S1"}),
    ("J", "as G with M7S and M9S at 24 um and the replica feed in 10 fingers, as committed", {}, (), {}),
]

# --------------------------------------------------------------------------
# One run
# --------------------------------------------------------------------------

def budgeted(plates):
    """The netlist change that adds the budgets, with the attempt's own device metal and some plate sides moved."""
    def change(folder, text):
        read = budgets.read(folder / budgets.BUDGETS)
        read.plates.update(plates)

        # The committed budget file holds the metal of the committed sizes,
        # so each attempt's devices are drawn and extracted again from its
        # own netlist.
        netlist = folder / "build" / "study" / "attempt.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
        printed = run(f"PYTHONPATH=. python3 {METAL} --netlist {netlist} --cores {METAL_CORES}", folder)
        read.metal = budgets.read_metal(printed, f"{METAL} in {folder}")
        return budgets.annotate(text, read)
    return change


def figures(folder, printed):
    """The figures of one run that the targets and the specification's rows judge."""
    return {
        "s21_slow_db":     at_corner(folder, "all", "gain_p", "slow"),
        "s31_slow_db":     at_corner(folder, "all", "gain_n", "slow"),
        "gain_slow_db":    worst(folder, "all", ("gain_p_mismatch", "gain_n_mismatch"), min),
        "gain_hot_low_db": worst(folder, "all", ("gain_p_hot_low", "gain_n_hot_low"), min),
        "s11_db":          max(worst(folder, "all", ("s11", "s11_hot_low"), max),
                               *(printed_range(printed, "sparam", place, "s11_max_db")[1] for place in SAMPLED)),
        "gain_error_db":   worst(folder, "all", ("gain_error",), max),
        "phase_error_deg": worst(folder, "all", ("phase_error",), max),
        "supply_ma":       worst(folder, "all", ("supply_current", "supply_current_mismatch",
                                                 "supply_current_hot"), max),
        "headroom_v":      worst(folder, "all", ("headroom", "headroom_hot_low"), min),
        "tail_vce_v":      worst(folder, "all", ("tail_vce", "tail_vce_hot_low"), min),
        "psrr_db":         worst(folder, "all", ("psrr", "psrr_corners"), min),
    }


def measure(label, about, replaced, dropped, plates, variant, work):
    change = budgeted(plates) if variant == "budgets" else None
    folder = copy_attempt(f"{label}_{variant}", replaced, dropped, BENCHES, work, change)

    # signoff sim exits 1 when a row is missed, which is a result here. The
    # figures are read from its table, which fails when a run did.
    printed = run(f"signoff sim signoff/balun.toml {' '.join(BENCHES)} --out {OUT}", folder, accepted=(0, 1))
    return {"attempt": label, "about": about, "variant": variant, **figures(folder, printed)}

# --------------------------------------------------------------------------
# Targets
# --------------------------------------------------------------------------

def targets(row):
    """Whether one run meets each design target, as (target, met) pairs."""
    return [
        ("gain",   min(row["gain_slow_db"], row["gain_hot_low_db"]) >= GAIN_TARGET_DB),
        ("S11",    row["s11_db"] <= S11_TARGET_DB),
        ("supply", row["supply_ma"] <= SUPPLY_TARGET_MA),
    ]


def verdict(row):
    missed = [name for name, met in targets(row) if not met]
    return "all met" if not missed else "missed " + ", ".join(missed)

# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def tables(results):
    gain = ["| attempt | run | S21, S31 at slow | worst of 30 at slow | worst of 30 hot low | S11 | gain error "
            "| phase error | targets |",
            "|---|---|---|---|---|---|---|---|---|"]
    bias = ["| attempt | run | supply | headroom | tail Vce | psrr |",
            "|---|---|---|---|---|---|"]
    for row in results:
        gain.append(f"| {row['attempt']} | {row['variant']} | {row['s21_slow_db']:.2f}, {row['s31_slow_db']:.2f} dB "
                    f"| {row['gain_slow_db']:.2f} dB | {row['gain_hot_low_db']:.2f} dB | {row['s11_db']:.2f} dB "
                    f"| {row['gain_error_db']:.2f} dB | {row['phase_error_deg']:.2f} deg | {verdict(row)} |")
        bias.append(f"| {row['attempt']} | {row['variant']} | {row['supply_ma']:.2f} mA | {row['headroom_v']:+.4f} V "
                    f"| {row['tail_vce_v']:.3f} V | {row['psrr_db']:.1f} dB |")
    return "\n".join(gain) + "\n\n" + "\n".join(bias)


def main(argv=None):
    runs = [(*attempt, variant) for attempt in ATTEMPTS for variant in VARIANTS]
    results = run_attempts(argv, "budgets", "balun design point under the parasitic budgets", runs, measure,
                           "Balun budget runs")
    if results is None:
        return 2
    print(tables(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
