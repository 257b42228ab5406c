"""Known-bad Lab 3 submission: one fine unit missing (62): the word's 63 fine steps are not all there."""
from labs.lab3_banks import reference as _ref
from labs.lab3_banks.reference import *  # noqa: F401,F403

MUST_FAIL = ["fine_steps"]


def size_banks(kit, sz):
    b = _ref.size_banks(kit, sz)
    b["fine"]["units"] -= 1
    return b
