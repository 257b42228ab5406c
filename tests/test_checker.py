"""The checker's gate: an unmet binding row fails unless listed; a listed row that is met fails."""
import copy
import math

from dotank import checker, spec


def _fig(amp=350.0, cur=1.4, t90=20.0, lg=6.0, f=(1.99, 1.988, 1.85, 1.848)):
    freq = dict(zip(("00", "01", "10", "11"), f))
    return dict(amplitude=amp, core_current=cur, startup=t90, loop_gain=lg, vce_peak=0.9,
                fine_step=None, freq=freq, coverage={"0": (f[1], f[0]), "1": (f[3], f[2])})


def _views(**kw):
    return {v: {c: _fig(**kw) for c in ("tt", "slow", "fast")} for v in ("pre", "post")}


def test_good_figures_leave_only_the_listed_rows_open():
    sp = spec.load()
    open_lines, failures = checker.gate(sp, checker.evaluate(sp, _views()))
    assert failures == []
    assert [x.split(":")[0] for x in open_lines] == [e["row"] for e in sp["open"]]


def test_each_binding_row_can_fail():
    sp = spec.load()
    for kw, rid in ((dict(amp=290.0), "amplitude"), (dict(cur=1.6), "core_current"),
                    (dict(t90=math.inf), "startup"), (dict(lg=2.4), "loop_gain")):
        _, failures = checker.gate(sp, checker.evaluate(sp, _views(**kw)))
        assert any(x.startswith(rid + ":") for x in failures), rid


def test_listed_row_that_is_met_fails():
    sp = copy.deepcopy(spec.load())
    views = _views(f=(1.87, 1.79, 1.70, 1.69))         # coarse code 0 spans the band
    _, failures = checker.gate(sp, checker.evaluate(sp, views))
    assert any("coverage: met now" in x for x in failures)


def test_coverage_needs_one_coarse_code_spanning_the_band():
    row = next(r for r in spec.load()["rows"] if r["id"] == "coverage")
    assert checker.judge(row, {"0": (1.79, 1.87)})[0]
    assert not checker.judge(row, {"0": (1.79, 1.83), "1": (1.83, 1.87)})[0]


def test_case_fails_only_what_it_measured():
    """A case run at tt alone fails a row only on a measured miss, never for the corners it left out."""
    from dotank import flow
    sp = spec.load()
    report = dict(drc=None, lvs=None, tuning_word=[])
    tt_only = {"pre": {"tt": _fig()}}
    assert "startup" not in flow.failed_checks(report, checker.evaluate(sp, tt_only))
    never = {"pre": {"tt": _fig(t90=math.inf)}}
    assert "startup" in flow.failed_checks(report, checker.evaluate(sp, never))
    # the reference, by contrast, must measure every corner: the gate fails a row left unmeasured
    _, failures = checker.gate(sp, checker.evaluate(sp, tt_only))
    assert any(x.startswith("startup:") for x in failures)


def _sim(mc_icore=1.45e-3, mc_amp=0.36):
    tran = {c: dict(amp=0.38, icore=1.43e-3, t90=20e-9, freq=f, vce1max=0.8, vce2max=0.8)
            for c, f in (("00", 1.99e9), ("01", 1.988e9), ("10", 1.85e9), ("11", 1.848e9))}
    mc = {"7": {"mcf0_0": 1.85e9, "mcf1_0": 1.8487e9, "mcamp_0": mc_amp, "mcicore_0": mc_icore}}
    return dict(tran=tran, ac={"10": dict(loopgain=6.0)}, mc=mc)


def test_mismatch_samples_are_held_to_the_rows():
    rows = {r["id"]: r for r in spec.load()["rows"]}
    good = checker.figures(_sim(), 300.0)
    assert checker.judge(rows["core_current"], good["core_current"])[0]
    assert checker.judge(rows["amplitude"], good["amplitude"])[0]
    hot = checker.figures(_sim(mc_icore=1.52e-3), 300.0)
    assert hot["core_current"] == 1.52 and not checker.judge(rows["core_current"], hot["core_current"])[0]
    weak = checker.figures(_sim(mc_amp=0.29), 300.0)
    assert not checker.judge(rows["amplitude"], weak["amplitude"])[0]
