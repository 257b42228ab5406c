"""Hand analysis of the DCO core: tank capacitance per code, coil loss, bank steps, amplitude.

Kit numbers used (read from the kit's model files, cited here, not copied):
  cap_cmim: C = cap_carea * w * l + CJSW * 2 (w + l), cap_carea = 1.5 fF/um2 (cornerCAP.lib cap_typ,
  x0.9 cap_bcs, x1.1 cap_wcs), CJSW = 0.04 fF/um (capacitors_mod.lib, model cmim_core).
  rhigh: 1360 ohm/sq; at each end a cap to the substrate of cax = 0.09 fF/um2 on half the body area
  plus cpx = 0.025 fF/um on the body length (resistors_mod.lib, subckt rhigh: a1, p1).
The switch off capacitance per um of width and the pair's capacitance are stated estimates, checked
against the AC tuning sweep by a test.
"""
import math

from dotank import design

CAREA, CJSW = 1.5e-15 / 1e-12, 0.04e-15 / 1e-6      # F/m2, F/m
RHIGH_SQ, RHIGH_CAX, RHIGH_CPX, RHIGH_HEAD = 1360.0, 0.09e-15 / 1e-12, 0.025e-15 / 1e-6, 0.86e-6
C_SW_OFF = 0.9e-15 / 1e-6      # F per m of switch width: drain junction plus overlap, one side, off (estimate)
C_PAIR = 40e-15                # differential capacitance of the pair at its bias (estimate)


def cmim(p, scale=1.0):
    """Capacitance of one cap_cmim of size p (dict w, l in m)."""
    return scale * CAREA * p["w"] * p["l"] + CJSW * 2 * (p["w"] + p["l"])


def rhigh(p):
    """Resistance of one rhigh (w, l in m), body only."""
    return RHIGH_SQ * p["l"] / (p["w"] - 0.04e-6)


def node_cap(bank, k=1):
    """Capacitance of one switch node to VSS (one side, switch off) of a bit of k unit cells."""
    rb = bank["rb"]
    r_end = RHIGH_CAX * 0.5 * (rb["l"] + RHIGH_HEAD) * rb["w"] + RHIGH_CPX * (rb["l"] + RHIGH_HEAD + rb["w"])
    return C_SW_OFF * bank["sw"]["w"] * k + k * r_end


def bit_c(bank, k, on, scale=1.0):
    """Differential capacitance of a bit of k unit cells (on: the two caps in series; off: each cap in
    series with its switch node)."""
    cu = k * cmim(bank["cap"], scale)
    if on:
        return cu / 2
    cx = node_cap(bank, k)
    return cu * cx / (cu + cx) / 2


def hand_c(sz, code, scale=1.0):
    """Differential tank capacitance of the core at a code, coil shunt C included."""
    coarse, fine = code
    c = 2 * cmim(sz["cfix"], scale) + C_PAIR + design.COIL["C_sub"] / 2
    for b in range(sz["coarse"]["bits"]):
        c += bit_c(sz["coarse"], 2 ** b, (coarse >> b) & 1, scale)
    nf = sz["fine"]["units"]
    c += fine * bit_c(sz["fine"], 1, True, scale) + (nf - fine) * bit_c(sz["fine"], 1, False, scale)
    return c


def phi_t(temp_c=27.0):
    """Thermal voltage kT/q at a temperature in C, V."""
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def tank_c(f, coil=design.COIL):
    """Differential capacitance that resonates with the coil at f."""
    return 1 / ((2 * math.pi * f) ** 2 * coil["L_diff"])


def f_of(c, coil=design.COIL):
    return 1 / (2 * math.pi * math.sqrt(coil["L_diff"] * c))


def fine_step(sz, code, scale=1.0):
    """Frequency step (Hz) of one more fine unit at a code: df = f/2 * dC/C."""
    c = hand_c(sz, code, scale)
    dc = bit_c(sz["fine"], 1, True, scale) - bit_c(sz["fine"], 1, False, scale)
    return f_of(c) / 2 * dc / c


def coarse_lsb(sz, code, scale=1.0):
    """Frequency step (Hz) of the coarse LSB at a code."""
    c = hand_c(sz, code, scale)
    dc = bit_c(sz["coarse"], 1, True, scale) - bit_c(sz["coarse"], 1, False, scale)
    return f_of(c) / 2 * dc / c


def core_current(sz):
    """IREF plus the tail: the mirror copies IREF by the ratio of widths (same L)."""
    return sz["iref"] * (1 + sz["tail"]["w"] / sz["mirror"]["w"])


def tail_current(sz):
    return sz["iref"] * sz["tail"]["w"] / sz["mirror"]["w"]


def amplitude(sz, f, coil=design.COIL):
    """Current-limited differential amplitude: the pair steers the tail current fully, fundamental
    (4/pi)(I/2) into the tank's differential Rp = coil Rp at f: (2/pi) I Rp (thesis 2.5)."""
    return 2 / math.pi * tail_current(sz) * design.coil_rp_at(f, coil)


def loop_gain(sz, f, temp_c=27.0, coil=design.COIL):
    """gm of one pair device at half the tail current (Ic / phi_t, thesis 2.5 eq. 2.5 with n = 1 for
    the HBT) times the coil's Rp at f. The bench's gm is net of the core's own losses, so it is lower."""
    return tail_current(sz) / 2 / phi_t(temp_c) * design.coil_rp_at(f, coil)
