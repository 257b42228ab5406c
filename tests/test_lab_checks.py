"""The labs' checkers' judgements on synthetic figures (no simulation): each worst, least or greatest value
in both orders; each item of a check over corners, codes or points missing alone, just past its limit
(and passing just inside), on each side and for each term, named in a one-line failure; a wrong return
type, a NaN or a missing value a failure in one line, never a pass."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from dotank import design, flow, spec
from labs import conftest as lc
from labs.lab1_bias import checker as lab1
from labs.lab2_tank import checker as lab2
from labs.lab3_banks import checker as lab3
from labs.lab4_benches import checker as lab4
from labs.lab5_layout import checker as lab5

ROOT = Path(__file__).resolve().parent.parent
ROWS = {r["id"]: r for r in spec.load()["rows"]}
E = 1e-3                        # just past / just inside: the limit times 1 +- E
NAN = math.nan


def one_line(lines):
    """The misses of a judgement: a list without the Nones, each line one line."""
    bad = [ln for ln in (lines if isinstance(lines, list) else [lines]) if ln]
    assert all("\n" not in ln for ln in bad), bad
    return bad


def fails(fn, *args):
    """The one-line message a check fails with (pytest.fail, no traceback)."""
    with pytest.raises(pytest.fail.Exception) as err:
        fn(*args)
    assert err.value.pytrace is False
    msg = str(err.value)
    assert "\n" not in msg, msg
    return msg


def sides(x, tol):
    """(value, passes) just past and just inside a two-sided relative tolerance tol around x, each side."""
    return [(x * (1 + tol * (1 + E)), False), (x * (1 + tol * (1 - E)), True),
            (x * (1 - tol * (1 + E)), False), (x * (1 - tol * (1 - E)), True)]


# ---- shared: labs/conftest.py ------------------------------------------------------------------------

@pytest.mark.parametrize("errs,item", [({"a": 0.05, "b": -0.2}, "b"), ({"b": -0.2, "a": 0.05}, "b"),
                                       ({"a": 0.3, "b": 0.1}, "a"), ({"b": 0.1, "a": 0.3}, "a")])
def test_worst_is_the_largest_error_in_either_order(errs, item):
    assert lc.worst(errs)[0] == item


@pytest.mark.parametrize("errs", [{"a": 0.01, "b": NAN}, {"b": NAN, "a": 0.01}, {"a": 0.01, "b": None}])
def test_worst_takes_a_nan_or_missing_error_in_either_order(errs):
    item, err = lc.worst(errs)
    assert item == "b" and not lc.within(err, 1.0)


def test_worst_of_nothing_is_a_miss():
    assert not lc.within(lc.worst({})[1], 1.0)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_least_and_greatest_in_any_order(values):
    assert lc.least(values) == 1.0 and lc.greatest(values) == 3.0


@pytest.mark.parametrize("values", [[1.0, NAN], [NAN, 1.0], [1.0, None], []])
def test_least_and_greatest_of_a_nan_or_missing_value_are_nan(values):
    assert math.isnan(lc.least(values)) and math.isnan(lc.greatest(values))


def test_within_either_side_and_nan():
    for x, ok in sides(1.0, 0.1):
        assert lc.within(x - 1, 0.1) == ok, x
    assert not lc.within(NAN, 0.1) and not lc.within(None, 0.1)


@pytest.mark.parametrize("side,past,inside", [("min", 300 * (1 - E), 300 * (1 + E)), ("max", 300 * (1 + E), 300 * (1 - E))])
def test_past_limit_each_side(side, past, inside):
    assert lc.past_limit("amp", inside, 300, side) is None
    msg, = one_line(lc.past_limit("amp", past, 300, side, unit="mV"))
    assert msg.startswith("amp ") and ("under" if side == "min" else "over") in msg and "300 mV" in msg
    for bad in (NAN, None, "300"):
        assert lc.past_limit("amp", bad, 300, side), bad


def test_rel_is_nan_for_no_number():
    assert lc.rel(1.1, 1.0) == pytest.approx(0.1)
    for a, b in ((NAN, 1.0), (1.0, NAN), ("1", 1.0), (None, 1.0), (True, 1.0), (1.0, 0)):
        assert math.isnan(lc.rel(a, b)), (a, b)


@pytest.mark.parametrize("x", ["1.5", None, NAN, math.inf, [1.0], True, {"a": 1}])
def test_number_refuses_what_is_no_finite_number_in_one_line(x):
    msg = fails(lc.number, "tail_current", x)
    assert msg.startswith("tail_current returned ") and "not a finite number" in msg


def test_number_passes_a_number():
    assert lc.number("f", 3) == 3.0 and lc.number("f", 2.5) == 2.5


def test_number_names_where():
    assert fails(lc.number, "tank_c", NAN, "slow, code (16, 32)") == "tank_c returned nan, not a finite number (slow, code (16, 32))"


@pytest.mark.parametrize("x,word", [("abc", "'abc'"), (None, "None"), ([1, 2], "[1, 2]"), ({"mean": 1.0}, "no sigma"),
                                    ({"mean": 1.0, "sigma": NAN}, "sigma=nan"), ({"mean": "1", "sigma": 1.0}, "mean='1'")])
def test_fields_refuses_the_wrong_shape_in_one_line(x, word):
    msg = fails(lc.fields, "mirror_mc", x, ("mean", "sigma"), "dict(mean=, sigma=)")
    assert msg.startswith("mirror_mc returned") and word in msg


def test_shown_is_short():
    assert len(lc.shown(list(range(1000)))) <= 60


def test_verdict_one_line_of_every_miss():
    lc.verdict([None, None])
    msg = fails(lc.verdict, ["a past", None, "b past"])
    assert msg == "a past; b past"


# ---- Lab 1 -------------------------------------------------------------------------------------------

def bias(**kw):
    b = dict(iref=50e-6, mirror=dict(w=2e-6, l=1e-6, ng=1), tail=dict(w=48e-6, l=1e-6, ng=24))
    for k, v in kw.items():
        dev, _, key = k.partition("_")
        if key:
            b[dev] = dict(b[dev], **{key: v})
        else:
            b[dev] = v
    return b


def test_lab1_valid_bias_passes_the_reference():
    assert lab1.valid_bias(lab1.ref.size_tail(lab1.ref.uicm_at("tt"))) is None
    assert lab1.valid_bias(bias()) is None


@pytest.mark.parametrize("dev,key", [("iref", ""), ("mirror", "w"), ("mirror", "l"), ("mirror", "ng"), ("tail", "w"),
                                     ("tail", "l"), ("tail", "ng")])
def test_lab1_each_size_past_each_end_is_named(dev, key):
    """Each size alone just past either end of its range fails naming it; just inside passes."""
    lo, hi = lab1.RANGES[key or dev]
    if key == "ng":
        cases = [(lo - 1, False), (lo, True), (hi + 1, False), (hi, True)]
    else:
        cases = [(lo * (1 - E), False), (lo * (1 + E), True), (hi * (1 + E), False), (hi * (1 - E), True)]
    for v, ok in cases:
        kw = {f"{dev}_{key}" if key else dev: v}
        if key == "ng":          # fingers at least the narrowest the kit draws, and the width in its range
            kw[f"{dev}_w"] = max(v, 1) * 1e-6
        elif key == "w" and dev == "tail":
            kw["tail_ng"] = 1
        b = bias(**kw)
        msg = lab1.valid_bias(b)
        assert (msg is None) == ok, (dev, key, v, msg)
        if not ok:
            assert msg.startswith(f"{dev} {key}".strip()), msg


def test_lab1_fingers_too_narrow_or_fractional():
    assert "fingers" in lab1.valid_bias(bias(tail_ng=400))       # 48 um over 400: 0.12 um a finger
    assert "fingers" in lab1.valid_bias(bias(tail_ng=24.5))
    assert lab1.valid_bias(bias(tail_ng=300)) is None             # 0.16 um a finger


@pytest.mark.parametrize("ret", ["abc", None, [1, 2, 3], dict(iref=50e-6), bias(mirror="2u"), bias(iref=NAN),
                                 bias(iref="50u"), bias(tail_w=NAN), bias(mirror_ng=None), bias(iref=True)])
def test_lab1_valid_bias_wrong_type_one_line(ret):
    msg = lab1.valid_bias(ret)
    assert msg and "\n" not in msg


def test_lab1_size_tail_wrong_type_names_the_function():
    assert lab1.valid_bias("abc").startswith("returned 'abc', not dict(")


def kit_curve(gms):
    """A kit gm/Id curve [(vg, id, gm/Id)] with the gm/Id given."""
    return [(0.3 + 0.01 * k, 1e-6 * (k + 1), g) for k, g in enumerate(gms)]


@pytest.mark.parametrize("gms", [[20.0, 25.0, 20.0, 15.0, 10.0, 5.0], [5.0, 10.0, 15.0, 20.0, 25.0, 20.0, 15.0],
                                 [NAN, 20.0, 25.0, 20.0, 15.0]])
def test_lab1_fit_points_from_the_plateau(gms):
    """The graded points follow the greatest gm/Id (not the least, nor a NaN), however the curve comes to it:
    those at 0.8 and 0.6 of it (between the gm/Id of i_f 10 and 0.1: 0.463 and 0.976 of the plateau)."""
    assert [p[2] for p in lab1.fit_points(kit_curve(gms))] == [20.0, 15.0]


def test_lab1_fit_points_range():
    pts = lab1.fit_points(kit_curve([100.0, 99.0, 97.0, 60.0, 47.0, 46.0, 30.0]))
    assert [p[2] for p in pts] == [97.0, 60.0, 47.0]


def uicm_errs(k=None, err_id=0.0, err_gm=0.0):
    """Twenty points off the kit by 5 % (alternating sides), point k by the errors given."""
    out = {0.4 + 0.01 * i: (0.05 * (-1) ** i, -0.05 * (-1) ** i) for i in range(20)}
    if k is not None:
        out[0.4 + 0.01 * k] = (err_id, err_gm)
    return out


@pytest.mark.parametrize("term", [0, 1])
@pytest.mark.parametrize("k", [0, 7, 19])
def test_lab1_uicm_one_point_past_is_named(term, k):
    vg = 0.4 + 0.01 * k
    for x, ok in sides(1.0, lab1.FIT):
        e = [0.0, 0.0]
        e[term] = x - 1
        bad = one_line(lab1.uicm_misses("slow", uicm_errs(k, *e)))
        assert (not bad) == ok, (term, k, x, bad)
        if not ok:
            assert len(bad) == 1 and f"V_G {vg:.3f} V" in bad[0] and ("gm/Id" in bad[0]) == (term == 1)
            assert bad[0].startswith("slow:") and "1 of 20 points" in bad[0]


@pytest.mark.parametrize("term", [0, 1])
def test_lab1_uicm_nan_point_misses(term):
    for k in (0, 19):
        e = [0.0, 0.0]
        e[term] = NAN
        bad = one_line(lab1.uicm_misses("tt", uicm_errs(k, *e)))
        assert len(bad) == 1 and f"V_G {0.4 + 0.01 * k:.3f} V" in bad[0]


def named(name, answer):
    """A submission's function of that name, always giving answer."""
    def fn(*args):
        return answer
    fn.__name__ = name
    return fn


def test_lab1_uicm_errors_and_wrong_answers():
    p = dict(n=1.3, vt0=0.4, i_sq=1e-7, phit=0.026)
    pts = [(0.5, 1e-6, 20.0), (0.6, 1.25e-6, 16.0)]
    errs = lab1.uicm_errors(pts, named("uicm_id", 1e-6), named("gm_id", 20.0), p, 4e-6, 1e-6)
    assert errs[0.5] == (0.0, 0.0) and errs[0.6][0] == pytest.approx(-0.2) and errs[0.6][1] == pytest.approx(0.25)
    for bad in ("1e-6", None, NAN, [1e-6]):
        msg = fails(lab1.uicm_errors, pts, named("uicm_id", bad), named("gm_id", 20.0), p, 4e-6, 1e-6)
        assert msg == f"uicm_id returned {lc.shown(bad)}, not a finite number"
        msg = fails(lab1.uicm_errors, pts, named("uicm_id", 1e-6), named("gm_id", bad), p, 4e-6, 1e-6)
        assert msg == f"gm_id returned {lc.shown(bad)}, not a finite number"
    errs = lab1.uicm_errors(pts, named("uicm_id", 1e-6), named("gm_id", 20.0), dict(p, i_sq=0.0), 4e-6, 1e-6)
    assert lab1.uicm_misses("tt", errs)           # no I_SQ: gm/Id cannot be judged, a miss


def test_lab1_tail_current_each_side():
    for x, ok in sides(1.2e-3, lab1.TAIL_TOL):
        # the tolerance is on the kit over the claim
        msg = lab1.tail_current_miss(1.2e-3, x)
        assert (msg is None) == ok, (x, msg)
        if msg:
            assert "1.2 mA" in msg and "%" in msg and "\n" not in msg
    assert lab1.tail_current_miss(0.0, 1.2e-3) and lab1.tail_current_miss(1.2e-3, NAN)


def test_lab1_sigma_each_side():
    for x, ok in sides(0.02, lab1.SIGMA_TOL):
        assert (lab1.sigma_miss(x, 0.02) is None) == ok, x
    assert lab1.sigma_miss(NAN, 0.02)


def test_lab1_current_row_each_term_and_side():
    lim = 1.5e-3
    assert one_line(lab1.current_row_misses(lim * (1 - E), lim, 0.1, 0.1)) == []
    bad, = one_line(lab1.current_row_misses(lim * (1 + E), lim, 0.1, 0.1))
    assert "over the current row" in bad
    for d, ok in ((0.01 * (1 + E), False), (0.01 * (1 - E), True), (-0.01 * (1 + E), False), (-0.01 * (1 - E), True)):
        bad = one_line(lab1.current_row_misses(1e-3, lim, 0.1 + d, 0.1))
        assert (not bad) == ok, d
        if bad:
            assert bad[0].startswith("current_margin")
    assert one_line(lab1.current_row_misses(NAN, lim, 0.1, 0.1))
    assert one_line(lab1.current_row_misses(1e-3, lim, 0.1, NAN))


def test_lab1_pair_gm_each_term_and_side():
    rp = 1000.0
    for x, ok in sides(10e-3, lab1.GM_TOL):
        bad = one_line(lab1.pair_gm_misses("fast", x, 10e-3, rp))
        assert (not bad) == ok, x
        if bad:
            assert bad[0].startswith("fast: pair_gm against the kit")
    for gm, ok in ((4 / rp * (1 - E), False), (4 / rp * (1 + E), True)):
        bad = one_line(lab1.pair_gm_misses("slow", gm, gm, rp))
        assert (not bad) == ok and (ok or "4 / Rp" in bad[0]), gm


def test_lab1_loop_gain_each_term_and_side():
    row = 2.5
    for x, ok in sides(6.0, lab1.LOOP_TOL):
        assert (not one_line(lab1.loop_gain_misses(x, 6.0, row))) == ok, x
    for bench, ok in ((row * (1 - E), False), (row * (1 + E), True)):
        bad = one_line(lab1.loop_gain_misses(bench, bench, row))
        assert (not bad) == ok and (ok or "loop-gain row" in bad[0]), bench
    assert one_line(lab1.loop_gain_misses(6.0, NAN, row))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lab1_slope_factor_each_end_of_the_range(corner):
    """n just under 1 or just over 2 fails naming the end (the kit's n set beside it, so only the range
    term judges); just inside passes."""
    lo, hi = lab1.N_RANGE
    for n, ok, word in ((lo * (1 - E), False, "low end"), (lo * (1 + E), True, ""), (hi * (1 + E), False, "top"),
                        (hi * (1 - E), True, "")):
        bad = one_line(lab1.slope_misses(corner, n, n))
        assert (not bad) == ok, n
        if bad:
            assert len(bad) == 1 and bad[0].startswith(f"{corner}: slope factor n ") and word in bad[0]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lab1_slope_factor_against_the_kit_each_side(corner):
    kit = lab1.ref.uicm_at(corner)["n"]
    for n, ok in sides(kit, lab1.N_TOL):
        bad = one_line(lab1.slope_misses(corner, n, kit))
        assert (not bad) == ok, n
        if bad:
            assert len(bad) == 1 and bad[0].startswith(f"{corner}: slope factor n against the kit's extraction")
            assert "%" in bad[0] and f"{kit:.6g}" in bad[0]
    assert len(one_line(lab1.slope_misses(corner, NAN, kit))) == 3


def test_lab1_slope_factor_phi_t_at_300_k_misses():
    """phi_t at 300 K at the fast and slow corners: n scaled by phi_t(corner) / phi_t(300 K) misses the kit's
    extraction; the committed extraction itself is inside the range and passes."""
    p300 = lab1.ref.phi_t(300 - 273.15)
    for corner in ("tt", "slow", "fast"):
        p = lab1.ref.uicm_at(corner)
        assert one_line(lab1.slope_misses(corner, p["n"], p["n"])) == []
        wrong = p["n"] * p["phit"] / p300
        assert bool(one_line(lab1.slope_misses(corner, wrong, p["n"]))) == (corner != "tt"), (corner, wrong)


def test_lab1_loop_gain_against_its_own_gm_rp_each_side():
    """loop_gain against gm Rp from the submission's own pair_gm and tail_current: just past the tolerance
    either side fails, naming the frequency; Rp at f0 instead of at f (4.6 % at 1.789 GHz) fails."""
    f = 1.789e9
    for x, ok in sides(12.0, lab1.OWN_TOL):
        msg = lab1.own_loop_miss(x, 12.0, f)
        assert (msg is None) == ok, x
        if msg:
            assert msg.startswith("loop_gain against your pair_gm(tail_current / 2) times tank.rp_at(1.7890 GHz)")
            assert "\n" not in msg
    bias_ = lab1.ref.size_tail(lab1.ref.uicm_at("tt"))
    gm = lab1.ref.pair_gm(lab1.ref.tail_current(bias_) / 2, 27)
    assert lab1.own_loop_miss(gm * lab1.tank.rp(), gm * lab1.tank.rp_at(f), f)
    assert lab1.own_loop_miss(lab1.ref.loop_gain(bias_, f, 27), gm * lab1.tank.rp_at(f), f) is None
    assert lab1.own_loop_miss(NAN, 12.0, f) and lab1.own_loop_miss(12.0, NAN, f)


# ---- Lab 2 -------------------------------------------------------------------------------------------

COIL = lab2.COIL
RP0 = COIL["Q"] * 2 * math.pi * COIL["f0"] * COIL["L_diff"]


def coil_model(L=COIL["L_diff"], rp0=RP0, c_side=COIL["C_sub"], b1=1000.0, b2=1100.0):
    return dict(L=L, rp=dict(f0=rp0, b1=b1, b2=b2, lo=1.0), f=dict(f0=COIL["f0"], b1=1.80e9, b2=1.86e9, lo=1e8),
                c_shunt=c_side / 2, fsr=10e9)


@pytest.mark.parametrize("term,key,x,tol", [(0, "L", COIL["L_diff"], lab2.TOL_L), (1, "rp0", RP0, lab2.TOL),
                                            (2, "c_side", COIL["C_sub"], lab2.TOL_C)])
def test_lab2_coil_model_each_term_and_side(term, key, x, tol):
    words = ("inductance", "parallel loss", "shunt C")
    for v, ok in sides(x, tol):
        bad = one_line(lab2.coil_misses(coil_model(**{key: v})))
        assert (not bad) == ok, (key, v)
        if bad:
            assert len(bad) == 1 and bad[0].startswith(words[term]) and "%" in bad[0]
    assert one_line(lab2.coil_misses(coil_model(**{key: NAN})))


@pytest.mark.parametrize("pi", ["abc", None, [1, 2, 3], dict(LH=1e-9, RS=1.0), dict(LH=NAN, RS=1.0, CSUB=0.0),
                                dict(LH=2e-9, RS="1", CSUB=0.0), dict(LH=2e-9, RS=1.0, CSUB=-1e-15),
                                dict(LH=0.0, RS=1.0, CSUB=0.0), dict(LH=2e-9, RS=math.inf, CSUB=0.0)])
def test_lab2_coil_pi_wrong_answer_one_line(pi):
    msg = lab2.valid_pi(pi)
    assert msg and msg.startswith("coil_pi") and "\n" not in msg


def test_lab2_coil_pi_reference_valid():
    assert lab2.valid_pi(lab2.ref.coil_pi()) is None


@pytest.mark.parametrize("item", ["f0", "b1", "b2"])
def test_lab2_rp_one_point_past_is_named(item):
    m = coil_model()
    for v, ok in sides(m["rp"][item], lab2.TOL):
        got = v if item == "f0" else m["rp"]["f0"]
        edges = {k: (v if k == item else m["rp"][k]) for k in ("b1", "b2")}
        bad = one_line(lab2.rp_misses(got, edges, m))
        assert (not bad) == ok, (item, v)
        if bad:
            assert len(bad) == 1
            assert ("rp() " in bad[0]) if item == "f0" else (f"{m['f'][item] / 1e9:.2f} GHz" in bad[0])


CODES = lab2.CODES


@pytest.mark.parametrize("k", range(len(CODES)))
def test_lab2_tank_one_code_past_is_named(k):
    c_ac = [1.8e-12, 1.9e-12, 2.0e-12]
    for v, ok in sides(c_ac[k], lab2.TOL_TANK):
        rows = [(code, v if i == k else c_ac[i], c_ac[i]) for i, code in enumerate(CODES)]
        bad = one_line(lab2.tank_misses("slow", rows))
        assert (not bad) == ok, v
        if bad:
            assert len(bad) == 1 and bad[0].startswith(f"slow code {CODES[k]}")


@pytest.mark.parametrize("k", range(len(CODES)))
def test_lab2_tank_nan_anywhere_misses(k):
    """A NaN from the sweep (no resonance) or the submission misses, first or last (max(worst, nan) kept
    the earlier worst and let it pass)."""
    for nan_sub in (True, False):
        rows = [(code, NAN if i == k and nan_sub else 1e-12, NAN if i == k and not nan_sub else 1e-12)
                for i, code in enumerate(CODES)]
        bad = one_line(lab2.tank_misses("tt", rows))
        assert len(bad) == 1 and str(CODES[k]) in bad[0]


# ---- Lab 3 -------------------------------------------------------------------------------------------

def banks(**kw):
    b = dict(coarse=dict(bits=5, cap=dict(w=10e-6, l=10e-6), sw=dict(w=12e-6, l=0.13e-6, ng=4),
                         rb=dict(w=0.5e-6, l=56e-6)),
             fine=dict(units=63, cap=dict(w=3e-6, l=3e-6), sw=dict(w=1.3e-6, l=0.13e-6, ng=1),
                       rb=dict(w=0.5e-6, l=170e-6)))
    for k, v in kw.items():
        bank, part, key = (k.split("_") + [None])[:3]
        if key:
            b[bank][part] = dict(b[bank][part], **{key: v})
        else:
            b[bank][part] = v
    return b


def test_lab3_valid_passes_good_sizes():
    assert lab3.valid(banks()) is None


@pytest.mark.parametrize("bank", ["coarse", "fine"])
@pytest.mark.parametrize("part,key", sorted(lab3.RANGES))
def test_lab3_each_size_past_each_end_is_named(bank, part, key):
    lo, hi = lab3.RANGES[(part, key)]
    for v, ok in ((lo * (1 - E), False), (lo * (1 + E), True), (hi * (1 + E), False), (hi * (1 - E), True)):
        msg = lab3.valid(banks(**{f"{bank}_{part}_{key}": v}))
        assert (msg is None) == ok, (bank, part, key, v)
        if msg:
            assert msg.startswith(f"{bank} {part} {key} = ")


@pytest.mark.parametrize("kw", [dict(coarse_bits=0), dict(coarse_bits=9), dict(fine_units=0), dict(fine_units=256),
                                dict(coarse_bits=NAN), dict(fine_units="63"), dict(fine_sw_ng=0), dict(fine_sw_ng=NAN)])
def test_lab3_counts_out_of_range(kw):
    """Bits, units and fingers just past their ends (or no number) fail; at their ends they pass."""
    assert lab3.valid(banks(**kw))
    assert lab3.valid(banks(coarse_bits=1, fine_units=255, fine_sw_ng=1)) is None
    assert lab3.valid(banks(coarse_bits=8, fine_units=1)) is None


@pytest.mark.parametrize("ret", ["abc", None, [1], dict(coarse={}), dict(coarse=None, fine=None), dict(coarse=1, fine=2),
                                 banks(fine_cap=None), banks(fine_sw="1u"), banks(coarse_cap_w="10u")])
def test_lab3_valid_wrong_type_one_line(ret):
    msg = lab3.valid(ret)
    assert msg and "\n" not in msg


BAND = spec.limit(ROWS["coverage"])


@pytest.mark.parametrize("end", [0, 1])
def test_lab3_coverage_each_end(end):
    lo, hi = 1.79e9, 1.87e9
    edge = BAND[end] * 1e9
    for v, ok in ((edge * (1 + E), end == 1), (edge * (1 - E), end == 0)):
        bad = one_line(lab3.coverage_misses("fast", v if end == 0 else lo, v if end == 1 else hi, BAND))
        assert (not bad) == ok, (end, v)
        if bad:
            assert len(bad) == 1 and bad[0].startswith("fast: the fine range's " + ("low end" if end == 0 else "top"))
    assert len(one_line(lab3.coverage_misses("tt", NAN, NAN, BAND))) == 2


LIM = spec.limit(ROWS["fine_step"]) * 1e6
NF = design.CORE["fine"]["units"]


@pytest.mark.parametrize("k", [0, 31, NF - 1])
def test_lab3_fine_steps_one_step_past_is_named(k):
    for v, ok in ((LIM * (1 + E), False), (LIM * (1 - E), True), (0.0, False), (-1e3, False), (1e3, True), (NAN, False)):
        steps = [1.4e6] * NF
        steps[k] = v
        bad = one_line(lab3.fine_step_misses("tt", steps, LIM, NF))
        assert (not bad) == ok, (k, v)
        if bad:
            assert len(bad) == 1 and f"1 of {NF}" in bad[0] and f"count {k} to {k + 1}:" in bad[0]
            assert f"count {k + 1} to" not in bad[0]


def test_lab3_fine_steps_count():
    bad, = one_line(lab3.fine_step_misses("slow", [1.4e6] * (NF - 1), LIM, NF))
    assert bad == f"slow: {NF - 1} fine steps, the word has {NF}"


def test_lab3_fine_steps_note_in_any_order():
    steps = [1.4e6, 1.2e6, 1.6e6]
    for s in (steps, steps[::-1]):
        assert lab3.least(s) == 1.2e6 and lab3.greatest(s) == 1.6e6
    assert math.isnan(lab3.least([1.2e6, NAN])) and math.isnan(lab3.greatest([1.6e6, NAN]))


def coarse_f(n=8, nf=63):
    return {(c, k): 2.0e9 - 20e6 * c - (0 if k == 0 else 60e6) for c in range(n) for k in (0, nf)}


@pytest.mark.parametrize("k", [0, 63])
@pytest.mark.parametrize("c", [0, 3, 6])
def test_lab3_coarse_one_rise_is_named(c, k):
    for rise, bad_ in ((1e3, True), (0.0, True), (-1e3, False)):
        f = coarse_f()
        f[(c + 1, k)] = f[(c, k)] + rise
        got = lab3.coarse_rises(f, range(8), (0, 63))
        msg = lab3.coarse_miss("slow", f, got)
        if bad_:
            assert got == [(c, k)]
            assert msg.startswith("slow: ") and f"coarse {c} to {c + 1}, fine {k}: " in msg and msg.count(", fine ") == 1
        else:
            assert got == [] and msg is None


@pytest.mark.parametrize("c", [0, 7])
def test_lab3_coarse_nan_or_missing_counts(c):
    for v in (NAN, None):
        f = coarse_f()
        f[(c, 63)] = v
        got = lab3.coarse_rises(f, range(8), (0, 63))
        assert got and all(x[1] == 63 and x[0] in (c - 1, c) for x in got), got
        assert f"coarse {got[0][0]} to {got[0][0] + 1}, fine 63" in lab3.coarse_miss("tt", f, got)
    f = coarse_f()
    del f[(c, 0)]
    assert lab3.coarse_rises(f, range(8), (0, 63))


BAND_W = (BAND[1] - BAND[0]) * 1e9          # the coverage row's width, Hz


def overlap_f(n=8, nf=63, span=80e6, step=10e6):
    """{(coarse, fine): f} at fine 0 and nf: each code step lower, each fine range span wide."""
    return {(c, k): 2.0e9 - step * c - (0 if k == 0 else span) for c in range(n) for k in (0, nf)}


@pytest.mark.parametrize("c", [0, 3, 6])
def test_lab3_coarse_overlap_one_step_past_is_named(c):
    """A step from code c to c + 1 just over code c's fine range less the band fails naming that pair
    alone; just under passes (the room of the other pairs: 10 MHz)."""
    limit = 80e6 - BAND_W           # the fine range less the band
    for step, ok in ((limit * (1 + E), False), (limit * (1 - E), True)):
        f = overlap_f()
        for k in (0, 63):           # code c + 1 and after, both fine ends, moved down by the step
            for d in range(c + 1, 8):
                f[(d, k)] -= step - 10e6
        rooms = lab3.overlap_rooms(f, range(8), 63, BAND_W)
        msg = lab3.overlap_miss("slow", f, rooms, 63, BAND_W)
        assert (msg is None) == ok, (c, step)
        if msg:
            assert "\n" not in msg and msg.startswith("slow: 1 of 7 coarse steps") and f"coarse {c} to {c + 1}: " in msg
            assert f"step {step / 1e6:.2f} MHz" in msg and f"code {c}'s fine range" in msg


@pytest.mark.parametrize("span,ok", [((BAND_W + 10e6) * (1 + E), True), ((BAND_W + 10e6) * (1 - E), False)])
def test_lab3_coarse_overlap_fine_range_each_side(span, ok):
    """Steps of 10 MHz against fine ranges just wider and just narrower than the band plus the step."""
    f = overlap_f(span=span)
    msg = lab3.overlap_miss("tt", f, lab3.overlap_rooms(f, range(8), 63, BAND_W), 63, BAND_W)
    assert (msg is None) == ok, span
    if msg:
        assert msg.startswith("tt: 7 of 7 coarse steps")


@pytest.mark.parametrize("first", [2, 5])
def test_lab3_coarse_overlap_names_the_least_room_in_either_order(first):
    """Two pairs without room, one short by 5 MHz, one by 20 MHz: the 20 MHz one is named, whichever comes
    first; the count says two."""
    f = overlap_f()
    other = 7 - first
    for c, short in ((first, 5e6), (other, 20e6)):
        for d in range(c + 1, 8):
            for k in (0, 63):
                f[(d, k)] -= short + 10e6
    rooms = lab3.overlap_rooms(f, range(8), 63, BAND_W)
    assert rooms[first] == pytest.approx(-5e6) and rooms[other] == pytest.approx(-20e6)
    msg = lab3.overlap_miss("fast", f, rooms, 63, BAND_W)
    assert msg.startswith("fast: 2 of 7") and f"coarse {other} to {other + 1}: " in msg and "by 20.00 MHz" in msg
    assert lab3.least(rooms.values()) == pytest.approx(-20e6)


@pytest.mark.parametrize("c", [0, 7])
def test_lab3_coarse_overlap_nan_or_missing_f_misses(c):
    """A NaN or missing f at a code's fine end is a pair without room (the least of all), named."""
    for v in (NAN, None):
        f = overlap_f()
        f[(c, 63 if c == 0 else 0)] = v
        rooms = lab3.overlap_rooms(f, range(8), 63, BAND_W)
        pair = 0 if c == 0 else 6
        assert math.isnan(rooms[pair]) and all(r == pytest.approx(10e6) for p, r in rooms.items() if p != pair)
        msg = lab3.overlap_miss("tt", f, rooms, 63, BAND_W)
        assert msg.startswith("tt: 1 of 7") and f"coarse {pair} to {pair + 1}: f not measured" in msg
        assert " GHz" in msg and "0000" not in msg            # the measured end in GHz, never raw Hz
    f = overlap_f()
    f[(0, 0)] = NAN                 # code 0's top: in no room, so no miss alone
    assert lab3.overlap_miss("tt", f, lab3.overlap_rooms(f, range(8), 63, BAND_W), 63, BAND_W) is None
    for d in range(1, 8):            # and with the step from 0 to 1 past: named without it
        for k in (0, 63):
            f[(d, k)] -= 15e6
    msg = lab3.overlap_miss("tt", f, lab3.overlap_rooms(f, range(8), 63, BAND_W), 63, BAND_W)
    assert msg.startswith("tt: 1 of 7") and "coarse 0 to 1: code 1 (fine bank off) reaches 55.00 MHz over code 0" in msg
    assert "by 5.00 MHz" in msg and "fine bank off: nan" in msg
    f = overlap_f()
    del f[(3, 63)]
    assert "coarse 3 to 4: f not measured" in lab3.overlap_miss("tt", f, lab3.overlap_rooms(f, range(8), 63, BAND_W),
                                                                63, BAND_W)


def test_lab3_bank_loss_each_term():
    row_loop, row_amp = 2.5, 300.0
    assert one_line(lab3.bank_loss_misses(row_loop * (1 + E), row_amp * (1 + E), row_loop, row_amp)) == []
    bad, = one_line(lab3.bank_loss_misses(row_loop * (1 - E), row_amp * (1 + E), row_loop, row_amp))
    assert "loop gain" in bad
    bad, = one_line(lab3.bank_loss_misses(row_loop * (1 + E), row_amp * (1 - E), row_loop, row_amp))
    assert "amplitude" in bad
    assert len(one_line(lab3.bank_loss_misses(NAN, NAN, row_loop, row_amp))) == 2


def fine_f(n=NF, f_top=1.88e9, step=1.4e6):
    return [f_top - step * k for k in range(n + 1)]


@pytest.mark.parametrize("f,edge,k", [([10.0, 8.0, 5.0, 1.0], 6.0, 1), ([1.0, 5.0, 8.0, 10.0], 6.0, 1),
                                      ([10.0, 8.0, 5.0, 1.0], 9.5, 0), ([10.0, 8.0, 5.0, 1.0], 1.0, 2),
                                      ([NAN, 8.0, 5.0, 1.0], 9.5, 1)])
def test_lab3_nearest_step_in_either_order(f, edge, k):
    assert lab3.nearest_step(f, edge) == k


@pytest.mark.parametrize("edge", [0, 1])
def test_lab3_step_estimate_each_edge_and_side(edge):
    band = lab3.ref.BAND
    f = fine_f()
    for v, ok in sides(1.4e6, lab3.EST_TOL):
        given = {e: (v if i == edge else 1.4e6) for i, e in enumerate(band)}
        bad = one_line(lab3.step_misses(given, f, band))
        assert (not bad) == ok, v
        if bad:
            assert len(bad) == 1 and bad[0].startswith(f"fine step at {band[edge] / 1e9:.2f} GHz")


def test_lab3_step_estimate_missing_edge_misses():
    band, f = lab3.ref.BAND, fine_f()
    for given in ({}, {band[0]: 1.4e6}, {band[1]: 1.4e6}, {1.83e9: 1.4e6}):
        bad = one_line(lab3.step_misses(given, f, band))
        assert bad and all("no hand step" in b for b in bad), given
    assert one_line(lab3.step_misses({band[0]: NAN, band[1]: 1.4e6}, f, band))


def figures(**kw):
    fig = dict(c_on=1e-15, c_off=0.5e-15, ratio=2.0, q_on=50.0, q_off=200.0, loss_on=0.05, loss_off=0.01, tau=9e-9)
    return dict(coarse=dict(fig), fine=dict(fig, steps={1.80e9: 1.4e6, 1.86e9: 1.5e6}), **kw)


@pytest.mark.parametrize("figs", ["abc", None, [1, 2], dict(coarse={}), dict(figures(), coarse="x"),
                                  dict(figures(), fine=dict(figures()["fine"], steps=[1.4e6, 1.5e6])),
                                  dict(figures(), fine=dict(figures()["fine"], steps={1.8e9: NAN})),
                                  dict(figures(), coarse=dict(figures()["coarse"], tau=NAN)),
                                  dict(figures(), fine=dict(figures()["fine"], c_on=None))])
def test_lab3_hand_figures_wrong_shape_one_line(figs):
    msg = lab3.valid_figures(figs)
    assert msg and msg.startswith("hand_figures") and "\n" not in msg


def test_lab3_hand_figures_good_shape():
    assert lab3.valid_figures(figures()) is None


# ---- Lab 4 -------------------------------------------------------------------------------------------

WANT = dict(tuning=1.83e9, frequency=1.83e9, amplitude=0.35, startup=15e-9, core_current=1.3e-3, pushing=-0.6,
            loop_gain=9.0)


@pytest.mark.parametrize("figure", list(lab4.CHECKS))
def test_lab4_each_figure_each_side(figure):
    tol, want = lab4.CHECKS[figure][0], WANT[figure]
    for v, ok in sides(want, tol):
        msg = lab4.miss(figure, v, want, "code (15, 0)")
        assert (msg is None) == ok, (figure, v)
        if msg:
            assert msg.startswith(f"{figure} code (15, 0): ") and "%" in msg and "\n" not in msg
    for bad in (NAN, None, "1.8e9", True):
        assert lab4.miss(figure, bad, want, "code (15, 0)"), bad
    assert lab4.miss(figure, want, NAN)


def test_lab4_pushing_sign():
    """A wrong sign is off by 200 %, not within."""
    assert "+200.00 %" in lab4.miss("pushing", 0.6, -0.6, "code (15, 0)")


@pytest.mark.parametrize("figure", [f for f in lab4.CHECKS if f != "tuning"])
@pytest.mark.parametrize("x", [None, "1.8e9", NAN, [1.0]])
def test_lab4_held_wrong_type_one_line(figure, x):
    assert fails(lab4.held, figure, x, WANT[figure], "code (15, 0)") == f"{figure} returned {lc.shown(x)}, not a finite number"


TCODES = [(0, 0), (15, 0), (31, 63)]


@pytest.mark.parametrize("k", range(3))
def test_lab4_tuning_one_code_past_is_named(k):
    want = {c: 1.7e9 + 0.1e9 * i for i, c in enumerate(TCODES)}
    for v, ok in sides(want[TCODES[k]], lab4.CHECKS["tuning"][0]):
        got = {**want, TCODES[k]: v}
        bad = one_line(lab4.tuning_misses(got, want, TCODES))
        assert (not bad) == ok, v
        if bad:
            assert len(bad) == 1 and bad[0].startswith("1 of 3 codes: tuning code " + str(TCODES[k]))


@pytest.mark.parametrize("got", [[1.8e9, 1.83e9], [1.8e9, 1.83e9, 1.86e9], "abc", None, {(0, 0): 1.8e9},
                                 {(0, 0): 1.8e9, (15, 0): 1.83e9, (31, 63): 1.86e9, (1, 0): 1.8e9},
                                 {(0, 0): 1.8e9, (15, 0): NAN, (31, 63): 1.86e9},
                                 {(0, 0): 1.8e9, (15, 0): "1.83e9", (31, 63): 1.86e9}])
def test_lab4_tuning_wrong_answer_one_line(got):
    msg = lab4.valid_tuning(got, TCODES)
    assert msg and msg.startswith("tuning returned") and "\n" not in msg


# ---- Lab 5 (post rows) -------------------------------------------------------------------------------

BINDING = [r for r in spec.load()["rows"] if r["kind"] == "binding"]
GOOD = dict(coverage={"12": [1.79, 1.87]}, fine_step=[1.2, 1.45], amplitude=350.0, core_current=1.33, startup=15.0,
            loop_gain=9.0)


def post_views(corner=None, rid=None, value=None):
    views = {c: dict(GOOD) for c in lab5.SP["corners"]}
    if corner:
        views[corner][rid] = value
    return views


def past_inside(row):
    """[(value, passes)] just past and just inside a row's limit, on each side it has."""
    lim = spec.limit(row)
    if row["direction"] == "cover":
        lo, hi = lim
        return [({"12": [lo * (1 + E), 1.87]}, False), ({"12": [lo * (1 - E), 1.87]}, True),
                ({"12": [1.79, hi * (1 - E)]}, False), ({"12": [1.79, hi * (1 + E)]}, True)]
    if row["id"] == "fine_step":
        return [([1.2, lim * (1 + E)], False), ([1.2, lim * (1 - E)], True), ([0.0, 1.4], False), ([-0.01, 1.4], False),
                ([0.01, 1.4], True)]
    if row["direction"] == "min":
        return [(lim * (1 - E), False), (lim * (1 + E), True)]
    return [(lim * (1 + E), False), (lim * (1 - E), True)]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("row", BINDING, ids=lambda r: r["id"])
def test_lab5_post_row_one_corner_past_is_named(row, corner):
    assert lab5.post_miss(row, lab5.post_cells(row, post_views())) is None
    for value, ok in past_inside(row) + [(None, False), (math.nan, False)]:
        if value is not None and isinstance(value, float) and row["direction"] == "cover":
            value = {"12": [value, value]}
        if value is not None and isinstance(value, float) and row["id"] == "fine_step":
            value = [1.2, value]
        cells = lab5.post_cells(row, post_views(corner, row["id"], value))
        msg = lab5.post_miss(row, cells)
        assert (msg is None) == ok, (row["id"], corner, value)
        if msg:
            named = msg.split(" (row:")[0]
            assert f" {corner} " in named and all(f" {c} " not in named for c in ("tt", "slow", "fast") if c != corner)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lab5_post_row_missing_corner(corner):
    views = post_views()
    del views[corner]
    for row in BINDING:
        msg = lab5.post_miss(row, lab5.post_cells(row, views))
        assert msg and f" {corner} not measured" in msg


@pytest.mark.parametrize("cov", [{"3": [1.79, 1.83], "12": [1.79, 1.87]}, {"12": [1.79, 1.87], "3": [1.79, 1.83]},
                                 {"3": [math.nan, math.nan], "12": [1.79, 1.87]}])
def test_lab5_coverage_takes_the_best_code_in_either_order(cov):
    """Coverage is met by the one coarse code that spans the band, whichever comes first."""
    row = next(r for r in BINDING if r["id"] == "coverage")
    assert lab5.post_miss(row, lab5.post_cells(row, post_views("slow", "coverage", cov))) is None


# ---- Lab 5 (sign-off lines) ---------------------------------------------------------------------------

def test_lab5_drc_clean_passes_and_one_violation_fails():
    assert lab5.drc_miss(dict(count=0, by_rule={}, rundir="/x")) is None
    msg = lab5.drc_miss(dict(count=1, by_rule={"M1.b": 1}, rundir="/x/drc"))
    assert msg == "DRC: 1 violations: M1.b 1 (report in /x/drc)"
    for count in (None, NAN, "3"):
        assert lab5.drc_miss(dict(count=count, by_rule={})).startswith("DRC: no violation count")


@pytest.mark.parametrize("order", [1, -1])
def test_lab5_drc_names_the_most_violated_rules_first_in_either_order(order):
    """Six rules of unequal counts: the four with the most, most first, and how many more, whichever order
    the report lists them in; one line."""
    rules = [("Ant.b_M3", 63), ("M1.b", 1), ("TM1.b", 2), ("M5.b", 5), ("V1.a", 3), ("Cnt.a", 40)]
    d = dict(count=sum(v for _, v in rules), by_rule=dict(rules[::order]), rundir="/x/drc")
    msg = one_line(lab5.drc_miss(d))[0]
    assert msg == "DRC: 114 violations: Ant.b_M3 63, Cnt.a 40, M5.b 5, V1.a 3 and 2 more (report in /x/drc)"


def test_lab5_lvs_line():
    assert lab5.lvs_miss(dict(match=True, verdict="match", notes=[])) is None
    msg = lab5.lvs_miss(dict(match=False, verdict="netlists don't match", rundir="/x/lvs",
                             notes=["subcircuit calls in layout netlist: x1\n x2"]))
    assert msg == ("LVS: netlists don't match; subcircuit calls in layout netlist: x1 x2 (the kit's report: /x/lvs, "
                   "open its .lvsdb in KLayout)")
    assert one_line(lab5.lvs_miss(dict(match=False, verdict="match", notes=["a", "b"])))[0] == "LVS: match; a; b"


SUP = dict(nets=1, ties=120, ties_off=0, terms=48, terms_off=0, lvs_terms=48, sch_terms=48, differs="")


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
@pytest.mark.parametrize("key,value", [("nets", 2), ("nets", 0), ("ties_off", 1), ("terms_off", 1),
                                       ("differs", "xmtail.d"), ("why", "shorted to VDD")])
def test_lab5_supply_names_the_failing_supply_and_its_figures(supply, key, value):
    """One supply off by one figure: the line names it with its figures (flow.supply_text), not the other."""
    assert lab5.supply_miss(dict(VDD=dict(SUP), VSS=dict(SUP))) is None
    sup = dict(VDD=dict(SUP), VSS=dict(SUP))
    sup[supply][key] = value
    msg = one_line(lab5.supply_miss(sup))[0]
    other = "VSS" if supply == "VDD" else "VDD"
    assert msg.startswith(f"supply nets: {supply}: ") and f"{other}:" not in msg.split(" (each supply")[0]
    assert lab5.flow.supply_text(supply, sup[supply]) in msg


def test_lab5_supply_not_measured():
    """A supply missing, or the whole check failed (its error in place of the supplies), is named."""
    assert one_line(lab5.supply_miss(dict(VDD=dict(SUP))))[0].startswith("supply nets: VSS: not measured")
    msg = one_line(lab5.supply_miss({"error": "no lvsdb"}))[0]
    assert "VDD: not measured" in msg and "VSS: not measured" in msg and "no lvsdb" in msg
    assert one_line(lab5.supply_miss({}))


# ---- the checkers end to end on a wrong return type (no simulation: the sizes are judged first) --------

@pytest.mark.parametrize("lab,check,body,line", [
    (1, "tail_sizes", "def size_tail(p, **kw):\n    return 'abc'\n", "size_tail: returned 'abc', not dict("),
    (1, "tail_sizes", "def size_tail(p, **kw):\n    return None\n", "size_tail: returned None, not dict("),
    (3, "bank_sizes", "def size_banks(kit, sz):\n    return [1, 2]\n", "size_banks: returned [1, 2], not dict("),
])
def test_checker_wrong_type_is_one_line(tmp_path, lab, check, body, line):
    sub = tmp_path / f"wrong_type_{lab}_{check}.py"
    sub.write_text(body)
    folder = {1: "lab1_bias", 3: "lab3_banks"}[lab]
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"labs/{folder}/checker.py",
                           "--submission", str(sub), "-k", check], cwd=ROOT, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 1 and "Traceback" not in out, out
    hits = [ln for ln in out.splitlines() if line in ln]
    assert hits and all(ln.count(line) == 1 for ln in hits), out


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lab5_post_row_not_measured_or_failed_run(corner):
    """A figure the flow marks not measured (a string saying why) or a corner whose run failed is a miss
    of every binding row there, named with the reason."""
    for row in BINDING:
        missing = post_views(corner, row["id"], "tran 12_0: no amp")
        failed = post_views()
        failed[corner]["failed"] = "kpex: no layout"
        for views, why in ((missing, "tran 12_0: no amp"), (failed, "kpex: no layout")):
            msg = lab5.post_miss(row, lab5.post_cells(row, views))
            named = msg.split(" (row:")[0]
            assert f" {corner} " in named and why in named, msg
            assert all(f" {c} " not in named for c in ("tt", "slow", "fast") if c != corner), msg


def test_lab5_post_cells_at_the_run_corners():
    """A run of some corners (the reference's short form in CI) is judged at those: a corner it did not
    run gives no cell, and a run corner without figures is a miss, named."""
    row = next(r for r in BINDING if r["id"] == "amplitude")
    views = {c: dict(GOOD) for c in flow.SHORT_CORNERS}
    cells = lab5.post_cells(row, views, flow.SHORT_CORNERS)
    assert [c for c, _, _ in cells] == [c for c in row["corners"] if c in flow.SHORT_CORNERS]
    assert lab5.post_miss(row, cells) is None
    assert lab5.post_miss(row, lab5.post_cells(row, views)) is not None          # every corner: slow, fast missing
    del views["fast_hv"]
    msg = lab5.post_miss(row, lab5.post_cells(row, views, flow.SHORT_CORNERS))
    assert msg and " fast_hv not measured" in msg and " tt " not in msg.split(" (row:")[0]
