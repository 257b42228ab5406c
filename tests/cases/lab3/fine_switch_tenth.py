"""Known-bad Lab 3 submission: the fine switch at a tenth of its width (1.3 um -> 0.15 um, the narrowest
the kit draws): the fine bank's Q collapses."""
from labs.lab3_banks import reference as _ref
from labs.lab3_banks.reference import *  # noqa: F401,F403

MUST_FAIL = ["bank_loss"]


def size_banks(kit, sz):
    b = _ref.size_banks(kit, sz)
    b["fine"]["sw"]["w"] = max(b["fine"]["sw"]["w"] / 10, 0.15e-6)
    return b
