"""Known-bad Lab 4 submission: pushing from the nominal supply and VDD + 5 % only, divided by the full
10 % step as though both sides had run."""
from labs.lab4_benches.reference import *  # noqa: F401,F403
from labs.lab4_benches.reference import PUSH, TRAN

MUST_FAIL = ["pushing"]


def pushing(h, deck=TRAN):
    f_nom = h.run(deck, "tran")["freq"]
    f_hi = h.run(deck, "push_hi", VDD=h.vdd * (1 + PUSH))["freq"]
    return (f_hi - f_nom) / (2 * PUSH * h.vdd) / 1e6
