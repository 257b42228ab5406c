"""Known-bad Lab 2 submission: the coil's shunt C to the substrate left out of the tank capacitance."""
from labs.lab2_tank import reference as _ref
from labs.lab2_tank.reference import *  # noqa: F401,F403

MUST_FAIL = ["tank_resonance"]


def tank_c(sz, code, caps=_ref.TYPICAL, coil=COIL):  # noqa: F405
    return _ref.tank_c(sz, code, caps, coil) - coil["C_sub"] / 2
