"""KLayout layout of dco_core from the kit's SG13_dev PCells; sizes from dotank/design.py.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
     klayout -zz -r layout/dco_core.py -rd out=build/layout/dco_core.gds
This is the reference layout and Lab 5's reference (labs/lab5_layout/reference.py links here). The
planted layout faults are patches on copies of it (tests/cases/lab5/*.patch), never switches in it.

Floorplan (x right, y up; the tank axis is y = 0, P above, N below, mirror images of each other):
  [coarse bank: bit 5 .. bit 0] [core: cfp | pair over bias | cfn] [fine bank: F_0 .. F_62]
- P and N are two TopMetal1 buses along the axis. Every bank unit is one tile: its cp sits under the P
  bus, its cn under the N bus, its nmos switch on the axis under the two caps' Metal5 bottom plates
  (drain stacked straight up into cp's plate, source into cn's); its rp and rn (rhigh) run straight out
  from the buses, to a VSS bus at the top and at the bottom edge.
- A VSS tie line (Metal1 over substrate ties) runs beside each bus, within the latch-up distance of
  every switch; Metal2 straps at both ends join the tie lines and the VSS buses in metal.
- Core: the two fixed caps anti-parallel across P-N (cfp under the P bus, its bottom plate up into the
  N bus; cfn the mirror), the npn13G2 pair between them (q2 is q1 turned 180 degrees, so each device
  reaches P above and N below: collector of q1 and base of q2 to P, and the mirror to N), the tail and
  mirror under the N-side tie line, the VDD decoupling cap over the P-side tie line.
- Gate lines (Metal3) go straight down from each switch to the bottom edge: pins F_i, C_b (a Metal2
  bar joins the tiles of bit b), IREF; P and N pins on the buses at the pair, VDD on the decoupling cap.
"""
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dotank import design  # noqa: E402
from dotank.cdl import NPN_EMITTER  # noqa: E402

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

# floorplan constants (um)
YC = 3.3            # tank axis to the inner MIM edge of every cap (both sides)
TIE = 1.0           # height of a VSS tie line
PITCH = {"fine": 4.4, "coarse": 7.0}
XR, XS = 1.0, 1.2   # in a tile: x of the rhigh body, x of the switch
TIE_EVERY = 12.0    # substrate ties along a tie line, at most this far apart (latch-up LU.b: 20 um)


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

    def place(self, parent, child, x=0.0, y=0.0, rot=0, mirror=False):
        parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, snap(x), snap(y))))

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

    def stack(self, cell, b, lo, hi, skip=()):
        """Metal rectangles lo..hi on box b, with via arrays between each pair (vias in skip left out)."""
        mets = METALS[METALS.index(lo):METALS.index(hi) + 1]
        for m in mets:
            self.box(cell, m, *b)
        for m in mets[:-1]:
            v = VIA_BETWEEN[m]
            if v in skip:
                continue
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


def tie(d, cell, x0, y0, x1, y1):
    """Plain substrate contact (pSD Activ + contacts + M1); not a ptap1 device."""
    d.box(cell, "Activ", x0, y0, x1, y1)
    d.box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.array(cell, "Cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, CONT, CONT_SP)
    d.box(cell, "M1", x0, y0, x1, y1)


# ---------------------------------------------------------------- one bank unit (tile)
def tile_cell(d, name, s, pitch, yr0, diode=None):
    """One unit cell: cp (P bus side) and cn, the switch on the axis, rp and rn. Origin: tile's left edge
    on the axis. diode: the size of the gate line's antenna diode (dantenna under the gate stack), or
    None. Returns the cell, the gate line's x span and the rhigh's length."""
    cell = d.ly.create_cell(name)
    cw, cl = s["cap"]["w"] * 1e6, s["cap"]["l"] * 1e6
    ng = int(s["sw"]["ng"])
    wf = s["sw"]["w"] / ng * 1e6
    h = wf / 2
    # caps: cp above the axis, cn below (bottom plates are the switch nodes xp, xn)
    cap = d.pcell("cmim", w=um(s["cap"]["w"]), l=um(s["cap"]["l"]))
    xc = snap((pitch - cw) / 2)
    d.place(cell, cap, xc, YC)
    d.place(cell, cap, xc, -YC - cl)
    # switch, Activ centred on the axis
    sw = d.pcell("nmos", w=um(s["sw"]["w"]), l=um(s["sw"]["l"]), ng=str(ng))
    d.place(cell, sw, XS, -h)
    strips = sorted(shapes_bbox(d, sw, "M1"), key=lambda b: b.left)
    fingers = sorted(shapes_bbox(d, sw, "GatPoly"), key=lambda b: b.left)
    xw = XS + shapes_bbox(d, sw, "Activ")[0].right
    xg = snap(xw + 0.9)                                       # gate line (Metal3) x
    # drain (odd strips) up: M1 to a bar over the whole device, via arrays (9 ohm a cut) up to Metal5,
    # Metal5 up into cp's plate
    dx = [(XS + b.left, XS + b.right) for b in strips[1::2]]
    for x0, x1 in dx:
        d.box(cell, "M1", x0, h - 0.1, x1, h + 1.15)
    db = (XS, h + 0.35, xw, h + 1.15)
    d.stack(cell, db, "M1", "M5")
    d.box(cell, "M5", db[0], db[1], db[2], YC - 0.5)
    # source (even strips): Via1 columns to a Metal2 bar over the device, down its left end past the
    # gate bar to a Metal2..Metal5 stack, Metal5 down into cn's plate
    sx = [(XS + b.left, XS + b.right) for b in strips[0::2]]
    vy0, vy1 = -h + min(0.3, h - 0.2), h - min(0.3, h - 0.2)
    for x0, x1 in sx:
        c = (x0 + x1) / 2
        d.box(cell, "M1", c - 0.105, vy0 - 0.05, c + 0.105, vy1 + 0.05)
        d.array(cell, "Via1", c - 0.095, vy0, c + 0.095, vy1, 0.19, 0.29)
    d.box(cell, "M2", sx[0][0] - 0.03, vy0 - 0.05, sx[-1][1] + 0.03, vy1 + 0.05)
    sb = (sx[0][0] - 0.13, -h - 1.75, xg - 0.3, -h - 0.95)        # below the gate bar, clear of its stack
    d.box(cell, "M2", sb[0], sb[1], sx[0][1] + 0.03, vy1)
    d.stack(cell, sb, "M2", "M5")
    d.box(cell, "M5", sb[0], -YC + 0.5, sb[2], sb[3])
    # gate: poly bar under the fingers, contacts, Metal1 bar out to the gate line, Via1/Via2 to Metal3
    gx0, gx1 = XS + fingers[0].left, XS + fingers[-1].right
    if gx1 - gx0 < 0.6:
        gc = (gx0 + gx1) / 2
        gx0, gx1 = gc - 0.3, gc + 0.3
    d.box(cell, "GatPoly", gx0, -h - 0.54, gx1, -h - 0.18)
    d.array(cell, "Cont", gx0 + 0.07, -h - 0.44, gx1 - 0.07, -h - 0.28, CONT, CONT_SP)
    d.box(cell, "M1", gx0, -h - 0.49, xg + 0.35, -h - 0.23)
    gy1 = -h - 0.23
    d.stack(cell, (xg - 0.05, gy1 - 0.5, xg + 0.35, gy1), "M1", "M3")
    if diode:                   # dantenna below the gate stack, its cathode's Metal1 up into the stack
        da = d.pcell("dantenna", w=um(diode["w"]), l=um(diode["l"]))
        yd = snap(gy1 - 0.5 - 1.2 - diode["l"] * 1e6)
        d.place(cell, da, xg - 0.2, yd)
        ld = diode["l"] * 1e6                 # Metal1 over the contacts with the endcap enclosure (M1.c1),
        d.box(cell, "M1", xg - 0.2 + 0.07, yd + 0.07, xg - 0.2 + ld - 0.07, yd + ld - 0.07)   # which the
        d.box(cell, "M1", xg, yd + 0.14, xg + 0.3, gy1 - 0.5)          # PCell's own Metal1 misses here
    d.box(cell, "M3", xg, -yr0, xg + 0.3, gy1 - 0.5)
    # rp and rn: near head (switch node) at |y| = yr0, body straight out, far head to VSS
    r = d.pcell("rhigh", w=um(s["rb"]["w"]), l=um(s["rb"]["l"]))
    rl = s["rb"]["l"] * 1e6
    head = (XR - 0.13, yr0 - 1.2, XR + 0.63, yr0 - 0.15)
    d.place(cell, r, XR, yr0)
    d.place(cell, r, XR, -yr0, mirror=True)
    for sgn in (1, -1):
        hb = (head[0], sgn * head[1], head[2], sgn * head[3])
        d.stack(cell, hb, "M1", "M5")
        plate = YC + cl if sgn > 0 else -YC - cl
        d.box(cell, "M5", head[0], plate, head[2], hb[1] if sgn > 0 else hb[3])
        d.box(cell, "M1", XR + 0.02, sgn * (yr0 + rl + 0.15), XR + 0.48, sgn * (yr0 + rl + 1.0))
    return cell, (xg, xg + 0.3), rl


# ---------------------------------------------------------------- core: pair and bias
def pair_cell(d, sz):
    """q1 (c=P up, b=N down) and q2 = q1 turned 180 degrees (c=N down, b=P up); emitters linked on
    Metal2 on the axis. Each terminal goes straight to its bus with a Metal1..TopMetal1 stack.
    Returns the cell and the emitter link box."""
    cell = d.ly.create_cell("dco_pair")
    q = d.pcell("npn13G2", Nx=int(sz["pair"]["Nx"]), le=um(NPN_EMITTER["le"]), we=um(NPN_EMITTER["we"]))
    bb = q.dbbox()
    m1 = shapes_bbox(d, q, "M1")
    cb = [b for b in m1 if b.bottom > 0][0]          # collector strip (top)
    bs = [b for b in m1 if b.top < 0][0]             # base strip (bottom)
    eb = shapes_bbox(d, q, "M2")[0]                  # emitter
    x1 = -bb.left
    x2 = snap(x1 + bb.right + 2.0 + bb.right)
    d.place(cell, q, x1, 0)
    d.place(cell, q, x2, 0, rot=2)
    y0, y1 = YC + 0.7, YC + 4.2                      # stack band under each bus
    for xo, sgn in ((x1, 1), (x2, -1)):
        for strip, side in ((cb, 1), (bs, -1)):
            s = sgn * side                           # +1: up to P, -1: down to N
            a, b = sorted((xo + sgn * (strip.left + 0.05), xo + sgn * (strip.right - 0.05)))
            ys = sorted((sgn * (strip.bottom if side > 0 else strip.top), s * y1))
            d.box(cell, "M1", a - 0.05, ys[0], b + 0.05, ys[1])
            d.stack(cell, (a, min(s * y0, s * y1), b, max(s * y0, s * y1)), "M1", "TM1")
    e = (x1 + eb.right - 0.2, max(eb.bottom, -eb.top), x2 - eb.right + 0.2, min(eb.top, -eb.bottom))
    d.box(cell, "M2", *e)
    return cell, e


def mos(d, cell, p, x0, ytop, s_bus_h, s_gap):
    """nmos PCell with Activ top at ytop, left at x0; gate poly bar + contacts + M1 bar on top, source
    strips down to an M1 bus below, drain strips to an M2 bar (Via1 column per strip)."""
    nm = d.pcell("nmos", w=um(p["w"]), l=um(p["l"]), ng=str(p["ng"]))
    wf = p["w"] / p["ng"] * 1e6
    d.place(cell, nm, x0, ytop - wf)
    strips = sorted(shapes_bbox(d, nm, "M1"), key=lambda b: b.left)
    fingers = sorted(shapes_bbox(d, nm, "GatPoly"), key=lambda b: b.left)
    act = shapes_bbox(d, nm, "Activ")[0]
    ybot = ytop - wf
    gx0, gx1 = x0 + fingers[0].left, x0 + fingers[-1].right
    d.box(cell, "GatPoly", gx0, ytop + 0.18, gx1, ytop + 0.54)
    d.array(cell, "Cont", gx0 + 0.07, ytop + 0.28, gx1 - 0.07, ytop + 0.44, CONT, CONT_SP)
    gbar = d.box(cell, "M1", gx0, ytop + 0.23, gx1, ytop + 0.49)
    bus_y1 = ybot - s_gap
    bus = d.box(cell, "M1", x0 + strips[0].left, bus_y1 - s_bus_h, x0 + strips[-1].right, bus_y1)
    for s in strips[0::2]:
        d.box(cell, "M1", x0 + s.left, bus_y1 - 0.1, x0 + s.right, ybot + 0.1)
    vy0, vy1 = ybot + min(0.3, wf / 2 - 0.2), ytop - min(0.3, wf / 2 - 0.2)
    dx = []
    for s in strips[1::2]:
        c = x0 + (s.left + s.right) / 2
        d.box(cell, "M1", c - 0.105, vy0 - 0.05, c + 0.105, vy1 + 0.05)
        d.array(cell, "Via1", c - 0.095, vy0, c + 0.095, vy1, 0.19, 0.29)
        dx.append(c)
    dbar = d.box(cell, "M2", dx[0] - 0.15, vy0 - 0.05, dx[-1] + 0.15, vy1 + 0.05)
    return dict(gbar=gbar, bus=bus, dbar=dbar, x0=x0 + act.left, x1=x0 + act.right, ytop=ytop, ybot=ybot,
                dstrips=dx)


def bias_cell(d, sz):
    """Mirror (left) and tail (right): shared gate bar (IREF) on top, sources to one M1 bus (VSS) below,
    a ptap1 on the bus. Drawn gate-up; the core places it mirrored (bus up against the tie line)."""
    cell = d.ly.create_cell("dco_bias")
    wmax = max(sz[k]["w"] / sz[k]["ng"] for k in ("mirror", "tail")) * 1e6
    out, x = {}, 0.0
    for k in ("mirror", "tail"):
        wf = sz[k]["w"] / sz[k]["ng"] * 1e6
        g = mos(d, cell, sz[k], x, 0.0, s_bus_h=TIE, s_gap=0.5 + (wmax - wf))
        out[k] = g
        x = g["x1"] + 2.0
    m, t = out["mirror"], out["tail"]
    d.box(cell, "M1", m["gbar"][0], m["gbar"][1], t["gbar"][2], m["gbar"][3])     # one gate bar
    xd = m["dstrips"][0]
    d.box(cell, "M1", xd - 0.08, m["dbar"][1], xd + 0.08, m["gbar"][3])           # diode
    bus = d.box(cell, "M1", m["bus"][0] - 0.5, m["bus"][1], t["bus"][2] + 0.5, m["bus"][3])
    tap = d.pcell("ptap1", w=um(sz["ptap"]["w"]), l=um(sz["ptap"]["l"]))
    tb = tap.dbbox()
    d.place(cell, tap, (t["x0"] + t["x1"]) / 2 - tb.center().x, (bus[1] + bus[3]) / 2 - tb.center().y)
    for xt in ((m["x0"] + m["x1"]) / 2, t["x1"] - 2.0):   # plain ties at both ends (latch-up LU.b)
        tie(d, cell, xt - 1.5, bus[1] + 0.2, xt + 1.5, bus[3] - 0.2)
    out["bus"] = bus
    return cell, out


def fixed_cap(d, top, sz, x0, sgn, bus_far):
    """One fixed cap: sgn=+1 cfp (top plate under the P bus, bottom plate down into the N bus with a
    TopVia1 array), sgn=-1 cfn (the mirror). Returns the x span of its column."""
    cf = sz["cfix"]
    w, l = cf["w"] * 1e6, cf["l"] * 1e6
    cap = d.pcell("cmim", w=um(cf["w"]), l=um(cf["l"]))
    d.place(top, cap, x0 + 0.6, YC if sgn > 0 else -YC - l)
    x0b, x1b = x0, x0 + w + 1.2
    if sgn > 0:
        d.box(top, "M5", x0b, -bus_far + 0.2, x1b, YC)
        d.stack(top, (x0b, -bus_far + 0.2, x1b, -YC - 0.1), "M5", "TM1")
        d.box(top, "TM1", x0b, YC - 0.2, x1b, YC + l + 0.6)
    else:
        d.box(top, "M5", x0b, -YC, x1b, bus_far - 0.2)
        d.stack(top, (x0b, YC + 0.1, x1b, bus_far - 0.2), "M5", "TM1")
        d.box(top, "TM1", x0b, -YC - l - 0.6, x1b, -YC + 0.2)
    return x0b, x1b, l


# ---------------------------------------------------------------- the block
def build(sz=None):
    sz = sz or design.CORE
    ly = pya.Layout()
    ly.dbu = 0.001
    d = Drawer(ly)
    top = ly.create_cell(sz["name"])
    nb, nf = sz["coarse"]["bits"], sz["fine"]["units"]
    lmax = max(sz[b]["cap"]["l"] for b in ("coarse", "fine")) * 1e6
    bus_far = snap(YC + lmax + 0.2)                       # outer edge of each bus
    ytie = (snap(bus_far + 0.8), snap(bus_far + 0.8 + TIE))
    yr0 = snap(ytie[1] + 1.5)                             # near head of every rhigh

    ftile, fg, frl = tile_cell(d, "bank_fine_unit", sz["fine"], PITCH["fine"], yr0, diode=sz.get("antenna"))
    ctile, cg, crl = tile_cell(d, "bank_coarse_unit", sz["coarse"], PITCH["coarse"], yr0)
    ybus = snap(yr0 + max(frl, crl) + 0.15)               # VSS buses: inner edge
    ypin = (snap(-ybus - 6.0), snap(-ybus - 4.6))          # gate pins, below the bottom VSS bus
    xstrap = (-4.0, -1.0)

    # coarse bank: bit nb-1 at the left .. bit 0 next to the core
    x = 0.0
    gates = []                                             # (pin, [gate line x spans])
    for b in reversed(range(nb)):
        spans = []
        for k in range(2 ** b):
            d.place(top, ctile, x, 0)
            spans.append((x + cg[0], x + cg[1]))
            x += PITCH["coarse"]
        gates.append((f"C_{b}" if nb > 1 else "C", spans))
        x += 1.0
    xc_end = x
    # coarse VSS lines at the rhigh far heads (the coarse heads are nearer than the fine ones)
    for sgn in (1, -1):
        yy = sorted((sgn * (yr0 + crl + 0.15), sgn * (yr0 + crl + 1.15)))
        d.box(top, "M1", xstrap[0], yy[0], xc_end - 1.0, yy[1])
        d.stack(top, (xstrap[0], yy[0], xstrap[1], yy[1]), "M1", "M2")

    # core
    pair, e = pair_cell(d, sz)
    bias, bo = bias_cell(d, sz)
    pbb, bbb = pair.dbbox(), bias.dbbox()
    xcfp = xc_end + 1.0
    _, xcfp1, cfl = fixed_cap(d, top, sz, xcfp, 1, bus_far)
    wcol = max(pbb.width(), bbb.width()) + 6.0
    xpair0 = xcfp1 + 1.5
    xmid = snap(xpair0 + wcol / 2)
    d.place(top, pair, snap(xmid - (e[0] + e[2]) / 2), 0)
    xcfn = snap(xpair0 + wcol + 1.5)
    _, xcfn1, _ = fixed_cap(d, top, sz, xcfn, -1, bus_far)
    # bias under the N-side tie line, mirrored (bus up); E from the emitter link down to the tail drain
    t = bo["tail"]
    xb = snap(xmid - (t["x0"] + t["x1"]) / 2)
    yb = snap(-ytie[0] + bo["bus"][1])                   # mirrored (y -> yb - y): its bus on the tie line
    d.place(top, bias, xb, yb, mirror=True)
    ex = (xmid - 0.8, xmid + 0.8)
    d.box(top, "M2", ex[0], yb - t["dbar"][3], ex[1], e[3])
    # IREF: mirror gate bar down to the bottom edge on Metal3
    gb = bo["mirror"]["gbar"]
    gx = snap(xb + gb[0])
    gy = yb - gb[3]
    d.stack(top, (gx, gy - 0.5, gx + 0.5, yb - gb[1]), "M1", "M3")
    d.box(top, "M3", gx + 0.1, ypin[0], gx + 0.4, gy)
    iref_pin = (gx + 0.1, ypin[0], gx + 0.4, ypin[1])
    xcore_end = xcfn1

    # fine bank
    x = xcore_end + 1.0
    for k in range(nf):
        d.place(top, ftile, x, 0)
        gates.append((f"F_{k}" if nf > 1 else "F", [(x + fg[0], x + fg[1])]))
        x += PITCH["fine"]
    xend = x + 1.0
    xstrap_r = (xend, xend + 3.0)

    # P and N buses, inside the caps' MIM rows (TopMetal1 over a bottom plate's rim beyond the MIM is
    # parasitic cap from the tank to the switch node); the fixed caps are covered by their own TopMetal1
    band = {s: (YC + 0.3, YC + sz[s]["cap"]["l"] * 1e6 - 0.3) for s in ("coarse", "fine")}
    for sgn in (1, -1):
        for x0, x1, (y0, y1) in ((0.0, xcore_end, band["coarse"]), (xcore_end - 1.0, xend - 1.0, band["fine"])):
            d.box(top, "TM1", x0, sgn * y0, x1, sgn * y1)
    # tie lines (jog around the fixed cap whose top plate fills that side), VSS buses, end straps
    for sgn, (cx0, cx1) in ((1, (xcfp, xcfp1)), (-1, (xcfn, xcfn1))):
        yin, yout = sgn * ytie[0], sgn * ytie[1]
        yj = sgn * (YC + cfl + 1.2)
        d.box(top, "M1", xstrap[0], yin, cx0 - 0.5, yout)
        d.box(top, "M1", cx1 + 0.5, yin, xstrap_r[1], yout)
        d.box(top, "M1", cx0 - 1.5, yin, cx0 - 0.5, yj + sgn * TIE)
        d.box(top, "M1", cx1 + 0.5, yin, cx1 + 1.5, yj + sgn * TIE)
        d.box(top, "M1", cx0 - 1.5, yj, cx1 + 1.5, yj + sgn * TIE)
        xs = xstrap[1] + 1.0
        while xs < xstrap_r[0] - 2.0:
            if not (xcfp - 3.0 < xs < xcfn1 + 1.5):
                tie(d, top, xs, min(yin, yout) + 0.2, xs + 1.5, max(yin, yout) - 0.2)
            xs += TIE_EVERY
        yy = sorted((sgn * ybus, sgn * (ybus + 3.0)))
        d.box(top, "M1", xstrap[0], yy[0], xstrap_r[1], yy[1])
        for xx in (xstrap, xstrap_r):
            d.stack(top, (xx[0], yy[0], xx[1], yy[1]), "M1", "M2")
        for xx in (xstrap, xstrap_r):
            d.stack(top, (xx[0], min(yin, yout), xx[1], max(yin, yout)), "M1", "M2")
    for xx in (xstrap, xstrap_r):
        d.box(top, "M2", xx[0], -ybus - 3.0, xx[1], ybus + 3.0)
    # VDD decoupling cap over the P-side tie line in the pair column, bottom plate stacked down to it
    cd = sz["cdec"]
    cdw, cdl = cd["w"] * 1e6, cd["l"] * 1e6
    ycd = snap(ytie[1] + 2.5)
    d.place(top, d.pcell("cmim", w=um(cd["w"]), l=um(cd["l"])), xmid - cdw / 2, ycd)
    d.stack(top, (xmid - 2.0, ytie[0], xmid + 2.0, ytie[1]), "M1", "M5")
    d.box(top, "M5", xmid - 2.0, ytie[0], xmid + 2.0, ycd)

    # gate pins; a coarse bit joins its tiles' gate lines with a Metal2 bar
    for pin, spans in gates:
        for a, b in spans:
            d.box(top, "M3", a, ypin[0], b, -yr0 + 0.5)
        if len(spans) == 1:
            a, b = spans[0]
            d.label(top, "M3", pin, (a, ypin[0], b, ypin[1]))
        else:
            bar = d.box(top, "M2", spans[0][0] - 0.05, ypin[0], spans[-1][1] + 0.05, ypin[1])
            for a, b in spans:
                d.array(top, "Via2", a, ypin[0] + 0.05, b, ypin[1] - 0.05, 0.19, 0.29)
            d.label(top, "M2", pin, bar)
    d.label(top, "M3", "IREF", iref_pin)
    y0, y1 = band["coarse"]
    d.label(top, "TM1", "P", (xmid - 2, y0, xmid + 2, y1))
    d.label(top, "TM1", "N", (xmid - 2, -y1, xmid + 2, -y0))
    d.label(top, "TM1", "VDD", (xmid - 2, ycd + cdl / 2 - 2, xmid + 2, ycd + cdl / 2 + 2))
    d.label(top, "M2", "VSS", (xstrap[0], -ybus - 3.0, xstrap[1], -ybus))
    return ly


def main():
    g = globals()
    out = g.get("out") or "build/layout/dco_core.gds"
    ly = build()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":      # klayout -zz -r runs it as __main__; Lab 5's student start imports it
    main()
