"""Known-bad Lab 1 submission: IREF written in uA and read as A."""
from labs.lab1_bias import reference as _ref
from labs.lab1_bias.reference import *  # noqa: F401,F403

MUST_FAIL = ["tail_sizes"]
IREF = 50          # meant: 50 uA


def size_tail(p, **kw):
    return _ref.size_tail(p, iref=IREF)
