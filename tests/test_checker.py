"""The checker's gate on synthetic figures: each limit has a case just past it (must fail) and just
inside it (must pass), on each side and kind; the open-figures list holds views; MC samples count."""
import copy
import math

import pytest

from dotank import checker, flow, spec

ROWS = {r["id"]: r for r in spec.load()["rows"]}
CORNERS = tuple(spec.load()["corners"])     # every corner of the table
BINDING = sorted(r for r, x in ROWS.items() if x["kind"] == "binding")
# an open-figures list holding every row's post-layout figure (what it held before dco_core's layout)
OPEN = [dict(row=r, view="post", reason="no layout yet") for r in sorted(ROWS)]


def _fig(amp=350.0, cur=1.3, t90=20.0, lg=6.0, cov=(1.79, 1.87), steps=(1.2, 1.6)):
    return dict(amplitude=amp, core_current=cur, startup=t90, loop_gain=lg, vce_peak=0.9,
                coverage={"15": cov}, fine_step=steps, pushing=-0.6, phase_noise=-116.0, area=0.22)


def _views(corners=CORNERS, **kw):
    return {"pre": {c: _fig(**kw) for c in corners}, "post": {}}


def _gate(views, entries=(), corners=None):
    sp = spec.load()
    return checker.gate(checker.evaluate(sp, views, corners=corners), list(entries))


def test_good_figures_leave_only_the_listed_rows_open():
    open_lines, failures = _gate(_views(), OPEN)
    assert failures == []
    assert sorted(x.split(" ")[0] for x in open_lines) == sorted(ROWS)


def test_unlisted_view_fails():
    """Without the list, the missing post view is a failure of every row: a binding row misses, a stretch
    row is not measured."""
    _, failures = _gate(_views())
    assert {x.split(":")[0] for x in failures} == set(ROWS)
    assert all(("misses" in x) == (ROWS[x.split(":")[0]]["kind"] == "binding") for x in failures)


def test_both_views_met_pass():
    views = _views()
    views["post"] = copy.deepcopy(views["pre"])
    assert _gate(views) == ([], [])


def test_listed_row_that_is_met_fails():
    views = _views()
    views["post"] = copy.deepcopy(views["pre"])
    _, failures = _gate(views, OPEN)
    assert len([x for x in failures if "met now" in x]) == len(BINDING)
    assert len([x for x in failures if "measured now" in x]) == len(OPEN) - len(BINDING)


E = 1e-3     # just past / just inside: the limit times 1 +- E


@pytest.mark.parametrize("rid,key", [("amplitude", "amp"), ("core_current", "cur"), ("startup", "t90"),
                                     ("loop_gain", "lg")])
def test_min_max_rows_edges(rid, key):
    lim, d = spec.limit(ROWS[rid]), ROWS[rid]["direction"]
    past = lim * (1 - E) if d == "min" else lim * (1 + E)
    inside = lim * (1 + E) if d == "min" else lim * (1 - E)
    for value, ok in ((past, False), (inside, True)):
        views = _views(**{key: value})
        views["post"] = _views()["pre"]
        _, failures = _gate(views)
        assert any(x.startswith(rid + ":") for x in failures) != ok, (rid, value)


@pytest.mark.parametrize("edge", [0, 1])
def test_coverage_band_edges(edge):
    """1 MHz short of either band edge fails; 1 MHz beyond passes."""
    lo, hi = spec.limit(ROWS["coverage"])
    for delta, ok in ((-1e-3, False), (1e-3, True)):
        cov = (lo - delta, hi + 2e-3) if edge == 0 else (lo - 2e-3, hi + delta)
        assert checker.judge(ROWS["coverage"], {"15": cov})[0] == ok, (edge, cov)


def test_coverage_needs_one_coarse_code_spanning_the_band():
    assert checker.judge(ROWS["coverage"], {"0": (1.79, 1.87)})[0]
    assert not checker.judge(ROWS["coverage"], {"0": (1.79, 1.83), "1": (1.83, 1.87)})[0]


def test_fine_step_size_and_sign():
    lim = spec.limit(ROWS["fine_step"])
    assert checker.judge(ROWS["fine_step"], (0.5, lim * (1 - E)))[0]
    assert not checker.judge(ROWS["fine_step"], (0.5, lim * (1 + E)))[0]
    assert not checker.judge(ROWS["fine_step"], (-0.01, 1.0))[0]          # one step backwards: not monotonic
    assert not checker.judge(ROWS["fine_step"], (0.0, 1.0))[0]            # a missing step
    assert not checker.judge(ROWS["fine_step"], (math.nan, 1.0))[0]


def test_case_fails_only_what_it_measured():
    """A case run at tt alone fails a row only on a measured miss, never for the corners it left out."""
    report = dict(drc=None, lvs=None)
    sp = spec.load()
    tt_only = {"pre": {"tt": _fig()}}
    assert "startup" not in flow.failed_checks(report, checker.evaluate(sp, tt_only))
    never = {"pre": {"tt": _fig(t90=math.inf)}}
    assert "startup" in flow.failed_checks(report, checker.evaluate(sp, never))
    _, failures = checker.gate(checker.evaluate(sp, tt_only), [])
    assert any(x.startswith("startup:") for x in failures)


def _mc(amp_off, cur_off):
    r = {f"mcampoff_{i}": a for i, a in enumerate(amp_off)}
    r.update({f"mcicoreoff_{i}": c for i, c in enumerate(cur_off)})
    r.update({f"mcampon_{i}": 0.4 for i in range(len(amp_off))})
    r.update({f"mcicoreon_{i}": 1.2e-3 for i in range(len(amp_off))})
    return {"11": r}


def test_mc_sample_one_sigma_past_fails():
    """Forty samples: one sample one sigma past the amplitude limit fails the row; and mean - 3 sigma
    is held too (a spread whose every sample passes but whose 3-sigma edge crosses fails)."""
    sigma = 5e-3
    good = [0.36 + sigma * ((i % 5) - 2) / 2 for i in range(40)]
    st = checker.mc_stats(_mc(good, [1.2e-3] * 40))
    assert st["off"]["n"] == 40 and st["off"]["amp_lo3"] > 300
    bad = good[:-1] + [0.300 - sigma]
    st = checker.mc_stats(_mc(bad, [1.2e-3] * 40))
    assert min(st["off"]["amp"]) < 300
    wide = [0.345 + 0.02 * (1 if i % 2 else -1) for i in range(40)]        # all >= 325 mV, sigma 20 mV
    st = checker.mc_stats(_mc(wide, [1.2e-3] * 40))
    assert min(st["off"]["amp"]) > 300 and st["off"]["amp_lo3"] < 300
    hot = checker.mc_stats(_mc(good, [1.2e-3] * 39 + [1.501e-3]))
    assert max(hot["off"]["icore"]) > 1.5


def _word_sim(mct):
    """A synthetic bench result of dco_core at one corner (coarse code 15), Monte Carlo included."""
    from dotank import core, design
    nf = design.CORE["fine"]["units"]
    tune = {core.tag((15, k)): (1.88e9 - 1.4e6 * k, -7e-3) for k in range(nf + 1)}
    tune.update({core.tag((0, 0)): (2.03e9, -7e-3), core.tag((31, nf)): (1.68e9, -7e-3)})
    tran = {core.tag(c): dict(amp=0.40, amp1=0.40, amp2=0.40, icore=1.25e-3, t90=15e-9, freq=f, vce1max=0.8, vce2max=0.8)
            for c, f in (((15, 0), 1.885e9), ((15, 1), 1.8836e9), ((15, nf), 1.797e9),
                         ((0, 0), 2.03e9), ((31, nf), 1.68e9))}
    loop = {core.tag((15, 0)): dict(loopgain=9.0), core.tag((15, nf)): dict(loopgain=8.0)}
    return dict(coarse=15, tune=tune, tran=tran, loop=loop, mc_ac=[], mc_tran=mct)


def test_mc_samples_reach_the_rows():
    """The row figures of a corner with a Monte Carlo take its worst sample and its 3-sigma edge."""
    from dotank import design
    good = [0.36 + 0.002 * ((i % 5) - 2) for i in range(40)]
    fig = checker.figures(_word_sim(_mc(good, [1.25e-3] * 40)), design.CORE, 300.0)
    assert checker.judge(ROWS["amplitude"], fig["amplitude"])[0] and fig["amplitude"] < 360
    low = checker.figures(_word_sim(_mc(good[:-1] + [0.295], [1.25e-3] * 40)), design.CORE, 300.0)
    assert not checker.judge(ROWS["amplitude"], low["amplitude"])[0]
    hot = checker.figures(_word_sim(_mc(good, [1.25e-3] * 39 + [1.51e-3])), design.CORE, 300.0)
    assert not checker.judge(ROWS["core_current"], hot["core_current"])[0]
    wide = [0.345 + 0.02 * (1 if i % 2 else -1) for i in range(40)]
    spread = checker.figures(_word_sim(_mc(wide, [1.25e-3] * 40)), design.CORE, 300.0)
    assert min(wide) > 0.3 and not checker.judge(ROWS["amplitude"], spread["amplitude"])[0]


def test_word_figures():
    """Coverage from the transients at the fine ends of the coarse code, fine steps from the AC sweep,
    loop gain the worse code in use; a non-monotonic AC step fails fine_step."""
    from dotank import core, design
    sim = _word_sim({})
    fig = checker.figures(sim, design.CORE, 300.0)
    assert fig["coverage"] == {"15": (1.797, 1.885)} and checker.judge(ROWS["coverage"], fig["coverage"])[0]
    assert fig["fine_step"] == pytest.approx((1.4, 1.4)) and fig["loop_gain"] == 8.0
    assert fig["step_tran"] == pytest.approx(1.4)
    sim["tune"][core.tag((15, 10))] = (sim["tune"][core.tag((15, 9))][0] + 1e3, -7e-3)
    assert not checker.judge(ROWS["fine_step"], checker.figures(sim, design.CORE, 300.0)["fine_step"])[0]


def test_verdict_table():
    """The main job's closing table: binding rows met, open or MISS; stretch rows printed only."""
    report = dict(cell="dco_core", open=["amplitude (post): x -- y"], drc=None, lvs=dict(match=False),
                  verdicts=[dict(row="amplitude", kind="binding", met=False), dict(row="startup", kind="binding", met=True),
                            dict(row="loop_gain", kind="binding", met=False), dict(row="area", kind="stretch", met=None)])
    table = {ln.split()[1]: ln.split(None, 2)[2] for ln in flow.verdict_table([report]).splitlines()[2:]}
    assert table == {"amplitude": "open", "startup": "met", "loop_gain": "MISS", "area": "printed (stretch)",
                     "lvs": "MISS"}


def test_verdict_table_of_a_case():
    """A case's table: a row it did not run is 'not run' (never MISS), a measured miss is MISS."""
    report = dict(case="x", cell="dco_core", open=[], drc=None, lvs=None, failed=["amplitude"],
                  verdicts=[dict(row="amplitude", kind="binding", met=False, measured=True),
                            dict(row="startup", kind="binding", met=False, measured=True),
                            dict(row="loop_gain", kind="binding", met=False, measured=False)])
    table = {ln.split()[1]: ln.split(None, 2)[2] for ln in flow.verdict_table([report]).splitlines()[2:]}
    assert table == {"amplitude": "MISS", "startup": "met where run", "loop_gain": "not run"}


def test_short_monte_carlo_reports_the_code_it_ran():
    """The short post-layout Monte Carlo runs the fine bank off only: it reports that code, and its
    samples still reach the rows."""
    from dotank import design
    r = {f"mcampoff_{i}": 0.36 + 0.002 * i for i in range(8)}
    r.update({f"mcicoreoff_{i}": 1.25e-3 for i in range(8)})
    st = checker.mc_stats({"11": r})
    assert set(st) == {"off"} and st["off"]["n"] == 8
    low = dict(r, mcampoff_3=0.295)
    fig = checker.figures(_word_sim({"11": low}), design.CORE, 300.0)
    assert not checker.judge(ROWS["amplitude"], fig["amplitude"])[0]


def test_one_drc_error_or_one_lvs_miss_fails():
    """One DRC violation fails the drc check (none passes); an LVS mismatch fails the lvs check."""
    sp = spec.load()
    verdicts = checker.evaluate(sp, {"pre": {"tt": _fig()}})
    for count, ok in ((1, False), (0, True)):
        report = dict(drc=dict(count=count, by_rule={"M1.b": count} if count else {}), lvs=dict(match=True))
        assert ("drc" not in flow.failed_checks(report, verdicts)) == ok
    report = dict(drc=dict(count=0, by_rule={}), lvs=dict(match=False))
    assert flow.failed_checks(report, verdicts) == ["lvs"]


def test_case_prints_only_measured_misses():
    """A case that ran tt alone lists a failure only for what it measured and missed, never 'not
    measured' for the corners and views it left out; the reference's gate still fails those."""
    sp = spec.load()
    verdicts = checker.evaluate(sp, {"pre": {"tt": _fig(amp=250.0)}})
    _, failures = checker.gate(verdicts, [], measured_only=True)
    assert [x.split(":")[0] for x in failures] == ["amplitude"] and "not measured" not in failures[0]
    _, failures = checker.gate(verdicts, [])
    assert any("not measured" in x for x in failures)


def test_failed_view_misses_every_row_with_its_reason():
    """A view whose run failed (no extracted netlist) misses every binding row at its corners, also in a
    case that judges only what it ran; the failure line names the reason, the datasheet prints 'not
    measured'."""
    sp = spec.load()
    views = {"post": {"tt": {"failed": "extraction failed: VSS off its resistor network"}}}
    verdicts = checker.evaluate(sp, views)
    failed = flow.failed_checks(dict(drc=None, lvs=None), verdicts)
    assert sorted(failed) == BINDING
    _, failures = checker.gate(verdicts, [], measured_only=True)
    assert sorted(x.split(":")[0] for x in failures) == BINDING
    assert all("post/tt=not measured (extraction failed: VSS off its resistor network)" in x for x in failures)
    sheet = checker.datasheet(sp, verdicts, [])
    assert "| post | tt | not measured |" in sheet
    ok = checker.evaluate(sp, {"post": {"tt": _fig()}})
    assert flow.failed_checks(dict(drc=None, lvs=None), ok) == []


RUN = tuple(flow.REF_SHORT["corners"])            # a run of some corners: CI's short form
LEFT = tuple(c for c in CORNERS if c not in RUN)  # the corners it does not run


def _run_views(corners, **kw):
    """Both views, met at the given corners."""
    views = _views(corners, **kw)
    views["post"] = copy.deepcopy(views["pre"])
    return views


@pytest.mark.parametrize("order", [RUN, RUN[::-1]])
def test_a_run_of_some_corners_is_judged_at_those(order):
    """Each row has a cell at each run corner it names, in either order of the run's corners, and none
    at a corner not run, even where the results hold one that misses; met there, the gate passes."""
    assert RUN and LEFT
    sp = spec.load()
    views = _run_views(CORNERS)
    for c in LEFT:
        views["pre"][c]["amplitude"] = views["post"][c]["amplitude"] = 250.0
    verdicts = checker.evaluate(sp, views, corners=list(order))
    for v in verdicts:
        row = v["row"]
        want = [(w, c) for w in ("pre", "post") if w in row.get("views", ("pre", "post"))
                for c in row["corners"] if c in RUN]
        assert [(c["view"], c["corner"]) for c in v["cells"]] == want, row["id"]
    assert checker.gate(verdicts, []) == ([], [])
    assert _gate(_run_views(order), corners=list(order)) == ([], [])


@pytest.mark.parametrize("order", [RUN, RUN[::-1]])
@pytest.mark.parametrize("at", RUN)
@pytest.mark.parametrize("rid", ["amplitude", "core_current"])
def test_a_miss_at_a_run_corner_fails(order, at, rid):
    """A figure just past the limit at one run corner fails the row there alone, in either order of the
    run's corners."""
    lim, d = spec.limit(ROWS[rid]), ROWS[rid]["direction"]
    past = lim * (1 - E) if d == "min" else lim * (1 + E)
    views = _run_views(order)
    views["post"][at][rid] = past
    _, failures = _gate(views, corners=list(order))
    assert failures == [f"{rid}: misses {ROWS[rid]['spec']} at post/{at}={checker.fmt(past)}"]
    verdicts = checker.evaluate(spec.load(), views, corners=list(order))
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == [rid]


def test_without_corners_a_corner_not_run_is_not_measured():
    """Judged without the run's corners, a run of some corners leaves a 'not measured' cell at every
    corner it did not run, and the gate fails each row that names one (a case's failed checks do not)."""
    sp = spec.load()
    views = _run_views(RUN)
    verdicts = checker.evaluate(sp, views)
    for v in verdicts:
        gone = [(c["view"], c["corner"]) for c in v["cells"] if c["value"] is None]
        assert all(c in LEFT for _, c in gone) and all(x["met"] is None for x in v["cells"] if x["value"] is None)
        want = [(w, c) for w in ("pre", "post") if w in v["row"].get("views", ("pre", "post"))
                for c in v["row"]["corners"] if c in LEFT]
        assert gone == want, v["row"]["id"]
    _, failures = checker.gate(verdicts, [])
    assert {x.split(":")[0] for x in failures} == {r for r, x in ROWS.items() if set(x["corners"]) & set(LEFT)}
    for x in failures:
        assert all(f"{w}/{c}=not measured" in x for w in ("pre", "post") for c in LEFT)
        assert not any(f"/{c}=" in x for c in RUN)
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == []
    assert checker.gate(checker.evaluate(sp, views, corners=list(RUN)), []) == ([], [])
