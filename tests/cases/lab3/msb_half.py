"""Known-bad Lab 3 submission: the MSB at half size (16 unit cells, not 32): a gap in the coarse steps."""
from labs.lab3_banks import reference as _ref
from labs.lab3_banks.reference import *  # noqa: F401,F403

MUST_FAIL = ["coarse_monotonic"]


def size_banks(kit, sz):
    b = _ref.size_banks(kit, sz)
    b["coarse"]["weights"] = [1, 2, 4, 8, 16, 16]
    return b
