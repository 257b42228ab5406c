"""Hand figures of the binding rows (the first milestone), from the labs' references: Lab 1 (bias by the
UICM, the pair), Lab 2 (the tank, the coil's Q at the corner's temperature) and Lab 3 (the banks' loss). specs/MILESTONE.md prints each beside the benches' figure;
tests/test_hand.py holds the two together.

Kit data the hand analysis uses is measured or read once per corner (corner_data): the tank's cap
scale and switch off capacitance (Lab 2), the UICM parameters (Lab 1, uicm.json), the gate oxide, and
the mirror's current mismatch (a short Monte Carlo of the mirror alone, where the spec asks for one),
and, printed beside the hand loop gain (Ic / phi_t Rp), the kit's gm of one pair device at half the tail
current: Ic / phi_t reads 14 to 18 % high against it (the device's emitter and base resistance).
"""
import math

from dotank import design
from labs.lab1_bias import reference as lab1
from labs.lab2_tank import reference as lab2
from labs.lab3_banks import reference as lab3

# Wiring of the layout for the post-layout view: Lab 3's (C_WIRE_GND a side to ground, C_WIRE_PN between
# P and N; README, hand 4)
C_WIRE_GND, C_WIRE_PN, C_WIRE_DIFF = lab3.C_WIRE_GND, lab3.C_WIRE_PN, lab3.C_WIRE_DIFF
KB = 1.380649e-23
DVDS = 0.3           # V: the tail's output conductance from its current at rest and this much higher


def corner_data(corner, sz, rundir, mc=False):
    """Kit data of a corner for the hand figures; mc: the mirror's mismatch sigma too (40 samples)."""
    bias = bias_of(sz)
    c = lab1.sim.corner(corner)
    data = dict(corner=corner, temp=c["temp"], vdd=c["vdd"], caps=lab2.corner_caps(corner, sz, rundir),
                kit=lab3.kit_data()[corner],
                uicm=lab1.uicm_at(corner), cox=lab1.cox(corner), sigma=0.0,
                gm=lab1.pair_op(lab1.tail_current(bias) / 2, corner, rundir)["gm"])
    vds = lab1.tail_vds(bias, corner, rundir)            # the tail's drain at rest, at the corner's supply
    i0, i1 = (lab1.mirror_op(bias, corner, rundir / f"op{k}", vds + k * DVDS) for k in (0, 1))
    data["itail"] = dict(i=i0, g=(i1 - i0) / DVDS)      # the tail's current there and its output conductance
    if mc:
        st = lab1.mirror_mc(bias, corner, rundir, vds)
        data["sigma"] = st["sigma"] / st["mean"]
    return data


def view_caps(sz, caps, view):
    """A corner's tank caps in a view: post-layout, each switch node carries the layout's wiring (Lab 3's
    C_NODE_WIRE) beside the switch's off C (measured, or Lab 2's estimate where none is)."""
    if view != "post":
        return caps
    coff = caps["coff"] or {}
    return dict(caps, coff={b: coff.get(b, lab2.C_SW_OFF * sz[b]["sw"]["w"]) + lab3.C_NODE_WIRE[b]
                            for b in ("coarse", "fine")})


def bias_of(sz):
    return dict(iref=sz["iref"], mirror=sz["mirror"], tail=sz["tail"])


def figures(sz, coarse, data, view="pre", coil=design.COIL):
    """Hand figure of every binding row at a corner and coarse code, in the spec's units. The codes in use
    are the coarse code with the fine bank all off (hi) and all on (lo). Coverage is the hand's own: the
    coarse code whose fine range (times Lab 3's large-signal shift) leaves the most band to spare, as
    Lab 3 picks it. Post-layout: the layout's wiring across P-N and at each switch node (Lab 3's)."""
    bias, nf, temp = bias_of(sz), sz["fine"]["units"], data["temp"]
    caps = view_caps(sz, data["caps"], view)
    wire = lab3.view_c(view)

    def cap(code):
        return lab2.tank_c(sz, code, caps, coil) + wire

    def freq(code):
        return lab2.f_of(cap(code), coil)
    use = [(coarse, 0), (coarse, nf)]
    f = {code: freq(code) for code in use}
    lo3 = 1 - 3 * data["sigma"]                          # the Monte Carlo's 3-sigma edge of the tail current
    g_bank = {code: lab3.bank_g(sz, code, data["kit"], f[code]) for code in use}           # the banks' loss
    amp = {code: min(lab1.amplitude(bias, f[code], coil, temp, g_bank[code]) * lo3, data["vdd"]) for code in use}
    # the tail's current in oscillation: the emitters ride one V_BE under the higher base, so the tail's
    # drain averages A/pi over its rest (A the differential peak); the kit's output conductance there
    it = data.get("itail")
    itail = lab1.tail_current(bias) if it is None else it["i"] + it["g"] * max(amp.values()) / math.pi
    lg = {code: lab1.loop_gain(bias, f[code], temp, coil) for code in use}            # Ic / phi_t Rp(T)
    t_bias = lab1.bias_settle(bias, data["uicm"], data["cox"])
    t90 = []
    for code in use:
        rp, c = lab2.rp_at(f[code], coil, temp), cap(code)
        sigma = (lg[code] - 2) / (4 * rp * c)            # envelope growth rate of the linear start-up
        v0 = math.sqrt(KB * (data["temp"] + 273.15) / c)  # the tank's thermal noise, kT/C
        t90.append(t_bias + math.log(0.9 * amp[code] / v0) / sigma)
    current = sz["iref"] + itail * (1 + 3 * data["sigma"])
    lo, hi = lab3.BAND

    def edges(cc):
        return lab3.SHIFT * freq((cc, nf)), lab3.SHIFT * freq((cc, 0))
    pick = max(range(2 ** sz["coarse"]["bits"]), key=lambda cc: min(edges(cc)[1] - hi, lo - edges(cc)[0]))
    return dict(coverage=tuple(x / 1e9 for x in edges(pick)), coverage_code=pick,
                fine_step=(freq((coarse, 0)) - freq((coarse, 1))) / 1e6,
                core_current=current * 1e3, amplitude=min(amp.values()) * 1e3,
                amplitude_ceiling=data["vdd"] * 1e3, startup=max(t90) * 1e9, bias_settle=t_bias * 1e9,
                loop_gain=min(lg.values()))


def coil_at(temp, coil=design.COIL):
    """The coil model at a corner's temperature: L (nH), Q and Rp (ohm) at f0."""
    return dict(temp=temp, L=coil["L_diff"] * 1e9, Q=lab2.q_at(temp, coil), Rp=lab2.rp(coil, temp))


def q_tolerated(sz, coarse, data, amp, limit, view="pre", coil=design.COIL):
    """The coil Q (at f0, at the corner's temperature) at which the amplitude row would be met exactly:
    the bench's amplitude amp (mV, at the worse code in use, fine bank all on) scaled as the hand's
    current-limited amplitude, (2/pi) I / (1/Rp + G_banks): 1/Rp' = (amp/limit)(1/Rp + G) - G. The
    bench's other losses stay as they are."""
    nf = sz["fine"]["units"]
    code = (coarse, nf)
    f = lab2.f_of(lab2.tank_c(sz, code, view_caps(sz, data["caps"], view), coil) + lab3.view_c(view), coil)
    rp = lab2.rp_at(f, coil, data["temp"])
    g = lab3.bank_g(sz, code, data["kit"], f)
    inv = amp / limit * (1 / rp + g) - g
    return lab2.q_at(data["temp"], coil) * (1 / inv) / rp
