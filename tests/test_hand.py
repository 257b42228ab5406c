"""Hand analysis (dotank/hand.py) against the benches: each reported figure of dco_core is compared
with its hand figure tightly enough to catch a factor of 2, a swapped edge or sign, min for max."""
import json

import pytest

from dotank import core, design, flow, hand, spec

SZ = design.CORE
CORNERS = spec.load()["corners"]
SCALE = {"tt": 1.0, "slow": 1.1, "fast": 0.9}        # cap_carea of cap_typ, cap_wcs, cap_bcs (cornerCAP.lib)


@pytest.fixture(scope="module")
def sims(reports):
    return json.loads((flow.BUILD / "ref" / "sim_pre.json").read_text())


def _use(reports, c):
    return core.codes_in_use(SZ, reports["ref"]["coarse"]["pre"][c])


def test_scale_is_the_kit_cap_corner():
    assert {c: CORNERS[c]["cap"] for c in SCALE} == {"tt": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}


@pytest.mark.parametrize("c", list(SCALE))
def test_tank_capacitance(reports, sims, c):
    """The core's C at resonance (AC) within 2 % of the sum of the unit capacitances."""
    for code in _use(reports, c):
        c_sim = hand.tank_c(sims[c]["tune"][core.tag(code)][0])
        assert abs(hand.hand_c(SZ, code, SCALE[c]) / c_sim - 1) < 0.02, (c, code)


@pytest.mark.parametrize("c", list(SCALE))
def test_fine_step_and_lsb(reports, sims, c):
    """First and last fine step at the corner's coarse code within 5 % of df = f/2 dC/C (the first is
    the larger: f^3); the coarse LSB (bit 0 alone) next to the coarse code within 15 %."""
    steps = reports["ref"]["views"]["pre"][c]["steps_ac"]
    cc = reports["ref"]["coarse"]["pre"][c]
    lo, hi = _use(reports, c)
    assert steps[0] > steps[-1]
    assert abs(hand.fine_step(SZ, lo, SCALE[c]) / 1e6 / steps[0] - 1) < 0.05
    assert abs(hand.fine_step(SZ, (cc, SZ["fine"]["units"] - 1), SCALE[c]) / 1e6 / steps[-1] - 1) < 0.05
    even = cc - 1 if cc % 2 else cc
    tune = sims[c]["tune"]
    lsb = (tune[core.tag((even, 0))][0] - tune[core.tag((even + 1, 0))][0])
    assert lsb > 0 and abs(hand.coarse_lsb(SZ, (even, 0), SCALE[c]) / lsb - 1) < 0.15


@pytest.mark.parametrize("c", list(SCALE))
def test_current_amplitude_loop_gain(reports, sims, c):
    """Core current within 3 % of IREF (1 + mirror ratio); amplitude between 75 % and 100 % of the
    current-limited (2/pi) I Rp (the banks' loss lowers it); loop gain between 60 % and 100 % of
    Ic/phi_t Rp at the corner's temperature (the bench's gm is net of the core's losses)."""
    for code in _use(reports, c):
        t = core.tag(code)
        f = sims[c]["tune"][t][0]
        tran, loop = sims[c]["tran"][t], sims[c]["loop"][t]
        assert abs(tran["icore"] / hand.core_current(SZ) - 1) < 0.03
        assert 0.75 < tran["amp"] / hand.amplitude(SZ, f) <= 1.0
        assert 0.6 < loop["loopgain"] / hand.loop_gain(SZ, f, CORNERS[c]["temp"]) <= 1.0


def test_coverage_from_the_capacitance_range(reports, sims):
    """Hand coverage: the word's two extremes (AC) within 2 % of the unit-capacitance sums."""
    for c in SCALE:
        for code in core.extremes(SZ):
            f_hand = hand.f_of(hand.hand_c(SZ, code, SCALE[c]))
            assert abs(f_hand / sims[c]["tune"][core.tag(code)][0] - 1) < 0.02, (c, code)
