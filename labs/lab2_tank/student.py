"""Lab 2, your submission: the tank (coil pi-model, parallel loss, tank capacitance per code).

Fill in every TODO (README.md teaches the method), then grade it:
  make check-lab LAB=2 SUBMISSION=labs/lab2_tank/student.py
SI units everywhere (H, ohm, F, Hz). The stated coil and the kit's capacitance data are given.
"""
import math

from labs.lab2_tank.reference import C_PAIR, COIL, c_at, cmim, f_of, node_cap  # noqa: F401 (given)


def coil_pi(coil=COIL):
    """Element values of the coil pi-model per half winding: dict(LH=, RS=, CSUB=) giving the stated
    differential L, Q at f0 and shunt C per side."""
    raise NotImplementedError("TODO: L/2 a half, the series R that gives Q at f0, C_sub a side")


def rp(coil=COIL):
    """Parallel loss resistance of the coil at f0, differential (ohm)."""
    raise NotImplementedError("TODO")


def rp_at(f, coil=COIL):
    """Parallel loss of the coil model at frequency f (its series R fixed)."""
    raise NotImplementedError("TODO")


def bit_c(bank, k, on, scale=1.0, coff=None):
    """Differential capacitance of a bank bit of k unit cells, switch on or off. bank: sizes of a unit
    (cap, sw, rb); scale: the corner's cap_carea over cap_typ's; coff: the switch's measured off C."""
    raise NotImplementedError("TODO: on, the two caps in series; off, each cap in series with its node")


def tank_c(sz, code, caps, coil=COIL):
    """Differential tank capacitance at a code (coarse word, fine count): sz the core's sizes
    (dotank.design.CORE), caps = dict(scale=, coff=dict(coarse=, fine=)) the corner's kit data."""
    raise NotImplementedError("TODO: the fixed caps, the pair, the coil's shunt C, every bank unit")


def transformer_rp(l1, q1, q2, km, f):
    """Parallel resistance of a transformer resonator seen at the primary (thesis 3.2 eq. 3.1); printed
    beside our single coil, not graded."""
    raise NotImplementedError("TODO")
