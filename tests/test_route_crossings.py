# --------------------------------------------------------------------------
# test_route_crossings.py
# Places where a route runs over another signal
# --------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from sunweave.checks import route_crossings
from sunweave.kit import Kit

from conftest import ROOT


class Drawing:
    """A small top cell balun with labelled bars, in um."""

    def __init__(self, kit):
        self.kit = kit
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("balun")
        self.sub = self.layout.create_cell("group_x")
        self.top.insert(db.CellInstArray(self.sub.cell_index(), db.Trans()))

    def bar(self, layer, left, bottom, right, top, label=None, cell=None):
        cell = cell or self.top
        box = db.DBox(left, bottom, right, top)
        cell.shapes(self.layout.layer(*self.kit.layer(layer))).insert(box)
        if label:
            centre = box.center()
            cell.shapes(self.layout.layer(*self.kit.layer(layer, "text"))).insert(
                db.DText(label, db.DTrans(centre.x, centre.y)))

    def places(self):
        return route_crossings.sites(route_crossings.crossings(self.kit, self.layout, "balun"))


@pytest.fixture
def drawing(kit):
    return Drawing(kit)


def nets(places):
    return sorted(tuple(sorted(net for net, _ in pair)) for pair, _ in places)


# --------------------------------------------------------------------------
# Counts by hand
# --------------------------------------------------------------------------

def test_one_route_over_another_is_one_place(drawing):
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal2", 4, -5, 5, 5, "B")
    assert nets(drawing.places()) == [("A", "B")]


def test_a_route_over_two_pieces_of_one_name_is_two_places(drawing):
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal2", 2, -5, 3, 5, "B")
    drawing.bar("Metal2", 7, -5, 8, 5, "B")
    assert nets(drawing.places()) == [("A", "B"), ("A", "B")]


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_supplies_are_not_signals(drawing, supply):
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal2", 4, -5, 5, 5, supply)
    assert drawing.places() == []


def test_own_net_through_a_via_is_no_crossing(drawing):
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal2", 4, -5, 5, 5)
    drawing.bar("Via2", 4.4, 0.4, 4.59, 0.59)
    assert drawing.places() == []


def test_route_over_a_cell_s_pin_counts_and_cells_alone_do_not(drawing):
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal1", 4, -5, 5, 5, "X", cell=drawing.sub)
    drawing.bar("Metal2", 20, 0, 30, 1, "Y", cell=drawing.sub)
    drawing.bar("Metal1", 24, -5, 25, 5, "Z", cell=drawing.sub)
    assert nets(drawing.places()) == [("A", "X")]


def test_allowed_pair_is_counted_apart(drawing):
    drawing.bar("Metal3", 0, 0, 10, 1, "DP")
    drawing.bar("Metal4", 4, -5, 5, 5, "DN")
    drawing.bar("Metal3", 0, 20, 10, 21, "A")
    drawing.bar("Metal4", 4, 15, 5, 25, "B")
    places = drawing.places()
    text = route_crossings.report("case.gds", "balun", places, ["DN", "DP"])
    assert text.splitlines()[-1] == \
        "  2 places where a route of balun runs over another signal, 1 of them between DN and DP"


# --------------------------------------------------------------------------
# Refused layouts
# --------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sunweave.checks.route_crossings", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("garbled", "cannot be read"),
    ("other", "holds no cell balun"),
])
def test_bad_layout_is_refused_in_one_line(tmp_path, case, message):
    path = tmp_path / "case.gds"
    if case == "garbled":
        path.write_text("not a layout\n")
    elif case == "other":
        layout = Kit().new_layout()
        layout.create_cell("other")
        layout.write(str(path))
    done = run(path)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("error: ") and message in done.stderr and len(done.stderr.splitlines()) == 1


def test_module_prints_the_report(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.bar("Metal3", 0, 0, 10, 1, "A")
    drawing.bar("Metal2", 4, -5, 5, 5, "B")
    path = tmp_path / "case.gds"
    drawing.layout.write(str(path))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == \
        "  1 places where a route of balun runs over another signal, 0 of them between DN and DP"
