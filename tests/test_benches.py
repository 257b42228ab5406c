"""dotank.benches: the pair's Vce is probed at each device's own nodes, in either view."""
from pathlib import Path

import pytest

from dotank import benches

CDL = Path(__file__).parent / "cases" / "cdl" / "two_level.spice"


def test_hbt_nodes_schematic(tmp_path):
    pair = CDL.read_text().replace("xb\n", "xq2\n+ N P E VSS \n+ npn13G2\n+ Nx='4' Ny='1' m='1' \nxb\n")
    (tmp_path / "pre.spice").write_text(pair)
    assert benches.hbt_nodes(tmp_path / "pre.spice") == [("p", "xdut.E"), ("n", "xdut.E")]


def test_hbt_nodes_extracted(tmp_path):
    (tmp_path / "post.spice").write_text(".subckt dco_core VDD VSS P N IREF C_0 F_0\n"
                                         "XQ0 hbt0_c hbt0_b hbt0_e VSS npn13G2 Nx=4\n"
                                         "XQ1 N hbt1_b hbt1_e VSS npn13G2 Nx=4\n.ends\n")
    assert benches.hbt_nodes(tmp_path / "post.spice") == [("xdut.hbt0_c", "xdut.hbt0_e"), ("n", "xdut.hbt1_e")]


def test_one_hbt_is_an_error():
    with pytest.raises(ValueError, match="1 npn13G2"):
        benches.hbt_nodes(CDL)


def test_gates_of_a_code():
    """Coarse code 5 = bits 0 and 2 on; fine count 3 = F_0, F_1, F_2 on (thermometer)."""
    from dotank import design
    g = benches.gates(design.CORE, (5, 3))
    nb = design.CORE["coarse"]["bits"]
    assert [g[f"C_{b}"] for b in range(nb)] == [1, 0, 1] + [0] * (nb - 3)
    assert [g[f"F_{u}"] for u in range(63)] == [1] * 3 + [0] * 60
    with pytest.raises(ValueError, match="outside the word"):
        benches.gates(design.CORE, (2 ** nb, 0))
    with pytest.raises(ValueError, match="outside the word"):
        benches.gates(design.CORE, (0, 64))


def test_resonance_of_an_lc_tank():
    """Three AC points of an ideal parallel RLC give its resonance and conductance back."""
    import math
    L, C, G = 4e-9, 1.9e-12, 1e-3
    f0 = 1 / (2 * math.pi * math.sqrt(L * C))
    rows = [(f, G, 2 * math.pi * f * C - 1 / (2 * math.pi * f * L)) for f in (0.9 * f0, f0, 1.1 * f0)]
    f, g = benches.resonance(rows)
    assert abs(f / f0 - 1) < 1e-9 and abs(g / G - 1) < 1e-9
    rows = [(f, G, 2 * math.pi * f * C - 1 / (2 * math.pi * f * L)) for f in (1.2 * f0, 1.3 * f0, 1.4 * f0)]
    assert abs(benches.resonance(rows)[0] / f0 - 1) < 1e-6       # points all above: still the root


def test_tune_rows_must_match_codes(tmp_path):
    (tmp_path / "tune.txt").write_text(" frequency real(yt) imag(yt)\n 1e9 1e-3 -1e-3\n 2e9 1e-3 1e-3\n")
    with pytest.raises(RuntimeError, match="2 AC rows for 1 codes"):
        benches.read_tune(tmp_path / "tune.txt", [(0, 0)])
