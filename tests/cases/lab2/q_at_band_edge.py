"""Known-bad Lab 2 submission: the series loss from Q taken at the band's low edge, not at f0."""
import math

from labs.lab2_tank.reference import *  # noqa: F401,F403

MUST_FAIL = ["coil_model"]


def coil_pi(coil=COIL):  # noqa: F405
    w = 2 * math.pi * 1.80e9
    return dict(LH=coil["L_diff"] / 2, RS=w * coil["L_diff"] / coil["Q"] / 2, CSUB=coil["C_sub"])
