"""The committed datasheets are the ones the flow measures: each figure of datasheet/<cell>.md lies
within the run-to-run tolerance of this run's (build/<case>/datasheet.md). `make all` publishes them."""
import re

import pytest

from dotank import flow

TOL = 2e-3          # relative; the schematic figures repeat to the digit, extraction is pinned to one thread
NUM = re.compile(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?")


def table(text):
    out = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) == 11 and cells[0] not in ("row", "---"):
            out[(cells[0], cells[5], cells[6])] = (cells[7], cells[10])
    return out


FORM_TOL = 0.03    # the Monte Carlo's figures: make all runs 40 samples, CI's short form 8 at tt
FORM_TOL_ON = 0.06  # amplitude and current at tt: the short form's Monte Carlo runs the fine bank off only, so
                    # its figure there is the fine-on nominal; the published one the fine-on samples' mean
                    # - 3 sigma (amplitude 529.7 against 507.9 mV on the schematic, 4.3 %; make all on
                    # 0b91a15 against the short form on e8431d0)
MC_ROWS = ("fine_step", "core_current", "amplitude")


def form_tol(row, view, corner):
    """The tolerance between the published long form and CI's short form of a figure: FORM_TOL for a row
    that takes its Monte Carlo (at tt, or any corner for the fine step, whose Monte Carlo runs at the
    largest-step corner too), FORM_TOL_ON for amplitude and current at tt, in either view; TOL otherwise."""
    if row in ("amplitude", "core_current") and corner == "tt":
        return FORM_TOL_ON
    return FORM_TOL if row in MC_ROWS and (corner == "tt" or row == "fine_step") else TOL


def same(a, b, tol=None):
    tol = TOL if tol is None else tol
    na, nb = NUM.findall(a), NUM.findall(b)
    if len(na) != len(nb) or NUM.sub("#", a) != NUM.sub("#", b):
        return False
    return all(abs(float(x) - float(y)) <= tol * max(abs(float(x)), abs(float(y)), 1e-9) for x, y in zip(na, nb))


def test_committed_datasheet_matches_the_run(reports):
    """The published datasheet (make all: every corner) holds each cell of this run (CI's short form:
    tt and the supply extremes) with the same verdict and the figure within TOL (form_tol for the
    post-layout Monte Carlo's cells)."""
    case = "ref"
    cell = reports[case]["cell"]
    committed = table((flow.DATASHEETS / f"{cell}.md").read_text())
    run = table((flow.BUILD / case / "datasheet.md").read_text())
    want = {k for k in committed if k[2] in reports[case]["corners"]}
    assert want == run.keys(), "rows differ: run `make all` and commit datasheet/"
    bad = [(k, committed[k], run[k]) for k in run
           if committed[k][1] != run[k][1] or not same(committed[k][0], run[k][0], form_tol(*k))]
    assert not bad, f"datasheet/{cell}.md differs from this run (make all publishes it): {bad[:4]}"


@pytest.mark.parametrize("what", ["layout", "tuning", "startup"])
def test_committed_pictures(what):
    """The datasheet shows the layout, the tuning curves and the start-up: small PNGs beside it, committed."""
    png = flow.DATASHEETS / f"dco_core_{what}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 300_000
    assert f"(dco_core_{what}.png)" in (flow.DATASHEETS / "dco_core.md").read_text()


def test_run_made_the_plots(reports):
    for what in ("tuning", "startup"):
        png = flow.BUILD / "ref" / f"dco_core_{what}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 300_000


def test_table_reader():
    row = "| amplitude | binding | 300 mV peak or more | 300.0 | mV | pre | tt | 380.1 | 80.1 | 27 % | yes |"
    assert table(row) == {("amplitude", "pre", "tt"): ("380.1", "yes")}
    assert same("380.1", "380.2") and not same("380.1", "382") and not same("c15:1.7800-1.8700", "c14:1.7800-1.8700")


def test_published_monte_carlo_is_the_rows():
    """The published datasheet (make all, the long form) holds the rows' Monte Carlo in both views: the
    fine steps of 40 samples x 63 steps at tt and at the view's corner with the largest step, and
    amplitude and core current of 40 samples at tt with the fine bank off and on (the gate of make all
    holds each row to it; CI's short form runs 8)."""
    text = (flow.DATASHEETS / "dco_core.md").read_text()
    for view in ("pre", "post"):
        steps = re.findall(rf"- {view}/(\w+): fine-step Monte Carlo, (\d+) samples x 63 steps", text)
        assert len(steps) == 2 and "tt" in dict(steps) and all(n == "40" for _, n in steps), (view, steps)
        for code in ("off", "on"):
            assert f"- {view}/tt: Monte Carlo at the code in use with the fine bank {code}, 40 samples:" in text