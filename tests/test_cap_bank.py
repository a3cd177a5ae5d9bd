# --------------------------------------------------------------------------
# test_cap_bank.py
# cap_bank parameters, pattern, netlist, layout and hand check
# --------------------------------------------------------------------------

import shutil
import tomllib

import klayout.db as db
import pytest

from sunweave import models as kit_models
from sunweave.checks import bank as bank_check
from sunweave.kit import Kit
from sunweave.parameters import ParameterError
from sunweave.pattern import PatternError, grid_centroid, grid_pattern
from sunweave.primitives import cap_bank

from conftest import CASES, ROOT, klayout_group, read_drawn

CELL    = ROOT / "cells" / "cap_bank"
SCRIPT  = CELL / "layout.py"
DEMO    = CELL / "demo.toml"
DEMO_3P = CELL / "bank_3p.toml"
LOGS    = CASES / "bank_logs"
DRAWN   = [DEMO, CASES / "bank_groups_4_1.toml", CASES / "bank_groups_3.toml", DEMO_3P, CASES / "bank_holes.toml",
           CASES / "bank_wide_bus.toml"]
GRID    = 0.005

DEMO_VALUES = dict(unit_w=10, unit_l=10, groups={"A": 1, "B": 4})

# Single-group banks of the balun: name, target in F, parameters
BALUN_BANKS = [
    ("15p", 15e-12, dict(unit_w=25, unit_l=25, groups={"PLUS": 16}, dummies=0)),
    ("10p", 10e-12, dict(unit_w=20.35, unit_l=20.35, groups={"PLUS": 16}, dummies=0)),
    ("2p", 2e-12, dict(unit_w=18.2, unit_l=18.2, groups={"PLUS": 4}, dummies=0)),
]

# Layers of the drawn checks, number and datatype
MIM       = (36, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
VIA4      = (66, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)


def demo(**changes):
    return dict(DEMO_VALUES, **changes)


def models():
    return Kit().root / "libs.tech" / "ngspice" / "models"


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_demo_is_the_1_to_4_bank(kit):
    bank = cap_bank.parameters(kit, **demo())
    assert bank.groups == {"A": 1, "B": 4} and bank.dummies == 1
    assert bank.ports == ["A", "B", "MINUS", "VSS"]


@pytest.mark.parametrize("changes, message", [
    (dict(groups={"A": 0, "B": 4}), "unit count of A must be at least 1"),
    (dict(groups={"A": 1, "B": -4}), "unit count of B must be at least 1, not -4"),
    (dict(groups={"A": 1, "B": 3}), "cannot share one centroid"),
    (dict(groups={"A": 3, "B": 4, "C": 5}), "cannot share one centroid"),
    (dict(groups={}), "groups must be a table"),
    (dict(groups=[1, 4]), "groups must be a table"),
    (dict(unit_w=1.1), "unit_w must be at least 1.14 um"),
    (dict(unit_l=1.135), "unit_l must be at least 1.14 um"),
    (dict(unit_w=75, unit_l=75.005), "over the kit's largest MIM of 5625 um2"),
    (dict(unit_w=80, unit_l=80), "over the kit's largest MIM of 5625 um2"),
    (dict(unit_w=10.002), "off the 5 nm grid"),
    (dict(dummies=-1), "dummies must be at least 0"),
    (dict(bus=-0.5), "bus must be at least 0"),
    (dict(bus=6.002), "off the 5 nm grid"),
    (dict(groups={"1A": 1, "B": 4}), "is no port name"),
    (dict(groups={"A-B": 1, "B": 4}), "is no port name"),
    (dict(groups={"A": 1, "MINUS": 4}), "clashes with the bank's own port MINUS"),
    (dict(groups={"vss": 1, "B": 4}), "clashes with the bank's own port VSS"),
    (dict(groups={"A": 2, "a": 4}), "are one SPICE name"),
])
def test_impossible_parameters_are_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=message) as error:
        cap_bank.parameters(kit, **demo(**changes))
    assert "\n" not in str(error.value)


def test_largest_mim_is_taken(kit):
    bank = cap_bank.parameters(kit, **demo(unit_w=75, unit_l=75))
    assert bank.unit_w * bank.unit_l == pytest.approx(kit.rule("Mim_g"))


@pytest.mark.parametrize("name, value", [
    ("unit_w", "ten"), ("unit_l", "10 parsec"), ("unit_w", True), ("unit_l", None),
    ("dummies", 1.5), ("dummies", "one"), ("bus", "wide"), ("groups", {"A": "one", "B": 4}), ("groups", {"A": 1.5, "B": 4}),
    ("groups", "A=1, B=4"),
])
def test_garbled_parameter_is_refused(kit, name, value):
    with pytest.raises(ParameterError) as error:
        cap_bank.parameters(kit, **demo(**{name: value}))
    assert "\n" not in str(error.value)


def test_demo_table_must_name_every_parameter():
    with pytest.raises(ParameterError, match="give no groups") as error:
        cap_bank.demo_parameters(dict(unit_w=10, unit_l=10))
    assert "\n" not in str(error.value)
    with pytest.raises(ParameterError, match="give no unit_w, unit_l"):
        cap_bank.demo_parameters(dict(groups={"A": 1, "B": 4}))
    with pytest.raises(ParameterError, match="unknown keys: dummys") as error:
        cap_bank.demo_parameters(demo(dummys=1))
    assert "\n" not in str(error.value)
    with pytest.raises(ParameterError, match="give no ring_width, ring_gap"):
        cap_bank.demo_parameters(demo(), ring=True)


# --------------------------------------------------------------------------
# Placement pattern
# --------------------------------------------------------------------------

@pytest.mark.parametrize("counts, centre", [
    ({"A": 1, "B": 4}, "A"),
    ({"A": 4, "B": 1}, "B"),
    ({"A": 2, "B": 4, "C": 3}, "C"),
    ({"A": 4, "B": 8}, None),
    ({"PLUS": 16}, None),
])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_grid_centroids_lie_at_the_centre(counts, centre, dummies):
    grid = grid_pattern(counts, dummies)
    rows, columns = len(grid), len(grid[0])
    assert all(len(row) == columns for row in grid)
    pitch_x, pitch_y = 11.805, 33.545
    middle = ((columns - 1) / 2 * pitch_x, (rows - 1) / 2 * pitch_y)
    for name, count in counts.items():
        assert sum(row.count(name) for row in grid) == count
        x, y = grid_centroid(grid, name, pitch_x, pitch_y)
        assert abs(x - middle[0]) <= GRID and abs(y - middle[1]) <= GRID
    if centre:
        assert grid[rows // 2][columns // 2] == centre
    for ring in range(dummies):
        assert set(grid[ring]) == set(grid[-1 - ring]) == {"X"}
        assert {row[ring] for row in grid} == {row[-1 - ring] for row in grid} == {"X"}


@pytest.mark.parametrize("counts", [{"A": 1, "B": 4}, {"A": 4, "B": 1}, {"A": 2, "B": 4, "C": 3}])
def test_grid_is_point_symmetric(counts):
    grid = grid_pattern(counts, 1)
    assert grid == [row[::-1] for row in grid[::-1]]


@pytest.mark.parametrize("units, rows, columns", [(5, 3, 3), (8, 3, 3), (9, 3, 3), (16, 4, 4), (2, 1, 2)])
def test_grid_is_near_square(units, rows, columns):
    counts = {"A": 1, "B": units - 1} if units % 2 else {"A": units}
    grid = grid_pattern(counts, 0)
    assert (len(grid), len(grid[0])) == (rows, columns)


@pytest.mark.parametrize("counts", [{"A": 1, "B": 3}, {"A": 3, "B": 1}, {"A": 1, "B": 2, "C": 5}])
def test_two_odd_groups_are_refused(counts):
    with pytest.raises(PatternError, match="cannot share one centroid"):
        grid_pattern(counts)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_netlist_has_every_unit(kit):
    lines = cap_bank.netlist(cap_bank.parameters(kit, **demo())).splitlines()
    assert lines[0] == ".subckt cap_bank A B MINUS VSS" and lines[-1] == ".ends"
    assert sum(line.startswith("XCA_") and " A MINUS cap_cmim w=10u l=10u" in line for line in lines) == 1
    assert sum(line.startswith("XCB_") and " B MINUS cap_cmim w=10u l=10u" in line for line in lines) == 4
    assert sum(line.startswith("XCDUMMY") and " VSS VSS cap_cmim w=10u l=10u" in line for line in lines) == 20
    assert len(lines) == 2 + 25
    assert all(" m=" not in line for line in lines)


@pytest.mark.parametrize("groups, counts", [({"A": 4, "B": 1}, (4, 1)), ({"A": 1, "B": 4}, (1, 4))])
def test_netlist_counts_follow_the_groups(kit, groups, counts):
    lines = cap_bank.netlist(cap_bank.parameters(kit, **demo(groups=groups))).splitlines()
    units = [line.split()[1:3] for line in lines[1:-1]]
    assert units.count(["A", "MINUS"]) == counts[0] and units.count(["B", "MINUS"]) == counts[1]
    assert units.count(["VSS", "VSS"]) == 20


@pytest.mark.parametrize("name, target, values", BALUN_BANKS, ids=[bank[0] for bank in BALUN_BANKS])
def test_balun_banks(kit, name, target, values):
    bank = cap_bank.parameters(kit, **values)
    lines = cap_bank.netlist(bank, f"cap_bank_{name}").splitlines()
    count = values["groups"]["PLUS"]
    assert lines[0] == f".subckt cap_bank_{name} PLUS MINUS VSS"
    assert sum(line.startswith("XCPLUS_") and " PLUS MINUS cap_cmim " in line for line in lines) == count
    assert len(lines) == count + 2
    edge, scale = kit_models.read_core_model(models())
    area = kit_models.read_area_capacitance(models(), "cap_typ")
    total = bank_check.group_capacitance_ff(count, bank.unit_w, bank.unit_l, area, edge, scale) * 1e-15
    assert abs(total / target - 1) < 0.02


@pytest.mark.parametrize("demo_file, committed", [(DEMO, "cap_bank.spice"), (DEMO_3P, "cap_bank_3p.spice")])
def test_committed_netlist_is_the_demo(kit, demo_file, committed):
    with open(demo_file, "rb") as handle:
        values = tomllib.load(handle)
    bank = cap_bank.parameters(kit, **cap_bank.demo_parameters(values))
    text = cap_bank.netlist(bank, committed.removesuffix(".spice"))
    assert (CELL / committed).read_text().split("\n", 2)[2] == text


def test_3p_bank_is_3_pf(kit):
    with open(DEMO_3P, "rb") as handle:
        values = tomllib.load(handle)
    bank = cap_bank.parameters(kit, **cap_bank.demo_parameters(values))
    edge, scale = kit_models.read_core_model(models())
    area = kit_models.read_area_capacitance(models(), "cap_typ")
    total = bank_check.group_capacitance_ff(4, bank.unit_w, bank.unit_l, area, edge, scale)
    assert bank.groups == {"PLUS": 4} and bank.dummies == 0
    assert abs(total / 3000 - 1) < 0.01


# --------------------------------------------------------------------------
# Drawn layout
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    cases = {demo_file: (SCRIPT, demo_file, "bank.gds") for demo_file in DRAWN}
    return klayout_group(tmp_path_factory.mktemp("bank"), cases)


def draw(layouts, demo_file):
    return read_drawn(*layouts[demo_file])


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout, top):
    """Port name to the layer of its text, each on a pin shape of that layer."""
    found = {}
    for number in (8, 67, 126):
        pins = db.Region(top.shapes(layout.layer(number, 2)))
        metal = region(layout, top, (number, 0))
        for shape in top.shapes(layout.layer(number, 25)).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & pins).is_empty() and not (spot & metal).is_empty(), shape.text.string
            assert shape.text.string not in found
            found[shape.text.string] = number
    return found


def unit_wiring(layout, top, grid):
    """Stubs and cuts of every unit, moved to the unit's own origin, with its group."""
    mims = sorted((polygon.bbox() for polygon in region(layout, top, MIM).each()),
                  key=lambda box: (box.bottom, box.left))
    rows = sorted({box.bottom for box in mims})
    columns = sorted({box.left for box in mims})
    assert len(rows) * len(columns) == len(mims) == sum(len(row) for row in grid)
    # Each window stops 1 um short of the next row, clear of its plates.
    channel = (rows[1] - rows[0] - mims[0].height() if len(rows) > 1 else 40000) - 1000
    metal5, topmetal1 = region(layout, top, METAL5), region(layout, top, TOPMETAL1)
    via4 = db.Region(top.begin_shapes_rec(layout.layer(*VIA4)))
    topvia2 = db.Region(top.begin_shapes_rec(layout.layer(*TOPVIA2)))
    wiring = []
    for box in mims:
        above = db.Region(db.Box(box.left, box.top, box.right, box.top + channel))
        below = db.Region(db.Box(box.left, box.bottom - channel, box.right, box.bottom))
        shift = db.Trans(-box.left, -box.bottom)
        group = grid[rows.index(box.bottom)][columns.index(box.left)]
        wiring.append((group, (topmetal1 & above).transformed(shift), (metal5 & below).transformed(shift),
                       sorted(cut.bbox().center() for cut in (topvia2 & above).transformed(shift).each()),
                       sorted(cut.bbox().center() for cut in (via4 & below).transformed(shift).each())))
    return wiring


@pytest.mark.parametrize("case, counts", [
    (DEMO, {"A": 1, "B": 4}),
    (CASES / "bank_groups_4_1.toml", {"A": 4, "B": 1}),
    (CASES / "bank_groups_3.toml", {"A": 2, "B": 4, "C": 3}),
])
def test_every_unit_has_the_same_stubs(layouts, case, counts):
    layout, top = draw(layouts, case)
    assert labels(layout, top) == {**{name: 126 for name in counts}, "MINUS": 67, "VSS": 8}
    grid = grid_pattern(counts, 1)
    wiring = unit_wiring(layout, top, grid)
    _, first_top, first_bottom, _, _ = wiring[0]
    landings = {}
    for group, stub_top, stub_bottom, top_cuts, bottom_cuts in wiring:
        assert (stub_top ^ first_top).is_empty() and (stub_bottom ^ first_bottom).is_empty()
        assert len(top_cuts) == 1 and top_cuts[0].x == wiring[0][3][0].x
        assert [cut.x for cut in bottom_cuts] == [cut.x for cut in wiring[0][4]]
        landing = (top_cuts[0].y, tuple(cut.y for cut in bottom_cuts))
        assert landings.setdefault(group, landing) == landing
    assert len(set(landings.values())) == len(counts) + 1
    assert len({bottom for _, bottom in landings.values()}) == 2


def test_3p_bank_has_its_ports(layouts):
    layout, top = draw(layouts, DEMO_3P)
    assert labels(layout, top) == {"PLUS": 126, "MINUS": 67, "VSS": 8}
    assert len(list(region(layout, top, MIM).each())) == 4


def test_grid_with_a_hole_ties_its_dummy_to_vss(layouts):
    layout, top = draw(layouts, CASES / "bank_holes.toml")
    assert labels(layout, top) == {"PLUS": 126, "MINUS": 67, "VSS": 8}
    assert len(list(region(layout, top, MIM).each())) == 9


def test_wide_bus_is_drawn_at_its_width(layouts):
    # The buses of both plates are 6 um high, and the PLUS and MINUS spines
    # at their ends as high, each on a cut array that fills its overlap.
    layout, top = draw(layouts, CASES / "bank_wide_bus.toml")
    assert labels(layout, top) == {"PLUS": 126, "MINUS": 67, "VSS": 8}
    plus = list(db.Region(top.shapes(layout.layer(126, 2))).each())
    assert len(plus) == 1 and plus[0].bbox().height() == 6000
    assert max(polygon.bbox().height() for polygon in region(layout, top, TOPMETAL2).each()) == 6000
    pins = list(db.Region(top.shapes(layout.layer(67, 2))).each())
    assert len(pins) == 1 and pins[0].bbox().height() == 6000
    metal4 = region(layout, top, (50, 0))
    assert max(polygon.bbox().height() for polygon in metal4.each()) == 6000
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*VIA4))) & db.Region(pins[0].bbox())
    assert cuts.count() >= 4 * 12


@pytest.mark.parametrize("demo, buses", [(DEMO, 4 * 5), (DEMO_3P, 1 * 2)])
def test_shield_buses_only_where_groups_are_matched(layouts, demo, buses):
    layout, top = draw(layouts, demo)
    assert region(layout, top, TOPMETAL2).count() == buses


# --------------------------------------------------------------------------
# Hand check
# --------------------------------------------------------------------------

def spec_folder(tmp_path, replaced=None, missing=None):
    """A signoff spec folder from the case logs, one corner swapped or left out."""
    for corner in bank_check.CORNERS:
        if corner == missing:
            continue
        folder = tmp_path / "spec" / "bank" / corner
        folder.mkdir(parents=True)
        source = LOGS / f"bank_{corner}.txt"
        if replaced and replaced[0] == corner:
            source = LOGS / replaced[1]
        shutil.copy(source, folder / "run.log")
    return tmp_path / "spec"


def run(spec, report="bank_report.json", demo_file=DEMO, model_folder=None):
    return bank_check.main([str(spec), str(demo_file), "--models", str(model_folder or models()),
                            "--report", str(CASES / report)])


def test_estimates_of_the_demo():
    assert bank_check.group_capacitance_ff(4, 10, 10, 1.5e-15, 40e-18, 1e-6) == pytest.approx(4 * 151.6)
    assert bank_check.ratio_sigma_pct((1, 4), 10, 10, 0.01, 1e12) == pytest.approx(0.1 * 1.25 ** 0.5)
    assert bank_check.ratio_sigma_pct((4, 1), 10, 10, 0.01, 1e12) == pytest.approx(0.1 * 1.25 ** 0.5)


def test_signed_off_runs_pass(tmp_path, capsys):
    assert run(spec_folder(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "PASS" in out and out.count("\ntt ") == 2 and out.count("\nslow ") == 2 and out.count("\nfast ") == 2


@pytest.mark.parametrize("case, status", [
    ("bank_tt_a_high_inside.txt", 0),
    ("bank_tt_a_high_past.txt", 1),
    ("bank_tt_a_low_inside.txt", 0),
    ("bank_tt_a_low_past.txt", 1),
    ("bank_tt_b_high_past.txt", 1),
    ("bank_tt_b_low_past.txt", 1),
    ("bank_tt_swapped.txt", 1),
    ("bank_tt_a_double.txt", 1),
])
def test_capacitance_against_the_tolerance(tmp_path, capsys, case, status):
    assert run(spec_folder(tmp_path, replaced=("tt", case))) == status
    out = capsys.readouterr().out
    if status:
        assert "at tt outside 5 %" in out and "PASS" not in out
    else:
        assert "PASS" in out and "FAIL" not in out


@pytest.mark.parametrize("case, worst", [("bank_tt_a_worse.txt", "A"), ("bank_tt_b_worse.txt", "B")])
def test_worst_group_is_named_in_either_order(tmp_path, capsys, case, worst):
    assert run(spec_folder(tmp_path, replaced=("tt", case))) == 0
    assert f"worst group: {worst} at tt, -3.000 %" in capsys.readouterr().out


@pytest.mark.parametrize("report, status", [
    ("bank_report_sigma_high_inside.json", 0),
    ("bank_report_sigma_high_past.json", 1),
    ("bank_report_sigma_low_inside.json", 0),
    ("bank_report_sigma_low_past.json", 1),
])
def test_sigma_against_the_band(tmp_path, capsys, report, status):
    assert run(spec_folder(tmp_path), report) == status
    out = capsys.readouterr().out
    assert ("bank_match sigma lies outside" in out) is (status == 1)


@pytest.mark.parametrize("case, message", [
    ("bank_tt_truncated.txt", "cap_b_ff as '6.11', which is no complete number"),
    ("bank_tt_garbled.txt", "cap_a_ff as '1.53O7374000e+02'"),
    ("bank_tt_no_cap_b.txt", "has no figure cap_b_ff"),
    ("bank_tt_error.txt", "reports an ngspice error"),
    ("bank_tt_negative.txt", "which is no capacitance"),
    ("bank_tt_twice.txt", "gives cap_a_ff 2 times"),
])
def test_bad_log_fails(tmp_path, capsys, case, message):
    assert run(spec_folder(tmp_path, replaced=("tt", case))) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("missing", ["tt", "slow", "fast"])
def test_missing_log_fails(tmp_path, capsys, missing):
    assert run(spec_folder(tmp_path, missing=missing)) == 2
    error = capsys.readouterr().err
    assert f"bank/{missing}/run.log cannot be read" in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("report, message", [
    ("bank_report_truncated.json", "is not JSON"),
    ("bank_report_no_match.json", "has no figure spec.bank_match"),
    ("bank_report_zero.json", "which is no positive number"),
    ("missing.json", "cannot be read"),
])
def test_bad_report_fails(tmp_path, capsys, report, message):
    assert run(spec_folder(tmp_path), report) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("demo_file, message", [
    (CASES / "bank_garbled.toml", "unit_w as 'ten'"),
    (CASES / "bank_truncated.toml", "cannot be read"),
    (CASES / "bank_no_groups.toml", "groups as None"),
    (CASES / "bank_groups_3.toml", "hold 3 groups"),
])
def test_bad_demo_fails_the_check(tmp_path, capsys, demo_file, message):
    assert run(spec_folder(tmp_path), demo_file=demo_file) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1


def test_missing_models_fail(tmp_path, capsys):
    assert run(spec_folder(tmp_path), model_folder=tmp_path / "nokit") == 2
    assert "cannot be read" in capsys.readouterr().err
