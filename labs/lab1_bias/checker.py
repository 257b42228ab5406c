"""Lab 1 checker: the tail bias by the UICM and the pair's gm against the tank loss.

  make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py

Each test is one named check. The submission's functions are called with the checker's inputs and
their answers are held against the kit (ngspice, sg13_lv_nmos and npn13G2 at the spec's corners) and
against the block built with the submission's bias (dco_core with the coil model, tt).
"""
import math

import pytest

from dotank import benches, core, design, gen, spec
from labs.conftest import answer, call, need, note, ok, settle
from labs.lab1_bias import reference as ref          # kit measurements only (sweeps, decks), not answers
from labs.lab2_tank import reference as tank

LAB = "lab1"
CORNERS = ("tt", "slow", "fast")
ROWS = {r["id"]: r for r in spec.load()["rows"]}
FIT = 0.10                  # the UICM against the kit: Id and gm/Id, weak to moderate inversion
IF_RANGE = (0.1, 10.0)      # inversion levels of that range
SIGMA_TOL = 0.35            # the submission's mirror sigma against the checker's (40 samples each)
GM_TOL = 0.25               # Ic / phi_t against the kit's npn13G2 (reads 14 to 18 % high: emitter resistance)
LOOP_TOL = 0.40             # predicted gm Rp against the bench's (the bench is net of the core's losses)
RANGES = dict(iref=(1e-6, 1e-3), w=(0.15e-6, 1e-3), l=(0.13e-6, 10e-6), ng=(1, 400))


def valid_bias(b):
    """One line naming the first size out of range, or None."""
    if not isinstance(b, dict) or not all(k in b for k in ("iref", "mirror", "tail")):
        return "size_tail must return dict(iref=, mirror=dict(w, l, ng), tail=dict(w, l, ng))"
    lo, hi = RANGES["iref"]
    if not lo <= b["iref"] <= hi:
        return f"iref {b['iref']:g} A outside {lo:g}..{hi:g} A"
    for dev in ("mirror", "tail"):
        d = b[dev]
        for k in ("w", "l", "ng"):
            lo, hi = RANGES[k]
            if k not in d or not lo <= d[k] <= hi:
                return f"{dev} {k} = {d.get(k)} outside {lo:g}..{hi:g}"
        if d["ng"] != int(d["ng"]) or d["w"] / d["ng"] < RANGES["w"][0]:
            return f"{dev}: {d['ng']} fingers of {d['w'] / d['ng']:g} m"
    return None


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
    from weak to moderate inversion (i_f 0.1 to 10, by the kit's own gm/Id against its plateau)."""
    extract, model_id, model_gm = need(sub, "extract_uicm", "uicm_id", "gm_id")
    p = call(extract, corner, rundir / "extract" / corner)
    if not isinstance(p, dict) or not {"n", "vt0", "i_sq", "phit"} <= set(p):
        pytest.fail("extract_uicm must return dict(n=, vt0=, i_sq=, phit=)", pytrace=False)
    kit = ref.gm_id_curve(ref.kit_sweep(corner, rundir / "kit" / corner))
    top = max(range(len(kit)), key=lambda k: kit[k][2])
    lo, hi = (2 / (1 + math.sqrt(1 + x)) for x in IF_RANGE[::-1])
    pts = [(vg, i, g) for vg, i, g in kit[top:] if lo <= g / kit[top][2] <= hi]
    assert len(pts) >= 20, f"{corner}: only {len(pts)} kit points in the range"
    w, l = ref.SWEEP["w"], ref.SWEEP["l"]
    err_id = max(abs(call(model_id, vg, p, w, l) / i - 1) for vg, i, _ in pts)
    err_gm = max(abs(call(model_gm, call(model_id, vg, p, w, l) / (p["i_sq"] * w / l), p) / g - 1) for vg, _, g in pts)
    note(f"uicm {corner}: n {p['n']:.3f}, V_T0 {p['vt0'] * 1e3:.1f} mV, I_SQ {p['i_sq'] * 1e9:.1f} nA; against the "
         f"kit (i_f {IF_RANGE[0]} to {IF_RANGE[1]}): Id within {100 * err_id:.1f} %, gm/Id within {100 * err_gm:.1f} %")
    assert err_id <= FIT, f"{corner}: UICM Id off the kit by {100 * err_id:.1f} %"
    assert err_gm <= FIT, f"{corner}: UICM gm/Id off the kit by {100 * err_gm:.1f} %"


def test_tail_sizes(bias):
    """size_tail gives sizes a designer can draw: IREF 1 uA to 1 mA, W, L and fingers of the kit's ranges."""
    bias = ok(bias)
    note(f"bias: IREF {bias['iref'] * 1e6:.1f} uA, mirror {bias['mirror']}, tail {bias['tail']}")
    assert valid_bias(bias) is None


def test_tail_current(sub, bias, mirror):
    """The submission's tail current (tail_current) within 5 % of the kit's mirror at tt, the tail's drain
    one V_BE under the supply."""
    bias, mirror = ok(bias), ok(mirror)
    tail_current, = need(sub, "tail_current")
    claim = call(tail_current, bias)
    note(f"tail current: claimed {claim * 1e3:.4f} mA, kit {mirror['itail'] * 1e3:.4f} mA at V_DS {mirror['vds']:.3f} V")
    assert abs(mirror["itail"] / claim - 1) <= 0.05


def test_mirror_sigma(sub, bias, mirror, rundir):
    """The submission's Monte Carlo of the mirror (mirror_mc: the kit's mismatch sections, fixed seed)
    gives the tail current's sigma within 35 % of the checker's 40 samples."""
    bias, mirror = ok(bias), ok(mirror)
    mirror_mc, = need(sub, "mirror_mc")
    st = call(mirror_mc, bias, "tt", rundir / "student_mc", mirror["vds"])
    rel = st["sigma"] / st["mean"]
    note(f"mirror sigma: submission {100 * rel:.2f} %, checker {100 * mirror['sigma']:.2f} %")
    assert abs(rel / mirror["sigma"] - 1) <= SIGMA_TOL


def test_current_row(sub, bias, mirror):
    """IREF plus the kit's tail current at +3 sigma of its mismatch stays under the core current row, and
    the submission's current_margin (its tail current, the checker's sigma) is that room within 1 %."""
    bias, mirror = ok(bias), ok(mirror)
    current_margin, tail_current = need(sub, "current_margin", "tail_current")
    lim = spec.limit(ROWS["core_current"]) * 1e-3
    hi = bias["iref"] + mirror["itail"] * (1 + 3 * mirror["sigma"])
    claimed = call(current_margin, bias, mirror["sigma"], lim)
    want = (lim - bias["iref"] - call(tail_current, bias) * (1 + 3 * mirror["sigma"])) / lim
    note(f"core current at +3 sigma: {hi * 1e3:.4f} mA (row: {lim * 1e3} mA or less); margin: submission "
         f"{100 * claimed:.1f} %, kit {100 * (lim - hi) / lim:.1f} %")
    assert hi <= lim
    assert abs(claimed - want) <= 0.01


def test_amplitude(block):
    """dco_core built with the submission's bias oscillates at tt with the amplitude row met."""
    block = ok(block)
    amp = block["tran"].get("amp", 0.0) * 1e3
    lim = spec.limit(ROWS["amplitude"])
    note(f"block at tt, code {block['code']}: amplitude {amp:.1f} mV (row: {lim} mV or more), core current "
         f"{block['tran'].get('icore', math.nan) * 1e3:.4f} mA")
    assert amp >= lim


def test_core_current(block):
    """... and its core current (VDD pin plus IREF) meets the current row."""
    assert ok(block)["tran"]["icore"] * 1e3 <= spec.limit(ROWS["core_current"])


@pytest.mark.parametrize("corner", CORNERS)
def test_pair_gm(sub, bias, rundir, corner):
    """pair_gm at half the tail current within 25 % of the kit's npn13G2, and above 4 / Rp (thesis 2.5
    eq. 2.8: start-up and steady state)."""
    bias = ok(bias)
    pair_gm, = need(sub, "pair_gm")
    ic = bias["iref"] * bias["tail"]["w"] / bias["mirror"]["w"] / 2
    temp = spec.load()["corners"][corner]["temp"]
    gm = call(pair_gm, ic, temp)
    kit = ref.pair_op(ic, corner, rundir / "pair" / corner)["gm"]
    note(f"pair gm {corner} at Ic {ic * 1e3:.3f} mA: submission {gm * 1e3:.2f} mS, kit {kit * 1e3:.2f} mS, "
         f"4 / Rp = {4 / tank.rp() * 1e3:.2f} mS")
    assert abs(gm / kit - 1) <= GM_TOL
    assert gm >= 4 / tank.rp()


def test_loop_gain(sub, bias, block):
    """loop_gain (gm Rp at the block's resonance, tt) within 40 % of the bench's (ac_loop), which meets
    the loop-gain row."""
    bias, block = ok(bias), ok(block)
    loop_gain, = need(sub, "loop_gain")
    pred = call(loop_gain, bias, block["f0"], spec.load()["corners"]["tt"]["temp"])
    bench = block["loop"]["loopgain"]
    note(f"loop gain at {block['f0'] / 1e9:.4f} GHz: predicted {pred:.2f}, bench {bench:.2f} "
         f"(row: {spec.limit(ROWS['loop_gain'])} or more)")
    assert bench >= spec.limit(ROWS["loop_gain"])
    assert abs(pred / bench - 1) <= LOOP_TOL
