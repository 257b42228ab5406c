"""Lab 4, your submission: the benches of dco_core as ngspice control decks.

Fill in every TODO (README.md teaches each bench), then grade it:
  make check-lab LAB=4 SUBMISSION=labs/lab4_benches/student.py
Each figure function gets the lab's harness h (h.run(deck, name, **overrides) -> {measure: value};
h.folder(name), h.sz, h.code, h.vdd) and returns the figure in SI units (pushing in MHz/V).
The circuits of the benches are given; you write their .control blocks.
"""
from dotank.benches import PUSH, estimate_f, gates, node, read_tune, resonance  # noqa: F401 (given)
from labs.lab2_tank.reference import COIL, rp_at  # noqa: F401 (given)
from labs.lab4_benches.reference import TUNE, circuit  # noqa: F401 (TUNE given whole: tuning() writes {{SWEEP}})

TRAN = circuit("tran") + """.control
tran 2p {{TSTOP}} 0 {{TMAX}}
* TODO: amp, t90, freq, icore (meas / let / print), from {{TWIN}} to {{TSTOP}}
.endc
.end
"""

LOOP = circuit("ac_loop") + """.control
ac lin 1 {{F0}} {{F0}}
* TODO: the differential admittance, gm, loopgain = gm * {{RP}}
.endc
.end
"""


def frequency(h, deck=TRAN):
    """Oscillation frequency (Hz) of the start-up transient, in the window from TWIN."""
    raise NotImplementedError("TODO: rising zero crossings of v(p)-v(n) over 40 periods")


def amplitude(h, deck=TRAN):
    """Steady differential amplitude (V, peak) of v(p)-v(n) in the window."""
    raise NotImplementedError("TODO")


def startup(h, deck=TRAN):
    """Time (s) to 90 % of the steady amplitude."""
    raise NotImplementedError("TODO")


def core_current(h, deck=TRAN):
    """Average current (A) the core takes from the supply in the window, IREF included."""
    raise NotImplementedError("TODO: mind ngspice's sign of a source's current")


def pushing(h, deck=TRAN):
    """Supply pushing df/dVDD (MHz/V) around h.vdd -+ PUSH (a share of it)."""
    raise NotImplementedError("TODO: the transient at two supplies (override VDD)")


def tuning(h, codes, deck=TUNE):
    """Small-signal resonance (Hz) of core plus coil at each code: {code: f0}. SWEEP: control lines
    that, for each code, set the gates, run AC at three points around estimate_f and append
    Re/Im of 1/(v(p)-v(n)) to tune.txt (read_tune finds Im Y = 0)."""
    raise NotImplementedError("TODO: write the SWEEP lines, run, read h.folder(name) / 'tune.txt'")


def loop_gain(h, deck=LOOP):
    """gm Rp at the code's own resonance (your tuning), Rp of the coil model there."""
    raise NotImplementedError("TODO")
