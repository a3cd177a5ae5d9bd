# --------------------------------------------------------------------------
# psrr_path.py
# Hand estimate of the balun's dominant supply ripple path
# --------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from sunweave.checks import bank, psrr
from sunweave.checks import string as string_check
from sunweave.checks.figures import CheckError, read_log_figures
from sunweave.models import RES_CORNERS, read_area_capacitance, read_core_model, read_model, read_sheet_resistance

# --------------------------------------------------------------------------
# Design and limits
# --------------------------------------------------------------------------

FREQUENCY_HZ = psrr.ROW_HZ
PORT_OHM     = 50.0
TEMPERATURE  = 27.0
RES_SECTION  = "res_typ"
CAP_SECTION  = "cap_typ"
FACTOR_LIMIT = 2.0

RESISTORS  = ("XRL1", "XRB3", "XRLB3", "XRB6", "XRLP")
CAPACITORS = ("XCC1", "XCCA", "XCCB", "XCOP")
SOURCE     = ["DP", "G6", "VSS", "VSS"]
PAIR_UNITS = re.compile(r"XA\d+")

OPERATING_VALUES = psrr.SINK_VALUES + ("pair_unit_gm", "source_unit_gm")

SIZE = re.compile(r"^([-+.\d]+)u$")


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def read_instances(path):
    """Instance name to its words, from one netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"netlist {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"netlist {path} cannot be read: it is not text") from None
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            name = words[0].upper()
            if name in instances:
                raise CheckError(f"netlist {path} holds the instance {name} twice")
            instances[name] = words
    return instances


def size_um(words, key, path):
    """One size in um of an instance line, written as key=NUMBERu."""
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith(f"{key}=")]
    if len(values) != 1:
        raise CheckError(f"netlist {path} gives {words[0]} {len(values)} values of {key}, not 1")
    match = SIZE.match(values[0])
    if not match or not float(match.group(1)) > 0:
        raise CheckError(f"netlist {path} gives {words[0]} {key} as {values[0]!r}, which is no size in um")
    return float(match.group(1))


def count(words, path):
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    if len(values) != 1 or not values[0].isdigit() or int(values[0]) < 1:
        raise CheckError(f"netlist {path} gives {words[0]} no whole count m")
    return int(values[0])


def instance(instances, name, path):
    if name not in instances:
        raise CheckError(f"netlist {path} holds no instance {name}")
    return instances[name]


# --------------------------------------------------------------------------
# Passive values
# --------------------------------------------------------------------------

def passives(netlist, kit):
    """Resistances in ohm and capacitances in F of the path's passives, from the kit's typical models."""
    kit = Path(kit)
    instances = read_instances(netlist)

    model = read_model(kit)
    sheet = read_sheet_resistance(kit / RES_CORNERS, RES_SECTION)
    values = {}
    for name in RESISTORS:
        words = instance(instances, name, netlist)
        body, heads = string_check.segment_resistance(model, sheet, size_um(words, "w", netlist),
                                                      size_um(words, "l", netlist), TEMPERATURE)
        values[name] = (body + heads) / count(words, netlist)

    models = kit / "libs.tech/ngspice/models"
    area = read_area_capacitance(models, CAP_SECTION)
    edge, scale = read_core_model(models)
    for name in CAPACITORS:
        words = instance(instances, name, netlist)
        values[name] = bank.group_capacitance_ff(count(words, netlist), size_um(words, "w", netlist),
                                                 size_um(words, "l", netlist), area, edge, scale) * 1e-15

    values["sigma_rl_pct"] = string_check.segment_sigma_pct(
        model, sheet, {"segment_w": size_um(instance(instances, "XRLP", netlist), "w", netlist),
                       "segment_l": size_um(instance(instances, "XRLP", netlist), "l", netlist),
                       "parallel":  1}, TEMPERATURE)
    values["sources"] = sum(1 for words in instances.values() if words[1:5] == SOURCE)
    if values["sources"] == 0:
        raise CheckError(f"netlist {netlist} holds no M6 instance")
    return values


def pair_units(netlist):
    units = sum(1 for name in read_instances(netlist) if PAIR_UNITS.fullmatch(name))
    if units == 0:
        raise CheckError(f"netlist {netlist} holds no pair unit XA1, XA2 and so on")
    return units


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def high_pass(resistance, capacitance):
    """|R / (R + 1/(j w C))| at the check frequency."""
    product = 2 * math.pi * FREQUENCY_HZ * resistance * capacitance
    return product / math.hypot(1, product)


def estimate(figures, operating, values, units):
    """Ripple at each step of the path per volt of supply, and the two estimated figures in dB."""
    steps = {}
    omega = 2 * math.pi * FREQUENCY_HZ

    # M2 sink ripple into RL1
    steps["sink_ripple_a"] = figures["sink_sensitivity_pct_per_v"] / 100 * operating["sink_current"]
    coupling = complex(values["XRB3"], -1 / (omega * values["XCC1"]))
    load = 1 / abs(1 / values["XRL1"] + 1 / coupling)
    steps["n1_ripple_v"] = steps["sink_ripple_a"] * load

    # M3 gate against M4 gate
    steps["gate_difference_v"] = steps["n1_ripple_v"] * high_pass(values["XRB3"], values["XCC1"])

    # Pair drains, each loaded by RLB3 and the two couplers into balun 2
    drain = 1 / abs(1 / values["XRLB3"] + complex(0, omega * values["XCCA"])
                    + 1 / complex(values["XRB6"], -1 / (omega * values["XCCB"])))
    steps["drain_difference_v"] = units * operating["pair_unit_gm"] * steps["gate_difference_v"] * drain

    # M6 against M8 gates, and their currents
    steps["source_gate_difference_v"] = steps["drain_difference_v"] * high_pass(values["XRB6"], values["XCCB"])
    steps["output_current_a"] = values["sources"] * operating["source_unit_gm"] * steps["source_gate_difference_v"]

    # Output DC blocks into the ports
    block = complex(PORT_OHM, -1 / (omega * values["XCOP"]))
    share = values["XRLP"] / abs(values["XRLP"] + block)
    steps["output_difference_v"] = steps["output_current_a"] * share * PORT_OHM

    # Load resistor residue at one sigma of RLP against RLN
    steps["common_output_v"] = PORT_OHM / abs(values["XRLP"] + block)
    mismatch = math.sqrt(2) * values["sigma_rl_pct"] / 100 * values["XRLP"]
    steps["residue_difference_v"] = steps["common_output_v"] * mismatch / abs(values["XRLP"] + block)

    for name, value in steps.items():
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"the estimate gives {name} as {value}, which is not positive")
    return steps, -20 * math.log10(steps["output_difference_v"]), -20 * math.log10(steps["residue_difference_v"])


def check(folder, netlist, pair_netlist, kit):
    """The path estimate against the bench's psrr figure, as report lines and a verdict."""
    folder = Path(folder)
    figures = psrr.rejection(folder)
    operating = read_log_figures(folder / psrr.OPERATING_FILE, OPERATING_VALUES)
    for name in OPERATING_VALUES:
        if not operating[name] > 0:
            raise CheckError(f"{folder / psrr.OPERATING_FILE} gives {name} as {operating[name]:.6e}, "
                             f"which is not positive")
    steps, estimate_db, residue_db = estimate(figures, operating, passives(netlist, kit), pair_units(pair_netlist))
    factor = 10 ** (abs(estimate_db - figures["psrr_db"]) / 20)
    passed = factor <= FACTOR_LIMIT

    lines = [f"psrr path hand check, {folder}, at {FREQUENCY_HZ / 1e6:g} MHz, per volt of supply ripple",
             f"  M2 sink ripple                 {steps['sink_ripple_a'] * 1e6:10.3f} uA",
             f"  M1 drain, sink's share         {steps['n1_ripple_v'] * 1e3:10.3f} mV",
             f"  M3 gate less M4 gate           {steps['gate_difference_v'] * 1e3:10.3f} mV",
             f"  M3 drain less M4 drain         {steps['drain_difference_v'] * 1e3:10.3f} mV",
             f"  M6 gate less M8 gate           {steps['source_gate_difference_v'] * 1e3:10.3f} mV",
             f"  M6 current less M8 current     {steps['output_current_a'] * 1e6:10.3f} uA",
             f"  OUTP less OUTN                 {steps['output_difference_v'] * 1e3:10.3f} mV",
             f"  estimate, M2 sink path         {estimate_db:10.2f} dB",
             f"  simulated psrr_db              {figures['psrr_db']:10.2f} dB",
             f"  factor apart                   {factor:10.3f} (at most {FACTOR_LIMIT:g})",
             f"  common-mode ripple per output  {steps['common_output_v'] * 1e3:10.3f} mV through the loads",
             f"  simulated psrr_p_db, psrr_n_db {figures['psrr_p_db']:10.2f} dB, {figures['psrr_n_db']:.2f} dB",
             f"  load residue, one sigma        {residue_db:10.2f} dB",
             "PASS" if passed else "FAIL"]
    return lines, passed


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m sunweave.checks.psrr_path",
                    description="hand estimate of the balun's dominant supply ripple path")
    parser.add_argument("folder", help="psrr run folder at tt, holding psrr.txt and psrr_op.txt")
    parser.add_argument("netlist", help="balun netlist")
    parser.add_argument("pair_netlist", help="balun pair netlist")
    parser.add_argument("--kit", required=True, help="kit folder, $PDK_ROOT/ihp-sg13g2")
    try:
        arguments = parser.parse_args(argv)
        lines, passed = check(arguments.folder, arguments.netlist, arguments.pair_netlist, arguments.kit)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
