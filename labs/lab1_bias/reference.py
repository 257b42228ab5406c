"""Lab 1 reference: the tail bias by the UICM, and the pair's gm against the tank loss.

This is the source the block is built from: dotank/design.py takes IREF, the mirror and the tail from
BIAS (size_tail on the committed UICM parameters, uicm.json, which extract_uicm writes and a test holds
to a fresh extraction). The README teaches it; the thesis sections are 2.5 (eq. 2.4-2.8), 4.3 and 4.4.
"""
import json
import math
import statistics
from pathlib import Path

from labs import sim
from labs.lab2_tank import reference as tank

HERE = Path(__file__).resolve().parent
UICM_FILE = HERE / "uicm.json"

# Choices (labs/lab1_bias/README.md, "The choices"): the tail current the amplitude needs with room under the current
# row, IREF (the mirror gates must charge in a few ns), L of the mirror and tail (matching, output
# resistance), the inversion level (the tail's V_DSsat under its V_DS), the width grid of a finger.
I_TAIL = 1.25e-3
IREF = 50e-6
L_MIRROR = 1e-6
I_F = 64.0
W_GRID = 0.5e-6
SWEEP = dict(w=4e-6, l=1e-6, vd=0.6, step=2e-3)          # the extraction device and its drain bias


def phi_t(temp_c):
    """Thermal voltage kT/q at a temperature in C, V."""
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


# ---- UICM (thesis 2.5 eq. 2.5, 4.3 eq. 4.16-4.17, 4.4 eq. 4.19-4.22) -----------------------------

def vp_of(i_f):
    """(V_P - V_S) / phi_t of a forward inversion level (saturation): sqrt(1+i_f) - 2 + ln(sqrt(1+i_f) - 1)."""
    s = math.sqrt(1 + i_f)
    return s - 2 + math.log(s - 1)


def i_f_of(x):
    """Inverse of vp_of: the inversion level at (V_P - V_S) / phi_t = x (bisection on ln i_f)."""
    lo, hi = -40.0, 15.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if vp_of(math.exp(mid)) < x:
            lo = mid
        else:
            hi = mid
    return math.exp((lo + hi) / 2)


def uicm_id(vg, p, w, l):
    """Drain current (A) in saturation at gate voltage vg (source and bulk at 0): I_SQ W/L i_f with
    V_P = (V_G - V_T0) / n."""
    return p["i_sq"] * w / l * i_f_of((vg - p["vt0"]) / p["n"] / p["phit"])


def gm_id(i_f, p):
    """gm/Id (1/V) at an inversion level: 2 / (n phi_t (1 + sqrt(1 + i_f)))."""
    return 2 / (p["n"] * p["phit"] * (1 + math.sqrt(1 + i_f)))


def vgs(i_f, p):
    """Gate-source voltage at an inversion level (source at the bulk): V_T0 + n phi_t vp_of(i_f)."""
    return p["vt0"] + p["n"] * p["phit"] * vp_of(i_f)


def vdsat(i_f, p):
    """Saturation voltage: phi_t (sqrt(1 + i_f) + 3) (thesis 4.4 eq. 4.20)."""
    return p["phit"] * (math.sqrt(1 + i_f) + 3)


def kit_sweep(corner, rundir):
    """Id against V_G of the extraction device from the kit at a corner: [(vg, id)]."""
    s = SWEEP
    body = "\n".join([sim.header(corner), f"vg g 0 0", f"vd d 0 {s['vd']}",
                      f"xm d g 0 0 sg13_lv_nmos w={s['w']:.4e} l={s['l']:.4e} ng=1",
                      ".control", f"dc vg 0 1.2 {s['step']}", "let id = -i(vd)", "wrdata id.txt id",
                      "let id0 = id[0]", "print id0", ".endc"])
    sim.run(body, "uicm_sweep", rundir)
    return [(r[0], r[1]) for r in sim.table(Path(rundir) / "id.txt")]


def gm_id_curve(curve):
    """gm/Id = d ln Id / dV_G (thesis 4.3 eq. 4.17) by central differences: [(vg, id, gm/Id)]."""
    out = []
    for (v0, i0), (v1, i1), (v2, i2) in zip(curve, curve[1:], curve[2:]):
        out.append((v1, i1, (math.log(i2) - math.log(i0)) / (v2 - v0)))
    return out


def extract_uicm(corner, rundir):
    """UICM parameters of sg13_lv_nmos at a corner from the kit's Id(V_G) in saturation:
    n from the weak-inversion plateau of gm/Id (= 1 / (n phi_t)); V_T0 where gm/Id has fallen to 2/3 of
    it (i_f = 3, V_P = V_S = 0); I_S = Id there / 3; I_SQ = I_S L / W (the current per square)."""
    temp = sim.corner(corner)["temp"]
    pt = phi_t(temp)
    g = gm_id_curve(kit_sweep(corner, rundir))
    peak = max(range(len(g)), key=lambda k: g[k][2])
    n = 1 / (pt * g[peak][2])
    target = 2 / 3 * g[peak][2]
    k = next(k for k in range(peak, len(g)) if g[k][2] <= target)
    (va, ia, ga), (vb, ib, gb) = g[k - 1], g[k]
    t = (ga - target) / (ga - gb)
    vt0 = va + t * (vb - va)
    i_s = math.exp(math.log(ia) + t * (math.log(ib) - math.log(ia))) / 3
    return dict(n=n, vt0=vt0, i_sq=i_s * SWEEP["l"] / SWEEP["w"], phit=pt, temp=temp)


def uicm_tt():
    """The committed UICM parameters at tt (uicm.json, written by main)."""
    return uicm_at("tt")


# ---- the tail and its mirror ------------------------------------------------------------------------

def size_tail(p, i_tail=I_TAIL, iref=IREF, i_f=I_F, l=L_MIRROR):
    """Mirror and tail from the UICM (thesis 4.4 eq. 4.22: W/L = I_S / I_SQ): the mirror device carries
    IREF at the chosen inversion level; the tail is the mirror ratio of such fingers (same W, L, i_f)."""
    w = round(iref / (i_f * p["i_sq"]) * l / W_GRID) * W_GRID
    ratio = round(i_tail / iref)
    return dict(iref=iref, mirror=dict(w=w, l=l, ng=1), tail=dict(w=round(ratio * w, 12), l=l, ng=ratio), ratio=ratio,
                i_f=iref / (p["i_sq"] * w / l))


def core_current(bias):
    """IREF plus the tail (the mirror copies IREF by the ratio of widths at the same L)."""
    return bias["iref"] * (1 + bias["tail"]["w"] / bias["mirror"]["w"])


def tail_current(bias):
    return bias["iref"] * bias["tail"]["w"] / bias["mirror"]["w"]


def cox(corner):
    """Gate oxide capacitance per area of sg13_lv_nmos at a corner (F/m2): eps_ox / tox, tox the kit's
    toxo (sg13g2_moslv_parm.lib) times the corner's factor (cornerMOSlv.lib)."""
    import re
    from dotank import kit
    parm = (kit.models() / "sg13g2_moslv_parm.lib").read_text()
    base = float(re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", parm).group(1))
    factor = kit.lib_param("cornerMOSlv.lib", sim.corner(corner)["mos"], "sg13g2_lv_nmos_toxo")
    return 3.9 * 8.8541878128e-12 / (base * factor)


def bias_settle(bias, p, c_ox):
    """Time for IREF to charge the gates of the mirror and the tail to their V_GS (s): the gate charge of
    a device in saturation, 2/3 Cox W L, over all of them, at the inversion level the mirror runs at."""
    area = (bias["mirror"]["w"] + bias["tail"]["w"]) * bias["mirror"]["l"]
    i_f = bias["iref"] / (p["i_sq"] * bias["mirror"]["w"] / bias["mirror"]["l"])
    return 2 / 3 * c_ox * area * vgs(i_f, p) / bias["iref"]


def uicm_at(corner):
    """The committed UICM parameters at a corner of the spec (uicm.json)."""
    return json.loads(UICM_FILE.read_text())[corner]


def mirror_deck(bias, corner, vds, mismatch=False, n=1, seed=11):
    """The mirror and the tail alone from the kit at a corner, the tail's drain held at vds: one op, or
    n mismatch samples (the kit's *_mismatch section, setseed before a reset loop)."""
    m, t = bias["mirror"], bias["tail"]
    lines = [sim.header(corner, mismatch=mismatch), f"iref 0 g {bias['iref']:.6e}", f"vd d 0 {vds}",
             f"xmref g g 0 0 sg13_lv_nmos w={m['w']:.4e} l={m['l']:.4e} ng={m['ng']}",
             f"xmtail d g 0 0 sg13_lv_nmos w={t['w']:.4e} l={t['l']:.4e} ng={t['ng']}", ".control",
             f"setseed {seed}", "let k = 0", f"while k < {n}", "reset", "op", "let it = -i(vd)",
             "let vg = v(g)", 'echo "itail_$&k = $&it"', 'echo "vg_$&k = $&vg"', "destroy all",
             "let k = k + 1", "end", ".endc"]
    return "\n".join(lines)


def mirror_mc(bias, corner, rundir, vds, n=40, seed=11):
    """Tail current of n mismatch samples (A), the tail's drain at vds: samples, mean and sigma."""
    out = sim.run(mirror_deck(bias, corner, vds, True, n, seed), "mirror_mc", rundir)
    it = [out[f"itail_{k}"] for k in range(n)]
    return dict(itail=it, mean=statistics.mean(it), sigma=statistics.stdev(it))


def mirror_op(bias, corner, rundir, vds):
    """The tail's current (A) from the kit at a corner, no mismatch, its drain held at vds: the mirror's
    copy of IREF with the tail's output resistance at that drain voltage."""
    return sim.run(mirror_deck(bias, corner, vds), "mirror_op", rundir)["itail_0"]


def current_margin(bias, sigma_rel, limit):
    """Room under the core current row at +3 sigma of the tail's mismatch: (limit - I) / limit."""
    hi = bias["iref"] + tail_current(bias) * (1 + 3 * sigma_rel)
    return (limit - hi) / limit


# ---- the pair ---------------------------------------------------------------------------------------

PAIR = dict(Nx=4, le=0.9e-6, we=0.07e-6)                # npn13G2, four emitter stripes (README)


def pair_op(ic, corner, rundir, pair=PAIR):
    """V_BE and gm of one npn13G2 of the pair at collector current ic from the kit at a corner (collector
    at the supply, emitter at 0, V_BE swept): dict(vbe, gm)."""
    vdd = sim.corner(corner)["vdd"]
    body = "\n".join([sim.header(corner, ("hbt",)), f"vc c 0 {vdd}", "vb b 0 0.8",
                      f"xq c b 0 0 npn13G2 Nx={pair['Nx']} Ny=1", ".control", "dc vb 0.55 1.05 0.5m",
                      "let ic = -i(vc)", "wrdata ic.txt ic", "let ic0 = ic[0]", "print ic0", ".endc"])
    sim.run(body, "pair_op", rundir)
    rows = [(r[0], r[1]) for r in sim.table(Path(rundir) / "ic.txt")]
    k = next(k for k in range(1, len(rows) - 1) if rows[k][1] >= ic)
    (v0, i0), (v1, i1), (v2, i2) = rows[k - 1], rows[k], rows[k + 1]
    t = (ic - i0) / (i1 - i0)
    return dict(vbe=v0 + t * (v1 - v0), gm=(i2 - i0) / (v2 - v0))


def tail_vds(bias, corner, rundir):
    """The tail's drain voltage at rest: the pair's emitters, one V_BE (at half the tail current) under
    the bases, which sit at the corner's supply through the coil's centre tap."""
    return sim.corner(corner)["vdd"] - pair_op(tail_current(bias) / 2, corner, rundir)["vbe"]


def pair_gm(ic, temp_c):
    """Small-signal gm of one npn13G2 at collector current ic: Ic / phi_t (thesis 2.5 eq. 2.5 with n = 1,
    a bipolar device)."""
    return ic / phi_t(temp_c)


def loop_gain(bias, f, temp_c, coil=tank.COIL):
    """gm Rp: one pair device at half the tail current against the coil's Rp at f and temp_c. Start-up
    needs 2 (thesis 2.5 eq. 2.4), start-up and the steady state 4 (eq. 2.8)."""
    return pair_gm(tail_current(bias) / 2, temp_c) * tank.rp_at(f, coil, temp_c)


def amplitude(bias, f, coil=tank.COIL, temp=None, g_loss=0.0):
    """Current-limited differential amplitude: the pair steers the tail current fully; its fundamental
    (4/pi)(I/2) into the tank's parallel resistance: (2/pi) I Rp (thesis 2.5 eq. 2.7 for the square
    wave's fundamental). Rp: the coil's at f and temp (T_Q if None) in parallel with g_loss (S), the
    banks' conductance (Lab 3's bank_g) where it is given."""
    return 2 / math.pi * tail_current(bias) / (1 / tank.rp_at(f, coil, temp) + g_loss)


BIAS = size_tail(uicm_tt()) if UICM_FILE.is_file() else None     # None until main() has run once


def main():
    """Extract the UICM parameters at every corner of the spec and write uicm.json."""
    sim.write_corners(UICM_FILE, extract_uicm, "lab1")


if __name__ == "__main__":
    main()
