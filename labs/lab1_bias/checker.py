"""Lab 1 checker: the tail bias by the UICM and the pair's gm against the tank loss.

  make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py

Each test is one named check. The submission's functions are called with the checker's inputs and
their answers are held against the kit (ngspice, sg13_lv_nmos and npn13G2 at the spec's corners) and
against the block built with the submission's bias (dco_core with the coil model, tt).
"""
import math

import pytest

from dotank import benches, core, design, gen, spec
from labs.conftest import (answer, call, fields, finite, need, note, number, off, ok, past_limit, pct, rel, settle,
                           shown, val, verdict, within, worst)
from labs.lab1_bias import reference as ref          # kit measurements only (sweeps, decks), not answers
from labs.lab2_tank import reference as tank

LAB = "lab1"
CORNERS = ("tt", "slow", "fast")
ROWS = {r["id"]: r for r in spec.load()["rows"]}
FIT = 0.10                  # the UICM against the kit: Id and gm/Id, weak to moderate inversion
IF_RANGE = (0.1, 10.0)      # inversion levels of that range
N_RANGE = (1.0, 2.0)        # the slope factor of a bulk MOSFET: 1 + C_dep / C_ox, so 1 or more
N_TOL = 0.10                # n against the kit's extraction (uicm.json: 1.224 to 1.227 over the corners)
SIGMA_TOL = 0.35            # the submission's mirror sigma against the checker's (40 samples each)
TAIL_TOL = 0.05             # the kit's tail current against the submission's claim
MARGIN_TOL = 0.01           # current_margin against the room the submission's own tail current leaves
GM_TOL = 0.25               # Ic / phi_t against the kit's npn13G2 (reads 14 to 18 % high: emitter resistance)
LOOP_TOL = 0.40             # predicted gm Rp against the bench's (the bench is net of the core's losses)
OWN_TOL = 0.01              # loop_gain against gm Rp from the submission's own pair_gm, tail_current, tank.rp_at(f)
RANGES = dict(iref=(1e-6, 1e-3), w=(0.15e-6, 1e-3), l=(0.13e-6, 10e-6), ng=(1, 400))


def valid_bias(b):
    """One line naming the first size out of range (or no number), or what size_tail returned when it is
    not the dict it must be; None when every size is in range."""
    shape = "dict(iref=, mirror=dict(w, l, ng), tail=dict(w, l, ng))"
    if not isinstance(b, dict) or not all(k in b for k in ("iref", "mirror", "tail")):
        return f"returned {shown(b)}, not {shape}"
    lo, hi = RANGES["iref"]
    if not finite(b["iref"]) or not lo <= b["iref"] <= hi:
        return f"iref {shown(b['iref'])} A outside {lo:g}..{hi:g} A"
    for dev in ("mirror", "tail"):
        d = b[dev]
        if not isinstance(d, dict):
            return f"{dev} {shown(d)}, not dict(w, l, ng)"
        for k in ("w", "l", "ng"):
            lo, hi = RANGES[k]
            if not finite(d.get(k)) or not lo <= d[k] <= hi:
                return f"{dev} {k} = {shown(d.get(k))} outside {lo:g}..{hi:g}"
        if d["ng"] != int(d["ng"]) or d["w"] / d["ng"] < RANGES["w"][0]:
            return f"{dev}: {d['ng']} fingers of {d['w'] / d['ng']:g} m"
    return None


def fit_points(kit):
    """The kit's points the UICM is graded on: past its gm/Id plateau (the greatest gm/Id), those whose gm/Id
    over the plateau's is that of an inversion level in IF_RANGE: [(vg, id, gm/Id)]."""
    top = max(range(len(kit)), key=lambda k: kit[k][2] if finite(kit[k][2]) else -math.inf)
    lo, hi = (2 / (1 + math.sqrt(1 + x)) for x in IF_RANGE[::-1])
    return [(vg, i, g) for vg, i, g in kit[top:] if lo <= g / kit[top][2] <= hi]


def uicm_errors(pts, model_id, model_gm, p, w, l):
    """{vg: (Id error, gm/Id error)} of the submission's UICM (its uicm_id, gm_id with its parameters p)
    against the kit's points, relative; an answer that is no finite number fails in one line."""
    out, i_s = {}, p["i_sq"] * w / l
    for vg, i, g in pts:
        model = number(model_id.__name__, call(model_id, vg, p, w, l))
        gm = number(model_gm.__name__, call(model_gm, model / i_s, p)) if i_s else math.nan
        out[vg] = (rel(model, i), rel(gm, g))
    return out


def uicm_misses(corner, errs, tol=FIT):
    """A line for each term (Id, gm/Id) whose worst point is off the kit by more than tol: where, by how
    much, how many points are past; a NaN error is the worst."""
    out = []
    for t, what in enumerate(("Id", "gm/Id")):
        vg, err = worst({vg: e[t] for vg, e in errs.items()})
        if not within(err, tol):
            past = sum(not within(e[t], tol) for e in errs.values())
            out.append(f"{corner}: UICM {what} off the kit by {100 * err:+.1f} % at V_G {vg:.3f} V, {past} of "
                       f"{len(errs)} points past the tolerance {100 * tol:g} %" if finite(err) else
                       f"{corner}: UICM {what} no number at V_G {vg:.3f} V")
    return out


def slope_misses(corner, n, kit_n, tol=N_TOL, span=N_RANGE):
    """The terms on the slope factor itself (the fit sees n only in the product n phi_t, so a wrong phi_t
    hides in n): n within the physical range span, and within tol of the kit's extraction kit_n (either
    side). A line for each term missed."""
    return [past_limit(f"{corner}: slope factor n", n, span[0], "min", limit="the physical range's low end"),
            past_limit(f"{corner}: slope factor n", n, span[1], "max", limit="the physical range's top"),
            off(f"{corner}: slope factor n against the kit's extraction (uicm.json)", n, kit_n, rel(n, kit_n), tol)]


def tail_current_miss(claim, kit, tol=TAIL_TOL):
    """None when the kit's tail current is within tol of the claim (relative to the claim); else one line."""
    err = rel(kit, claim)
    if within(err, tol):
        return None
    return (f"tail current: the kit's mirror gives {val(kit, 1e-3, 'mA')} against tail_current's {val(claim, 1e-3, 'mA')}: "
            f"{pct(err)} of the claim (tolerance {100 * tol:g} %)")


def sigma_miss(got, kit, tol=SIGMA_TOL):
    """None when the submission's relative sigma is within tol of the checker's; else one line."""
    return off("mirror sigma (sigma / mean) of mirror_mc against the checker's", got, kit, rel(got, kit), tol, 0.01, "%")


def current_row_misses(hi, lim, claimed, want, tol=MARGIN_TOL):
    """The two terms of current_row: IREF plus the kit's tail at +3 sigma (hi, A) under the row (lim, A),
    and current_margin (claimed) within tol (absolute, either side) of the room the submission's own tail
    current leaves (want)."""
    out = [past_limit("IREF plus the kit's tail current at +3 sigma", hi, lim, "max", 1e-3, "mA", "the current row")]
    diff = claimed - want if finite(claimed) and finite(want) else math.nan
    if not within(diff, tol):
        out.append(f"current_margin {shown(claimed)} against {want:.4f} (IREF and your tail current at +3 sigma "
                   f"under the row): off by {diff:+.4f} (tolerance {tol:g})" if finite(diff) else
                   f"current_margin {shown(claimed)} against {shown(want)}: no number")
    return out


def pair_gm_misses(corner, gm, kit, rp, tol=GM_TOL):
    """The two terms of pair_gm: within tol of the kit's gm (either side), and at least 4 / Rp."""
    return [off(f"{corner}: pair_gm against the kit's npn13G2", gm, kit, rel(gm, kit), tol, 1e-3, "mS"),
            past_limit(f"{corner}: pair_gm", gm, 4 / rp, "min", 1e-3, "mS", "4 / Rp")]


def loop_gain_misses(pred, bench, row, tol=LOOP_TOL):
    """The two terms of loop_gain: the bench's loop gain meets the row, and the prediction is within tol of
    it (either side)."""
    return [past_limit("loop gain of the bench (ac_loop)", bench, row, "min", limit="the loop-gain row"),
            off("loop_gain against the bench's", pred, bench, rel(pred, bench), tol)]


def own_loop_miss(pred, own, f, tol=OWN_TOL):
    """The like-for-like term of loop_gain: within tol (either side) of gm Rp worked out from the
    submission's own pair_gm at half its own tail_current and the coil's Rp at f (tank.rp_at(f))."""
    return off(f"loop_gain against your pair_gm(tail_current / 2) times tank.rp_at({f / 1e9:.4f} GHz)", pred, own,
               rel(pred, own), tol)


@pytest.fixture(scope="module")
def bias(sub):
    """The submission's sizes from the kit's UICM parameters at tt (the reference's extraction: each
    check grades one step)."""
    return answer(sub, "size_tail", (ref.uicm_at("tt"),), valid_bias)


@pytest.fixture(scope="module")
def mirror(bias, rundir):
    return settle(kit_mirror, bias, rundir)


def kit_mirror(bias, rundir):
    """The submission's mirror and tail from the kit at tt: nominal tail current, 40-sample sigma."""
    vds = ref.tail_vds(bias, "tt", rundir / "pair")
    nominal = ref.sim.run(ref.mirror_deck(bias, "tt", vds), "mirror", rundir / "mirror")["itail_0"]
    mc = ref.mirror_mc(bias, "tt", rundir / "mirror_mc", vds)
    return dict(vds=vds, itail=nominal, sigma=mc["sigma"] / mc["mean"])


@pytest.fixture(scope="module")
def block(bias, rundir):
    return settle(build_block, bias, rundir)


def build_block(bias, rundir):
    """dco_core with the submission's bias at tt: the start-up transient and the loop gain at the coarse
    code whose fine range (Lab 2's tank) centres the band, fine bank all on (the lower amplitude)."""
    sz = gen.sizes_with(dict(iref=bias["iref"], mirror=bias["mirror"], tail=bias["tail"]))
    dut = gen.write(rundir / "netlist", sz)
    cc = tank.centre_coarse(sz, [x * 1e9 for x in spec.limit(ROWS["coverage"])])
    corner = spec.load()["corners"]["tt"]
    code = (cc, sz["fine"]["units"])
    tran = benches.run_bench("tran", rundir / "tran", dict(benches.values(corner, code, dut, sz),
                                                           TSTOP=benches.TSHORT, TWIN=benches.TSHORTW))
    f0 = tank.f_of(tank.tank_c(sz, code))
    loop = benches.run_bench("ac_loop", rundir / "loop", core.loop_values(corner, code, dut, sz, f0))
    return dict(code=code, tran=tran, loop=loop, f0=f0, sz=sz)


@pytest.mark.parametrize("corner", CORNERS)
def test_uicm_fit(sub, rundir, corner):
    """The submission's UICM (its extracted n, V_T0, I_SQ in its own Id and gm/Id) within 10 % of the kit
    from weak to moderate inversion (i_f 0.1 to 10, by the kit's own gm/Id against its plateau); its n
    from 1 to 2 and within 10 % of the kit's extraction at the corner (uicm.json)."""
    extract, model_id, model_gm = need(sub, "extract_uicm", "uicm_id", "gm_id")
    p = fields("extract_uicm", call(extract, corner, rundir / "extract" / corner), ("n", "vt0", "i_sq", "phit"),
               "dict(n=, vt0=, i_sq=, phit=)")
    pts = fit_points(ref.gm_id_curve(ref.kit_sweep(corner, rundir / "kit" / corner)))
    if len(pts) < 20:
        pytest.fail(f"{corner}: only {len(pts)} kit points in the range i_f {IF_RANGE[0]} to {IF_RANGE[1]}, the fit "
                    f"needs 20", pytrace=False)
    errs = uicm_errors(pts, model_id, model_gm, p, ref.SWEEP["w"], ref.SWEEP["l"])
    err_id, err_gm = (worst({vg: e[t] for vg, e in errs.items()})[1] for t in (0, 1))
    kit_n = ref.uicm_at(corner)["n"]
    note(f"uicm {corner}: n {p['n']:.3f} (kit's extraction {kit_n:.3f}), V_T0 {p['vt0'] * 1e3:.1f} mV, I_SQ "
         f"{p['i_sq'] * 1e9:.1f} nA; against the kit (i_f {IF_RANGE[0]} to {IF_RANGE[1]}): Id within "
         f"{100 * abs(err_id):.1f} %, gm/Id within {100 * abs(err_gm):.1f} %")
    verdict(uicm_misses(corner, errs) + slope_misses(corner, p["n"], kit_n))


def test_tail_sizes(bias):
    """size_tail gives sizes a designer can draw: IREF 1 uA to 1 mA, W, L and fingers of the kit's ranges."""
    bias = ok(bias)
    note(f"bias: IREF {bias['iref'] * 1e6:.1f} uA, mirror {bias['mirror']}, tail {bias['tail']}")
    verdict([valid_bias(bias)])


def test_tail_current(sub, bias, mirror):
    """The submission's tail current (tail_current) within 5 % of the kit's mirror at tt, the tail's drain
    one V_BE under the supply."""
    bias, mirror = ok(bias), ok(mirror)
    tail_current, = need(sub, "tail_current")
    claim = number("tail_current", call(tail_current, bias))
    note(f"tail current: claimed {claim * 1e3:.4f} mA, kit {mirror['itail'] * 1e3:.4f} mA at V_DS {mirror['vds']:.3f} V")
    verdict([tail_current_miss(claim, mirror["itail"])])


def test_mirror_sigma(sub, bias, mirror, rundir):
    """The submission's Monte Carlo of the mirror (mirror_mc: the kit's mismatch sections, fixed seed)
    gives the tail current's sigma within 35 % of the checker's 40 samples."""
    bias, mirror = ok(bias), ok(mirror)
    mirror_mc, = need(sub, "mirror_mc")
    st = fields("mirror_mc", call(mirror_mc, bias, "tt", rundir / "student_mc", mirror["vds"]), ("mean", "sigma"),
                "dict(itail=[...], mean=, sigma=)")
    got = st["sigma"] / st["mean"] if st["mean"] else math.nan
    note(f"mirror sigma: submission {100 * got:.2f} %, checker {100 * mirror['sigma']:.2f} %")
    verdict([sigma_miss(got, mirror["sigma"])])


def test_current_row(sub, bias, mirror):
    """IREF plus the kit's tail current at +3 sigma of its mismatch stays under the core current row, and
    the submission's current_margin (its tail current, the checker's sigma) is that room within 1 %."""
    bias, mirror = ok(bias), ok(mirror)
    current_margin, tail_current = need(sub, "current_margin", "tail_current")
    lim = spec.limit(ROWS["core_current"]) * 1e-3
    hi = bias["iref"] + mirror["itail"] * (1 + 3 * mirror["sigma"])
    claimed = number("current_margin", call(current_margin, bias, mirror["sigma"], lim))
    want = (lim - bias["iref"] - number("tail_current", call(tail_current, bias)) * (1 + 3 * mirror["sigma"])) / lim
    note(f"core current at +3 sigma: {hi * 1e3:.4f} mA (row: {lim * 1e3} mA or less); margin: submission "
         f"{100 * claimed:.1f} %, kit {100 * (lim - hi) / lim:.1f} %")
    verdict(current_row_misses(hi, lim, claimed, want))


def test_amplitude(block):
    """dco_core built with the submission's bias oscillates at tt with the amplitude row met."""
    block = ok(block)
    amp = block["tran"].get("amp", math.nan) * 1e3
    lim = spec.limit(ROWS["amplitude"])
    note(f"block at tt, code {block['code']}: amplitude {amp:.1f} mV (row: {lim} mV or more), core current "
         f"{block['tran'].get('icore', math.nan) * 1e3:.4f} mA")
    verdict([past_limit(f"amplitude at tt, code {block['code']}", amp, lim, "min", unit="mV", limit="the row")])


def test_core_current(block):
    """... and its core current (VDD pin plus IREF) meets the current row."""
    block = ok(block)
    verdict([past_limit(f"core current at tt, code {block['code']}", block["tran"].get("icore", math.nan) * 1e3,
                        spec.limit(ROWS["core_current"]), "max", unit="mA", limit="the row")])


@pytest.mark.parametrize("corner", CORNERS)
def test_pair_gm(sub, bias, rundir, corner):
    """pair_gm at half the tail current within 25 % of the kit's npn13G2, and above 4 / Rp (thesis 2.5
    eq. 2.8: start-up and steady state)."""
    bias = ok(bias)
    pair_gm, = need(sub, "pair_gm")
    ic = bias["iref"] * bias["tail"]["w"] / bias["mirror"]["w"] / 2
    temp = spec.load()["corners"][corner]["temp"]
    gm = number("pair_gm", call(pair_gm, ic, temp))
    kit = ref.pair_op(ic, corner, rundir / "pair" / corner)["gm"]
    note(f"pair gm {corner} at Ic {ic * 1e3:.3f} mA: submission {gm * 1e3:.2f} mS, kit {kit * 1e3:.2f} mS, "
         f"4 / Rp = {4 / tank.rp() * 1e3:.2f} mS")
    verdict(pair_gm_misses(corner, gm, kit, tank.rp()))


def test_loop_gain(sub, bias, block):
    """loop_gain (gm Rp at the block's resonance, tt) within 40 % of the bench's (ac_loop), which meets
    the loop-gain row; and within 1 % of gm Rp from the submission's own pair_gm at half its own
    tail_current with Rp = tank.rp_at(f) at that resonance (like for like: the README's definition)."""
    bias, block = ok(bias), ok(block)
    loop_gain, pair_gm, tail_current = need(sub, "loop_gain", "pair_gm", "tail_current")
    temp, f = spec.load()["corners"]["tt"]["temp"], block["f0"]
    pred = number("loop_gain", call(loop_gain, bias, f, temp))
    ic = number("tail_current", call(tail_current, bias)) / 2
    own = number("pair_gm", call(pair_gm, ic, temp)) * tank.rp_at(f)
    bench = block["loop"].get("loopgain", math.nan)
    note(f"loop gain at {f / 1e9:.4f} GHz: predicted {pred:.2f}, own gm Rp {own:.2f}, bench {bench:.2f} "
         f"(row: {spec.limit(ROWS['loop_gain'])} or more)")
    verdict(loop_gain_misses(pred, bench, spec.limit(ROWS["loop_gain"])) + [own_loop_miss(pred, own, f)])
