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
    (tmp_path / "post.spice").write_text(".subckt dco_core_spine VDD VSS P N IREF C F\n"
                                         "XQ0 hbt0_c hbt0_b hbt0_e VSS npn13G2 Nx=4\n"
                                         "XQ1 N hbt1_b hbt1_e VSS npn13G2 Nx=4\n.ends\n")
    assert benches.hbt_nodes(tmp_path / "post.spice") == [("xdut.hbt0_c", "xdut.hbt0_e"), ("n", "xdut.hbt1_e")]


def test_one_hbt_is_an_error():
    with pytest.raises(ValueError, match="1 npn13G2"):
        benches.hbt_nodes(CDL)
