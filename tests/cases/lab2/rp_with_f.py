"""Known-bad Lab 2 submission: Rp = Q f L, with f in place of omega (2 pi low)."""
from labs.lab2_tank.reference import *  # noqa: F401,F403

MUST_FAIL = ["rp"]


def rp(coil=COIL):  # noqa: F405
    return coil["Q"] * coil["f0"] * coil["L_diff"]
