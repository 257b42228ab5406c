"""Lab 1, your submission: the tail bias by the UICM, and the pair's gm against the tank loss.

Fill in every TODO (README.md teaches the method), then grade it:
  make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
SI units everywhere (A, V, m, S, F). The kit measurements are given (imported below).
"""
import math

from labs.lab1_bias.reference import SWEEP, gm_id_curve, kit_sweep, mirror_deck, phi_t  # noqa: F401 (given)
from labs.lab2_tank import reference as tank  # noqa: F401 (the coil: tank.rp_at(f))
from labs import sim  # noqa: F401 (sim.run, sim.corner)

I_TAIL = 1.2e-3      # the tail current you size for (A)
IREF = 50e-6         # the reference current (A)


def extract_uicm(corner, rundir):
    """UICM parameters of sg13_lv_nmos at a corner ('tt', 'slow', 'fast') from the kit:
    dict(n=, vt0=, i_sq=, phit=). kit_sweep(corner, rundir) gives [(vg, id)] of a SWEEP device;
    gm_id_curve turns it into [(vg, id, gm/Id)]."""
    raise NotImplementedError("TODO: n from the weak-inversion plateau, V_T0 and I_S where gm/Id is 2/3 of it")


def uicm_id(vg, p, w, l):
    """Drain current (A) in saturation of a w x l device at gate voltage vg, source and bulk at 0."""
    raise NotImplementedError("TODO: invert V_P = (V_G - V_T0)/n for i_f, then Id = I_SQ W/L i_f")


def gm_id(i_f, p):
    """gm/Id (1/V) at a forward inversion level i_f."""
    raise NotImplementedError("TODO")


def size_tail(p, i_tail=I_TAIL, iref=IREF):
    """Mirror and tail from the UICM parameters p at tt:
    dict(iref=, mirror=dict(w=, l=, ng=), tail=dict(w=, l=, ng=))."""
    raise NotImplementedError("TODO: choose i_f and L, W/L = I_S / I_SQ, the mirror ratio in fingers")


def tail_current(bias):
    """The tail current your sizes give (A)."""
    raise NotImplementedError("TODO")


def mirror_mc(bias, corner, rundir, vds, n=40, seed=11):
    """Tail current of n mismatch samples, the tail's drain at vds: dict(itail=[...], mean=, sigma=).
    mirror_deck(bias, corner, vds, mismatch=True, n=n, seed=seed) writes the deck; sim.run(deck, name,
    rundir) runs it and returns {'itail_0': .., 'itail_1': .., ...}."""
    raise NotImplementedError("TODO")


def current_margin(bias, sigma_rel, limit):
    """Room under the core current row (limit, A) at +3 sigma of the tail's mismatch (sigma_rel, a share
    of the tail current), as a share of the limit."""
    raise NotImplementedError("TODO")


def pair_gm(ic, temp_c):
    """Small-signal gm (S) of one npn13G2 of the pair at collector current ic and temperature temp_c (C)."""
    raise NotImplementedError("TODO")


def loop_gain(bias, f, temp_c):
    """Predicted loop gain gm Rp at frequency f: one pair device at half your tail current, the coil's Rp."""
    raise NotImplementedError("TODO")
