"""The reference dco_core in CI's short form (tt and the two supply extremes, slow_lv and fast_hv): clean
in DRC and LVS on the kit's decks, and every binding row met with 5 % margin at each of those corners
before and after R and C extraction, over the short Monte Carlo (8 samples at tt) in both views; the
spec's open-figures entries are exactly the cells not yet built (post-layout pushing
and phase noise). `make all` runs the long form: every corner, the 40-sample Monte Carlo in both views."""
import json

import pytest

from dotank import core, design, flow, spec

ROWS = {r["id"]: r for r in spec.load()["rows"]}
BINDING = [r for r, x in ROWS.items() if x["kind"] == "binding"]
VIEWS = ("pre", "post")
MARGIN = 0.05


def test_drc_clean(reports):
    drc = reports["ref"]["drc"]
    assert drc["count"] == 0, f"DRC violations on dco_core: {drc}"


def test_lvs_match(reports):
    lvs = reports["ref"]["lvs"]
    assert lvs["match"], f"LVS does not match: {lvs}"


def test_views_at_every_corner_of_the_form(reports):
    """The short form runs tt and the supply extremes, both views; each is a corner of the spec."""
    assert flow.SHORT_CORNERS == ["tt", "slow_lv", "fast_hv"]
    assert set(flow.SHORT_CORNERS) <= set(spec.load()["corners"])
    assert reports["ref"]["form"] == "short" and reports["ref"]["corners"] == flow.SHORT_CORNERS
    for view in VIEWS:
        assert set(reports["ref"]["views"][view]) == set(flow.SHORT_CORNERS)


def test_spec_rows_gate(reports):
    """Every binding row's figure meets its limit in both views: no failure; the spec's open entries all
    stand (none is met or measured now), and the binding ones only for the Monte Carlo's shortfall."""
    assert reports["ref"]["failures"] == []
    entries = spec.load()["open"]
    assert len(reports["ref"]["open"]) == len(entries)
    assert all(ROWS[e["row"]]["kind"] == "stretch" for e in entries)


def _margin(rid, value):
    row = ROWS[rid]
    lim = spec.limit(row)
    if rid == "coverage":
        (lo, hi), = value.values()
        return min(lim[0] - lo, hi - lim[1]) / (lim[1] - lim[0])
    if rid == "fine_step":
        return (lim - value[1]) / lim
    return (value - lim) / lim if row["direction"] == "min" else (lim - value) / lim


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("rid", BINDING)
def test_margin_at_every_corner(reports, rid, view):
    """Every binding row holds with at least 5 % margin at every corner, pre- and post-layout (the
    amplitude and current figures include every Monte Carlo sample and mean -+ 3 sigma). Coverage: 5 % of
    the band spare at each edge."""
    for c, fig in reports["ref"]["views"][view].items():
        assert _margin(rid, fig[rid]) >= MARGIN, (rid, view, c, fig[rid])


def test_short_monte_carlo_in_both_views(reports):
    """CI's short form runs the Monte Carlo of 8 fixed-seed samples at tt in both views: the fine steps
    (all 63, each > 0) and amplitude and current with the fine bank off, mean -+ 3 sigma within the rows
    with their 5 % margin (make all runs the rows' 40, at tt and the largest-step corner, fine bank off
    and on: test_datasheet.test_published_monte_carlo_is_the_rows)."""
    seeds, per = core.MC_SHORT
    n = len(seeds) * per
    assert n == 8 and reports["ref"]["form"] == "short"
    for view in VIEWS:
        fig = reports["ref"]["views"][view]["tt"]
        assert len(fig["mc_steps"]) == n and all(len(s) == design.CORE["fine"]["units"] for s in fig["mc_steps"])
        assert min(min(s) for s in fig["mc_steps"]) > 0
        assert not [c for c, f in reports["ref"]["views"][view].items() if c != "tt" and f.get("mc_steps")]
        mc = fig["mc"]
        assert set(mc) == {"off"} and mc["off"]["n"] == n
        assert mc["off"]["amp_lo3"] >= spec.limit(ROWS["amplitude"]) * (1 + MARGIN)
        assert mc["off"]["icore_hi3"] <= spec.limit(ROWS["core_current"]) * (1 - MARGIN)
        assert mc["off"]["amp_sigma"] > 0 and mc["off"]["icore_sigma"] > 0     # mismatch was drawn


def test_post_layout_monte_carlo_near_the_schematic(reports):
    """The short Monte Carlo (8 samples at tt) gives the fine step and the core current (fine bank off)
    after extraction within 10 % of the schematic's (mean over the samples)."""
    pre, post = reports["ref"]["views"]["pre"]["tt"], reports["ref"]["views"]["post"]["tt"]
    def mean_step(fig):
        flat = [s for smp in fig["mc_steps"] for s in smp]
        return sum(flat) / len(flat)
    assert abs(mean_step(post) / mean_step(pre) - 1) < 0.10, (mean_step(post), mean_step(pre))
    a, b = post["mc"]["off"]["icore_mean"], pre["mc"]["off"]["icore_mean"]
    assert abs(a / b - 1) < 0.10, (a, b)


@pytest.mark.parametrize("view", VIEWS)
def test_ac_sweep_against_transient(reports, view):
    """The small-signal resonance (AC sweep) lies within 1 % of the transient frequency at the two codes in
    use of every corner; one fine step in transient (schematic, tt) lies within 10 % of its AC figure."""
    figs = reports["ref"]["views"][view]
    for c, fig in figs.items():
        (cc, _), = fig["coverage"].items()
        for code in core.codes_in_use(design.CORE, int(cc)):
            f_ac, f_tr = fig["freq_ac"][core.tag(code)], fig["freq"][core.tag(code)]
            assert abs(f_ac / f_tr - 1) < 0.01, (view, c, code, f_ac, f_tr)
    tt = reports["ref"]["views"]["pre"]["tt"]
    assert abs(tt["step_tran"] / tt["steps_ac"][0] - 1) < 0.10, (tt["step_tran"], tt["steps_ac"][0])


@pytest.mark.parametrize("view", VIEWS)
def test_coarse_code_per_corner(reports, view):
    """The slow corner (caps +10 %) needs fewer coarse bits on than tt, the fast one more; each is inside
    the word, with room at both ends."""
    cc = reports["ref"]["coarse"][view]
    assert 0 < cc["slow_lv"] < cc["tt"] < cc["fast_hv"] < 2 ** design.CORE["coarse"]["bits"] - 1


def test_datasheet_has_every_row_and_the_layout(reports):
    text = (flow.BUILD / "ref" / "datasheet.md").read_text()
    for row in spec.load()["rows"]:
        assert f"| {row['id']} | {row['kind']} |" in text
    assert "Open-figures list" in text
    for e in spec.load()["open"]:                 # the block's open entries, each on its line
        assert f"- {e['row']}{' (' + e['view'] + ')' if e.get('view') else ''}: " in text
    png = flow.BUILD / "ref" / "dco_core_layout.png"
    assert "(dco_core_layout.png)" in text and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 300_000, "the layout picture is committed: keep it small"


@pytest.mark.parametrize("view", VIEWS)
def test_coarse_step_below_fine_range_less_band(reports, view):
    """Every coarse step of the word (AC, fine bank off) is positive (the coarse word is monotonic) and
    smaller than the corner's fine range less the 60 MHz band: wherever the band falls, one coarse code
    covers it."""
    sims = json.loads((flow.BUILD / "ref" / f"sim_{view}.json").read_text())
    lo, hi = spec.limit(ROWS["coverage"])
    nb, nf = design.CORE["coarse"]["bits"], design.CORE["fine"]["units"]
    for c, sim in sims.items():
        t, cc = sim["tune"], sim["coarse"]
        steps = [t[core.tag((k, 0))][0] - t[core.tag((k + 1, 0))][0] for k in range(2 ** nb - 1)]
        fine_range = t[core.tag((cc, 0))][0] - t[core.tag((cc, nf))][0]
        assert min(steps) > 0, (view, c)
        assert max(steps) < fine_range - (hi - lo) * 1e9, (view, c, max(steps), fine_range)


def test_supply_nets_in_metal(reports):
    """Each supply of the reference layout is one net in metal alone, and every substrate tie (the ptap1
    and the plain ties) sits on the VSS net."""
    sup = reports["ref"]["supply"]
    assert flow.supply_ok(sup) and sup["VSS"]["ties"] > 300


def test_bias_resistor_area(reports):
    """The area the bias resistors take (every rhigh's bounding box, the datasheet's line beside the cell's
    area) against the sizes: two rhigh per unit cell of both banks, each (w + 0.4 um) x (l + 1.22 um) (the
    kit PCell draws 0.2 um beside the body and a 0.61 um head at each end)."""
    sz, r = design.CORE, reports["ref"]
    units = {"coarse": 2 ** sz["coarse"]["bits"] - 1, "fine": sz["fine"]["units"]}
    hand = sum(2 * n * (sz[b]["rb"]["w"] * 1e6 + 0.4) * (sz[b]["rb"]["l"] * 1e6 + 1.22) for b, n in units.items()) * 1e-6
    assert r["rhigh_mm2"] == pytest.approx(hand, rel=0.02)
    assert 0 < r["rhigh_mm2"] < r["area_mm2"]
    text = (flow.BUILD / "ref" / "datasheet.md").read_text()
    assert f"take {r['rhigh_mm2']:.4f} mm2 of it, {100 * r['rhigh_mm2'] / r['area_mm2']:.1f} %" in text


def test_coil_and_tolerated_q_printed(reports):
    """The datasheet prints the coil's L, Q and Rp at each corner of the run (Q 12 at 27 C, lower when
    hotter), and per view and corner the Q the amplitude margin would tolerate: under the coil's Q
    wherever the amplitude row is met."""
    r = reports["ref"]
    assert set(r["coil"]) == set(r["corners"])
    for c, k in r["coil"].items():
        t = spec.load()["corners"][c]["temp"]
        assert (k["Q"] < 12.0) == (t > 27) and (k["Q"] > 12.0) == (t < 27) and k["L"] == pytest.approx(5.5)
    text = (flow.BUILD / "ref" / "datasheet.md").read_text()
    for view in VIEWS:
        for c, q in r["q_tolerated"][view].items():
            assert 0 < q < r["coil"][c]["Q"], (view, c, q)
            assert f"{c} {q:.2f} (coil {r['coil'][c]['Q']:.2f})" in text
