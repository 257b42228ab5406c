"""Known-bad Lab 4 submission: the core current read at the coil's centre tap, i(vct), in place of the
supply, i(vdd). That branch carries the tail current only (no IREF), and it flows into its source's +
node, so the supply's sign flip (icore = -ivdd) now makes it negative."""
from labs.lab4_benches import reference as _ref
from labs.lab4_benches.reference import *  # noqa: F401,F403

MUST_FAIL = ["core_current"]
TRAN = _ref.TRAN.replace("avg i(vdd)", "avg i(vct)")


def core_current(h, deck=TRAN):
    return _ref.core_current(h, deck)
