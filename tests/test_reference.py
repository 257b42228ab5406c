"""The references: dco_core (schematic) meets every binding row with 5 % margin at every corner and over
the 40-sample Monte Carlo; its post-layout figures stand open. The spine (the laid-out size) is clean in
DRC and LVS and holds its rows in both views."""
import pytest

from dotank import core, design, flow, spec

ROWS = {r["id"]: r for r in spec.load()["rows"]}
MARGIN = 0.05


def test_drc_clean(reports):
    drc = reports["spine"]["drc"]
    assert drc["count"] == 0, f"DRC violations on the spine: {drc}"


def test_lvs_match(reports):
    lvs = reports["spine"]["lvs"]
    assert lvs["match"], f"LVS does not match: {lvs}"


def test_views_at_every_corner(reports):
    corners = set(spec.load()["corners"])
    assert set(reports["ref"]["views"]["pre"]) == corners
    assert reports["ref"]["views"]["post"] == {}
    assert set(reports["spine"]["views"]) == {"pre", "post"}
    for v in reports["spine"]["views"].values():
        assert set(v) == corners


def test_spec_rows_gate(reports):
    """Binding rows unmet and not on the open-figures list fail; listed rows that are met fail too."""
    assert reports["ref"]["failures"] == []
    assert reports["spine"]["failures"] == []
    assert reports["spine"]["tuning_word"] == []


def test_open_figures_are_the_post_layout_ones(reports):
    """Only dco_core's post-layout figures stand open: one line per binding row."""
    binding = [r for r, x in ROWS.items() if x["kind"] == "binding"]
    assert sorted(x.split(" ")[0] for x in reports["ref"]["open"]) == sorted(binding)
    assert all("(post)" in x for x in reports["ref"]["open"])


def _margin(rid, value):
    row = ROWS[rid]
    lim = spec.limit(row)
    if rid == "coverage":
        (lo, hi), = value.values()
        return min(lim[0] - lo, hi - lim[1]) / (lim[1] - lim[0])
    if rid == "fine_step":
        return (lim - value[1]) / lim
    return (value - lim) / lim if row["direction"] == "min" else (lim - value) / lim


@pytest.mark.parametrize("rid", [r for r, x in ROWS.items() if x["kind"] == "binding"])
def test_margin_at_every_corner(reports, rid):
    """Every binding row holds with at least 5 % margin at every corner (schematic; the amplitude and
    current figures include every Monte Carlo sample and mean -+ 3 sigma). Coverage: 5 % of the band
    spare at each edge."""
    for c, fig in reports["ref"]["views"]["pre"].items():
        assert _margin(rid, fig[rid]) >= MARGIN, (rid, c, fig[rid])


def test_monte_carlo_forty_samples(reports):
    """40 fixed-seed samples: the fine steps at tt and at the corner with the largest step (all 63, each
    > 0), amplitude and current at both codes in use at tt; mean -+ 3 sigma within the rows."""
    pre = reports["ref"]["views"]["pre"]
    n = len(core.MC_SEEDS) * core.MC_PER_SEED
    assert n == 40
    biggest = max(pre, key=lambda c: max(pre[c]["steps_ac"]))
    for c in {"tt", biggest}:
        assert len(pre[c]["mc_steps"]) == n and all(len(s) == design.CORE["fine"]["units"] for s in pre[c]["mc_steps"])
        assert min(min(s) for s in pre[c]["mc_steps"]) > 0
    mc = pre["tt"]["mc"]
    for code in ("off", "on"):
        assert mc[code]["n"] == n
        assert mc[code]["amp_lo3"] >= spec.limit(ROWS["amplitude"]) * (1 + MARGIN)
        assert mc[code]["icore_hi3"] <= spec.limit(ROWS["core_current"]) * (1 - MARGIN)
        assert mc[code]["amp_sigma"] > 0 and mc[code]["icore_sigma"] > 0     # mismatch was drawn


def test_ac_sweep_against_transient(reports):
    """The small-signal resonance (AC sweep) lies within 1 % of the transient frequency at the two codes in
    use of every corner; one fine step in transient lies within 10 % of its AC figure."""
    pre = reports["ref"]["views"]["pre"]
    for c, fig in pre.items():
        cc = reports["ref"]["coarse"][c]
        for code in core.codes_in_use(design.CORE, cc):
            f_ac, f_tr = fig["freq_ac"][core.tag(code)], fig["freq"][core.tag(code)]
            assert abs(f_ac / f_tr - 1) < 0.01, (c, code, f_ac, f_tr)
        assert abs(fig["step_tran"] / fig["steps_ac"][0] - 1) < 0.10, (c, fig["step_tran"], fig["steps_ac"][0])


def test_coarse_code_per_corner(reports):
    """Slow corner (caps +10 %) needs fewer coarse bits on than tt, fast more; each is inside the word."""
    cc = reports["ref"]["coarse"]
    assert 0 < cc["slow"] < cc["tt"] < cc["fast"] < 2 ** design.CORE["coarse"]["bits"] - 1


def test_datasheet_has_every_row(reports):
    for name in ("ref", "spine"):
        text = (flow.BUILD / name / "datasheet.md").read_text()
        for row in spec.load()["rows"]:
            if name == "spine" and row["id"] in flow.WORD_ROWS:
                continue
            assert f"| {row['id']} | {row['kind']} |" in text
        assert "Open-figures list" in text


def test_coarse_step_below_fine_range_less_band():
    """Every coarse step of the word (AC, fine bank off) is positive (the coarse word is monotonic) and
    smaller than the corner's fine range less the 60 MHz band: wherever the band falls, one coarse code
    covers it."""
    import json
    sims = json.loads((flow.BUILD / "ref" / "sim_pre.json").read_text())
    lo, hi = spec.limit(ROWS["coverage"])
    nb, nf = design.CORE["coarse"]["bits"], design.CORE["fine"]["units"]
    for c, sim in sims.items():
        t, cc = sim["tune"], sim["coarse"]
        steps = [t[core.tag((k, 0))][0] - t[core.tag((k + 1, 0))][0] for k in range(2 ** nb - 1)]
        fine_range = t[core.tag((cc, 0))][0] - t[core.tag((cc, nf))][0]
        assert min(steps) > 0, c
        assert max(steps) < fine_range - (hi - lo) * 1e9, (c, max(steps), fine_range)
