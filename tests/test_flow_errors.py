"""A run that cannot finish fails its checks and rows with the reason; the flow never stops on it (a
planted fault that breaks a tool must still be judged)."""
import pytest

from dotank import checker, flow, layoutflow, spec

SP = spec.load()
BINDING = sorted(r["id"] for r in SP["rows"] if r["kind"] == "binding")
CORNERS = {c: SP["corners"][c] for c in ("tt", "fast")}


def report():
    return dict(views={}, drc=None, lvs=None, supply=None)


def test_view_that_cannot_run_misses_every_row(tmp_path):
    """A view whose benches raise (a tuning sweep without its rows) misses every binding row at every
    corner asked, with the reason; no other corner is judged."""
    r, lines = report(), []
    def broken():
        raise RuntimeError("tuning sweep: 189 AC rows for 64 codes in tune_0/tune.txt")
    assert flow.view(r, "pre", broken, {"name": "dco_core"}, CORNERS, 300.0, tmp_path, lines.append) is False
    assert set(r["views"]["pre"]) == {"tt", "fast"}
    verdicts = checker.evaluate(SP, r["views"])
    assert sorted(flow.failed_checks(r, verdicts)) == BINDING
    _, failures = checker.gate(verdicts, [], measured_only=True)
    assert len(failures) == len(BINDING) and all("189 AC rows" in x for x in failures)
    assert any("failed: RuntimeError: tuning sweep" in x for x in lines)


@pytest.mark.parametrize("kind,failed", [("drc", flow.DRC_FAILED), ("lvs", flow.LVS_FAILED)])
def test_signoff_run_that_cannot_finish_fails_its_check(kind, failed):
    def broken():
        raise RuntimeError("DRC produced no *_full.lyrdb (exit 1); see build/x/drc/run_drc.out")
    got = flow.signoff_step(broken, failed)
    assert got["error"].startswith("RuntimeError: DRC produced no") and "\n" not in got["error"]
    r = dict(report(), **{kind: got})
    assert flow.failed_checks(r, checker.evaluate(SP, {})) == [kind]
    assert "MISS" in flow.verdict_table([dict(r, cell="dco_core", case="x", open=[], failed=[kind], verdicts=[])])
    text = flow.signoff_text(dict(r, case="x", cell="dco_core"))
    assert ("DRC (kit deck): FAILED, no result: RuntimeError" if kind == "drc" else "NO MATCH: RuntimeError") in text


def test_layout_that_cannot_be_drawn_fails_every_check_asked(tmp_path, monkeypatch):
    """No layout (the script raised): DRC, LVS and the supply check fail, and the devices and post views
    miss every row, each with the reason."""
    def broken(*a, **k):
        raise RuntimeError("layout: klayout failed for fault=none, see build/x/layout/layout.out")
    monkeypatch.setattr(layoutflow, "layout", broken)
    case = dict(flow.REF, name="x", steps=["layout", "drc", "lvs", "devices", "post"])
    r = report()
    flow.layout_views(case, r, tmp_path / "n.spice", {"name": "dco_core"}, CORNERS, tmp_path, lambda w: None, 300.0)
    failed = flow.failed_checks(r, checker.evaluate(SP, r["views"]))
    assert {"drc", "lvs", "supply"} <= set(failed) and set(BINDING) <= set(failed)
    assert "klayout failed" in r["drc"]["error"] and "klayout failed" in r["views"]["post"]["tt"]["failed"]
