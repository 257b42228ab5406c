"""Lab 4 checker: the benches of dco_core, written as ngspice control decks.

  make check-lab LAB=4 SUBMISSION=labs/lab4_benches/student.py

Each test is one named check. The submission's figure functions run its own decks on the reference
block through the lab's harness (dco_core at tt, the coarse code that centres the band, fine bank off,
the checker's short transient), and each figure is held against the reference bench's (reference.py,
the project's benches/*.cir) on the same harness. Identical runs are read from the harness's cache.
"""
import math

import pytest

from dotank import core
from labs.conftest import call, finite, listed, need, not_number, note, number, shown, val, verdict
from labs.lab4_benches import reference as ref
from labs.lab4_benches.harness import Harness

LAB = "lab4"
# figure: (tolerance, display scale, unit, what its check holds). Each tolerance is tight enough to catch
# a factor of 2, a wrong sign or a swapped edge (README, "The checks").
CHECKS = dict(
    tuning=(0.002, 1e9, "GHz", "the small-signal resonance at the word's two ends and the graded code"),
    frequency=(0.002, 1e9, "GHz", "the oscillation frequency of the start-up transient"),
    amplitude=(0.03, 1e-3, "mV", "the steady differential amplitude (peak)"),
    startup=(0.10, 1e-9, "ns", "the time to 90 % of the steady amplitude"),
    core_current=(0.01, 1e-3, "mA", "the supply current, VDD pin plus IREF (IREF is 4 % of it)"),
    pushing=(0.10, 1, "MHz/V", "df/dVDD from VDD -+ 5 %"),
    loop_gain=(0.05, 1, "", "gm Rp at the code's own resonance"),
)


@pytest.fixture(scope="module")
def harness(rundir):
    """(the submission's harness, the reference's harness): the same block, code and corner."""
    return Harness(rundir / "submission"), Harness(rundir / "reference")


def error(got, want):
    """(got - want) / |want|: the relative error against the reference bench; NaN when either is no finite
    number or want is 0."""
    return (got - want) / abs(want) if finite(got) and finite(want) and want else math.nan


def miss(figure, got, want, where=""):
    """One line when got is off want by more than the figure's tolerance (either side) or is no finite
    number: what, against what, by how much; None within it."""
    tol, scale, unit, _ = CHECKS[figure]
    err = error(got, want)
    if finite(err) and abs(err) <= tol:
        return None
    if not finite(got):
        return not_number(figure, got) + (f" at {where}" if where else "")
    if not finite(err):
        return f"{figure} {where}: the reference bench gives {shown(want)}"
    return (f"{figure} {where}: {val(got, scale, unit)} against the reference bench's {val(want, scale, unit)}, "
            f"{100 * err:+.2f} % (tolerance {100 * tol:g} %)")


def valid_tuning(got, codes):
    """One line naming what tuning returned when it is not {code: f0} for exactly the codes, f0 a finite
    number; else None."""
    if not isinstance(got, dict) or set(got) != set(codes):
        return f"tuning returned {shown(got)}, not {{code: f0}} for the codes {codes}"
    bad = [c for c in codes if not finite(got[c])]
    if bad:
        return f"tuning returned {listed(f'{shown(got[c])} at code {c}' for c in bad)}, not a finite number"
    return None


def tuning_misses(got, want, codes):
    """A line naming the codes whose f0 is off the reference bench's by more than the tolerance."""
    bad = [m for m in (miss("tuning", got[c], want[c], f"code {c}") for c in codes) if m]
    return [f"{len(bad)} of {len(codes)} codes: " + listed(bad) if bad else None]


def held(figure, got, want, where=""):
    """got against want, noted beside it; the check fails beyond the figure's tolerance (one line)."""
    tol, scale, unit, _ = CHECKS[figure]
    got = number(figure, got)
    note(f"{figure} at tt, {where}: submission {got / scale:.6g} {unit}, reference bench {want / scale:.6g} {unit} "
         f"({100 * error(got, want):+.3f} %, tolerance {100 * tol:g} %)")
    verdict([miss(figure, got, want, where)])


def test_tuning(sub, harness):
    """tuning(h, codes): the small-signal resonance at the word's two ends and the graded code, each
    within the tolerance of the reference's AC tuning sweep."""
    tuning, = need(sub, "tuning")
    h, rh = harness
    ends = core.extremes(h.sz)
    codes = [ends[0], h.code, ends[1]]
    got = call(tuning, h, codes)
    verdict([valid_tuning(got, codes)])
    want = ref.tuning(rh, codes)
    tol, scale, unit, _ = CHECKS["tuning"]
    for c in codes:
        note(f"tuning at tt, code {c}: submission {got[c] / scale:.6g} {unit}, reference bench {want[c] / scale:.6g} "
             f"{unit} ({100 * error(got[c], want[c]):+.3f} %, tolerance {100 * tol:g} %)")
    verdict(tuning_misses(got, want, codes))


def check(figure):
    """The check of one figure: the submission's function on its harness against the reference's."""
    def test(sub, harness):
        fn, = need(sub, figure)
        h, rh = harness
        held(figure, call(fn, h), getattr(ref, figure)(rh), f"code {h.code}")
    test.__name__ = test.__qualname__ = f"test_{figure}"
    test.__doc__ = f"{figure}(h): {CHECKS[figure][3]} within {100 * CHECKS[figure][0]:g} % of the reference bench's."
    return test


for _figure in [f for f in CHECKS if f != "tuning"]:
    globals()[f"test_{_figure}"] = check(_figure)
