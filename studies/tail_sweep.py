# --------------------------------------------------------------------------
# tail_sweep.py
# Balun 1 tail current sweep on the schematic
# --------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from sunweave.checks.figures import CheckError
from sunweave.checks.op import OP_FILE, TAIL_OUTPUTS, collector_current, read_op
from sunweave.study import ROOT, copy_attempt, printed_figures, run, run_attempts

PLOT    = ROOT / "studies" / "tail_sweep.svg"
SCRIPT  = "studies/tail_sweep.py"
CORNERS = ("tt", "slow", "fast")
SPARAM  = ("s21_min_db", "s31_min_db", "gain_error_db", "phase_error_deg", "s11_max_db")
OP      = ("supply_ma", "headroom_m3_v", "headroom_m4_v", "tail_vce_v")
OUT     = "build/signoff/tail_sweep.{corner}"
MISSED  = re.compile(r"^row (\w+), missed", re.MULTILINE)

# The locked hot low crossing, which the hot low rows add to a run at fast
HOT_LOW_PRINTED = "fast temp=85 vdd=1.14"
HOT_LOW_FOLDER  = "fast_temp_85_vdd_1.14"

# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

# XMPQ sets the QREF current, and the tail carries 8 times that. The loads
# scale with 1/I_tail from the committed 7.71 um at 34 fingers, so that the
# M3 and M4 drains hold their DC level.
COMMITTED_FINGERS = 34
COMMITTED_LOAD_NM = 7710
FINGER_WIDTH_UM   = 4
GRID_NM           = 5
FINGERS           = sorted((*range(12, 73, 6), COMMITTED_FINGERS))

VCE_FLOOR_V  = 0.4
MARGIN_LIMIT = 0.050


def load_length_nm(fingers):
    """The RLB3 and RLB4 length for a finger count, rounded half up to the grid."""
    exact = COMMITTED_LOAD_NM * COMMITTED_FINGERS
    return (2 * exact + GRID_NM * fingers) // (2 * GRID_NM * fingers) * GRID_NM


def micrometres(nanometres):
    whole, part = divmod(nanometres, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".") + "u"


def step_lines(fingers):
    """The XMPQ, XRLB3 and XRLB4 instance lines of one step."""
    length = micrometres(load_length_nm(fingers))
    return {
        "XMPQ":  f"XMPQ QREF GP VDD VDD sg13_lv_pmos w={FINGER_WIDTH_UM * fingers}u l=0.5u ng={fingers} m=1",
        "XRLB3": f"XRLB3 VDD D3 VSS rppd w=4u l={length} m=1 b=0",
        "XRLB4": f"XRLB4 VDD D4 VSS rppd w=4u l={length} m=1 b=0",
    }


def describe(fingers):
    text = (f"XMPQ {FINGER_WIDTH_UM * fingers}/0.5 um in {fingers} fingers, "
            f"RLB3 and RLB4 4/{micrometres(load_length_nm(fingers))[:-1]} um")
    return text + ", as committed" if fingers == COMMITTED_FINGERS else text


STEPS = [(str(fingers), describe(fingers), fingers) for fingers in FINGERS]

# --------------------------------------------------------------------------
# One step
# --------------------------------------------------------------------------

def tail_current_ma(path):
    """The sum of the eight tail collector currents in an op bench's op.txt."""
    values = read_op(path)
    total = sum(values[collector_current(output)] for output in range(1, TAIL_OUTPUTS + 1)) * 1e3
    if not total > 0:
        raise CheckError(f"{path} gives a tail current of {total:.6e} mA, which is not positive")
    return total


def margin(figures):
    """The least of the M3 and M4 Vds less Vdsat and the tail Vce above its floor."""
    return min(figures["headroom_m3_v"], figures["headroom_m4_v"], figures["tail_vce_v"] - VCE_FLOOR_V)


def in_headroom(figures):
    return figures["margin_v"] >= MARGIN_LIMIT


def operating_figures(printed, folder, corner, place, run_folder):
    """The op figures, tail current and margin of one step at one place of a run at a corner."""
    figures = printed_figures(printed, "op", place, OP)
    path = Path(folder) / OUT.format(corner=corner) / "spec" / "op" / run_folder / OP_FILE
    figures["tail_ma"] = tail_current_ma(path)
    figures["margin_v"] = margin(figures)
    return figures


def read_corner(printed, folder, corner):
    """The figures of one step at one corner, from what signoff sim printed and from op.txt."""
    sparam = printed_figures(printed, "sparam", corner, SPARAM)
    figures = sparam | operating_figures(printed, folder, corner, corner, corner)
    figures["missed"] = MISSED.findall(printed)
    return figures


def read_hot_low(printed, folder):
    """The op figures of one step at the hot low crossing of its run at fast."""
    return operating_figures(printed, folder, "fast", HOT_LOW_PRINTED, HOT_LOW_FOLDER)


def measure(label, about, fingers, work):
    folder = copy_attempt(label, step_lines(fingers), (), ("sparam", "op"), work)
    printed, corners = {}, {}
    for corner in CORNERS:
        # signoff sim exits 1 when a row is missed, which is a result here.
        printed[corner] = run(f"signoff sim -j 2 signoff/balun.toml sparam op --schematic --corner {corner} "
                              f"--samples 0 --out {OUT.format(corner=corner)}", folder, accepted=(0, 1))
        corners[corner] = read_corner(printed[corner], folder, corner)
    return {"attempt": label, "about": about, "fingers": fingers, "corners": corners,
            "hot_low": read_hot_low(printed["fast"], folder)}


# --------------------------------------------------------------------------
# Optimum
# --------------------------------------------------------------------------

def optimum(results, corner, figure):
    """The in-headroom step with the least value of a figure at a corner, or None."""
    candidates = [row for row in results if in_headroom(row["corners"][corner])]
    if not candidates:
        return None
    return min(candidates, key=lambda row: row["corners"][corner][figure])


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def corner_table(results, corner):
    lines = [f"Corner {corner}, generated by {SCRIPT}",
             "",
             "| XMPQ fingers | RLB3, RLB4 | tail current | supply | M3, M4 Vds less Vdsat | tail Vce | margin "
             "| S21, S31 | S11 | gain error | phase error | rows missed |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in results:
        figures = row["corners"][corner]
        head = (f"| {row['fingers']} | {micrometres(load_length_nm(row['fingers']))[:-1]} um "
                f"| {figures['tail_ma']:.3f} mA | {figures['supply_ma']:.3f} mA "
                f"| {figures['headroom_m3_v'] * 1e3:+.1f}, {figures['headroom_m4_v'] * 1e3:+.1f} mV "
                f"| {figures['tail_vce_v']:.3f} V | {figures['margin_v'] * 1e3:+.1f} mV ")
        if in_headroom(figures):
            body = (f"| {figures['s21_min_db']:.2f}, {figures['s31_min_db']:.2f} dB | {figures['s11_max_db']:.2f} dB "
                    f"| {figures['gain_error_db']:.3f} dB | {figures['phase_error_deg']:.3f} deg ")
        else:
            body = "| out of headroom | | | "
        lines.append(head + body + f"| {', '.join(figures['missed']) or 'none'} |")
    return "\n".join(lines)


def hot_low_table(results):
    lines = [f"Hot low crossing, fast at 85 C and 1.14 V, generated by {SCRIPT}",
             "",
             "| XMPQ fingers | tail current | supply | M3, M4 Vds less Vdsat | tail Vce | margin |",
             "|---|---|---|---|---|---|"]
    for row in results:
        figures = row["hot_low"]
        lines.append(f"| {row['fingers']} | {figures['tail_ma']:.3f} mA | {figures['supply_ma']:.3f} mA "
                     f"| {figures['headroom_m3_v'] * 1e3:+.1f}, {figures['headroom_m4_v'] * 1e3:+.1f} mV "
                     f"| {figures['tail_vce_v']:.3f} V | {figures['margin_v'] * 1e3:+.1f} mV |")
    return "\n".join(lines)


def optimum_table(results):
    lines = [f"Optimum in headroom, generated by {SCRIPT}",
             "",
             "| corner | least phase error | tail current | supply | least gain error | tail current | supply |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for figure, unit, digits in (("phase_error_deg", "deg", 3), ("gain_error_db", "dB", 3)):
            best = optimum(results, corner, figure)
            if best is None:
                cells.append("no step in headroom | | ")
                continue
            figures = best["corners"][corner]
            cells.append(f"{figures[figure]:.{digits}f} {unit} | {figures['tail_ma']:.3f} mA "
                         f"| {figures['supply_ma']:.3f} mA ")
        lines.append(f"| {corner} | " + "| ".join(cells) + "|")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def plot(results, path, commit):
    """Phase error, gain error and S21 and S31 against measured tail current."""
    # Imported here so that the unit tests and CI need no matplotlib.
    import matplotlib
    from matplotlib.figure import Figure

    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    panels = (("phase error (deg)", ("phase_error_deg",)),
              ("gain error (dB)", ("gain_error_db",)),
              ("S21 solid, S31 dashed (dB)", ("s21_min_db", "s31_min_db")))

    with matplotlib.rc_context({"svg.fonttype": "none", "svg.hashsalt": "tail_sweep", "font.size": 8}):
        figure = Figure(figsize=(10, 3.4))
        axes = figure.subplots(1, 3)
        for axis, (label, names) in zip(axes, panels):
            for corner in CORNERS:
                inside = [row["corners"][corner] for row in results if in_headroom(row["corners"][corner])]
                outside = [row["corners"][corner] for row in results if not in_headroom(row["corners"][corner])]
                for name, style in zip(names, ("-", "--")):
                    axis.plot([point["tail_ma"] for point in inside], [point[name] for point in inside],
                              style, marker="o", markersize=3, color=colours[corner],
                              label=corner if name == names[0] else None)
                    axis.plot([point["tail_ma"] for point in outside], [point[name] for point in outside],
                              linestyle="none", marker="x", markersize=5, color=colours[corner])
            axis.set_xlabel("measured tail current (mA)")
            axis.set_ylabel(label)
            axis.grid(True, linewidth=0.3)
        committed = next(row for row in results if row["fingers"] == COMMITTED_FINGERS)
        for axis in axes:
            axis.axvline(committed["corners"]["tt"]["tail_ma"], color="grey", linestyle=":", linewidth=1)
        axes[0].plot([], [], linestyle="none", marker="x", color="black", label="out of headroom")
        axes[0].plot([], [], linestyle=":", color="grey", label="committed design at tt")
        axes[0].legend(loc="best", frameon=False)
        figure.suptitle(f"Balun 1 tail current sweep on the schematic, generated by {SCRIPT} from commit {commit}")
        figure.tight_layout()
        figure.savefig(path, format="svg", metadata={"Date": None})


def main(argv=None):
    results = run_attempts(argv, "tail_sweep", "balun 1 tail current sweep on the schematic", STEPS, measure,
                           "Balun 1 tail current sweep")
    if results is None:
        return 2
    for corner in CORNERS:
        print(corner_table(results, corner))
        print()
    print(hot_low_table(results))
    print()
    print(optimum_table(results))
    try:
        commit = run("git rev-parse --short HEAD", ROOT).strip()
        plot(results, PLOT, commit)
    except (CheckError, ImportError, OSError, ValueError) as error:
        print(f"error: the plot cannot be written: {error}", file=sys.stderr)
        return 2
    print()
    print(f"Plot written to {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
