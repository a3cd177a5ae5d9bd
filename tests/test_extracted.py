# --------------------------------------------------------------------------
# test_extracted.py
# Probes of a bench deck traced to extracted fingers
# --------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from sunweave import extracted
from sunweave.checks.figures import CheckError
from sunweave.kit import Kit

from conftest import CASES, ROOT

SCHEMATIC = CASES / "extracted_schematic.spice"
FLAT      = CASES / "extracted_flat.spice"
BENCH     = CASES / "extracted_bench.spice"


def subcircuits(path):
    return extracted.read_subcircuits(path.read_text(), path)


def assigned(text=None):
    schematic = extracted.flatten(subcircuits(SCHEMATIC))
    flat = extracted.flatten(extracted.read_subcircuits(text or FLAT.read_text(), "case"))
    return schematic, extracted.assign(schematic, flat)


def names(fingers):
    return [(finger.name, sign) for finger, sign in fingers]


# --------------------------------------------------------------------------
# Netlists and matching
# --------------------------------------------------------------------------

def test_schematic_flattens_with_the_extraction_s_net_names():
    schematic = extracted.flatten(subcircuits(SCHEMATIC))
    assert schematic["xstack.xa1"].nets == ["outn", "rfin", "xstack_mid", "vss"]
    assert schematic["xtail.xqout2"].nets == ["outp", "ibias", "xtail_eout2", "vss"]
    assert schematic["xm1"].width == pytest.approx(2) and schematic["xm1"].fingers == 2


def test_flat_extraction_is_told_from_a_schematic():
    assert extracted.is_extracted(subcircuits(FLAT))
    assert not extracted.is_extracted(subcircuits(SCHEMATIC))


def test_fingers_go_to_their_devices():
    _, taken = assigned()
    assert names(taken["xm1"]) == [("x0", 1), ("x1", -1)]
    assert names(taken["xm6a"]) == [("x2", 1)] and names(taken["xm6b"]) == [("x3", 1)]
    assert names(taken["xstack.xa1"]) == [("x6", 1)] and names(taken["xstack.xa2"]) == [("x7", 1)]
    assert names(taken["xtail.xqout1"]) == [("x8", 1)] and names(taken["xtail.xqout2"]) == [("x9", 1)]


@pytest.mark.parametrize("node, net", [
    ("dn__a_n10032_n23492t22",       "dn"),
    ("VSS__label0xt164",             "VSS"),
    ("OUTP__label2xn6",              "OUTP"),
    ("base__w_n3_n4t5",              "base"),
    ("emitter____emitter6xt0",       "emitter__"),
    ("emitter_____emitter6xt0",      "emitter___"),
    ("emitter__",                    "emitter__"),
    ("net_152_13_n333_99",           "net_152_13_n333_99"),
    ("x1__mid",                      "x1__mid"),
], ids=["place", "label", "label-node", "well", "two-underscores", "three-underscores", "net", "unnamed",
        "no-piece"])
def test_piece_of_a_wired_net_names_its_net(node, net):
    assert extracted.net_of(node) == net


def test_fingers_on_pieces_go_to_their_devices():
    # In an "rc" extraction the fingers end on pieces of their nets.
    text = FLAT.read_text()
    for old, new in (("X0 outp RFIN VSS", "X0 outp__a_n100_n200t3 RFIN__label1xt0 VSS__label0xt5"),
                     ("X2 OUTN IBIAS VSS", "X2 OUTN__label3xt2 IBIAS VSS__label0xt9"),
                     ("X8 outp IBIAS emitter_ ", "X8 outp IBIAS emitter___emitter6xt0 ")):
        assert old in text
        text = text.replace(old, new)
    _, taken = assigned(text)
    _, plain = assigned()
    assert {path: names(fingers) for path, fingers in taken.items()} == \
        {path: names(fingers) for path, fingers in plain.items()}


@pytest.mark.parametrize("first, second", [("x0", "x1"), ("x1", "x0")], ids=["kept first", "swapped first"])
def test_voltage_probe_reads_a_finger_that_keeps_the_drain(first, second):
    text = FLAT.read_text()
    if first == "x1":
        text = text.replace("X0 outp RFIN VSS", "X0 VSS RFIN outp").replace("X1 VSS RFIN outp", "X1 outp RFIN VSS")
    schematic, taken = assigned(text)
    deck, _ = extracted.rewrite("print @n.x1.xm1.nsg13_lv_nmos[vds] > op.txt", schematic, taken)
    kept = "x0" if first == "x0" else "x1"
    assert f"let probe_1 = @n.x1.{kept}.nsg13_lv_nmos[vds]" in deck


def test_currents_add_over_fingers_and_names_come_back(tmp_path):
    schematic, taken = assigned()
    deck, vectors = extracted.rewrite("print @n.x1.xm1.nsg13_lv_nmos[ids] v(x1.xtail.eout2) > op.txt",
                                      schematic, taken)
    assert "let probe_1 = @n.x1.x0.nsg13_lv_nmos[ids] + @n.x1.x1.nsg13_lv_nmos[ids]" in deck
    assert "let probe_2 = v(x1.emitter)" in deck
    assert deck.splitlines()[-1] == "print probe_1 probe_2 > op.txt"
    (tmp_path / "op.txt").write_text("probe_1 = 1.0e-3\nprobe_2 = 2.0e-1\n")
    extracted.restore(tmp_path, vectors)
    assert (tmp_path / "op.txt").read_text() == \
        "@n.x1.xm1.nsg13_lv_nmos[ids] = 1.0e-3\nv(x1.xtail.eout2) = 2.0e-1\n"


@pytest.mark.parametrize("old, new, message", [
    ("X3 OUTN IBIAS VSS VSS sg13_lv_nmos w=2u", "X3 OUTN RFIN VSS VSS sg13_lv_nmos w=2u",
     "schematic device xm6b .* has 1 fingers left, but the extraction holds 0 that fit"),
    ("X1 VSS RFIN outp VSS sg13_lv_nmos w=2u", "X1 VSS RFIN outp VSS sg13_lv_nmos w=2.5u",
     "schematic device xm1 .* has 2 fingers left, but the extraction holds 1 that fit"),
    ("X0 outp RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u", "X0 outp RFIN VSS VSS sg13_lv_nmos w=2u l=0.13q",
     "netlist length '0.13q' is no number"),
], ids=["missing finger", "other width", "garbled length"])
def test_extraction_that_does_not_fit_is_refused(old, new, message):
    text = FLAT.read_text()
    assert old in text
    with pytest.raises(CheckError, match=message):
        assigned(text.replace(old, new))


@pytest.mark.parametrize("line, message", [
    ("print @n.x1.xm9.nsg13_lv_nmos[ids]", "names no device of the schematic"),
    ("print v(x1.xtail.eout9)", "names an inner net that no extracted device carries"),
], ids=["device", "inner net"])
def test_probe_of_nothing_is_refused(line, message):
    schematic, taken = assigned()
    with pytest.raises(CheckError, match=message):
        extracted.rewrite(line, schematic, taken)


def test_netlist_without_the_balun_is_refused():
    with pytest.raises(CheckError, match="holds no subcircuit balun"):
        extracted.is_extracted(extracted.read_subcircuits(".subckt other A\n.ends\n", "case"))


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def run(tmp_path, netlist, name, bench=BENCH):
    """The case bench on one netlist through sunweave.extracted; returns the finished process and folder."""
    folder = tmp_path / name
    folder.mkdir()
    models = Kit().root / "libs.tech" / "ngspice"
    header = folder / "header.spice"
    header.write_text("* tt\n" + "".join(f".lib {models / 'models' / library} {section}\n" for library, section in
                                         (("cornerMOSlv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"),
                                          ("cornerRES.lib", "res_typ"))) + ".temp 27\n.param vdd=1.2\n")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {models / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SPICE_USERINIT_DIR=str(init), PYTHONPATH=str(ROOT), ROOT=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "sunweave.extracted", str(bench), "true"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    return done, folder


def figures_of(tmp_path, netlist, name):
    done, folder = run(tmp_path, netlist, name)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in (folder / "op.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def test_extracted_figures_equal_a_second_simulation_of_the_schematic(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text())
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT.read_text().replace("Cw0 outp VSS 2e-15\n", ""))
    nominal = figures_of(tmp_path, schematic, "schematic")
    traced = figures_of(tmp_path, flat, "flat")
    assert set(traced) == set(nominal)
    assert nominal["@n.x1.xm1.nsg13_lv_nmos[ids]"] > 1e-5
    for name, value in nominal.items():
        assert traced[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_ngspice_error_fails_the_run(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text(BENCH.read_text().replace("print @n.x1.xm1.nsg13_lv_nmos[ids]", "print @n.x1.xm9.nsg13_lv_nmos[ids]"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text())
    done, _ = run(tmp_path, schematic, "schematic", bench)
    assert done.returncode == 1
    assert done.stderr.startswith("error: ngspice failed on ") and len(done.stderr.splitlines()) == 1


def test_run_without_signoff_s_files_is_refused(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sunweave.extracted", str(BENCH), "true"], cwd=ROOT,
                          env=dict(environment, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.strip() == "error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, as signoff sets them"
