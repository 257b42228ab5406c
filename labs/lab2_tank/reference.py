"""Lab 2 reference: the tank of dco_core (coil pi-model, parallel loss, tank capacitance per code).

This is the source the block is built from: dotank/design.py takes COIL from here and the benches'
coil model (benches/coil.inc) takes its element values from coil_pi(). The README teaches it.

Kit numbers used (read from the kit's model files, cited, not copied):
  cap_cmim: C = cap_carea * w * l + CJSW * 2 (w + l); cap_carea per section of cornerCAP.lib
  (1.5 fF/um2 in cap_typ; kit.lib_param reads it), CJSW = 0.04 fF/um (capacitors_mod.lib, cmim_core).
  rhigh: 1360 ohm/sq; at each end a cap to the substrate of cax = 0.09 fF/um2 on half the area of the
  body and one 0.86 um head, plus cpx = 0.025 fF/um on the rim (length + head + width) (resistors_mod.lib,
  subckt rhigh: a1, p1).
The switch's off capacitance is measured from the kit (switch_off_c); before it is measured a stated
estimate per um of width places the tuning sweep's AC points. The pair's capacitance is an estimate.
"""
import math

from labs import sim, thesis

# The stated coil (the spiral is outside the LVS cell): differential L with a centre tap, Q at f0 at
# T_Q, the metal of its winding, shunt C to substrate per side. L: labs/lab2_tank/README.md, "Why L".
COIL = dict(L_diff=5.5e-9, Q=12.0, t_q=27.0, metal="TopMetal2", f0=1.83e9, C_sub=70e-15)
# Sheet-resistance temperature coefficients of the thick top metals, 1/K (SG13G2 process specification,
# section 2.13): the winding's series resistance follows its metal's, R(T) = R(T_Q) (1 + TC (T - T_Q)).
METAL_TC = dict(TopMetal1=3.7e-3, TopMetal2=3.8e-3)

CJSW = 0.04e-15 / 1e-6                                   # F/m, cmim_core
RHIGH_SQ, RHIGH_CAX, RHIGH_CPX, RHIGH_HEAD = 1360.0, 0.09e-15 / 1e-12, 0.025e-15 / 1e-6, 0.86e-6
C_SW_OFF = 0.9e-15 / 1e-6      # F per m of switch width, one side, off: the estimate before measuring
C_PAIR = 40e-15                # differential capacitance of the pair at its bias (estimate)
TYPICAL = dict(scale=1.0, coff=None)                     # cap_typ, switch off C from the estimate


# ---- coil ----------------------------------------------------------------------------------------

def rs_factor(temp, coil=COIL):
    """The winding's series resistance at temp (C) over that at T_Q: 1 + TC (T - T_Q), TC its metal's."""
    return 1 + METAL_TC[coil["metal"]] * (temp - coil["t_q"])


def q_at(temp, coil=COIL):
    """The coil's Q at f0 at temp (C): the stated Q over the series resistance's rise."""
    return coil["Q"] / rs_factor(temp, coil)


def coil_pi(coil=COIL, temp=None):
    """Element values of the coil pi-model per half winding at temp (C; T_Q if None): LH (H), RS (ohm)
    giving Q at f0 (thesis 2.4 eq. 2.3: Q = omega L / Rs) times the metal's rise, CSUB (F) from each port
    to the substrate."""
    w0 = 2 * math.pi * coil["f0"]
    t = coil["t_q"] if temp is None else temp
    return dict(LH=coil["L_diff"] / 2, RS=w0 * coil["L_diff"] / coil["Q"] / 2 * rs_factor(t, coil), CSUB=coil["C_sub"])


def rp(coil=COIL, temp=None):
    """Parallel loss resistance of the coil at f0, differential: Rp = Q omega0 L (thesis 2.4 eq. 2.2-2.3),
    Q at temp (T_Q if None)."""
    t = coil["t_q"] if temp is None else temp
    return q_at(t, coil) * 2 * math.pi * coil["f0"] * coil["L_diff"]


def rp_at(f, coil=COIL, temp=None):
    """Rp of the coil model at f and temp (T_Q if None): its series loss is fixed in f (2 RS, both
    halves), so Q(f) = omega L / (2 RS) and Rp = (omega L)^2 / (2 RS) (thesis 2.4 eq. 2.2); equals rp() at
    f0."""
    wl = 2 * math.pi * f * coil["L_diff"]
    return wl ** 2 / (2 * coil_pi(coil, temp)["RS"])


L_GRID = 0.5e-9             # the coil's L is chosen on this grid
AMP_ROOM = 1.15             # the sizing amplitude over the row's limit: its 5 % margin and 10 % for what the
                            # current-limited figure leaves out (the tail's current at the lowest supply,
                            # the layout's loss, the bias resistors, mismatch)


def size_coil(i_tail, amp_min, temp, f, loss, coil=COIL):
    """The smallest L on L_GRID (at the stated Q, T_Q and metal) whose current-limited amplitude
    (2/pi) i_tail Rp(f, temp) (1 - loss) reaches AMP_ROOM amp_min (V): the hottest corner (the lowest Q)
    at the band's low edge f (the lowest Rp), loss the banks' share of the coil's conductance (Lab 3's
    budget, every unit on)."""
    k = 1
    while True:
        c = dict(coil, L_diff=round(k * L_GRID, 15))
        if 2 / math.pi * i_tail * rp_at(f, c, temp) * (1 - loss) >= AMP_ROOM * amp_min:
            return c["L_diff"]
        k += 1


def c_at(f, coil=COIL):
    """Differential capacitance that resonates with the coil at f."""
    return 1 / ((2 * math.pi * f) ** 2 * coil["L_diff"])


def f_of(c, coil=COIL):
    """Resonance of the coil with a differential capacitance c."""
    return 1 / (2 * math.pi * math.sqrt(coil["L_diff"] * c))


# ---- tank capacitance ----------------------------------------------------------------------------

def cmim(p, scale=1.0):
    """Capacitance of one cap_cmim of size p (dict w, l in m); scale: the corner's cap_carea over cap_typ's."""
    return scale * 1.5e-15 / 1e-12 * p["w"] * p["l"] + CJSW * 2 * (p["w"] + p["l"])


def rhigh(p):
    """Resistance of one rhigh (w, l in m), body only."""
    return RHIGH_SQ * p["l"] / (p["w"] - 0.04e-6)


def node_cap(bank, k=1, coff=None):
    """Capacitance of one switch node to VSS (one side, switch off) of a bit of k unit cells: the
    switch's off capacitance (measured, or the estimate) plus the end cap of the unit's rhigh."""
    rb = bank["rb"]
    r_end = RHIGH_CAX * 0.5 * (rb["l"] + RHIGH_HEAD) * rb["w"] + RHIGH_CPX * (rb["l"] + RHIGH_HEAD + rb["w"])
    sw = C_SW_OFF * bank["sw"]["w"] if coff is None else coff
    return k * (sw + r_end)


def bit_c(bank, k, on, scale=1.0, coff=None):
    """Differential capacitance of a bit of k unit cells (on: the two caps in series; off: each cap in
    series with its switch node)."""
    cu = k * cmim(bank["cap"], scale)
    if on:
        return cu / 2
    cx = node_cap(bank, k, coff)
    return cu * cx / (cu + cx) / 2


def tank_c(sz, code, caps=TYPICAL, coil=COIL):
    """Differential tank capacitance at a code (coarse word, fine count): the fixed caps, the pair, the
    coil's shunt C and every bank unit on or off. caps: the corner's scale and measured switch off C."""
    coarse, fine = code
    scale, coff = caps["scale"], caps["coff"] or {}
    c = 2 * cmim(sz["cfix"], scale) + C_PAIR + coil["C_sub"] / 2
    cb, fb = sz["coarse"], sz["fine"]
    for b in range(cb["bits"]):
        c += bit_c(cb, 2 ** b, (coarse >> b) & 1, scale, coff.get("coarse"))
    nf = fb["units"]
    c += fine * bit_c(fb, 1, True, scale) + (nf - fine) * bit_c(fb, 1, False, scale, coff.get("fine"))
    return c


def centre_coarse(sz, band, coil=COIL):
    """The coarse code whose fine range (at cap_typ, fine bank half on) centres the band (Hz pair)."""
    nf, mid = sz["fine"]["units"], sum(band) / 2
    return min(range(2 ** sz["coarse"]["bits"]), key=lambda c: abs(f_of(tank_c(sz, (c, nf // 2)), coil) - mid))


def step(sz, code, bank, caps=TYPICAL, coil=COIL):
    """Frequency step (Hz) of one more unit of a bank ('fine', or 'coarse': the LSB) at a code:
    df = f/2 dC/C."""
    b = sz[bank]
    c = tank_c(sz, code, caps, coil)
    dc = bit_c(b, 1, True, caps["scale"]) - bit_c(b, 1, False, caps["scale"], (caps["coff"] or {}).get(bank))
    return f_of(c, coil) / 2 * dc / c


def switch_ac(corner, sw, vg, expr, name, rundir):
    """Each bank's switch from the kit at a corner, as the tank drives it: drain and source at 0 V DC
    (through the rhigh) swing in opposite phase at f0, 0.5 V each (1 V across), the gate at vg, the bulk
    at VSS.
    sw: {bank: dict(w, l, ng)}; expr: an ngspice expression of the drain's source current i(vd{b}).
    Returns {bank: value}."""
    f0 = COIL["f0"]
    lines = [sim.header(corner), f"vg g 0 {vg}"]
    for b, s in sw.items():
        lines += [f"vd{b} d{b} 0 dc 0 ac 0.5", f"vs{b} s{b} 0 dc 0 ac 0.5 180",
                  f"xm{b} d{b} g s{b} 0 sg13_lv_nmos w={s['w']:.4e} l={s['l']:.4e} ng={s['ng']}"]
    lines += [".control", f"ac lin 1 {f0:.6e} {f0:.6e}"]
    for b in sw:
        lines += [f"let m{b} = " + expr.format(b=b, f0=f"{f0:.6e}"), f"print m{b}"]
    lines += [".endc"]
    out = sim.run("\n".join(lines), name, rundir)
    return {b: out[f"m{b}"] for b in sw}


def switch_off_c(corner, sz, rundir):
    """Off capacitance of each bank's switch, one side (gate at VSS), from the kit at a corner of the
    spec: {'coarse': F, 'fine': F}."""
    sw = {b: sz[b]["sw"] for b in ("coarse", "fine")}
    return switch_ac(corner, sw, 0, "imag(-i(vd{b}))/(2*pi*{f0})/0.5", "switch_off_c", rundir)


def corner_caps(corner, sz, rundir):
    """The tank's capacitance data at a corner: cap_carea of its cap section over cap_typ's (from the
    kit) and the switches' measured off capacitance."""
    from dotank import kit
    cap = sim.corner(corner)["cap"]
    scale = kit.lib_param("cornerCAP.lib", cap, "cap_carea") / kit.lib_param("cornerCAP.lib", "cap_typ", "cap_carea")
    return dict(scale=scale, coff=switch_off_c(corner, sz, rundir))


# ---- the transformer resonator (thesis 3.2, eq. 3.1; example of 5.3, Table 5.5) --------------------

def transformer_rp(l1, q1, q2, km, f):
    """Parallel resistance of a transformer resonator seen at the primary (thesis 3.2 eq. 3.1):
    Rp = L1 omega Q1 (1 + km^2 Q2 / Q1)."""
    return l1 * 2 * math.pi * f * q1 * (1 + km ** 2 * q2 / q1)


def thesis_transformer():
    """The thesis' 28 nm transformer (5.3, Table 5.5, Q at the frequency 5.3 states), read from the
    thesis: Rp by eq. 3.1, the primary alone (L1 omega Q1) and their ratio (the resonator's gain), with
    the Rp the thesis' own time-domain model gave (5.3, Figure 5.14)."""
    t = {k: thesis.number(v) for k, v in thesis.table("Table 5.5").items() if k in ("L1", "Q1", "Q2", "k_m")}
    f = thesis.number(thesis.find(r"quality factors obtained at ([\d.]+ GHz)"))
    rp_t = transformer_rp(t["L1"], t["Q1"], t["Q2"], t["k_m"], f)
    single = t["L1"] * 2 * math.pi * f * t["Q1"]
    quoted = thesis.number(thesis.find(r"R_p = ([\d.]+ \\text\{K\}\\Omega)@"))
    return dict(f=f, rp=rp_t, single=single, gain=rp_t / single, thesis_rp=quoted, **t)
