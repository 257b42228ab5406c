"""Known-bad Lab 4 submission: the frequency counted on rising and falling zero crossings (cross= for
rise=): 40 crossings are 20 periods, so the frequency reads twice too high."""
from labs.lab4_benches import reference as _ref
from labs.lab4_benches.reference import *  # noqa: F401,F403

MUST_FAIL = ["frequency"]
TRAN = _ref.TRAN.replace("when vd=0 rise=", "when vd=0 cross=")


def frequency(h, deck=TRAN):
    return _ref.frequency(h, deck)
