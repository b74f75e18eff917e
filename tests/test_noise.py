import math

import pytest

from telota import noise
from telota.netlist import devices

TOP = """.subckt telota_loop inp inn outp outn vdd vss
Xcore xp xn outp outn vdd vss telota_core
.ends
Rsp sp inp 1k
Xdut inp inn outp outn vdd vss telota_loop
"""

HIERARCHICAL = """test deck
.subckt stage1 ip in d1p d1n cmc vdd vss
XM0 tail vb vdd vdd sg13_lv_pmos w=8u l=4u
XM1p d1p ip tail tail sg13_lv_pmos w=45u l=1.5u ng=5
XM1n d1n in tail tail sg13_lv_pmos w=45u l=1.5u ng=5
XM3p d1p cmc vss vss sg13_lv_nmos w=8u l=8u
XM3n d1n cmc vss vss sg13_lv_nmos w=8u l=8u
.ends
.subckt telota_core ip in op on vdd vss
X1 ip in d1p d1n cmc vdd vss stage1
XM5p op d1p vss vss sg13_lv_nmos w=5u l=8u
XMc cmc cmc vss vss sg13_lv_nmos w=2u l=8u
.ends
""" + TOP


# the same core as an extraction writes it: flat, renumbered, x1/tail as x1_tail, some drains and sources swapped
FLAT = """test deck
.subckt telota_core ip in op on vdd vss
X7 cmc cmc vss vss sg13_lv_nmos w=2u l=8u
X3 vss cmc d1n vss sg13_lv_nmos w=8u l=8u
X0 d1p ip x1_tail x1_tail sg13_lv_pmos w=45u l=1.5u ng=5
X2 op d1p vss vss sg13_lv_nmos w=5u l=8u
X1 x1_tail in d1n x1_tail sg13_lv_pmos w=45u l=1.5u ng=5
X4 d1p cmc vss vss sg13_lv_nmos w=8u l=8u
X9 x1_tail vb vdd vdd sg13_lv_pmos w=8u l=4u
C0 d1p vss 1.2f
.ends
""" + TOP



def groups_of(tmp_path, text, name="deck.sp"):
    deck = tmp_path / name
    deck.write_text(text)
    return noise.groups_by_net(devices(deck, "telota_core"))


def write_raw(path, entries):
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(entries)]
    lines += ["Values:", f" 0\t{entries[0][1]}"] + [f"\t{value}" for _, value in entries[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


PAIR = "n.xdut.xcore.x1.xm1p.nsg13_lv_pmos"
LOAD = "n.xdut.xcore.x1.xm3n.nsg13_lv_nmos"
DIODE = "n.xdut.xcore.xmc.nsg13_lv_nmos"


def entries(pair=3e-7, load=4e-7, diode=1e-9):
    return [("inoise_total", float("nan")),
            (f"inoise_total_{PAIR}", pair), (f"inoise_total_{PAIR}_flicker", pair / 2),
            (f"inoise_total_{LOAD}", load), (f"inoise_total_{LOAD}_idid", load),
            (f"inoise_total_{DIODE}", diode),
            ("inoise_total_rsp", 1e-8), ("inoise_total_rsp_thermal", 1e-8)]


def test_groups_known_densities(tmp_path):
    totals, unresolved = noise.device_totals(noise.read_raw(write_raw(tmp_path / "a.raw", entries())))
    assert unresolved == []
    assert set(totals) == {PAIR, LOAD, DIODE, "rsp"}
    densities = noise.group_densities(totals, 10.0, groups_of(tmp_path, HIERARCHICAL))
    assert densities["pair"] == pytest.approx(3e-7 / math.sqrt(10), rel=1e-9)
    assert densities["loads"] == pytest.approx(4e-7 / math.sqrt(10), rel=1e-9)
    assert densities["sources"] == pytest.approx(1e-8 / math.sqrt(10), rel=1e-9)


def test_groups_keep_their_own_values_in_either_order(tmp_path):
    groups = groups_of(tmp_path, HIERARCHICAL)
    first = noise.group_densities(noise.device_totals(noise.read_raw(write_raw(tmp_path / "a.raw", entries(3e-7, 6e-7))))[0], 10.0, groups)
    second = noise.group_densities(noise.device_totals(noise.read_raw(write_raw(tmp_path / "b.raw", entries(6e-7, 3e-7))))[0], 10.0, groups)
    assert first["pair"] == pytest.approx(second["loads"])
    assert first["loads"] == pytest.approx(second["pair"])
    assert first["loads"] == pytest.approx(2 * first["pair"])


def test_nan_device_is_unresolved_not_zero(tmp_path):
    totals, unresolved = noise.device_totals(noise.read_raw(write_raw(tmp_path / "a.raw", entries(diode=float("nan")))))
    assert unresolved == [DIODE]
    assert DIODE not in totals


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: test\nVariables:\n")
    with pytest.raises(ValueError):
        noise.read_raw(bad)
    short = write_raw(tmp_path / "short.raw", entries())
    short.write_text(short.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        noise.read_raw(short)
    deck = tmp_path / "deck.sp"
    deck.write_text(HIERARCHICAL)
    assert noise.main([str(tmp_path / "missing.raw"), str(deck)]) == 1
    assert noise.main([str(write_raw(tmp_path / "c.raw", entries())), str(tmp_path / "missing.sp")]) == 1


def test_groups_follow_nets_on_a_flat_extracted_core(tmp_path):
    hierarchical = groups_of(tmp_path, HIERARCHICAL)
    flat = groups_of(tmp_path, FLAT, "flat.sp")
    core = "xdut", "xcore"
    assert hierarchical[core + ("x1", "xm1p")] == flat[core + ("x0",)] == "pair"
    assert hierarchical[core + ("x1", "xm1n")] == flat[core + ("x1",)] == "pair"
    assert hierarchical[core + ("x1", "xm0")] == flat[core + ("x9",)] == "tail"
    assert hierarchical[core + ("x1", "xm3p")] == flat[core + ("x4",)] == "loads"
    assert hierarchical[core + ("x1", "xm3n")] == flat[core + ("x3",)] == "loads"
    assert hierarchical[core + ("xm5p",)] == flat[core + ("x2",)] == "stage2"
    assert hierarchical[core + ("xmc",)] == flat[core + ("x7",)] == "cmfb"
    assert hierarchical[("rsp",)] == flat[("rsp",)] == "sources"


# a reset boost on op: a copy of M5 whose gate a pass device joins to d1p, an inverter on rst
BOOST = HIERARCHICAL.replace("""XMc cmc cmc vss vss sg13_lv_nmos w=2u l=8u
""", """XMc cmc cmc vss vss sg13_lv_nmos w=2u l=8u
XM5xp op g5p vss vss sg13_lv_nmos w=4u l=8u
XMg5p g5p rst d1p vss sg13_lv_nmos w=1u l=1u
XMd5p g5p rstb vss vss sg13_lv_nmos w=1u l=1u
XMiu rstb rst vdd vdd sg13_lv_pmos w=1u l=1u
XMid rstb rst vss vss sg13_lv_nmos w=1u l=1u
""").replace(".subckt telota_core ip in op on vdd vss", ".subckt telota_core ip in op on rst vdd vss").replace(
    "Xcore xp xn outp outn vdd vss telota_core", "Xcore xp xn outp outn rst vdd vss telota_core")


def test_switches_of_a_stage2_gate_are_stage2(tmp_path):
    groups = groups_of(tmp_path, BOOST)
    core = "xdut", "xcore"
    for name in ("xm5p", "xm5xp", "xmg5p", "xmd5p", "xmiu", "xmid"):
        assert groups[core + (name,)] == "stage2", name
    assert groups[core + ("x1", "xm3p")] == groups[core + ("x1", "xm3n")] == "loads"
    assert groups[core + ("xmc",)] == "cmfb"
    assert groups[core + ("x1", "xm0")] == "tail"


def test_unknown_device_falls_in_other_and_fails_main(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(HIERARCHICAL + "Xstray a b vss sg13_lv_nmos w=1u l=1u\n")
    raw = write_raw(tmp_path / "a.raw", entries() + [("inoise_total_n.xstray.nsg13_lv_nmos", 1e-6)])
    groups = noise.groups_by_net(devices(deck, "telota_core"))
    assert noise.group_of("n.xstray.nsg13_lv_nmos", groups) == "other"
    assert noise.main([str(raw), str(deck)]) == 1
    assert noise.main([str(write_raw(tmp_path / "b.raw", entries())), str(deck)]) == 0


def test_netlist_without_a_pair_or_closed_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        groups_of(tmp_path, HIERARCHICAL.replace("XM1n d1n in", "XM1n d1n xx"))
    with pytest.raises(ValueError):
        groups_of(tmp_path, HIERARCHICAL.replace(".ends\n.subckt telota_loop", ".subckt telota_loop", 1))
