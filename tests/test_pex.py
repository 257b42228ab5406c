"""dotank.pex: assembly of the kpex RC netlist with the HBT ports, and its bad-input errors."""
import math
import re
import subprocess
import sys

import pytest

from dotank import design, pex

KPEX = r"""
.SUBCKT dco_core P hbt0_c hbt1_b N hbt0_b hbt1_c VDD VSS IREF C_4 F_0
+ hbt0_e hbt1_e
X$1 \$3 IREF.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=2e-06 l=5e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 P.P0.MIM VSS cap_cmim w=1.2e-05 l=1.2e-05 m=1
Rext_1 P|hbt0_c|hbt1_b.$1.Metal1 hbt0_c 0.5
Rext_2 P P|hbt0_c|hbt1_b.$1.Metal1 1.5
Rext_3 P P.P0.MIM 1
Rext_4 N|hbt1_c|hbt0_b.$2.Metal1 hbt0_b 0.5
Rext_5 N N|hbt1_c|hbt0_b.$2.Metal1 1
Rext_6 hbt0_e hbt0_e|hbt1_e 2
Rext_7 hbt1_e hbt0_e|hbt1_e 2
Rext_8 \$3 hbt0_e|hbt1_e 3
Cext_1 P|hbt0_c|hbt1_b.$1.Metal1 N 2f
Cext_2 hbt0_c VSS 1f
.ENDS dco_core
"""
HBTS = [{"nx": 4, "c": "hbt0_c", "b": "hbt0_b", "e": "hbt0_e"},
        {"nx": 4, "c": "hbt1_c", "b": "hbt1_b", "e": "hbt1_e"}]


def test_assemble_pins_hbts_and_tank_capacitance():
    text, st = pex.assemble(KPEX, HBTS, "dco_core")
    assert ".subckt dco_core " + " ".join(design.pins()[:12]) + " " in text      # VDD VSS P N IREF C_5 .. C_0 F_62
    assert "C_3" in st["missing"] and "C_4" not in st["missing"] and "F_0" not in st["missing"]
    assert re.search(r"^XQ0 hbt0_c hbt0_b hbt0_e_? VSS npn13G2 Nx=4$", text, re.M)
    assert (st["r"], st["c"], st["hbt"]) == (8, 2, 2)
    assert abs(st["c_P"] - 3e-15) < 1e-20 and abs(st["c_N"] - 2e-15) < 1e-20
    assert abs(st["c_PN"] - 2e-15) < 1e-20
    assert "$" not in text and "|" not in text


def test_net_label_prefers_pins():
    assert pex.net_label("hbt0_c|P|hbt1_b") == "P"
    assert pex.net_label("hbt0_e|hbt1_e") == "hbt0_e"


def test_numbers():
    for text, value in (("0.5u", 0.5e-6), ("12f", 12e-15), ("3e-06", 3e-6), ("1.5meg", 1.5e6)):
        assert math.isclose(pex.num(text), value)


def test_missing_gds_is_one_line_error(tmp_path):
    p = subprocess.run([sys.executable, "-m", "dotank.pex", str(tmp_path / "none.gds"), str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert p.stderr.strip().count("\n") == 0 and "GDS not found" in p.stderr


def test_anonymous_nets_renumbered_by_what_they_connect():
    """Two kpex runs that number the same anonymous nets differently give one netlist."""
    a = ("X$1 \\$14 C.P0.GatPoly \\$11 VSS sg13_lv_nmos w=3e-06 l=1.3e-07\n"
         "X$2 P \\$14.P1.MIM cap_cmim w=5e-06 l=5e-06 m=1\nX$3 N \\$11 cap_cmim w=5e-06 l=5e-06 m=1\n"
         "Cext_1 \\$14.$2.Metal1 VSS 1f\nRext_1 \\$11 \\$11.$3.Metal2 2\n")
    b = a.replace("$14", "$X").replace("$11", "$14").replace("$X", "$11")
    assert a != b and pex.canonical_nets(a) == pex.canonical_nets(b)
    assert "$a0" in pex.canonical_nets(a) and "$14" not in pex.canonical_nets(a)


def test_alike_nets_ordered_by_place():
    """Two unit cells of one coarse bit connect alike: their nets take their order from the layout, so
    a run that numbers them the other way round gives the same netlist."""
    a = ("X$1 P \\$14 cap_cmim w=5.2e-06 l=5.2e-06 m=1\nX$2 P \\$11 cap_cmim w=5.2e-06 l=5.2e-06 m=1\n"
         "Cext_1 \\$14 VSS 1f\nCext_2 \\$11 VSS 2f\n")
    b = a.replace("$14", "$X").replace("$11", "$14").replace("$X", "$11")
    with pytest.raises(pex.PexError, match="no canonical order"):
        pex.canonical_nets(a)
    where_a = {"14": (0, 0), "11": (7000, 0)}
    where_b = {"11": (0, 0), "14": (7000, 0)}
    assert pex.canonical_nets(a, where_a) == pex.canonical_nets(b, where_b)
    assert "\\$a0 VSS 1f" in pex.canonical_nets(a, where_a)        # the left one is a0, whatever kpex said


def test_tiles_of_an_area():
    """kpex_tiled cuts an area into tiles of at most 1 um whose areas add up to the area's."""
    import klayout.db as kdb
    from dotank import kpex_tiled
    r = kdb.Region(kdb.Box(0, 0, 3500, 1200)) + kdb.Region(kdb.Box(0, 0, 1000, 5000))
    pieces = kpex_tiled._pieces(r.merged())
    assert abs(sum(a for _, _, a in pieces) - r.merged().area()) < 1e-6
    assert max(a for _, _, a in pieces) <= kpex_tiled.TILE ** 2
    assert all(r.merged().bbox().contains(kdb.Point(round(x), round(y))) for x, y, _ in pieces)


# kpex's console log (rich) as it wraps an error: message and items in a fixed column, its source place
KPEX_LOG = """\
[14:33:15] WARNING  the devices' terminals overlap no conductor   kpex_cli.py:1201
                    of their net
[14:33:15] ERROR    The extracted netlist is inconsistent with  kpex_cli.py:1440
                    the LVS netlist (--check n to accept it):
                      - resistors of the nodes
                    VSS.$1000.Metal2 and 514 more touch no net
                      - terminal S of device $1 is not on the
                    resistor network of its net VSS
                      - terminal D of device $3 is not on the
                    resistor network of its net VSS
                      - terminal S of device $4 is not on the
                    resistor network of its net VSS
Traceback (most recent call last):
"""


def test_kpex_error_in_one_line():
    """A failed kpex run is reported by its first ERROR message in one line, its first items and how many
    more; a log without one gives nothing (the caller then names the exit code)."""
    msg = pex.log_error(KPEX_LOG)
    assert msg == ("The extracted netlist is inconsistent with the LVS netlist (--check n to accept it): - resistors "
                   "of the nodes VSS.$1000.Metal2 and 514 more touch no net - terminal S of device $1 is not on the "
                   "resistor network of its net VSS (and 2 more)")
    assert pex.log_error(KPEX_LOG.replace("ERROR   ", "WARNING ")) == ""


# the kit LVS netlist of a layout (--net_only --no_simplify, cut down) and the devices dotank.pex assembles
KIT_LVS = """\
.SUBCKT dco_core P N VSS C_0
C$1 P N cap_cmim w=20u l=20u A=400p P=80u m=1
M$2 \\$1 C_0 \\$2 VSS sg13_lv_nmos L=0.13u W=12u AS=2.73p AD=2.73p PS=16.2u PD=13.3u
Q$3 P N \\$3 VSS npn13G2 we=70n le=900n Nx=4 m=1
D$4 VSS C_0 dantenna A=0.6084p P=3.12u m=1
.ENDS dco_core
"""
ASSEMBLED = """\
* dco_core: R and C extracted by dotank.pex
.subckt dco_core VDD VSS P N C_0
X1 P N cap_cmim w=2e-05 l=2e-05 m=1
X2 n1 C_0 n2 VSS sg13_lv_nmos w=1.2e-05 l=1.3e-07 as=2.73e-12 ad=2.73e-12
X3 VSS C_0 dantenna w=7.8e-07 l=7.8e-07 m=1
R1 P n1 2.5
XQ0 P N n3 VSS npn13G2 Nx=4
.ends dco_core
"""


def test_devices_as_the_kit_lvs_pass():
    pex.check_devices(pex.lvs_devices(KIT_LVS, "dco_core"), ASSEMBLED)


@pytest.mark.parametrize("why,old,new,match", [
    ("a device missing", "X3 VSS C_0 dantenna w=7.8e-07 l=7.8e-07 m=1\n", "",
     r"missing \{\('dantenna', 780, 780\): 1\}, extra \{\}"),
    ("an HBT missing", "XQ0 P N n3 VSS npn13G2 Nx=4\n", "", r"missing \{\('npn13G2', 4\): 1\}"),
    ("one device more", "R1 P n1 2.5\n", "X4 P N cap_cmim w=2e-05 l=2e-05 m=1\n",
     r"missing \{\}, extra \{\('cap_cmim', 20000, 20000\): 1\}"),
    ("a device of another size", "w=1.2e-05 l=1.3e-07", "w=1.2e-05 l=2.6e-07", "sg13_lv_nmos"),
    ("a device without its size", "w=1.2e-05 l=1.3e-07 ", "", "device of the extracted netlist has no size"),
])
def test_devices_unlike_the_kit_lvs_fail(why, old, new, match):
    """The extraction's device list against the kit LVS: any device missing, added or resized fails, in
    one line."""
    assert old in ASSEMBLED
    with pytest.raises(pex.PexError, match="devices differ from the kit LVS|has no size") as e:
        pex.check_devices(pex.lvs_devices(KIT_LVS, "dco_core"), ASSEMBLED.replace(old, new))
    assert re.search(match, str(e.value)) and "\n" not in str(e.value), str(e.value)


def test_kit_lvs_without_the_cell_fails():
    with pytest.raises(pex.PexError, match="cell dco_core not in the kit LVS netlist"):
        pex.lvs_devices(KIT_LVS.replace("dco_core", "other"), "dco_core")


def test_missing_extraction_output_fails(tmp_path):
    """No kpex netlist (none, or an empty file), no kit LVS netlist, no kpex LVS database: one-line
    PexError naming the log to read."""
    run = tmp_path / "pex_run"
    with pytest.raises(pex.PexError, match="kpex wrote no netlist") as e:
        pex.kpex_netlist(run, "dco_core")
    assert "\n" not in str(e.value) and str(run / "kpex.log") in str(e.value)
    out = run / "kpex" / "dco_core_hbt_stub__dco_core" / "dco_core_k25d_pex_netlist_reduced.spice"
    out.parent.mkdir(parents=True)
    out.write_text("")
    with pytest.raises(pex.PexError, match="kpex wrote no netlist"):
        pex.kpex_netlist(run, "dco_core")
    out.write_text(KPEX)
    assert pex.kpex_netlist(run, "dco_core") == out
    with pytest.raises(pex.PexError, match="kit LVS wrote no netlist .*lvs.log"):
        pex.kit_netlist(run)
    with pytest.raises(pex.PexError, match="kpex wrote no LVS database"):
        pex.net_places(out.with_name("dco_core.lvsdb.gz"), "dco_core")
