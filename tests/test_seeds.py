from pathlib import Path

import pytest

from telota import seeds

ROOT = Path(__file__).resolve().parent.parent


def write_cells(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder


LOOP = """\
.subckt leaf a b vss
XM1 a g vss vss sg13_lv_nmos w=1u l=1u
XM2 g g b vss sg13_lv_nmos w=1u l=1u
.ends leaf
.subckt telota_pr a b rst vpr vlk vdd vss
X1 a n1 vss leaf
X2 n1 b vss leaf
XR1 b reset vss rhigh w=0.5u l=340u
.ends telota_pr
.subckt telota_bias iref vbp vrz vpr vlk vdd vss
XM1 mid mid vss vss sg13_lv_nmos w=1u l=1u
.ends telota_bias
.subckt telota_loop inp inn outp outn op on vcm iref rst vdd vss
XPRp xp outn rst vpr vlk vdd vss telota_pr
Xcore xp xn op on outp outn vcm vbp vrz vdd vss telota_core
Xbias iref vbp vrz vpr vlk vdd vss telota_bias
.ends telota_loop
"""


def test_nodes_of_a_small_loop(tmp_path):
    nodes = seeds.seeded_nodes(write_cells(tmp_path / "cir", LOOP))
    assert nodes == ["xdut.xp", "xdut.xn", "xdut.vpr", "xdut.vlk",
                     "xdut.xprp.n1", "xdut.xprp.x1.g", "xdut.xprp.x2.g", "xdut.xprp.reset",
                     "xdut.xbias.mid", "outp", "outn"]


def test_project_nodes_hold_the_chains_and_no_core_node():
    nodes = seeds.seeded_nodes()
    assert len(nodes) == len(set(nodes))
    for node in ("xdut.xp", "xdut.xn", "xdut.xprp.n11", "xdut.xprn.x12.m", "xdut.xbias.lkgate", "outp"):
        assert node in nodes
    assert not any(node.startswith("xdut.xcore.") for node in nodes)
    assert not any(node.endswith(".dt") for node in nodes)


def test_committed_seed_files_are_current(tmp_path):
    seeds.main(["--out", str(tmp_path)])
    for name in ("seeds.inc", "seeds_take.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_take_lines_follow_the_nodesets():
    nodes = ["xdut.xprp.x1.g", "outp"]
    netlist = seeds.netlist_text(nodes)
    control = seeds.control_text(nodes)
    assert ".nodeset v(xdut.xprp.x1.g) = {seed_xdut_xprp_x1_g}" in netlist
    assert "let seed_outp = v(outp)[last]" in control
    assert "alterparam seed_outp = $&seed_outp" in control


@pytest.mark.parametrize("text", [
    LOOP.replace(".subckt telota_loop", ".subckt other_loop"),
    LOOP.replace("XM1 mid mid vss vss sg13_lv_nmos w=1u l=1u", "XM1 w=1u"),
    LOOP + ".subckt leaf a b vss\n.ends leaf\n",
])
def test_garbled_cells_raise(tmp_path, text):
    with pytest.raises(ValueError):
        seeds.seeded_nodes(write_cells(tmp_path / "cir", text))
