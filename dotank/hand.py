"""Hand figures of the binding rows (the first milestone), from the labs' references: Lab 1 (bias by the
UICM, the pair) and Lab 2 (the tank). specs/MILESTONE.md prints each beside the benches' figure;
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

# Wiring of the layout for the post-layout view: the TopMetal1 buses and the rims of the bank caps'
# bottom plates under them, about 107 fF from each of P and N to ground and 21 fF between P and N, the
# buses' lateral coupling above all (README, hand 4; measured by the extraction of make all on e822251:
# 128.16 / 128.74 fF on P / N, 21.08 fF of it P-N; stated here as the hand estimate of the layout).
C_WIRE_GND = 107e-15
C_WIRE_PN = 21e-15
C_WIRE_DIFF = C_WIRE_PN + C_WIRE_GND / 2        # across P-N: the coupling whole, the two sides in series
KB = 1.380649e-23


def corner_data(corner, sz, rundir, mc=False):
    """Kit data of a corner for the hand figures; mc: the mirror's mismatch sigma too (40 samples)."""
    bias = bias_of(sz)
    data = dict(corner=corner, temp=lab1.sim.corner(corner)["temp"], caps=lab2.corner_caps(corner, sz, rundir),
                uicm=lab1.uicm_at(corner), cox=lab1.cox(corner), sigma=0.0,
                gm=lab1.pair_op(lab1.tail_current(bias) / 2, corner, rundir)["gm"])
    if mc:
        vds = lab1.tail_vds(bias, corner, rundir)
        st = lab1.mirror_mc(bias, corner, rundir, vds)
        data["sigma"] = st["sigma"] / st["mean"]
    return data


def bias_of(sz):
    return dict(iref=sz["iref"], mirror=sz["mirror"], tail=sz["tail"])


def figures(sz, coarse, data, view="pre", coil=design.COIL):
    """Hand figure of every binding row at a corner and coarse code, in the spec's units. The codes in use
    are the coarse code with the fine bank all off (hi) and all on (lo)."""
    caps, bias, nf = data["caps"], bias_of(sz), sz["fine"]["units"]
    wire = C_WIRE_DIFF if view == "post" else 0.0

    def cap(code):
        return lab2.tank_c(sz, code, caps, coil) + wire

    def freq(code):
        return lab2.f_of(cap(code), coil)
    use = [(coarse, 0), (coarse, nf)]
    f = {code: freq(code) for code in use}
    lo3 = 1 - 3 * data["sigma"]                          # the Monte Carlo's 3-sigma edge of the tail current
    amp = {code: min(lab1.amplitude(bias, f[code], coil) * lo3, design.VDD) for code in use}
    lg = {code: lab1.loop_gain(bias, f[code], data["temp"], coil) for code in use}     # Ic / phi_t Rp
    t_bias = lab1.bias_settle(bias, data["uicm"], data["cox"])
    t90 = []
    for code in use:
        rp, c = lab2.rp_at(f[code], coil), cap(code)
        sigma = (lg[code] - 2) / (4 * rp * c)            # envelope growth rate of the linear start-up
        v0 = math.sqrt(KB * (data["temp"] + 273.15) / c)  # the tank's thermal noise, kT/C
        t90.append(t_bias + math.log(0.9 * amp[code] / v0) / sigma)
    current = sz["iref"] + lab1.tail_current(bias) * (1 + 3 * data["sigma"])
    return dict(coverage=(f[(coarse, nf)] / 1e9, f[(coarse, 0)] / 1e9),
                fine_step=(freq((coarse, 0)) - freq((coarse, 1))) / 1e6,
                core_current=current * 1e3, amplitude=min(amp.values()) * 1e3,
                amplitude_ceiling=design.VDD * 1e3, startup=max(t90) * 1e9, bias_settle=t_bias * 1e9,
                loop_gain=min(lg.values()))
