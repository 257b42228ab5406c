"""The gate passes only what it measured and met (issue 14): a missing, NaN or unparsed measure, a run
that failed or did not settle, a gap in the Monte Carlo is a miss named 'not measured: <what>'; every
worst-of takes the right extreme whatever the order of its inputs; one corner, view or code that misses
fails its row alone, and the failure names it."""
import copy
import math

import pytest

from dotank import checker, core, design, flow, hand, milestone, ngspice, spec

SP = spec.load()
ROWS = {r["id"]: r for r in SP["rows"]}
BINDING = [r for r, x in ROWS.items() if x["kind"] == "binding"]
NF = design.CORE["fine"]["units"]
CC = 15
OFF, ON = core.tag((CC, 0)), core.tag((CC, NF))


def run(amp=0.40, icore=1.25e-3, t90=15e-9, freq=1.885e9, vce=0.8, grow=0.0):
    """The measures of one start-up run as ngspice gives them (amp1, amp2: the two halves of the window)."""
    return dict(amp=amp, amp1=amp / (1 + grow), amp2=amp, icore=icore, t90=t90, freq=freq, vce1max=vce,
                vce2max=vce, tp1=5e-8, tp2=7e-8, vmax=amp, vmin=-amp)


def sim(off=None, on=None, loop=(9.0, 8.0)):
    """A synthetic bench result of dco_core at one corner (coarse code 15)."""
    tune = {core.tag((CC, k)): (1.88e9 - 1.4e6 * k, -7e-3) for k in range(NF + 1)}
    tune.update({core.tag((0, 0)): (2.03e9, -7e-3), core.tag((31, NF)): (1.68e9, -7e-3)})
    tran = {OFF: run(**(off or {})), ON: run(**dict(dict(freq=1.797e9), **(on or {}))),
            core.tag((CC, 1)): run(freq=1.8836e9)}
    return dict(coarse=CC, tune=tune, tran=tran, loop={OFF: dict(loopgain=loop[0]), ON: dict(loopgain=loop[1])})


def figs(s):
    return checker.figures(s, design.CORE, 300.0)


def verdict(rid, value):
    return checker.judge(ROWS[rid], value)[0]


# ---- 1. a lost measure is a miss -------------------------------------------------------------

ROW_OF = {"amp": "amplitude", "icore": "core_current", "t90": "startup", "freq": "coverage",
          "amp1": "startup", "amp2": "startup"}


@pytest.mark.parametrize("code", [OFF, ON])
@pytest.mark.parametrize("measure", sorted(ROW_OF))
@pytest.mark.parametrize("how", ["removed", "nan"])
def test_lost_measure_is_a_miss(code, measure, how):
    """A measure removed or NaN at either code in use (the first or the last in the list) fails its row,
    named; the same run with the measure in place passes."""
    s = sim()
    assert verdict(ROW_OF[measure], figs(s)[ROW_OF[measure]])
    if how == "removed":
        del s["tran"][code][measure]
    else:
        s["tran"][code][measure] = math.nan
    value = figs(s)[ROW_OF[measure]]
    assert isinstance(value, checker.Missing) and code in value
    assert not verdict(ROW_OF[measure], value)
    assert checker.fmt(value).startswith("not measured: ")


@pytest.mark.parametrize("code", [OFF, ON])
def test_failed_run_is_a_miss_of_its_rows(code):
    """A run that ngspice failed (exit code, error line) fails every row it feeds, with the reason."""
    s = sim()
    s["tran"][code] = {"failed": "ngspice exit 1: Error: Could not find include file x.inc", "seconds": 1.0}
    f = figs(s)
    for rid in ("amplitude", "core_current", "startup", "coverage"):
        assert not verdict(rid, f[rid]) and "Could not find include" in f[rid], rid
    s["loop"][code] = {"failed": "ngspice: Error: singular matrix", "seconds": 1.0}
    assert not verdict("loop_gain", figs(s)["loop_gain"])


@pytest.mark.parametrize("code", [OFF, ON])
def test_lost_loop_gain_is_a_miss(code):
    s = sim()
    del s["loop"][code]["loopgain"]
    assert not verdict("loop_gain", figs(s)["loop_gain"])
    s = sim()
    s["loop"][code]["loopgain"] = math.nan
    assert not verdict("loop_gain", figs(s)["loop_gain"])


@pytest.mark.parametrize("k", [0, 1, 30, NF])
def test_resonance_not_found_at_one_fine_count_is_a_miss(k):
    s = sim()
    assert verdict("fine_step", figs(s)["fine_step"])
    s["tune"][core.tag((CC, k))] = (math.nan, math.nan)
    value = figs(s)["fine_step"]
    assert not verdict("fine_step", value) and f"fine count {k}" in value


def test_monte_carlo_steps_short_or_nan_is_a_miss():
    s = sim()
    sample = [1.88e9 - 1.4e6 * k for k in range(NF + 1)]
    s["mc_ac"] = [list(sample) for _ in range(40)]
    s["mc_plan"] = dict(ac=40)
    assert verdict("fine_step", figs(s)["fine_step"])
    for n in (39, 41):                           # one sample short, one sample over the plan
        off = copy.deepcopy(s)
        off["mc_ac"] = (off["mc_ac"] + [list(sample)])[:n]
        assert not verdict("fine_step", figs(off)["fine_step"]) and f"{n} of 40" in figs(off)["fine_step"]
    nan = copy.deepcopy(s)
    nan["mc_ac"][39][20] = math.nan
    assert not verdict("fine_step", figs(nan)["fine_step"])


def mct(n=10, seeds=("11", "12", "13", "14"), amp=0.36, cur=1.25e-3, on=True):
    out = {}
    for seed in seeds:
        r = {}
        for i in range(n):
            r[f"mcampoff_{i}"] = amp + 1e-3 * ((i % 5) - 2)
            r[f"mcicoreoff_{i}"] = cur + 1e-6 * ((i % 3) - 1)
            if on:
                r[f"mcampon_{i}"] = amp - 0.01 + 1e-3 * ((i % 5) - 2)
                r[f"mcicoreon_{i}"] = cur + 1e-6 * ((i % 3) - 1)
        out[seed] = r
    return out


PLAN = dict(seeds=[11, 12, 13, 14], per_seed=10, codes=["off", "on"])


@pytest.mark.parametrize("garble", ["key", "seed", "nan", "failed", "code", "extra"])
def test_monte_carlo_gap_is_a_miss(garble):
    """One missing sample key (in the middle: it cut 40 samples to 5 before), a missing seed, a NaN, a
    failed run or a missing code fails amplitude and core current; the whole set passes."""
    good = mct()
    st = checker.mc_stats(good, PLAN)
    assert st["off"]["n"] == st["on"]["n"] == 40
    bad = copy.deepcopy(good)
    if garble == "key":
        del bad["12"]["mcicoreoff_5"]
    elif garble == "seed":
        del bad["14"]
    elif garble == "nan":
        bad["13"]["mcampon_9"] = math.nan
    elif garble == "failed":
        bad["11"] = {"failed": "ngspice exit 1"}
    elif garble == "extra":                      # one sample past the 10 planned a seed
        bad["12"]["mcampoff_10"] = 0.36
    else:
        for r in bad.values():
            for k in [k for k in r if k.startswith("mcampon")]:
                del r[k]
    assert isinstance(checker.mc_stats(bad, PLAN), checker.Missing)
    s = sim()
    s["mc_tran"], s["mc_plan"] = bad, dict(tran=PLAN)
    f = figs(s)
    assert not verdict("amplitude", f["amplitude"]) and not verdict("core_current", f["core_current"])
    s["mc_tran"] = good
    f = figs(s)
    assert verdict("amplitude", f["amplitude"]) and verdict("core_current", f["core_current"])


def test_ngspice_failure_lines():
    """ngspice's exit code and its error lines are read: a non-zero exit, an aborted analysis or any error
    line fails the run; a measure that finds nothing (and the 'let' on it) does not, its figure is left out."""
    assert ngspice.failure("all fine\n", 0) == ""
    assert ngspice.failure("Error: measure  tp2  when(WHEN) : out of interval\n"
                           'Error: RHS "40/(tp2-tp1)" invalid\n', 0) == ""
    assert ngspice.failure("", 1).startswith("ngspice exit 1")
    assert "Could not find include" in ngspice.failure("Error: Could not find include file x.inc\n", 1)
    assert ngspice.failure("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", 0)
    assert ngspice.failure("Error: argument out of range for divide\n", 0)
    assert ngspice.parse("amp = 4.2e-01\nfreq = nan\nicore = garbage\n") == {"amp": 0.42}


# ---- 2. start-up sees past its limit ---------------------------------------------------------

@pytest.mark.parametrize("code", [OFF, ON])
def test_startup_edges(code):
    """t90 just past 100 ns fails and just inside passes, at either code; a core that never starts reads
    'never'; a run whose envelope still grows (or falls) past GROW_MAX has not settled: not measured, a
    miss of start-up and of every steady figure; just inside GROW_MAX it stands."""
    lim = spec.limit(ROWS["startup"])
    for t, ok in ((lim * 1.001, False), (lim * 0.999, True)):
        assert verdict("startup", figs(sim(**{"off" if code == OFF else "on": dict(t90=t * 1e-9)}))["startup"]) == ok
    never = figs(sim(**{"off" if code == OFF else "on": dict(amp=1e-3)}))
    assert never["startup"] == math.inf and not verdict("startup", never["startup"])
    g = checker.GROW_MAX
    for grow, ok in ((g * 1.01, False), (-g * 1.01, False), (g * 0.99, True), (-g * 0.99, True)):
        f = figs(sim(**{"off" if code == OFF else "on": dict(grow=grow)}))
        for rid in ("startup", "amplitude", "core_current", "coverage"):
            assert verdict(rid, f[rid]) == ok, (rid, grow)
        if not ok:
            assert "not settled" in f["startup"] and code in f["startup"]


def test_slow_start_measured_on_the_kit_reads_as_a_miss():
    """The measures of a real slow-starting copy (the tail gate charged through 60 kOhm from the mirror:
    tests/cases/slow_start.patch; the 80 ns bench at tt, coarse code 17, fine bank off, run here once):
    amp1 235.5 mV, amp2 282.8 mV, t90 70.8 ns. Its true t90 is 128.9 ns (the same run to 200 ns). The
    gate reads it as a miss, not as started at 70.8 ns."""
    s = sim(off=dict(amp=0.2827866, t90=7.076411e-08, icore=0.0007490109, freq=1.873105e9))
    s["tran"][OFF]["amp1"] = 0.2355368
    f = figs(s)
    assert not verdict("startup", f["startup"]) and "not settled" in f["startup"]


# ---- 3. every worst-of, both orders ----------------------------------------------------------

@pytest.mark.parametrize("rid,measure,pick,scale", [
    ("amplitude", "amp", min, 1e3), ("core_current", "icore", max, 1e3), ("startup", "t90", max, 1e9),
    ("vce_peak", "vce", max, 1.0)])
@pytest.mark.parametrize("order", [(1.0, 1.1), (1.1, 1.0)])
def test_worst_of_the_codes_in_use(rid, measure, pick, scale, order):
    base = dict(amp=0.40, icore=1.25e-3, t90=15e-9, vce=0.8)[measure]
    a, b = (base * k for k in order)
    f = figs(sim(off={measure: a}, on={measure: b}))
    assert f[rid] == pytest.approx(pick(a, b) * scale)
    assert (OFF if pick(a, b) == a else ON) in f["at"][rid]


@pytest.mark.parametrize("order", [(9.0, 8.0), (8.0, 9.0)])
def test_loop_gain_takes_the_least(order):
    f = figs(sim(loop=order))
    assert f["loop_gain"] == min(order)
    assert (OFF if order[0] < order[1] else ON) in f["at"]["loop_gain"]


def test_coverage_edges_come_from_the_right_codes():
    """The low edge is the fine bank all on, the high edge all off (not swapped)."""
    f = figs(sim(off=dict(freq=1.871e9), on=dict(freq=1.791e9)))
    assert f["coverage"] == {str(CC): (1.791, 1.871)}


@pytest.mark.parametrize("where", [3, 40])
def test_fine_step_least_and_greatest(where):
    """A small step and a large step at either place: the figure is (smallest, largest)."""
    s = sim()
    s["tune"][core.tag((CC, where))] = (s["tune"][core.tag((CC, where))][0] + 0.5e6, -7e-3)   # step before: 0.9
    f = figs(s)["fine_step"]
    assert f == pytest.approx((0.9, 1.9))


@pytest.mark.parametrize("first", ["low", "high"])
def test_monte_carlo_extremes_and_edges(first):
    """The least amplitude sample and the greatest current sample, in either order of the seeds; mean - 3
    sigma for amplitude and mean + 3 sigma for current (not the other way)."""
    good = mct(on=False)
    bad = copy.deepcopy(good)
    seed = "11" if first == "low" else "14"
    bad[seed]["mcampoff_0"] = 0.31
    bad[seed]["mcicoreoff_0"] = 1.40e-3
    plan = dict(PLAN, codes=["off"])
    st = checker.mc_stats(bad, plan)["off"]
    assert min(st["amp"]) == pytest.approx(310.0) and max(st["icore"]) == pytest.approx(1.40)
    assert st["amp_lo3"] < st["amp_mean"] < max(st["amp"]) and st["icore_hi3"] > st["icore_mean"] > min(st["icore"])
    assert st["amp_lo3"] == pytest.approx(st["amp_mean"] - 3 * st["amp_sigma"])
    assert st["icore_hi3"] == pytest.approx(st["icore_mean"] + 3 * st["icore_sigma"])
    s = sim()
    s["mc_tran"], s["mc_plan"] = bad, dict(tran=plan)
    f = figs(s)
    assert f["amplitude"] == pytest.approx(min(310.0, st["amp_lo3"]))
    assert f["core_current"] == pytest.approx(max(1.40, st["icore_hi3"]))


@pytest.mark.parametrize("pick,first", [(min, 1.0), (min, 2.0), (max, 1.0), (max, 2.0)])
def test_least_and_greatest_helpers(pick, first):
    items = [("a", first), ("b", 3.0 - first)]
    value, label = checker.least(items) if pick is min else checker.greatest(items)
    assert value == pick(1.0, 2.0) and label == ("a" if first == value else "b")
    assert isinstance((checker.least if pick is min else checker.greatest)(items + [("c", math.nan)])[0],
                      checker.Missing)


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_milestone_worst_corner(order):
    """The milestone's worst corner is the one with the least margin, whichever comes first."""
    margins = {"tt": 5.0, "slow": 1.0}
    v = dict(cells=[dict(view="pre", corner=c, margin=margins[c]) for c in order])
    assert milestone.worst(v, "pre") == "slow"
    v["cells"].append(dict(view="pre", corner="fast", margin=math.nan))
    assert milestone.worst(v, "pre") == "fast"


def test_hand_figures_take_the_worse_code():
    """The hand amplitude and loop gain are the least over the codes in use, the start-up the greatest
    (the two codes give unequal figures)."""
    from labs.lab1_bias import reference as lab1
    from labs.lab2_tank import reference as lab2
    from labs.lab3_banks import reference as lab3
    kit = lab3.kit_data()["tt"]
    data = dict(caps=lab2.TYPICAL, uicm=lab1.uicm_at("tt"), cox=8e-3, sigma=0.01, temp=27, vdd=1.2, kit=kit, gm=0.02)
    f = hand.figures(design.CORE, CC, data)
    bias = hand.bias_of(design.CORE)
    fr = {code: lab2.f_of(lab2.tank_c(design.CORE, code, lab2.TYPICAL), design.COIL) for code in ((CC, 0), (CC, NF))}
    amp = [min(lab1.amplitude(bias, x, design.COIL, 27, lab3.bank_g(design.CORE, code, kit, x)) * 0.97, 1.2) * 1e3
           for code, x in fr.items()]
    lg = [lab1.loop_gain(bias, x, 27, design.COIL) for x in fr.values()]
    assert amp[0] != amp[1] and lg[0] != lg[1]
    assert f["amplitude"] == pytest.approx(min(amp)) and f["loop_gain"] == pytest.approx(min(lg))
    assert f["coverage"][0] < f["coverage"][1]
    t90 = []                                   # the linear envelope from kT/C to 90 % at each code
    for (code, x), a in zip(fr.items(), amp):
        c = lab2.tank_c(design.CORE, code, lab2.TYPICAL)
        rate = (lab1.loop_gain(bias, x, 27, design.COIL) - 2) / (4 * lab2.rp_at(x, design.COIL) * c)
        t90.append(f["bias_settle"] + 1e9 * math.log(0.9 * a * 1e-3 / math.sqrt(hand.KB * 300.15 / c)) / rate)
    assert t90[0] != t90[1] and f["startup"] == pytest.approx(max(t90))


# ---- 4. one item misses alone ----------------------------------------------------------------

def views(**kw):
    def fig():
        return dict(amplitude=350.0, core_current=1.3, startup=20.0, loop_gain=6.0, vce_peak=0.9,
                    coverage={"15": (1.79, 1.87)}, fine_step=(1.2, 1.6), pushing=-0.6, phase_noise=-116.0,
                    area=0.22)
    return {v: {c: fig() for c in spec.load()["corners"]} for v in ("pre", "post")}


PAST = {  # row -> [(term, value just past the limit, value just inside)]
    "amplitude": [("low", 300.0 * 0.999, 300.0 * 1.001)],
    "core_current": [("high", 1.5 * 1.001, 1.5 * 0.999)],
    "startup": [("late", 100.0 * 1.001, 100.0 * 0.999)],
    "loop_gain": [("low", 2.5 * 0.999, 2.5 * 1.001)],
    "fine_step": [("large", (1.2, 2.0 * 1.001), (1.2, 2.0 * 0.999)), ("not positive", (0.0, 1.6), (1e-3, 1.6))],
    "coverage": [("low edge", {"15": (1.801, 1.87)}, {"15": (1.799, 1.87)}),
                 ("high edge", {"15": (1.79, 1.859)}, {"15": (1.79, 1.861)})],
}


@pytest.mark.parametrize("view", ["pre", "post"])
@pytest.mark.parametrize("corner", list(spec.load()["corners"]))
@pytest.mark.parametrize("rid,term,past,inside", [(r, *t) for r, ts in PAST.items() for t in ts],
                         ids=lambda x: x if isinstance(x, str) else None)
def test_one_cell_misses_alone(view, corner, rid, term, past, inside):
    """Exactly one view and corner just past the limit (each term of the verdict): the row fails, the
    gate names that cell and no other; just inside, everything passes."""
    good = views()
    assert checker.gate(checker.evaluate(SP, good), []) == ([], [])
    bad = views()
    bad[view][corner][rid] = past
    verdicts = checker.evaluate(SP, bad)
    v = next(x for x in verdicts if x["row"]["id"] == rid)
    assert v["met"] is False
    assert [(c["view"], c["corner"]) for c in v["cells"] if not c["met"]] == [(view, corner)]
    _, failures = checker.gate(verdicts, [])
    assert len(failures) == 1 and failures[0].startswith(f"{rid}:") and f"{view}/{corner}=" in failures[0]
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == [rid]
    ok = views()
    ok[view][corner][rid] = inside
    assert checker.gate(checker.evaluate(SP, ok), []) == ([], [])


@pytest.mark.parametrize("view", ["pre", "post"])
@pytest.mark.parametrize("corner", list(spec.load()["corners"]))
def test_one_cell_not_measured_fails_alone(view, corner):
    bad = views()
    bad[view][corner]["amplitude"] = checker.Missing("tran 15_63: no amp")
    _, failures = checker.gate(checker.evaluate(SP, bad), [])
    assert failures == [f"amplitude: misses {ROWS['amplitude']['spec']} at {view}/{corner}=not measured: tran 15_63: no amp"]


def test_low_edge_at_one_corner_high_edge_at_another():
    bad = views()
    bad["pre"]["slow"]["coverage"] = {"15": (1.801, 1.87)}
    bad["post"]["fast"]["coverage"] = {"15": (1.79, 1.859)}
    v = next(x for x in checker.evaluate(SP, bad) if x["row"]["id"] == "coverage")
    assert [(c["view"], c["corner"]) for c in v["cells"] if not c["met"]] == [("pre", "slow"), ("post", "fast")]


def test_step_too_large_at_one_corner_not_positive_at_another():
    bad = views()
    bad["pre"]["tt"]["fine_step"] = (1.2, 2.01)
    bad["post"]["slow"]["fine_step"] = (-0.1, 1.5)
    v = next(x for x in checker.evaluate(SP, bad) if x["row"]["id"] == "fine_step")
    assert [(c["view"], c["corner"]) for c in v["cells"] if not c["met"]] == [("pre", "tt"), ("post", "slow")]


TOP = 2 ** design.CORE["coarse"]["bits"] - 1


@pytest.mark.parametrize("bad", [0, (TOP + 1) // 2, TOP])
def test_coarse_pick_never_takes_a_code_without_resonance(bad):
    """The coarse code is the one with the most band to spare; a code whose resonance was not found (NaN)
    is never picked, wherever it sits in the word."""
    tune = {}
    for c in range(TOP + 1):
        f0 = 2.03e9 - 5.5e6 * c
        tune[core.tag((c, 0))], tune[core.tag((c, NF))] = (f0, 0), (f0 - 85e6, 0)
    best = core.pick_coarse(tune, design.CORE)
    tune[core.tag((bad, 0))] = (math.nan, math.nan)
    got = core.pick_coarse(tune, design.CORE)
    assert got != bad and (got == best or bad == best)


def test_tolerated_q_by_hand():
    """q_tolerated: at an amplitude equal to the limit the coil's own Q; with no bank loss the coil's Q
    scaled by limit / amplitude (amplitude goes as Rp); more amplitude tolerates a lower Q, in either
    order of two amplitudes."""
    from labs.lab2_tank import reference as lab2
    from labs.lab3_banks import reference as lab3
    kit = lab3.kit_data()["slow_lv"]
    data = dict(caps=lab2.TYPICAL, temp=125, kit=kit)
    q = lab2.q_at(125)
    assert hand.q_tolerated(design.CORE, CC, data, 300.0, 300.0) == pytest.approx(q, rel=1e-9)
    lossless = dict(kit, ron=dict(coarse=0.0, fine=0.0))        # ideal switches and 1 m long rhigh
    sz = copy.deepcopy(design.CORE)
    for b in ("coarse", "fine"):
        sz[b]["rb"]["l"] = 1.0
    g = lab3.bank_g(sz, (CC, NF), lossless, 1.83e9)
    assert g < 1e-3 / lab2.rp(temp=125)
    no_loss = dict(data, kit=lossless)
    assert hand.q_tolerated(sz, CC, no_loss, 400.0, 300.0) == pytest.approx(q * 300 / 400, rel=2e-3)
    a, b = (hand.q_tolerated(design.CORE, CC, data, x, 300.0) for x in (350.0, 450.0))
    assert q > a > b > 0


@pytest.mark.parametrize("f_top", [2.03e9, 2.10e9, 1.98e9])
def test_short_coarse_sweep_picks_as_the_full_one(f_top):
    """The short form's coarse sweep (every code with the fine bank off, on only where a code may cover
    the band) picks the code the full sweep picks, wherever the band falls in the word; a code whose
    fine-off resonance was not found is never a candidate."""
    top = 2 ** design.CORE["coarse"]["bits"] - 1
    full = {}
    for c in range(top + 1):
        f0 = f_top - 5.5e6 * c
        full[core.tag((c, 0))], full[core.tag((c, NF))] = (f0, 0), (f0 * (1 - 0.045), 0)
    short = {k: v for k, v in full.items() if k.endswith("_0")}
    cand = core.candidates(short, design.CORE, 1.0)
    short.update({core.tag(k): full[core.tag(k)] for k in cand})
    best = core.pick_coarse(full, design.CORE)
    assert (best, NF) in cand and core.pick_coarse(short, design.CORE) == best
    assert len(cand) < top + 1
    short[core.tag((best, 0))] = (math.nan, math.nan)
    assert (best, NF) not in core.candidates(short, design.CORE, 1.0)


@pytest.mark.parametrize("first,other", [(20, 21), (21, 20)])
def test_repick_holds_a_first_pick_within_hold(first, other):
    """After the shift is measured, a first pick whose spare is within core.HOLD of the best stands
    (either of the two codes first); one past HOLD gives way to the best."""
    def tune(spare_first, spare_other):
        t = {}
        for c in range(2 ** design.CORE["coarse"]["bits"]):
            s = {first: spare_first, other: spare_other}.get(c, -50e6)
            t[core.tag((c, 0))], t[core.tag((c, NF))] = (1.86e9 + s, 0), (1.80e9 - s, 0)
        return t
    assert core.repick(tune(5e6, 5e6 + 0.99 * core.HOLD), design.CORE, first, 1.0) == first
    assert core.repick(tune(5e6, 5e6 + 1.01 * core.HOLD), design.CORE, first, 1.0) == other
    assert core.repick(tune(5e6 + 1.01 * core.HOLD, 5e6), design.CORE, first, 1.0) == first
    t = tune(5e6, 5e6)
    t[core.tag((first, NF))] = (math.nan, math.nan)           # the first pick's resonance lost: it gives way
    assert core.repick(t, design.CORE, first, 1.0) == other
