"""Known-bad Lab 4 submission: the loop gain with Rp = Q f L (f in place of omega): 2 pi too low."""
from labs.lab4_benches.reference import *  # noqa: F401,F403
from labs.lab4_benches.reference import LOOP, tuning
from labs.lab2_tank.reference import COIL

MUST_FAIL = ["loop_gain"]


def loop_gain(h, deck=LOOP):
    f0 = tuning(h, [h.code])[h.code]
    return h.run(deck, "loop", F0=f"{f0:.9e}", RP=f"{COIL['Q'] * f0 * COIL['L_diff']:.9e}")["loopgain"]
