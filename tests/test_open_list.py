"""The open-figures list: the spec's [[open]] entries and what the brief asks for that is not built
(specs/unbuilt.toml); the rows' Monte Carlo (its samples at its corners, in each view) held by the gate
for the reference; stretch rows measured or listed; the release verdict."""
import copy
import math

import pytest

from dotank import checker, core, flow, spec

SP = spec.load()
ROWS = {r["id"]: r for r in SP["rows"]}
CORNERS = tuple(SP["corners"])     # every corner of the table


def fig(n_steps=40, n_off=40, n_on=40, step_max=1.6):
    """Figures of one corner that meet every row, with a Monte Carlo of the given sample counts."""
    return dict(amplitude=350.0, core_current=1.3, startup=20.0, loop_gain=6.0, vce_peak=0.9, pushing=-0.6,
                phase_noise=-116.0, area=0.22, coverage={"15": (1.79, 1.87)}, fine_step=(1.2, step_max),
                steps_ac=[1.2, step_max], mc_steps=[[1.3, 1.5]] * n_steps,
                mc={c: dict(n=n) for c, n in (("off", n_off), ("on", n_on)) if n})


def views(at=None):
    """Both views, every corner full; at: {(view, corner): fig kwargs} changes one cell."""
    out = {v: {c: fig() for c in CORNERS} for v in ("pre", "post")}
    for (v, c), kw in (at or {}).items():
        out[v][c] = fig(**kw)
    return out


def gate(results, entries=(), full=True):
    return checker.gate(checker.evaluate(SP, results, full=full), list(entries))


def test_the_spec_pins_each_rows_monte_carlo():
    """40 samples (the brief: a fixed-seed Monte Carlo of 40 samples); fine_step at tt and at the corner
    with the largest step, amplitude and core current at tt; the flow's full Monte Carlo gives 40."""
    got = {rid: r.get("mc") for rid, r in ROWS.items() if "mc" in r}
    assert got == {"fine_step": dict(samples=40, corners=["tt", "largest_step"]),
                   "core_current": dict(samples=40, corners=["tt"]), "amplitude": dict(samples=40, corners=["tt"])}
    seeds, per_seed = core.MC_FULL
    assert len(seeds) * per_seed == 40
    assert len(core.MC_SHORT[0]) * core.MC_SHORT[1] < 40          # the short one is short: it stands listed


def test_full_monte_carlo_everywhere_passes():
    assert gate(views()) == ([], [])


@pytest.mark.parametrize("view", ["pre", "post"])
@pytest.mark.parametrize("rid,kw", [("fine_step", dict(n_steps=39)), ("amplitude", dict(n_off=39)),
                                    ("core_current", dict(n_on=39)), ("amplitude", dict(n_on=0))])
def test_one_sample_short_at_tt_fails_that_cell_alone(view, rid, kw):
    """One view at tt one sample short (or a code not run): that row fails there, and only there; the
    figure stays printed with the shortfall."""
    verdicts = checker.evaluate(SP, views({(view, "tt"): kw}), full=True)
    _, failures = checker.gate(verdicts, [])
    bad = {x.split(":")[0] for x in failures}
    assert rid in bad and bad <= {"fine_step", "amplitude", "core_current"}
    v = next(x for x in verdicts if x["row"]["id"] == rid)
    assert [(c["view"], c["corner"]) for c in v["cells"] if not c["met"]] == [(view, "tt")]
    cell = next(c for c in v["cells"] if not c["met"])
    assert cell["value_met"] and "the row asks 40" in cell["short"]


def test_a_case_is_not_held_to_the_monte_carlo():
    """full=False (a case, a known-bad copy): no Monte Carlo is asked."""
    assert gate(views({("pre", "tt"): dict(n_steps=0, n_off=0, n_on=0)}), full=False) == ([], [])


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow"), ("slow_lv", "fast_hv"), ("fast_hv", "slow_lv")])
def test_largest_step_corner_needs_its_monte_carlo(order):
    """The corner with the largest fine step (either one, either order of the corners) must hold its 40
    samples; the other corners need none."""
    big, small = order
    res = {"pre": {"tt": fig(), big: fig(step_max=1.9, n_steps=40), small: fig(step_max=1.5, n_steps=0)}}
    for c in CORNERS:
        res["pre"].setdefault(c, fig(step_max=1.4, n_steps=0))
    assert checker.largest_step_corner(res["pre"]) == big
    assert gate(res) == ([], [])
    res["pre"][big] = fig(step_max=1.9, n_steps=39)
    _, failures = gate(res)
    assert failures and f"pre/{big}=" in failures[0]
    assert not any(f"pre/{c}=" in failures[0] for c in CORNERS if c != big)


@pytest.mark.parametrize("order", [("slow_lv", "fast_hv"), ("fast_hv", "slow_lv")])
def test_a_run_of_some_corners_holds_its_largest_step_corner(order):
    """A run of some corners with the full Monte Carlo: its corner with the largest fine step (either
    one, either order) holds its 40 samples, the other none; a corner it did not run has no cell."""
    big, small = order
    run = ["tt", big, small]
    res = {v: {"tt": fig(), big: fig(step_max=1.9), small: fig(step_max=1.5, n_steps=0)} for v in ("pre", "post")}
    verdicts = checker.evaluate(SP, res, full=True, corners=run)
    assert checker.gate(verdicts, []) == ([], [])
    assert {c["corner"] for v in verdicts for c in v["cells"]} <= set(run)
    res["post"][big] = fig(step_max=1.9, n_steps=39)
    _, failures = checker.gate(checker.evaluate(SP, res, full=True, corners=run), [])
    assert failures == [f"fine_step: misses {ROWS['fine_step']['spec']} at post/{big}=1.200-1.900 "
                        "(Monte Carlo of 39 samples; the row asks 40)"]


def test_largest_step_corner_both_orders_and_missing_step():
    a, b = fig(step_max=1.7), fig(step_max=1.8)
    assert checker.largest_step_corner({"x": a, "y": b}) == "y"
    assert checker.largest_step_corner({"y": b, "x": a}) == "y"
    gone = fig(step_max=1.0)
    gone["steps_ac"] = [1.0, math.nan]                     # a step not found counts as the largest
    assert checker.largest_step_corner({"x": b, "z": gone}) == "z"
    assert checker.largest_step_corner({"z": gone, "x": b}) == "z"


MC_ONLY = [dict(row=r, view="post", only="mc", reason="short") for r in ("fine_step", "amplitude", "core_current")]


def test_listed_short_monte_carlo_is_open_not_failed():
    res = views({("post", "tt"): dict(n_steps=8, n_off=8, n_on=0)})
    open_lines, failures = gate(res, MC_ONLY)
    assert failures == [] and sorted(x.split(" ")[0] for x in open_lines) == ["amplitude", "core_current", "fine_step"]


@pytest.mark.parametrize("rid,key,past", [("amplitude", "amplitude", 299.7), ("core_current", "core_current", 1.5015),
                                          ("fine_step", "fine_step", (1.2, 2.002))])
def test_listed_short_monte_carlo_does_not_hold_a_figure_past_the_limit(rid, key, past):
    """An only = "mc" entry holds the shortfall only: a figure past the limit still fails, short or not."""
    for n in (8, 40):
        res = views({("post", "tt"): dict(n_steps=n, n_off=n, n_on=n)})
        res["post"]["tt"][key] = past
        _, failures = gate(res, MC_ONLY)
        assert any(x.startswith(f"{rid}: misses") and "post/tt=" in x for x in failures), n


@pytest.mark.parametrize("corner", CORNERS[1:])
@pytest.mark.parametrize("rid,past", [("amplitude", 299.7), ("core_current", 1.5015), ("fine_step", (1.2, 2.002))])
def test_listed_short_monte_carlo_does_not_hold_a_miss_at_another_corner(corner, rid, past):
    """With the short Monte Carlo at tt listed, a figure just past the limit at one other corner fails
    there alone; the tt cell stays open."""
    res = views({("post", "tt"): dict(n_steps=8, n_off=8, n_on=0)})
    res["post"][corner][rid] = past
    open_lines, failures = gate(res, MC_ONLY)
    assert len(failures) == 1 and failures[0].startswith(f"{rid}: misses")
    assert f"post/{corner}=" in failures[0] and "post/tt=" not in failures[0]
    assert sorted(x.split(" ")[0] for x in open_lines) == ["amplitude", "core_current", "fine_step"]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow"), ("slow_lv", "fast_hv"), ("fast_hv", "slow_lv")])
def test_listed_short_monte_carlo_at_the_largest_step_corner(order):
    """The largest-step corner's post-layout fine-step Monte Carlo short (either corner, either order):
    a miss unlisted, open with an only = "mc" entry; a figure just past the limit there still fails."""
    big, small = order
    res = views()
    res["post"] = {"tt": fig(), big: fig(step_max=1.9, n_steps=8), small: fig(step_max=1.5, n_steps=0)}
    for c in CORNERS:
        res["post"].setdefault(c, fig(step_max=1.4, n_steps=0))
    entries = [e for e in MC_ONLY if e["row"] == "fine_step"]
    _, failures = gate(res, [])
    assert [x.split(":")[0] for x in failures] == ["fine_step"] and f"post/{big}=" in failures[0]
    assert gate(res, entries) == ([f"fine_step (post): {ROWS['fine_step']['spec']} -- short"], [])
    res["post"][big]["fine_step"] = (1.2, 2.002)
    _, failures = gate(res, entries)
    assert len(failures) == 1 and failures[0].startswith("fine_step: misses") and f"post/{big}=1.200-2.002" in failures[0]


def _spec_with_mc_entries(tmp_path):
    """A copy of the spec with MC_ONLY appended as [[open]] entries, loaded."""
    text = spec.SPEC.read_text() + "".join(
        f'\n[[open]]\nrow = "{e["row"]}"\nview = "{e["view"]}"\nonly = "{e["only"]}"\nreason = "{e["reason"]}"\n'
        for e in MC_ONLY)
    p = tmp_path / "dco.toml"
    p.write_text(text)
    return spec.load(p)


def test_loaded_only_mc_entries_hold_the_short_monte_carlo(tmp_path):
    """The loader keeps only = "mc"; with the spec's own entries beside them, a post view that runs the
    short Monte Carlo and neither pushing nor phase noise stands open, not failed."""
    sp = _spec_with_mc_entries(tmp_path)
    assert [e for e in sp["open"] if e.get("only")] == MC_ONLY
    res = views({("post", "tt"): dict(n_steps=8, n_off=8, n_on=0)})
    for c in CORNERS:
        for rid in ("pushing", "phase_noise"):
            res["post"][c].pop(rid)
    open_lines, failures = checker.gate(checker.evaluate(sp, res, full=True), sp["open"])
    assert failures == []
    assert sorted(x.split(" ")[0] for x in open_lines) == \
        ["amplitude", "core_current", "fine_step", "phase_noise", "pushing"]
    res["post"]["tt"]["amplitude"] = 299.7
    _, failures = checker.gate(checker.evaluate(sp, res, full=True), sp["open"])
    assert [x.split(":")[0] for x in failures] == ["amplitude"] and "post/tt=299.7" in failures[0]


def test_listed_monte_carlo_that_is_run_in_full_comes_off():
    _, failures = gate(views(), MC_ONLY)
    assert sorted(x.split("/")[0] for x in failures if "met now, take it off" in x) == \
        ["amplitude", "core_current", "fine_step"]


def test_a_case_ignores_the_list():
    """measured_only: a listed row that a known-bad copy misses fails it."""
    res = views()
    res["post"]["tt"]["amplitude"] = 250.0
    verdicts = checker.evaluate(SP, res)
    _, failures = checker.gate(verdicts, [dict(row="amplitude", view="post", reason="x")], measured_only=True)
    assert any(x.startswith("amplitude: misses") for x in failures)


@pytest.mark.parametrize("rid", ["pushing", "phase_noise", "vce_peak"])
def test_stretch_row_not_measured_fails_unless_listed(rid):
    res = views()
    del res["post"]["tt"][rid]
    _, failures = gate(res)
    assert failures == [f"{rid}: not measured: {ROWS[rid]['spec']} at post/tt=not measured"]
    open_lines, failures = gate(res, [dict(row=rid, view="post", reason="x")])
    assert failures == [] and open_lines[0].startswith(f"{rid} (post)")
    _, failures = gate(views(), [dict(row=rid, view="post", reason="x")])
    assert failures == [f"{rid}/post: measured now, take it off the open-figures list"]


def test_area_is_a_post_layout_row_only():
    v = next(x for x in checker.evaluate(SP, views()) if x["row"]["id"] == "area")
    assert {c["view"] for c in v["cells"]} == {"post"}


def test_the_list_holds_what_the_brief_asks_and_is_not_built():
    """Lab 6, the flash TDC and its checks (unit delay, DNL from a transistor-level ramp, the Verilog-A
    DTC and loop model), its faults and spec table, and the second coarse band."""
    items = spec.load_unbuilt()
    text = " | ".join(f"{u['kind']}: {u['what']}" for u in items)
    for want in ("lab: Lab 6", "block: tdc: the flash TDC", "check: tdc: unit delay", "check: tdc: bin-width DNL",
                 "check: tdc: behavioural DTC and loop model in Verilog-A", "fault: tdc:", "row: tdc:",
                 "block: dco_core second coarse band"):
        assert want in text, want
    assert all(u["reason"].strip() for u in items)


def test_the_spec_lists_the_cells_not_measured_today():
    """Post-layout pushing and phase noise (run on the schematic only) stand on the list, and nothing
    else."""
    got = [(e["row"], e.get("view"), e.get("only")) for e in SP["open"]]
    assert sorted(got) == [("phase_noise", "post", None), ("pushing", "post", None)]


@pytest.mark.parametrize("text,msg", [
    ('[[item]]\nkind = "lab"\nwhat = "x"\n', "fields"),
    ('[[item]]\nkind = "wish"\nwhat = "x"\nreason = "y"\n', "kind 'wish'"),
    ('[[item]]\nkind = "lab"\nwhat = "x"\nreason = " "\n', "empty"),
    ('[[item]\n', "not valid TOML"),
])
def test_malformed_unbuilt_list_is_refused_in_one_line(tmp_path, text, msg):
    p = tmp_path / "unbuilt.toml"
    p.write_text(text)
    with pytest.raises(spec.SpecError) as err:
        spec.load_unbuilt(p)
    assert msg in str(err.value) and "\n" not in str(err.value)
    with pytest.raises(spec.SpecError, match="no list"):
        spec.load_unbuilt(tmp_path / "none.toml")


@pytest.mark.parametrize("edit,msg", [
    (("mc = { samples = 40, corners = [\"tt\", \"largest_step\"] }", "mc = { samples = 40, corners = [\"warm\"] }"),
     "malformed mc"),
    (("mc = { samples = 40, corners = [\"tt\", \"largest_step\"] }", "mc = { samples = 1, corners = [\"tt\"] }"),
     "malformed mc"),
    (('views = ["post"]', 'views = ["drawn"]'), "views"),
    (('row = "pushing"\nview = "post"', 'row = "pushing"\nview = "post"\nonly = "most"'), "only = 'most'"),
])
def test_malformed_row_fields_are_refused(tmp_path, edit, msg):
    text = spec.SPEC.read_text()
    assert edit[0] in text
    p = tmp_path / "dco.toml"
    p.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(spec.SpecError) as err:
        spec.load(p)
    assert msg in str(err.value)


def _report(met=True, failures=()):
    return dict(cell="dco_core", open=[], failures=list(failures),
                verdicts=[dict(row="amplitude", kind="binding", met=met), dict(row="area", kind="stretch", met=None)])


def test_release_verdict():
    """Met with the list holding entries: exit 0, no release; a binding row not met or a failure: NOT MET."""
    met, lines, text = flow.release([_report()])
    assert met and len(lines) == len(spec.load_unbuilt()) and "no release" in text and "every binding row met" in text
    for r in (_report(met=False), _report(failures=["drc: the layout misses its sign-off check"])):
        met, _, text = flow.release([copy.deepcopy(r)])
        assert not met and "NOT MET" in text
    r = _report()
    r["open"] = ["fine_step (post): x -- y"]
    assert flow.release([r])[1][0] == "dco_core: fine_step (post): x -- y"


def test_a_short_monte_carlo_is_no_failed_check():
    """The reference's failed checks (which a planted fault must fail and the reference must not) leave
    out a cell whose figure meets the limit with its Monte Carlo short; a figure past it stays failed."""
    res = views({("post", "tt"): dict(n_steps=8, n_off=8, n_on=0)})
    verdicts = checker.evaluate(SP, res, full=True)
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == []
    res["post"]["tt"]["amplitude"] = 299.0
    verdicts = checker.evaluate(SP, res, full=True)
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == ["amplitude"]


def test_a_view_the_row_does_not_name_is_judged():
    """A row without views is judged in every view a run has (the devices view of a planted fault too);
    area, a post-layout row, only there."""
    res = {"devices": {"fast": fig()}}
    res["devices"]["fast"]["coverage"] = {"31": (1.81, 1.87)}
    verdicts = checker.evaluate(SP, res)
    cov = next(v for v in verdicts if v["row"]["id"] == "coverage")
    assert [(c["view"], c["corner"], c["met"]) for c in cov["cells"]] == \
        [("devices", "tt", None), ("devices", "slow", None), ("devices", "fast", False),
         ("devices", "slow_lv", None), ("devices", "fast_hv", None)]
    assert flow.failed_checks(dict(drc=None, lvs=None), verdicts) == ["coverage"]
    area = next(v for v in verdicts if v["row"]["id"] == "area")
    assert area["cells"] == []
