# --------------------------------------------------------------------------
# test_floorplan.py
# Balun floorplan picture and placement table
# --------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from sunweave.checks.figures import CheckError

from conftest import ROOT, refused

SCRIPT = ROOT / "balun" / "floorplan.py"
SPEC   = importlib.util.spec_from_file_location("floorplan", SCRIPT)
floorplan = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(floorplan)

SVG_NAME   = "{http://www.w3.org/2000/svg}"
SIZE_LIMIT = 200_000

# Cells by name, as their one box in um
CELLS = {
    "cap_x":        (0, 0, 20, 10),
    "group_y_pmos": (0, 0, 6, 14),
    "group_z":      (0, 0, 8, 8),
    "balun_pair":   (0, 0, 24, 16),
    "emitter_tail": (0, 0, 12, 6),
    "balun_mirror": (0, 0, 16, 6),
}

# Instances as cell, rotation in quarter turns and displacement in um.
# group_y_pmos is turned by 90 degrees, so its box runs from x = 30 - 14.
INSTANCES = [
    ("group_y_pmos", 1, 30, 5),
    ("balun_pair",   0, 38, 10),
    ("group_z",      0, 84, 10),
    ("emitter_tail", 0, 44, 30),
    ("cap_x",        0, 5, 40),
    ("cap_x",        0, 75, 40),
    ("balun_mirror", 0, 42, 50),
]

# Rows of the table as cell, kind, x, y, width and height
ROWS = [
    ("group_y_pmos", "pmos group",         16, 5, 14, 6),
    ("balun_pair",   "pair",               38, 10, 24, 16),
    ("group_z",      "nmos or rppd group", 84, 10, 8, 8),
    ("emitter_tail", "tail",               44, 30, 12, 6),
    ("cap_x",        "capacitor bank",     5, 40, 20, 10),
    ("cap_x",        "capacitor bank",     75, 40, 20, 10),
    ("balun_mirror", "mirror",             42, 50, 16, 6),
]

OUTLINE = (0, 0, 100, 60)
AXIS    = 50.0
PORTS   = {"RFIN": ((8, 25), 0, 30), "OUTP": ((10, 25), 44, 0), "OUTN": ((126, 25), 56, 0)}
METAL1  = (8, 0)


# --------------------------------------------------------------------------
# Layouts
# --------------------------------------------------------------------------

def balun_layout(instances=INSTANCES, top_name="balun", cells=CELLS, array=False):
    """The hand-written balun top cell, with the two cap_x as one array where asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    made = {}
    for name, box in cells.items():
        made[name] = layout.create_cell(name)
        if box is not None:
            made[name].shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    for name, turns, x, y in instances:
        if array and name == "cap_x":
            continue
        top.insert(db.DCellInstArray(made[name].cell_index(), db.DTrans(turns, False, db.DVector(x, y))))
    if array:
        top.insert(db.DCellInstArray(made["cap_x"].cell_index(), db.DTrans(db.DVector(5, 40)),
                                     db.DVector(70, 0), db.DVector(0, 1), 2, 1))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(*OUTLINE))
    for name, (layer, x, y) in PORTS.items():
        top.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # Texts that are no port of the top cell
    top.shapes(layout.layer(40, 25)).insert(db.DText("SUBSTRATE", db.DTrans(db.DVector(10, 10))))
    made["balun_pair"].shapes(layout.layer(8, 25)).insert(db.DText("INNER", db.DTrans(db.DVector(2, 2))))
    return layout


def write(layout, folder, name="balun.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def draw(layout_path, folder, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(layout_path), "--svg", str(folder / "floorplan.svg"),
                           "--table", str(folder / "placement.md"), *extra], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=120)


def drawn(tmp_path, layout, name="balun.gds"):
    out = tmp_path / "out"
    run = draw(write(layout, tmp_path, name), out)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert sorted(path.name for path in out.iterdir()) == ["floorplan.svg", "placement.md"]
    return (out / "floorplan.svg").read_text(), (out / "placement.md").read_text()


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| cell "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows.append((cells[0], cells[1], *map(float, cells[2:])))
    return rows


# --------------------------------------------------------------------------
# Placement table
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reversed", "array"])
def test_table_gives_each_instance_by_y_then_x(tmp_path, order):
    instances = INSTANCES[::-1] if order == "reversed" else INSTANCES
    _, text = drawn(tmp_path, balun_layout(instances, array=order == "array"))
    assert table_rows(text) == ROWS


def test_table_ends_with_the_block_size(tmp_path):
    _, text = drawn(tmp_path, balun_layout())
    lines = text.strip().splitlines()
    assert lines[0] == f"<!-- Balun placement, generated by balun/floorplan.py from {tmp_path / 'balun.gds'}. -->"
    assert lines[-2] == "The symmetry axis runs at x = 50.000 um, through the centre of balun_pair."
    assert lines[-1] == "The block is 100.000 um wide and 60.000 um high, an area of 6000.0 um2."


# --------------------------------------------------------------------------
# Picture
# --------------------------------------------------------------------------

def test_picture_is_small_svg(tmp_path):
    svg, _ = drawn(tmp_path, balun_layout())
    assert len(svg.encode()) < SIZE_LIMIT
    root = ElementTree.fromstring(svg)
    assert root.tag == f"{SVG_NAME}svg"


def test_header_keeps_dashes_of_the_source_out_of_the_comment(tmp_path):
    svg, text = drawn(tmp_path, balun_layout(), "balun---plan.gds")
    ElementTree.fromstring(svg)
    source = str(tmp_path / "balun- - -plan.gds")
    assert svg.splitlines()[1] == f"<!-- Balun floorplan, generated by balun/floorplan.py from {source}. -->"
    assert text.splitlines()[0] == f"<!-- Balun placement, generated by balun/floorplan.py from {source}. -->"


def test_picture_draws_axis_at_pair_centre(tmp_path):
    root = ElementTree.fromstring(drawn(tmp_path, balun_layout())[0])
    axis = root.find(f".//{SVG_NAME}line[@id='axis']")
    assert float(axis.get("x1")) == AXIS and float(axis.get("x2")) == AXIS
    assert float(axis.get("y1")) < -OUTLINE[3] and float(axis.get("y2")) > -OUTLINE[1]


def test_picture_draws_outline_and_each_box_by_kind(tmp_path):
    root = ElementTree.fromstring(drawn(tmp_path, balun_layout())[0])
    outline = root.find(f".//{SVG_NAME}rect[@id='outline']")
    assert [float(outline.get(key)) for key in ("x", "y", "width", "height")] == [0, -60, 100, 60]
    boxes = sorted((rect.find(f"{SVG_NAME}title").text, rect.get("class"),
                    *(float(rect.get(key)) for key in ("x", "y", "width", "height")))
                   for rect in root.iter(f"{SVG_NAME}rect") if rect.find(f"{SVG_NAME}title") is not None)
    assert boxes == sorted((name, kind.replace(" ", "-"), x, -(y + height), width, height)
                           for name, kind, x, y, width, height in ROWS)
    labels = [text.text for text in root.findall(f"{SVG_NAME}text") if text.get("class") is None]
    assert sorted(labels) == sorted(row[0] for row in ROWS)


def test_picture_marks_only_metal_texts_of_the_top_cell(tmp_path):
    root = ElementTree.fromstring(drawn(tmp_path, balun_layout())[0])
    ports = {text.text for text in root.iter(f"{SVG_NAME}text") if text.get("class") == "port"}
    assert ports == set(PORTS)
    marks = {(float(circle.get("cx")), float(circle.get("cy"))) for circle in root.findall(f"{SVG_NAME}circle")}
    assert marks == {(x, -y) for _, x, y in PORTS.values()}


@pytest.mark.parametrize("size, passes", [(SIZE_LIMIT, True), (SIZE_LIMIT + 1, False)])
def test_picture_size_limit(size, passes):
    text = "\u00e9" * (size // 2) + "x" * (size % 2)
    if passes:
        assert floorplan.check_size(text) == text
    else:
        with pytest.raises(CheckError, match=f"{size} bytes, more than {SIZE_LIMIT}"):
            floorplan.check_size(text)


# --------------------------------------------------------------------------
# Refused layouts
# --------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    refused(draw(tmp_path / "balun.gds", out), "is missing", out)


@pytest.mark.parametrize("garbling", ["text", "truncated", "empty"])
def test_garbled_layout_fails(tmp_path, garbling):
    whole = write(balun_layout(), tmp_path).read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes({"text": b"balun floorplan\n", "truncated": whole[:len(whole) // 2], "empty": b""}[garbling])
    out = tmp_path / "out"
    out.mkdir()
    refused(draw(path, out), "cannot be read", out)


@pytest.mark.parametrize("layout, message", [
    (lambda: balun_layout(top_name="nobalun"), "has no top cell balun, only nobalun"),
    (lambda: balun_layout([entry for entry in INSTANCES if entry[0] != "balun_pair"]),
     "has 0 balun_pair instances"),
    (lambda: balun_layout(INSTANCES + [("balun_pair", 0, 60, 30)]), "has 2 balun_pair instances"),
    (lambda: balun_layout(INSTANCES + [("via_stack", 0, 1, 1)], cells={**CELLS, "via_stack": (0, 0, 1, 1)}),
     "sub-cell via_stack has no kind"),
    (lambda: balun_layout(INSTANCES + [("group_empty", 0, 1, 1)], cells={**CELLS, "group_empty": None}),
     "sub-cell group_empty of balun is empty"),
], ids=["top", "no_pair", "two_pairs", "unknown_kind", "empty_cell"])
def test_unusable_layout_fails(tmp_path, layout, message):
    out = tmp_path / "out"
    out.mkdir()
    refused(draw(write(layout(), tmp_path), out), message, out)


def test_wrong_kit_fails(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    refused(draw(write(balun_layout(), tmp_path), out, "--kit", "nokit"), "kit nokit", out)


def test_unwritable_output_leaves_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "blocker").write_text("")
    run = subprocess.run([sys.executable, str(SCRIPT), str(write(balun_layout(), tmp_path)),
                          "--svg", str(out / "floorplan.svg"), "--table", str(out / "blocker" / "placement.md")],
                         cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True,
                         timeout=120)
    refused(run, "the outputs cannot be written", out, kept=("blocker",))
