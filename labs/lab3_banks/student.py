"""Lab 3, your submission: the binary coarse bank and the unary fine bank of dco_core.

Fill in every TODO (README.md teaches the method), then grade it:
  make check-lab LAB=3 SUBMISSION=labs/lab3_banks/student.py
SI units everywhere. kit: {corner: dict(scale=, coff=dict(coarse=, fine=), ron=dict(coarse=, fine=))},
the kit data the reference measured (kit.json); sz: the rest of the core (cfix, pair, ...).
"""
import math  # noqa: F401

from labs.lab2_tank import reference as tank  # noqa: F401 (cmim, node_cap, bit_c, tank_c, f_of, c_at, rp)
from labs.lab3_banks.reference import BAND, KIT_W, SW, RB  # noqa: F401 (the band, the kit widths, choices)


def size_banks(kit, sz):
    """The banks: dict(coarse=dict(bits=, cap=dict(w, l), sw=dict(w, l, ng), rb=dict(w, l)),
    fine=dict(units=, cap=..., sw=..., rb=...))."""
    raise NotImplementedError("TODO: the fine unit from the step row, the switches from the loss, "
                              "the coarse unit from the corner spread")


def hand_figures(banks, kit, sz, corner="tt"):
    """Per bank at a corner: dict(c_on=, c_off=, ratio=, q_on=, q_off=, loss_on=, loss_off=, tau=) and, for the
    fine bank, steps={1.80e9: df, 1.86e9: df} (Hz): one unit's step at the band's edges."""
    raise NotImplementedError("TODO")
