"""Lab 4 checker: the benches of dco_core, written as ngspice control decks.

  make check-lab LAB=4 SUBMISSION=labs/lab4_benches/student.py

Each test is one named check. The submission's figure functions run its own decks on the reference
block through the lab's harness (dco_core at tt, the coarse code that centres the band, fine bank off,
the checker's short transient), and each figure is held against the reference bench's (reference.py,
the project's benches/*.cir) on the same harness. Identical runs are read from the harness's cache.
"""
import math
from numbers import Real

import pytest

from dotank import core
from labs.conftest import call, need, note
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


def number(figure, x):
    if not isinstance(x, Real) or isinstance(x, bool) or not math.isfinite(x):
        pytest.fail(f"{figure} must return a finite number, not {x!r}", pytrace=False)
    return float(x)


def held(figure, got, want, where=""):
    """The relative error of got against want, noted beside both; fails beyond the figure's tolerance."""
    tol, scale, unit, _ = CHECKS[figure]
    err = (number(figure, got) - want) / abs(want)
    note(f"{figure} at tt, {where}: submission {got / scale:.6g} {unit}, reference bench {want / scale:.6g} {unit} "
         f"({100 * err:+.3f} %, tolerance {100 * tol:g} %)")
    assert abs(err) <= tol, f"{figure} {where}: {100 * err:+.2f} % off the reference bench"


def test_tuning(sub, harness):
    """tuning(h, codes): the small-signal resonance at the word's two ends and the graded code, each
    within the tolerance of the reference's AC tuning sweep."""
    tuning, = need(sub, "tuning")
    h, rh = harness
    ends = core.extremes(h.sz)
    codes = [ends[0], h.code, ends[1]]
    got = call(tuning, h, codes)
    if not isinstance(got, dict) or set(got) != set(codes):
        pytest.fail(f"tuning must return {{code: f0}} for the codes {codes}", pytrace=False)
    want = ref.tuning(rh, codes)
    for c in codes:
        held("tuning", got[c], want[c], f"code {c}")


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
