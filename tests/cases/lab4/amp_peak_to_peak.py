"""Known-bad Lab 4 submission: the amplitude taken peak to peak (max - min of v(p)-v(n)), twice the peak."""
from labs.lab4_benches import reference as _ref
from labs.lab4_benches.reference import *  # noqa: F401,F403

MUST_FAIL = ["amplitude"]
TRAN = _ref.TRAN.replace("let amp = (vmax-vmin)/2", "let amp = vmax-vmin")


def amplitude(h, deck=TRAN):
    return _ref.amplitude(h, deck)
