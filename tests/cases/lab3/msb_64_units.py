"""Known-bad Lab 3 submission, a deliberate wrong one: the MSB at 64 unit cells, not 32 (weights
[1, 2, 4, 8, 16, 64]). f still falls with every coarse code, but the step from code 31 to 32 is 33 units, wider
than the fine range less the band: the band falls in that gap at some shift of f, at every corner."""
from labs.lab3_banks import reference as _ref
from labs.lab3_banks.reference import *  # noqa: F401,F403

MUST_FAIL = ["coarse_overlap"]


def size_banks(kit, sz):
    b = _ref.size_banks(kit, sz)
    b["coarse"]["weights"] = [1, 2, 4, 8, 16, 64]
    return b
