"""dotank.cdl.lvs_to_spice: the layout's devices as the kit's LVS extracts them, for the benches (the
devices view of the connectivity faults)."""
from pathlib import Path

import pytest

from dotank import cdl

CASE = Path(__file__).parent / "cases" / "lvs" / "shorted_pins.cir"
PINS = ["VDD", "VSS", "P", "N", "C_0"]


def test_devices_as_drawn():
    text = cdl.lvs_to_spice(CASE.read_text(), "top", PINS)
    lines = text.splitlines()
    assert ".subckt top VDD VSS P N C_0" in lines
    assert "XM2 nI7 C_0 nI8 VSS sg13_lv_nmos w=12u l=0.13u as=2.73p ad=2.73p ps=16.2u pd=13.3u" in lines
    assert "XR3 nI7 VSS VSS rhigh w=0.5u l=56u" in lines
    assert "XQ5 P P n9 VSS npn13G2 Nx=4" in lines
    assert "XR4 VSS VSS ptap1" in lines


def test_m_becomes_instances_and_a_short_its_metal():
    """m=2 on a cap_cmim is two instances (ngspice 45 multiplies m wrongly on an X holding cap_cmim);
    pins shorted in the layout (net N|P) are one node, the second tied by the metal of the short."""
    lines = cdl.lvs_to_spice(CASE.read_text(), "top", PINS).splitlines()
    assert [ln for ln in lines if ln.startswith("XC1")] == ["XC1 P P cap_cmim w=20u l=20u",
                                                             "XC1_1 P P cap_cmim w=20u l=20u"]
    assert f"Rshort_N N P {cdl.R_SHORT}" in lines


def test_missing_pin_and_unknown_device_are_errors():
    with pytest.raises(cdl.CdlError, match=r"lacks pins \['IREF'\]"):
        cdl.lvs_to_spice(CASE.read_text(), "top", PINS + ["IREF"])
    with pytest.raises(cdl.CdlError, match="no simulation model"):
        cdl.lvs_to_spice(CASE.read_text().replace("rhigh", "rsil"), "top", PINS)
    with pytest.raises(cdl.CdlError, match="no subckt 'dco_core'"):
        cdl.lvs_to_spice(CASE.read_text(), "dco_core", PINS)
