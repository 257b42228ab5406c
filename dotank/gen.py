"""Hdl21 generator of the spine DCO core: one source for the simulation netlist and the LVS CDL.

Run inside the project venv (make venv):  python -m dotank.gen OUTDIR [overrides.json]
"""
import copy
import json
import re
import sys
from pathlib import Path

import hdl21 as h
from ihp_hdl21.pdk_data import IhpCapParams, IhpHbtParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, NPN13G2, RHIGH

from dotank import design

# ptap1 (substrate tie) is not in ihp-hdl21; it is declared here as an Hdl21 ExternalModule.
@h.paramclass
class TapParams:
    w = h.Param(dtype=h.Scalar, desc="width, m", default=0.78e-6)
    l = h.Param(dtype=h.Scalar, desc="length, m", default=0.78e-6)


PTAP1 = h.ExternalModule(name="ptap1", port_list=[h.Port(name="a"), h.Port(name="b")],
                         paramtype=TapParams, desc="ihp-sg13g2 ptap1 substrate tie")


def _mos(p):
    return LV_NMOS(IhpMosParams(w=p["w"], l=p["l"], ng=p["ng"]))


def _cap(p):
    return CAP_CMIM(IhpCapParams(w=p["w"], l=p["l"]))


def _res(p):
    return RHIGH(IhpResParams(w=p["w"], l=p["l"]))


def switched_pair(name, s):
    """Differential switched capacitor: cmim from each tank port to an nmos switch, D/S biased by rhigh."""
    @h.module
    class Bank:
        p, n, g, vss = h.Ports(4)
        xp, xn = h.Signals(2)
        cp = _cap(s["cap"])(p=p, n=xp)
        cn = _cap(s["cap"])(p=n, n=xn)
        sw = _mos(s["sw"])(d=xp, g=g, s=xn, b=vss)
        rp = _res(s["rb"])(p=xp, n=vss, b=vss)
        rn = _res(s["rb"])(p=xn, n=vss, b=vss)
    Bank.name = name
    return Bank


def spine(sz=None):
    """The spine cell dco_core_spine from a sizes dict (design.SPINE by default)."""
    sz = sz or design.SPINE
    coarse = switched_pair("bank_coarse_msb", sz["coarse"])
    fine = switched_pair("bank_fine_unit", sz["fine"])

    @h.module
    class DcoCoreSpine:
        VDD, VSS, P, N, IREF, BC, BF = h.Ports(7)
        E = h.Signal()
        q1 = NPN13G2(IhpHbtParams(Nx=sz["pair"]["Nx"]))(c=P, b=N, e=E, bn=VSS)
        q2 = NPN13G2(IhpHbtParams(Nx=sz["pair"]["Nx"]))(c=N, b=P, e=E, bn=VSS)
        mref = _mos(sz["mirror"])(d=IREF, g=IREF, s=VSS, b=VSS)
        mtail = _mos(sz["tail"])(d=E, g=IREF, s=VSS, b=VSS)
        cfp = _cap(sz["cfix"])(p=P, n=N)       # fixed tank cap: two anti-parallel cmim across P-N,
        cfn = _cap(sz["cfix"])(p=N, n=P)       # so no tank current returns through the VSS wiring
        cdec = _cap(sz["cdec"])(p=VDD, n=VSS)
        bc = coarse(p=P, n=N, g=BC, vss=VSS)
        bf = fine(p=P, n=N, g=BF, vss=VSS)
        tap = PTAP1(TapParams(w=sz["ptap"]["w"], l=sz["ptap"]["l"]))(a=VSS, b=VSS)
    DcoCoreSpine.name = "dco_core_spine"
    return DcoCoreSpine


def spice_text(mod):
    import io
    buf = io.StringIO()
    h.netlist(mod, buf, fmt="spice")
    return buf.getvalue()


def write(outdir, sz=None):
    """Write <outdir>/dco_core_spine.spice (simulation) and .cdl (LVS schematic)."""
    from dotank.cdl import spice_to_cdl
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    text = spice_text(spine(sz))
    (out / "dco_core_spine.spice").write_text(text)
    (out / "dco_core_spine.cdl").write_text(spice_to_cdl(text))
    return out


def sizes_with(overrides):
    """design.SPINE with a nested dict of overrides applied; unknown keys are an error."""
    sz = copy.deepcopy(design.SPINE)
    def merge(dst, src, path):
        for k, v in src.items():
            if k not in dst:
                raise KeyError(f"unknown size '{path}{k}'")
            if isinstance(v, dict):
                merge(dst[k], v, f"{path}{k}.")
            else:
                dst[k] = float(v) if not isinstance(dst[k], int) else int(v)
    merge(sz, overrides, "")
    return sz


if __name__ == "__main__":
    over = json.loads(Path(sys.argv[2]).read_text()) if len(sys.argv) > 2 else {}
    write(sys.argv[1], sizes_with(over))
