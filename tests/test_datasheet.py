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


def same(a, b):
    na, nb = NUM.findall(a), NUM.findall(b)
    if len(na) != len(nb) or NUM.sub("#", a) != NUM.sub("#", b):
        return False
    return all(abs(float(x) - float(y)) <= TOL * max(abs(float(x)), abs(float(y)), 1e-9) for x, y in zip(na, nb))


def test_committed_datasheet_matches_the_run(reports):
    case = "ref"
    cell = reports[case]["cell"]
    committed = table((flow.DATASHEETS / f"{cell}.md").read_text())
    run = table((flow.BUILD / case / "datasheet.md").read_text())
    assert committed.keys() == run.keys(), "rows differ: run `make all` and commit datasheet/"
    bad = [(k, committed[k], run[k]) for k in run if committed[k][1] != run[k][1] or not same(committed[k][0], run[k][0])]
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
