"""Hdl21 generator of the DCO core (every size): one source for the simulation netlist and the LVS CDL.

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
# dantenna (n+ diode in the substrate, anode a to the substrate, cathode c) is not in ihp-hdl21 either:
# the antenna diode of each fine gate line (the kit's antenna rules, Ant.b: a fine switch's gate is too
# small for its gate line's metal without a diode).
DANTENNA = h.ExternalModule(name="dantenna", port_list=[h.Port(name="a"), h.Port(name="c")],
                            paramtype=TapParams, desc="ihp-sg13g2 dantenna antenna diode")


def _mos(p):
    return LV_NMOS(IhpMosParams(w=p["w"], l=p["l"], ng=p["ng"]))


def _cap(p):
    return CAP_CMIM(IhpCapParams(w=p["w"], l=p["l"]))


def _res(p):
    return RHIGH(IhpResParams(w=p["w"], l=p["l"]))


def unit_cell(name, s, diode=None):
    """One unit cell of a switched-capacitor bank: a cmim from each tank port to its switch node, the
    nmos switch between the two switch nodes, and an rhigh from each switch node to VSS (the switch's
    drain/source bias). Every unit has its own switch nodes, so each settles with the unit's time
    constant, rhigh times the unit's capacitance; a coarse bit is 2**b of these with their gates tied.
    diode: the size of an antenna diode on the gate (a fine unit's), or None."""
    @h.module
    class Unit:
        p, n, g, vss = h.Ports(4)
        xp, xn = h.Signals(2)
        cp = _cap(s["cap"])(p=p, n=xp)
        cn = _cap(s["cap"])(p=n, n=xn)
        sw = _mos(s["sw"])(d=xp, g=g, s=xn, b=vss)
        rp = _res(s["rb"])(p=xp, n=vss, b=vss)
        rn = _res(s["rb"])(p=xn, n=vss, b=vss)
    if diode:
        Unit.add(DANTENNA(TapParams(w=diode["w"], l=diode["l"]))(a=Unit.vss, c=Unit.g), name="da")
    Unit.name = name
    return Unit


def core(sz=None):
    """The DCO core from a sizes dict (design.CORE: cell dco_core, 5 binary coarse bits, 63 unary fine
    units). Pins VDD VSS P N IREF C[bits-1:0] F[units-1:0]; coarse bit b holds 2**b unit cells (or
    sz["coarse"]["weights"][b] where a bank states its own weights), each fine unit one."""
    sz = sz or design.CORE
    nb, nf = sz["coarse"]["bits"], sz["fine"]["units"]
    cunit = unit_cell("bank_coarse_unit", sz["coarse"])
    funit = unit_cell("bank_fine_unit", sz["fine"], sz.get("antenna"))

    @h.module
    class DcoCore:
        VDD, VSS, P, N, IREF = h.Ports(5)
        C = h.Port(width=nb)
        F = h.Port(width=nf)
        E = h.Signal()
        q1 = NPN13G2(IhpHbtParams(Nx=sz["pair"]["Nx"]))(c=P, b=N, e=E, bn=VSS)
        q2 = NPN13G2(IhpHbtParams(Nx=sz["pair"]["Nx"]))(c=N, b=P, e=E, bn=VSS)
        mref = _mos(sz["mirror"])(d=IREF, g=IREF, s=VSS, b=VSS)
        mtail = _mos(sz["tail"])(d=E, g=IREF, s=VSS, b=VSS)
        cfp = _cap(sz["cfix"])(p=P, n=N)       # fixed tank cap: two anti-parallel cmim across P-N,
        cfn = _cap(sz["cfix"])(p=N, n=P)       # so no tank current returns through the VSS wiring
        cdec = _cap(sz["cdec"])(p=VDD, n=VSS)
        bf = h.InstanceArray(funit, nf)(p=P, n=N, g=F, vss=VSS)
        tap = PTAP1(TapParams(w=sz["ptap"]["w"], l=sz["ptap"]["l"]))(a=VSS, b=VSS)
    weights = sz["coarse"].get("weights") or [2 ** b for b in range(nb)]
    for b in range(nb):
        DcoCore.add(h.InstanceArray(cunit, weights[b])(p=DcoCore.P, n=DcoCore.N, g=DcoCore.C[b], vss=DcoCore.VSS),
                    name=f"bc{b}")
    DcoCore.name = sz["name"]
    return DcoCore


def spice_text(mod):
    import io
    buf = io.StringIO()
    h.netlist(mod, buf, fmt="spice")
    return buf.getvalue()


def write(outdir, sz=None):
    """Write <outdir>/<cell>.spice (simulation) and <cell>.cdl (LVS schematic); returns the .spice path."""
    from dotank.cdl import spice_to_cdl
    sz = sz or design.CORE
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    text = spice_text(core(sz))
    (out / f"{sz['name']}.spice").write_text(text)
    (out / f"{sz['name']}.cdl").write_text(spice_to_cdl(text))
    return out / f"{sz['name']}.spice"


def sizes_with(overrides, base=None):
    """A sizes dict (design.CORE by default) with a nested dict of overrides applied; unknown keys are
    an error."""
    sz = copy.deepcopy(base or design.CORE)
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
