"""Known-bad Lab 1 submission, a deliberate wrong one: loop_gain takes the coil's Rp at f0 (the tank's
centre frequency, tank.rp()) instead of at the frequency it is given (tank.rp_at(f)). Rp goes as f^2, so at
the block's 1.789 GHz the prediction is 4.6 % high: well inside the 40 % against the bench."""
from labs.lab1_bias.reference import *  # noqa: F401,F403
from labs.lab1_bias.reference import pair_gm, tail_current
from labs.lab2_tank import reference as tank

MUST_FAIL = ["loop_gain"]


def loop_gain(bias, f, temp_c, coil=tank.COIL):
    return pair_gm(tail_current(bias) / 2, temp_c) * tank.rp(coil)      # f not used: Rp at f0
