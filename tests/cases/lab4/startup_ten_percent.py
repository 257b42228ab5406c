"""Known-bad Lab 4 submission: start-up timed to 10 % of the steady amplitude instead of 90 %."""
from labs.lab4_benches import reference as _ref
from labs.lab4_benches.reference import *  # noqa: F401,F403

MUST_FAIL = ["startup"]
TRAN = _ref.TRAN.replace("let thr = 0.9*amp", "let thr = 0.1*amp")


def startup(h, deck=TRAN):
    return _ref.startup(h, deck)
