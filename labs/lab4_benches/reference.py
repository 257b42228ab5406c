"""Lab 4 reference: the benches of dco_core as ngspice control decks, one figure per bench.

The decks are the project's own benches (benches/*.cir, read here, not copied): the flow measures the
block with the very text the lab grades against. Each figure function takes the lab's harness h
(harness.Harness: dco_core at tt, one code, the coil model) and a deck, runs it with h.run and returns
the figure in SI units (pushing in MHz/V). The README teaches each bench.
"""
from dotank import benches
from dotank.benches import PUSH
from labs import sim
from labs.lab2_tank import reference as tank


def deck(name):
    """The text of benches/<name>.cir."""
    return (benches.BENCHES / f"{name}.cir").read_text()


def circuit(name):
    """A bench's circuit: its text up to the .control block (given to the student)."""
    text = deck(name)
    return text[:text.index(".control")]


TRAN = deck("tran")             # start-up transient: freq, amp, t90, icore
TUNE = deck("tune_ac")          # AC tuning sweep: Y = 1/(V(P)-V(N)) at three points a code, to tune.txt
LOOP = deck("ac_loop")          # loop gain: admittance of the core at P-N, coil removed


def frequency(h, deck=TRAN):
    """Oscillation frequency (Hz): 40 periods between rising zero crossings of v(p)-v(n) in the window."""
    return h.run(deck, "tran")["freq"]


def amplitude(h, deck=TRAN):
    """Steady differential amplitude (V, peak): half of max - min of v(p)-v(n) in the window."""
    return h.run(deck, "tran")["amp"]


def startup(h, deck=TRAN):
    """Start-up time (s): first rising crossing of 90 % of the steady amplitude."""
    return h.run(deck, "tran")["t90"]


def core_current(h, deck=TRAN):
    """Core current (A): average supply current in the window, VDD pin plus IREF (both fed from vdd)."""
    return h.run(deck, "tran")["icore"]


def pushing(h, deck=TRAN):
    """Supply pushing df/dVDD (MHz/V): the transient's frequency at VDD (1 - PUSH) and (1 + PUSH)."""
    f = {s: h.run(deck, f"push_{s}", VDD=h.vdd * (1 + k * PUSH))["freq"] for s, k in (("lo", -1), ("hi", 1))}
    return (f["hi"] - f["lo"]) / (2 * PUSH * h.vdd) / 1e6


def tuning(h, codes, deck=TUNE):
    """Small-signal resonance (Hz) of core plus coil at each code: {code: f0}."""
    h.run(deck, "tune", SWEEP=benches.tune_control(h.sz, codes, h.vdd))
    return {c: f0 for c, (f0, _) in benches.read_tune(h.folder("tune") / "tune.txt", codes).items()}


def loop_gain(h, deck=LOOP):
    """gm Rp at the code's own resonance: gm = -2 Re(Y_diff) of the core, Rp = Q(f0) omega0 L of the
    coil model (Lab 2's rp_at)."""
    f0 = tuning(h, [h.code])[h.code]
    return h.run(deck, "loop", F0=f"{f0:.9e}", RP=f"{tank.rp_at(f0, temp=sim.corner(h.corner)['temp']):.9e}")["loopgain"]
