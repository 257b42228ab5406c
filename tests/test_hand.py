"""The first milestone's hand analysis (dotank/hand.py, from Labs 1 and 2) against the benches: each
datasheet figure of dco_core, in both views and at every corner, is compared with its hand figure tightly
enough to catch a factor of 2, a swapped edge or sign, and min taken for max."""
import json

import pytest

from dotank import core, design, flow, spec
from labs.lab1_bias import reference as lab1

SZ = design.CORE
VIEWS = ("pre", "post")
CORNERS = flow.SHORT_CORNERS             # the corners of the reference run CI holds (the short form)
TOL = dict(amplitude=0.15, core_current=0.03, loop_gain=0.35, fine_step=0.05)
F_TOL, T_FACTOR = 0.01, 1.25


def _pair(reports, view, c):
    return reports["ref"]["views"][view][c], reports["ref"]["hand"][view][c]


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("c", CORNERS)
def test_coverage_edges(reports, view, c):
    """The fine range's two edges within 1 %, low edge to low edge: the benches' at their coarse code, the
    hand's at its own (Lab 3's pick, which may be a code or two away)."""
    sim, hnd = _pair(reports, view, c)
    (lo, hi), = sim["coverage"].values()
    hlo, hhi = hnd["coverage"]
    assert lo < hi and hlo < hhi
    assert abs(lo / hlo - 1) < F_TOL and abs(hi / hhi - 1) < F_TOL


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("c", CORNERS)
@pytest.mark.parametrize("rid", sorted(TOL))
def test_row_against_hand(reports, view, c, rid):
    """Amplitude within 15 % (the hand takes the banks' loss, not the bias resistors' or the pair's own),
    core current within 3 % (the tail's current at its drain's average in oscillation), loop gain within
    35 % and under the hand's (the bench's gm is net of the core's losses, the hand's is Ic / phi_t), the
    largest fine step within 5 %."""
    sim, hnd = _pair(reports, view, c)
    value = sim[rid][1] if rid == "fine_step" else sim[rid]
    ratio = value / hnd[rid]
    assert abs(ratio - 1) < TOL[rid], (rid, value, hnd[rid])
    if rid == "loop_gain":
        assert ratio <= 1.0


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("c", CORNERS)
def test_startup_against_hand(reports, view, c):
    """Start-up within a factor 1.25 of the gate charge time plus the envelope's growth."""
    sim, hnd = _pair(reports, view, c)
    assert 1 / T_FACTOR < sim["startup"] / hnd["startup"] < T_FACTOR
    assert hnd["bias_settle"] < hnd["startup"]


@pytest.mark.parametrize("c", CORNERS)
def test_worst_code_is_the_same(reports, c):
    """The worse code in use for amplitude and loop gain is the fine bank all on (lower f, lower Rp), in
    the benches as in the hand analysis: the rows take the minimum, not the maximum."""
    sims = json.loads((flow.BUILD / "ref" / "sim_pre.json").read_text())[c]
    lo, hi = (core.tag(x) for x in core.codes_in_use(SZ, reports["ref"]["coarse"]["pre"][c])[::-1])
    assert sims["tran"][lo]["amp"] < sims["tran"][hi]["amp"]
    assert sims["loop"][lo]["loopgain"] < sims["loop"][hi]["loopgain"]
    assert reports["ref"]["views"]["pre"][c]["loop_gain"] == sims["loop"][lo]["loopgain"]


def test_amplitude_is_current_limited(reports):
    """Every hand amplitude sits under the voltage-limited ceiling (about VDD, thesis 2.5)."""
    for view in VIEWS:
        for c in CORNERS:
            h = reports["ref"]["hand"][view][c]
            assert h["amplitude"] < h["amplitude_ceiling"]


def test_block_is_sized_by_lab1():
    """dco_core's bias is Lab 1's sizing from the committed UICM parameters, and the supply the spec's."""
    assert {k: SZ[k] for k in ("iref", "mirror", "tail")} == {k: lab1.BIAS[k] for k in ("iref", "mirror", "tail")}
    assert SZ["tail"]["w"] / SZ["mirror"]["w"] == pytest.approx(lab1.BIAS["ratio"])
    assert design.VDD == spec.load()["supply"]


@pytest.mark.parametrize("c", list(spec.load()["corners"]))
def test_committed_uicm_is_the_kits(kit_root, tmp_path, c):
    """labs/lab1_bias/uicm.json is what the extraction gives from the kit today (the block's sizes come
    from it): n and I_SQ within 0.5 %, V_T0 within 1 mV."""
    fresh, kept = lab1.extract_uicm(c, tmp_path), lab1.uicm_at(c)
    assert fresh["n"] == pytest.approx(kept["n"], rel=5e-3)
    assert fresh["i_sq"] == pytest.approx(kept["i_sq"], rel=5e-3)
    assert abs(fresh["vt0"] - kept["vt0"]) < 1e-3


@pytest.mark.parametrize("c", CORNERS)
def test_pushing_against_ac(reports, tmp_path, c):
    """Supply pushing (transient at VDD -+5 %) against an independent bench: the small-signal resonance
    (AC tuning sweep) at the same two supplies, same code. Same sign; at the nominal supply a ratio from
    0.55 to 1.8 (the transient adds the large-signal shift's own change with VDD: 1.11 at tt): a factor of
    2 either way fails. At the supply extremes the large-signal shift moves with the supply far more
    (the tail near triode at slow_lv, the largest swing at fast_hv): the transient reads 3.59 and 4.79
    times the AC there (CI's short form on e8431d0), held from 1 to 6: sign and presence only."""
    from dotank import benches
    cc = reports["ref"]["coarse"]["pre"][c]
    dut = flow.BUILD / "ref" / "netlist" / "dco_core.spice"
    corner = spec.load()["corners"][c]
    f = {}
    for k in (-1, 1):
        d = tmp_path / f"vdd{k}"
        vals = dict(benches.values(corner, (cc, 0), dut, SZ), VDD=corner["vdd"] * (1 + k * benches.PUSH),
                    SWEEP=benches.tune_control(SZ, [(cc, 0)], corner["vdd"]))
        benches.run_bench("tune_ac", d, vals)
        f[k] = benches.read_tune(d / "tune.txt", [(cc, 0)])[(cc, 0)][0]
    ac = (f[1] - f[-1]) / (2 * benches.PUSH * corner["vdd"]) / 1e6
    tran = reports["ref"]["views"]["pre"][c]["pushing"]
    lo, hi = (0.55, 1.8) if corner["vdd"] == spec.load()["supply"] else (1.0, 6.0)
    assert ac * tran > 0 and lo < tran / ac < hi, (tran, ac)
