"""KLayout layout of dco_core_spine from the kit's SG13_dev PCells; sizes from dotank/design.py.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
     klayout -zz -r layout/dco_core_spine.py -rd out=build/layout/dco_core_spine.gds [-rd fault=NAME]
fault: none | open_msb_switch | short_base | cut_switch_spacing (each one small edit of the reference).

Floorplan (x right, y up): P bank caps in a left column, N bank caps in a right column, their top
plates tied by one TopMetal1 strap per column; the two fixed caps sit anti-parallel between the straps
at the top; the middle holds the HBT pair over the tail/mirror (row A), then the coarse bank, the fine
bank, and the VDD decoupling cap. Each bank's switch side runs on Metal5 bands; VSS is a Metal2 trunk
left of the P column, fed from the bias bus and carrying the bank ties and the decoupling cap.
Cells: dco_core_spine > dco_pair (q1, q2), dco_bias (mref, mtail, ptap1), bank_coarse_msb, bank_fine_unit.
"""
import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dotank import design  # noqa: E402
from dotank.cdl import NPN_EMITTER  # noqa: E402

FAULTS = ("none", "open_msb_switch", "short_base", "cut_switch_spacing")
GRID = 0.005
L = {  # layer name -> (layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "M1": (8, 0),
    "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0),
    "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIA_BETWEEN = {"M1": "Via1", "M2": "Via2", "M3": "Via3", "M4": "Via4", "M5": "TopVia1"}
# via: size, space in arrays, enclosure by lower metal, enclosure by upper metal
VIA_RULE = {"Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
            "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
            "TopVia1": (0.42, 0.42, 0.10, 0.42)}
CONT, CONT_SP = 0.16, 0.20


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def um(v):
    """metres -> PCell string in microns."""
    return f"{v * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


class Drawer:
    def __init__(self, ly):
        self.ly = ly
        self.idx = {k: ly.layer(*v) for k, v in L.items()}
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise SystemExit("error: SG13_dev library not loaded (set KLAYOUT_PATH to the kit's klayout dir)")

    def pcell(self, name, **params):
        pid = self.lib.layout().pcell_id(name)
        return self.ly.cell(self.ly.add_pcell_variant(self.lib, pid, params))

    def place(self, parent, child, x=0.0, y=0.0):
        parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.idx[layer]).insert(pya.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def array(self, cell, layer, x0, y0, x1, y1, size, space):
        """Centered array of square cuts inside the box (at least one)."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cell, layer, sx + i * pitch, sy + j * pitch,
                         sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, cell, b, lo, hi):
        """Metal rectangles lo..hi on box b, with via arrays between each pair."""
        mets = METALS[METALS.index(lo):METALS.index(hi) + 1]
        for m in mets:
            self.box(cell, m, *b)
        for m in mets[:-1]:
            v = VIA_BETWEEN[m]
            size, space, e_lo, e_hi = VIA_RULE[v]
            e = max(e_lo, e_hi)
            self.array(cell, v, b[0] + e, b[1] + e, b[2] - e, b[3] - e, size, space)

    def label(self, cell, layer, text, b):
        """Pin: text at the centre of metal box b on <layer>/25, pin box b on <layer>/2."""
        ln, dt = L[layer]
        x, y = snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2)
        cell.shapes(self.ly.layer(ln, 25)).insert(pya.DText(text, pya.DTrans(x, y)))
        cell.shapes(self.ly.layer(ln, 2)).insert(pya.DBox(*[snap(v) for v in b]))


def shapes_bbox(d, cell, layer):
    r = pya.Region(cell.begin_shapes_rec(d.idx[layer]))
    return [p.bbox().to_dtype(d.ly.dbu) for p in r.merged().each()]


# ---------------------------------------------------------------- MOS block
def mos(d, cell, p, x0, ytop, gate_m1_y=None, s_bus_h=0.5, s_gap=0.5, fault_spacing=False):
    """nmos PCell with Activ top at ytop, left at x0; gate poly bar + contacts + M1 bar on top,
    source strips to an M1 bus below, drain strips to an M2 bar at mid height (via1 column per strip).
    Returns geometry dict."""
    nm = d.pcell("nmos", w=um(p["w"]), l=um(p["l"]), ng=str(p["ng"]))
    wf = p["w"] / p["ng"] * 1e6
    d.place(cell, nm, x0, ytop - wf)
    strips = sorted(shapes_bbox(d, nm, "M1"), key=lambda b: b.left)
    fingers = sorted(shapes_bbox(d, nm, "GatPoly"), key=lambda b: b.left)
    act = shapes_bbox(d, nm, "Activ")[0]
    ybot = ytop - wf
    # gate: poly bar over finger tops, contacts, M1 bar
    gx0, gx1 = x0 + fingers[0].left, x0 + fingers[-1].right
    if gx1 - gx0 < 0.6:                       # short bar (one narrow finger): widen for contacts
        gc = (gx0 + gx1) / 2
        gx0, gx1 = gc - 0.3, gc + 0.3
    d.box(cell, "GatPoly", gx0, ytop + 0.18, gx1, ytop + 0.54)
    d.array(cell, "Cont", gx0 + 0.07, ytop + 0.28, gx1 - 0.07, ytop + 0.44, CONT, CONT_SP)
    gbar = d.box(cell, "M1", gx0, ytop + 0.23, gx1, ytop + 0.49)
    if fault_spacing:   # fault cut_switch_spacing: bar grown down to 0.10 um from the S/D strips (M1.b)
        d.box(cell, "M1", gx0, ytop + 0.10, gx1, ytop + 0.23)
    # sources (even strips) down to the bus
    bus_y1 = ybot - s_gap
    bus = d.box(cell, "M1", x0 + strips[0].left, bus_y1 - s_bus_h, x0 + strips[-1].right, bus_y1)
    for s in strips[0::2]:
        d.box(cell, "M1", x0 + s.left, bus_y1 - 0.1, x0 + s.right, ybot + 0.1)
    # drains (odd strips): via1 column each, M2 bar
    vy0, vy1 = ybot + min(0.3, wf / 2 - 0.2), ytop - min(0.3, wf / 2 - 0.2)
    dx = []
    for s in strips[1::2]:
        c = x0 + (s.left + s.right) / 2
        d.box(cell, "M1", c - 0.105, vy0 - 0.05, c + 0.105, vy1 + 0.05)
        d.array(cell, "Via1", c - 0.095, vy0, c + 0.095, vy1, 0.19, 0.29)
        dx.append(c)
    dbar = d.box(cell, "M2", dx[0] - 0.15, vy0 - 0.05, dx[-1] + 0.15, vy1 + 0.05)
    return dict(gbar=gbar, bus=bus, dbar=dbar, x0=x0 + act.left, x1=x0 + act.right,
                ytop=ytop, ybot=ybot, dstrips=dx)


def tie(d, cell, x0, y0, x1, y1):
    """Plain substrate contact (pSD Activ + contacts + M1); not a ptap1 device."""
    d.box(cell, "Activ", x0, y0, x1, y1)
    d.box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.array(cell, "Cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, CONT, CONT_SP)
    d.box(cell, "M1", x0, y0, x1, y1)


# ---------------------------------------------------------------- cells
def pair_cell(d, sz, fault):
    """q1 (c=P, b=N) left, q2 (c=N, b=P) right; emitters tied on M2. Base cross on M3/M4.
    Returns cell and connection boxes (cell coordinates) for P/N TopMetal1 pads and E."""
    cell = d.ly.create_cell("dco_pair")
    q = d.pcell("npn13G2", Nx=int(sz["pair"]["Nx"]), le=um(NPN_EMITTER["le"]), we=um(NPN_EMITTER["we"]))
    bb = q.dbbox()
    cbox = [b for b in shapes_bbox(d, q, "M1") if b.bottom > 0][0]      # collector strip (top)
    bbox_ = [b for b in shapes_bbox(d, q, "M1") if b.top < 0][0]        # base strip (bottom)
    ebox = shapes_bbox(d, q, "M2")[0]                                    # emitter
    dx = snap(bb.width() + 2.0)
    d.place(cell, q, 0, 0)
    d.place(cell, q, dx, 0)
    out = {}
    yc0, yc1 = bb.top + 1.0, bb.top + 3.6        # collector stack band
    yb1, yb2 = bb.bottom - 1.0, bb.bottom - 4.0  # base stack bands (q1 upper, q2 lower)
    h = 2.5
    for k, off in (("q1", 0.0), ("q2", dx)):
        x0, x1 = off + cbox.left + 0.05, off + cbox.right - 0.05
        d.box(cell, "M1", off + cbox.left, cbox.bottom, off + cbox.right, yc1)
        d.stack(cell, (x0, yc0, x1, yc1), "M1", "TM1")
        out[k + "_c"] = (x0, yc0, x1, yc1)
    # emitters: M2 link between the two emitter plates
    d.box(cell, "M2", ebox.left, ebox.bottom, dx + ebox.right, ebox.top)
    xm = (ebox.right + dx + ebox.left) / 2
    out["e"] = (xm - 0.8, ebox.bottom, xm + 0.8, ebox.top)
    # q1 base -> M3 bar right to the N end stack
    x0, x1 = bbox_.left + 0.05, bbox_.right - 0.05
    d.box(cell, "M1", bbox_.left, yb1 - h, bbox_.right, bbox_.top)
    d.stack(cell, (x0, yb1 - h, x1, yb1), "M1", "M3")
    xr0 = dx + bb.right + 1.0
    d.box(cell, "M3", x0, yb1 - h, xr0 + 3.0, yb1)
    d.stack(cell, (xr0, yb1 - h, xr0 + 3.0, yb1), "M3", "TM1")
    out["q1_b"] = (xr0, yb1 - h, xr0 + 3.0, yb1)
    # q2 base -> M4 bar left to the P end stack
    x0, x1 = dx + bbox_.left + 0.05, dx + bbox_.right - 0.05
    d.box(cell, "M1", dx + bbox_.left, yb2 - h, dx + bbox_.right, bbox_.top)
    d.stack(cell, (x0, yb2 - h, x1, yb2), "M1", "M4")
    xl1 = bb.left - 1.0
    d.box(cell, "M4", xl1 - 3.0, yb2 - h, x1, yb2)
    d.stack(cell, (xl1 - 3.0, yb2 - h, xl1, yb2), "M4", "TM1")
    out["q2_b"] = (xl1 - 3.0, yb2 - h, xl1, yb2)
    if fault == "short_base":   # M3 bridge from the q1 base bar down onto the q2 base stack
        d.box(cell, "M3", x0 + 1.0, yb2 - 0.5, x0 + 3.0, yb1 - h + 0.5)
    return cell, out


def bias_cell(d, sz):
    """Mirror (left) and tail (right), Activ tops aligned at y=0; shared M1 gate bar (IREF);
    sources to one M1 bus (VSS) carrying a ptap1 and a M1..M5 stack."""
    cell = d.ly.create_cell("dco_bias")
    wmax = max(sz[k]["w"] / sz[k]["ng"] for k in ("mirror", "tail")) * 1e6
    bus_h, gap = 1.0, 0.5
    out = {}
    x = 0.0
    for k in ("mirror", "tail"):
        wf = sz[k]["w"] / sz[k]["ng"] * 1e6
        g = mos(d, cell, sz[k], x, 0.0, s_bus_h=bus_h, s_gap=gap + (wmax - wf))
        out[k] = g
        x = g["x1"] + 2.0
    m, t = out["mirror"], out["tail"]
    # one gate M1 bar for both, mirror drain up to it (diode)
    d.box(cell, "M1", m["gbar"][0], m["gbar"][1], t["gbar"][2], m["gbar"][3])
    xd = m["dstrips"][0]
    d.box(cell, "M1", xd - 0.08, m["dbar"][1], xd + 0.08, m["gbar"][3])
    # VSS bus with stack to M5, ptap1 under it
    bus = (m["bus"][0] - 0.5, m["bus"][1], t["bus"][2] + 0.5, m["bus"][3])
    d.stack(cell, bus, "M1", "M5")
    tap = d.pcell("ptap1", w=um(sz["ptap"]["w"]), l=um(sz["ptap"]["l"]))
    tb = tap.dbbox()
    xc = (t["x0"] + t["x1"]) / 2
    d.place(cell, tap, xc - tb.center().x, (bus[1] + bus[3]) / 2 - tb.center().y)
    for x in ((m["x0"] + m["x1"]) / 2, t["x1"] - 2.0):   # substrate ties at both ends (latch-up LU.b, 20 um)
        tie(d, cell, x - 1.5, bus[1] + 0.2, x + 1.5, bus[3] - 0.2)
    out["bus"] = bus
    return cell, out


def bank_cell(d, name, s, XL, XR, xt, fault_open=False, fault_spacing=False):
    """Switched pair: cp in the left column (right edge at XL), cn in the right column (left edge at XR),
    switch centred between them. Low-R tank path on Metal5: xp = cp bottom plate + a strip down the
    left of the middle + a band over the switch drain (M2..M5 bar above the gate); xn = cn bottom
    plate + a strip down the right + a band under the switch source bus (M1..M5). rp/rn (rhigh) from
    xp/xn to a VSS M1 bar at y 0..1 that runs left to the VSS trunk at x = xt (Via1 there)."""
    cell = d.ly.create_cell(name)
    xc = (XL + XR) / 2
    wf = s["sw"]["w"] / s["sw"]["ng"] * 1e6
    sb0, sb1 = 1.6, 4.1                          # source bus, stacked M1..M5
    ytop = sb1 + 0.5 + wf
    sw = d.pcell("nmos", w=um(s["sw"]["w"]), l=um(s["sw"]["l"]), ng=str(s["sw"]["ng"]))
    g = mos(d, cell, s["sw"], snap(xc - sw.dbbox().width() / 2), ytop, s_bus_h=sb1 - sb0, s_gap=0.5,
            fault_spacing=fault_spacing)
    sx0, sx1 = min(g["bus"][0], xc - 2.0), max(g["bus"][2], xc + 2.0)
    d.stack(cell, (sx0, sb0, sx1, sb1), "M1", "M5")
    # drain: M2 from the via bar over the device up to a M2..M5 bar above the gate
    yd0, yd1 = ytop + 0.2, ytop + 2.7
    db = g["dbar"]
    d.box(cell, "M2", db[0], db[1], db[2], yd1)
    if fault_open:      # fault open_msb_switch: no vias from the drain bar to Metal5 (drain left open)
        d.box(cell, "M2", sx0, yd0, sx1, yd1)
    else:
        d.stack(cell, (sx0, yd0, sx1, yd1), "M2", "M5")
    # rhigh bias resistors, top terminal stacked to Metal5
    rl = s["rb"]["l"] * 1e6
    y_s = snap(0.5 + rl + 0.28)
    r = d.pcell("rhigh", w=um(s["rb"]["w"]), l=um(s["rb"]["l"]))
    x_rp, x_rn = XL + 1.5, XR - 2.0
    for xr in (x_rp, x_rn):
        d.place(cell, r, xr, 0.5)
        d.stack(cell, (xr - 0.25, y_s - 0.6, xr + 0.75, y_s + 0.6), "M1", "M5")
    # VSS bar, tie, Via1 onto the trunk
    d.box(cell, "M1", xt[0], 0.0, x_rn + 0.8, 1.0)
    tie(d, cell, xc - 3.0, 0.2, xc + 3.0, 0.8)
    d.stack(cell, (xt[0], 0.0, xt[1], 1.0), "M1", "M2")
    # caps, centred in the row
    cw, cl = s["cap"]["w"] * 1e6, s["cap"]["l"] * 1e6
    H = snap(max(cl + 2.4, yd1 + 1.0, y_s + 1.2))
    yc = snap(H / 2 - cl / 2)
    cap = d.pcell("cmim", w=um(s["cap"]["w"]), l=um(s["cap"]["l"]))
    d.place(cell, cap, XL - cw, yc)
    d.place(cell, cap, XR, yc)
    # Metal5: xp (left strip + top band), xn (right strip + bottom band), 1 um apart
    d.box(cell, "M5", XL, 0.0, sx0 - 1.5, H)
    d.box(cell, "M5", XL, yd0, sx1 + 0.5, H)
    d.box(cell, "M5", sx1 + 1.5, 0.0, XR, H)
    d.box(cell, "M5", sx0 - 0.5, 0.0, XR, sb1)
    return cell, dict(gbar=g["gbar"], H=H)


def fixed_caps(d, top, XL, XR, Pst, Nst, y0, cf):
    """cfn (top plate N, bottom P) at y0 near the P strap, cfp (top P, bottom N) above it near the N strap.
    Each top plate joins its strap on TopMetal1 along the full plate height; each bottom plate (Metal5)
    runs under the opposite strap with a TopVia1 array. Returns the y of the top edge."""
    cfw, cfl = cf["w"] * 1e6, cf["l"] * 1e6
    cap = d.pcell("cmim", w=um(cf["w"]), l=um(cf["l"]))
    yB, yA = y0, snap(y0 + cfl + 3.0)
    xB, xA = snap(XL + 2.0), snap(XR - 2.0 - cfw)
    d.place(top, cap, xB, yB)                                    # cfn
    d.box(top, "TM1", xB + 0.4, yB + 0.4, Nst[0], yB + cfl - 0.4)
    d.box(top, "M5", Pst[0], yB - 0.6, xB, yB + cfl + 0.6)
    d.stack(top, (Pst[0], yB - 0.6, Pst[2], yB + cfl + 0.6), "M5", "TM1")
    d.place(top, cap, xA, yA)                                    # cfp
    d.box(top, "TM1", Pst[2], yA + 0.4, xA + cfw - 0.4, yA + cfl - 0.4)
    d.box(top, "M5", xA + cfw, yA - 0.6, Nst[2], yA + cfl + 0.6)
    d.stack(top, (Nst[0], yA - 0.6, Nst[2], yA + cfl + 0.6), "M5", "TM1")
    return yA + cfl + 0.6, snap((yB + cfl + yA) / 2)


def build(fault="none"):
    if fault not in FAULTS:
        raise SystemExit(f"error: unknown fault '{fault}' (one of {', '.join(FAULTS)})")
    sz = design.SPINE
    ly = pya.Layout()
    ly.dbu = 0.001
    d = Drawer(ly)
    top = ly.create_cell("dco_core_spine")

    pair, po = pair_cell(d, sz, fault)
    bias, bo = bias_cell(d, sz)
    pbb, bbb = pair.dbbox(), bias.dbbox()
    sww = sz["coarse"]["sw"]["w"] / sz["coarse"]["sw"]["ng"] * 1e6     # switch finger width
    swl = sz["coarse"]["sw"]["ng"] * 0.515 + 13.0                      # switch row + xp/xn strips
    cfw = sz["cfix"]["w"] * 1e6
    cdw, cdl = sz["cdec"]["w"] * 1e6, sz["cdec"]["l"] * 1e6
    M = snap(max(max(pbb.width(), bbb.width()) + 10.0, cdw + 4.0, swl, cfw + 8.0))
    ccw = max(sz["coarse"]["cap"]["w"], sz["fine"]["cap"]["w"]) * 1e6
    XL = snap(ccw + 10.0)
    XR = XL + M
    xc = (XL + XR) / 2
    Ws = 10.0                                          # TopMetal1 strap width (P, N)
    xt = (snap(XL - ccw - 4.0), snap(XL - ccw - 2.0))  # VSS trunk (Metal2), left of the P column

    coarse, co = bank_cell(d, "bank_coarse_msb", sz["coarse"], XL, XR, xt,
                           fault_open=(fault == "open_msb_switch"),
                           fault_spacing=(fault == "cut_switch_spacing"))
    fine, fo = bank_cell(d, "bank_fine_unit", sz["fine"], XL, XR, xt)

    # row A: bias at the bottom, pair above
    y_bias = 2.0 - bbb.bottom
    x_bias = snap(xc - (bo["tail"]["x0"] + bo["tail"]["x1"]) / 2)
    y_pair = snap(y_bias + bbb.top + 2.0 - pbb.bottom)
    x_pair = snap(xc - pbb.center().x)
    d.place(top, bias, x_bias, y_bias)
    d.place(top, pair, x_pair, y_pair)
    hA = y_pair + pbb.top + 2.0

    # E: tail drain bar up to the pair emitter link (M2)
    t = bo["tail"]
    e = po["e"]
    d.box(top, "M2", x_pair + e[0], y_bias + t["dbar"][1], x_pair + e[2], y_pair + e[3])

    # banks and cdec below row A
    gap = 5.0
    y = 0.0
    rows = []
    for cell, o in ((coarse, co), (fine, fo)):
        yo = snap(y - gap - o["H"])
        d.place(top, cell, 0, yo)
        rows.append((cell, o, yo))
        y = yo
    ycd = snap(y - gap - cdl - 0.6)
    cdc = d.pcell("cmim", w=um(sz["cdec"]["w"]), l=um(sz["cdec"]["l"]))
    d.place(top, cdc, xc - cdw / 2, ycd)

    # VSS: bias bus -> Metal2 left to the trunk; trunk down to a Metal5 tab into the cdec bottom plate
    bus = bo["bus"]
    vy0, vy1 = y_bias + bus[1], y_bias + bus[3]
    d.box(top, "M2", xt[0], vy0, x_bias + bus[0] + 1.0, vy1)
    d.box(top, "M2", xt[0], ycd, xt[1], vy1)
    d.stack(top, (xt[0], ycd, xt[1], ycd + 3.0), "M2", "M5")
    d.box(top, "M5", xt[0], ycd, xc - cdw / 2, ycd + 3.0)

    # P and N TopMetal1 straps from the fine row to the top of the fixed caps
    ybot = rows[-1][2]
    Pst = (snap(XL - 0.4 - Ws), ybot, snap(XL - 0.4), 0)
    Nst = (snap(XR + 0.4), ybot, snap(XR + 0.4 + Ws), 0)
    ytop, ypin = fixed_caps(d, top, XL, XR, Pst, Nst, snap(hA + 2.0), sz["cfix"])
    Pst = d.box(top, "TM1", Pst[0], ybot, Pst[2], ytop)
    Nst = d.box(top, "TM1", Nst[0], ybot, Nst[2], ytop)
    for key, st in (("q1_c", Pst), ("q2_b", Pst), ("q2_c", Nst), ("q1_b", Nst)):
        b = po[key]
        x0, x1 = x_pair + b[0], x_pair + b[2]
        if st is Pst:
            d.box(top, "TM1", st[0], y_pair + b[1], x1, y_pair + b[3])
        else:
            d.box(top, "TM1", x0, y_pair + b[1], st[2], y_pair + b[3])

    # pins (text on <layer>/25 plus a pin box); P/N between the fixed caps, where the coil attaches
    d.label(top, "TM1", "P", (Pst[0], ypin - 1.5, Pst[2], ypin + 1.5))
    d.label(top, "TM1", "N", (Nst[0], ypin - 1.5, Nst[2], ypin + 1.5))
    d.label(top, "TM1", "VDD", (xc - 2, ycd + cdl / 2 - 2, xc + 2, ycd + cdl / 2 + 2))
    d.label(top, "M1", "VSS", (x_bias + bus[0], y_bias + bus[1], x_bias + bus[0] + 1.0, y_bias + bus[3]))
    gb = bo["mirror"]["gbar"]
    d.label(top, "M1", "IREF", (x_bias + gb[0], y_bias + gb[1], x_bias + gb[2], y_bias + gb[3]))
    for (cell, o, yo), pin in zip(rows, ("C", "F")):
        gb = o["gbar"]
        d.label(top, "M1", pin, (gb[0], yo + gb[1], gb[2], yo + gb[3]))
    return ly


def main():
    g = globals()
    out = g.get("out") or "build/layout/dco_core_spine.gds"
    fault = g.get("fault") or "none"
    ly = build(fault)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(out)
    print(f"wrote {out} (fault={fault})")


main()
