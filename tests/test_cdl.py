"""dotank.cdl: Hdl21 SPICE -> flat CDL in the forms the kit's LVS reader takes."""
from pathlib import Path

import pytest

from dotank import cdl

CASE = Path(__file__).parent / "cases" / "cdl" / "two_level.spice"


def test_flat_cdl_elements():
    lines = cdl.spice_to_cdl(CASE.read_text()).splitlines()
    assert ".SUBCKT top VDD VSS P N B" in lines
    body = {ln.split()[0]: ln for ln in lines if ln[:1] in "MQCR"}
    assert set(body) == {"Qq1", "Cb.cp", "Mb.sw", "Rb.rp", "Rtap"}
    assert body["Mb.sw"].startswith("Mb.sw b.xp B N VSS sg13_lv_nmos W=4.8e-05 L=1.3e-07")
    assert body["Qq1"].startswith("Qq1 P N E VSS npn13G2 le=9e-07 we=7e-08 Nx=4")
    assert body["Cb.cp"].startswith("Cb.cp P b.xp cap_cmim w=2.6e-05 l=2.6e-05")
    assert body["Rb.rp"].startswith("Rb.rp b.xp VSS VSS rhigh w=5e-07 l=7.5e-06")
    assert body["Rtap"] == "Rtap VSS VSS ptap1 A=6.084e-13 P=3.12e-06"


def test_unknown_model_is_an_error():
    bad = CASE.read_text().replace("rhigh", "rmystery")
    with pytest.raises(cdl.CdlError, match="rmystery"):
        cdl.spice_to_cdl(bad)
