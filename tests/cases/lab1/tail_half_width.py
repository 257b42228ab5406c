"""Known-bad Lab 1 submission: the tail device at half width (half of the same fingers)."""
from labs.lab1_bias import reference as _ref
from labs.lab1_bias.reference import *  # noqa: F401,F403

MUST_FAIL = ["amplitude"]


def size_tail(p, **kw):
    b = _ref.size_tail(p, **kw)
    t = b["tail"]
    return dict(b, tail=dict(t, w=t["w"] / 2, ng=t["ng"] // 2))
