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
    assert "XM2 nI7 C_0 nI8 VSS sg13_lv_nmos w=1.2e-05 l=1.3e-07 as=2.73e-12 ad=2.73e-12 ps=1.62e-05 pd=1.33e-05" in lines
    assert "XR3 nI7 VSS VSS rhigh w=5e-07 l=5.6e-05" in lines
    assert "XQ5 P P n9 VSS npn13G2 Nx=4" in lines
    assert "XR4 VSS VSS ptap1" in lines


def test_m_becomes_instances_and_a_short_its_metal():
    """m=2 on a cap_cmim is two instances (ngspice 45 multiplies m wrongly on an X holding cap_cmim);
    pins shorted in the layout (net N|P) are one node, the second tied by the metal of the short."""
    lines = cdl.lvs_to_spice(CASE.read_text(), "top", PINS).splitlines()
    assert [ln for ln in lines if ln.startswith("XC1")] == ["XC1 P P cap_cmim w=2e-05 l=2e-05",
                                                             "XC1_1 P P cap_cmim w=2e-05 l=2e-05"]
    assert f"Rshort_N N P {cdl.R_SHORT}" in lines


def test_missing_pin_and_unknown_device_are_errors():
    with pytest.raises(cdl.CdlError, match=r"lacks pins \['IREF'\]"):
        cdl.lvs_to_spice(CASE.read_text(), "top", PINS + ["IREF"])
    with pytest.raises(cdl.CdlError, match="no simulation model"):
        cdl.lvs_to_spice(CASE.read_text().replace("rhigh", "rsil"), "top", PINS)
    with pytest.raises(cdl.CdlError, match="no subckt 'dco_core'"):
        cdl.lvs_to_spice(CASE.read_text(), "dco_core", PINS)


def _key(model, params):
    p = {k.lower(): cdl.num(v.strip("'")) for k, v in params.items() if k.lower() in ("w", "l", "ng", "nx")}
    if model == "npn13G2":
        return (model, int(p["nx"]))
    if model == "ptap1":
        return (model,)
    if model == "dantenna" and "w" not in p:                     # the CDL gives the diode's A and P
        p["w"], p["l"] = cdl.area_wl({k.lower(): v.strip("'") for k, v in params.items()})
    return (model, round(p["w"] * 1e9), round(p["l"] * 1e9), int(p.get("ng", 1)))


def _devices(lines, letters):
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in letters and not tok[0].startswith("."):
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            model = [t for t in tok if "=" not in t][-1]
            out.append(_key(model, params))
    return sorted(out)


def test_reference_layout_devices_are_the_schematic(reports, tmp_path):
    """The devices view of the reference layout holds the schematic's devices, each sized as drawn (MOS
    width, length and finger count; cap and resistor w, l; HBT Nx): the view the connectivity faults
    are judged in is the block itself."""
    from dotank import design, flow, layoutflow
    net = layoutflow.devices(flow.BUILD / "ref" / "layout" / "dco_core.gds", tmp_path, "dco_core")
    got = _devices(net.read_text().splitlines(), "X")
    cdl_text = (flow.BUILD / "ref" / "netlist" / "dco_core.cdl").read_text().splitlines()
    want = _devices(cdl_text, "MQCRD")
    assert got == want
    units = 2 ** design.CORE["coarse"]["bits"] - 1 + design.CORE["fine"]["units"]
    # pair, bias, fixed caps, decap, tap; 5 a unit; an antenna diode a fine unit
    assert len(got) == 2 + 2 + 2 + 1 + 1 + 5 * units + design.CORE["fine"]["units"]
