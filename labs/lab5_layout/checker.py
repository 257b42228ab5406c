"""Lab 5 checker: the layout of dco_core and its sign-off.

  make check-lab LAB=5 SUBMISSION=labs/lab5_layout/student.py

The submission is a KLayout Python script (like layout/dco_core.py, the reference). The checker draws it
(klayout -zz -r SUBMISSION -rd out=GDS), runs the kit's DRC (every table and the antenna rules, no
density), the kit's LVS against dco_core's schematic, the supply-net check (each supply one net in metal
alone), and, once those pass, R and C extraction and the post-layout benches: each binding row at every
corner. A layout identical to the reference's (build/ref, from `make all` or the tests) takes the
reference's results instead of running them again. Each step prints '[lab5 mm:ss] what runs' as it
starts. Extraction runs in the second venv, .venv-pex (`make venv`; `make check-lab LAB=5` makes it).
"""
import json
import math

import pytest

from dotank import checker, core, design, flow, gen, layoutflow, spec, supplynet
from labs.conftest import finite, listed, note, ok, settle, shown, verdict

LAB = "lab5"
CELL = design.CORE["name"]
SP = spec.load()
BINDING = [r["id"] for r in SP["rows"] if r["kind"] == "binding"]
REF = flow.BUILD / "ref"


def identical(a, b):
    """True when two GDS files hold the same geometry (klayout's LayoutDiff)."""
    import klayout.db as kdb
    if not b.is_file():
        return False
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(str(a))
    lb.read(str(b))
    return kdb.LayoutDiff().compare(la, lb, kdb.LayoutDiff.Silent)


def post_cells(row, views, corners=None):
    """[(corner, value, met)] of one binding row at each of its corners (of corners, the run's, where
    given), from the post-layout figures ({corner: figures}); a corner, run or figure not measured (None,
    or a string saying why) is a miss."""
    rid, cells = row["id"], []
    for c in row["corners"]:
        if corners is not None and c not in corners:
            continue
        fig = views.get(c) or {}
        value = f"run failed: {fig['failed']}" if "failed" in fig else fig.get(rid)
        if isinstance(value, list):
            value = tuple(value) if rid == "fine_step" else value
        if rid == "coverage" and isinstance(value, dict):
            value = {k: tuple(v) for k, v in value.items()}
        met = value is not None and not isinstance(value, str) and checker.judge(row, value)[0]
        cells.append((c, value, met))
    return cells


def shown_post(value):
    """A post-layout figure as the lines give it; a string is why it was not measured."""
    return f"not measured ({value})" if isinstance(value, str) else checker.fmt(value)


def post_miss(row, cells):
    """One line naming the corners a binding row misses at, with the figure there and the row; None when
    it is met at every corner."""
    bad = [f"{c} {shown_post(v)}" for c, v, m in cells if not m]
    return f"post {row['id']} misses at {', '.join(bad)} (row: {row['spec']})" if bad else None


def flat(text):
    """A text on one line (its whitespace runs one space)."""
    return " ".join(str(text).split())


def drc_miss(d, n=4):
    """One line: the DRC's count and its first n rules, most violations first, and where its report is;
    None when the count is 0."""
    if d.get("count") == 0:
        return None
    if not finite(d.get("count")):
        return f"DRC: no violation count ({shown(d.get('count'))})"
    rules = sorted((d.get("by_rule") or {}).items(), key=lambda kv: -kv[1])
    return (f"DRC: {d.get('count')} violations" + (": " + listed((f"{k} {v}" for k, v in rules), n) if rules else "")
            + (f" (report in {d['rundir']})" if d.get("rundir") else ""))


def lvs_miss(v):
    """One line: LVS's verdict and its notes, and where the kit's report is; None on a match."""
    if v.get("match"):
        return None
    notes = "; ".join(flat(x) for x in v.get("notes") or [])
    return (f"LVS: {flat(v.get('verdict'))}" + (f"; {notes}" if notes else "")
            + (f" (the kit's report: {v['rundir']}, open its .lvsdb in KLayout)" if v.get("rundir") else ""))


def supply_one_ok(v):
    """One supply's figures pass flow's rule (flow.supply_ok holds both supplies to the same rule)."""
    return flow.supply_ok(dict.fromkeys(("VSS", "VDD"), v))


def supply_miss(sup):
    """One line naming each supply that fails the check with its figures (flow.supply_text), and each
    not measured; None when both pass."""
    if flow.supply_ok(sup):
        return None
    bad = [f"{k}: not measured" for k in ("VDD", "VSS") if k not in sup]
    bad += [flat(flow.supply_text(k, v)) for k, v in sup.items() if not supply_one_ok(v)]
    return ("supply nets: " + "; ".join(bad) + " (each supply: 1 metal net, no tie contact or device terminal "
            "off it, LVS's layout and schematic terminals alike)")


# what each sign-off step runs, as its progress line names it
STEPS = {"drc": "DRC: the kit's run_drc.py (every table, the antenna rules, no density)",
         "lvs": f"LVS: the kit's run_lvs.py (deep) against {CELL}'s schematic",
         "supply": "supply nets: each supply one net in metal alone"}


def drawn(sub, gds):
    """The submission drawn into gds; a script that raises or writes no GDS fails in one line: layoutflow's,
    with the script's own error."""
    try:
        return layoutflow.layout(gds, CELL, script=sub)
    except RuntimeError as err:
        pytest.fail(str(err).strip().splitlines()[0] if str(err).strip() else "layout: klayout failed", pytrace=False)


def pex_venv():
    """The extraction's venv; when it is missing the post rows fail in one line naming it and its command."""
    venv = layoutflow.PEX_PY.parents[1]
    if not layoutflow.PEX_PY.is_file():
        pytest.fail(f"extraction: no venv {venv} (klayout-pex, Python 3.12): make it with `make venv`",
                    pytrace=False)


@pytest.fixture(scope="module")
def gds(sub, rundir, progress):
    progress(f"layout: klayout -zz -r {sub.name}")
    return settle(drawn, sub, rundir / "layout" / f"{CELL}.gds")


@pytest.fixture(scope="module")
def reference(gds, progress):
    """The reference's report where the submission draws the reference's geometry, else None."""
    if isinstance(gds, str) or not (REF / "report.json").is_file():
        return None
    if not identical(gds, REF / "layout" / f"{CELL}.gds"):
        return None
    progress(f"the layout is the reference's geometry: its results come from {REF}")
    return json.loads((REF / "report.json").read_text())


def checked(kind, gds, reference, rundir, progress, *after):
    """One sign-off check of the layout (the reference's result for the reference's geometry); after: the
    checks whose runs it reads (their problem is its own)."""
    def run(gds, *_):
        if reference:
            progress(f"{STEPS[kind].split(':')[0]}: the reference's result")
            return reference[kind]
        progress(STEPS[kind])
        if kind == "drc":
            return layoutflow.drc(gds, rundir / "drc", CELL)
        if kind == "lvs":
            return layoutflow.lvs(gds, gen.write(rundir / "netlist").with_suffix(".cdl"), rundir / "lvs", CELL)
        return supplynet.check(gds, CELL, rundir / "lvs" / f"{CELL}.lvsdb")      # reads the LVS run's database
    return settle(run, gds, *after)


@pytest.fixture(scope="module")
def drc(gds, reference, rundir, progress):
    return checked("drc", gds, reference, rundir, progress)


@pytest.fixture(scope="module")
def lvs(gds, reference, rundir, progress):
    return checked("lvs", gds, reference, rundir, progress)


@pytest.fixture(scope="module")
def supply(gds, reference, rundir, progress, lvs):
    return checked("supply", gds, reference, rundir, progress, lvs)


@pytest.fixture(scope="module")
def signoff(drc, lvs, supply):
    return settle(lambda d, v, s: dict(drc=d, lvs=v, supply=s), drc, lvs, supply)


@pytest.fixture(scope="module")
def post(signoff, reference, gds, rundir, progress):
    def run(s, gds):
        failing = [name for name, miss in (("DRC", drc_miss(s["drc"])), ("LVS", lvs_miss(s["lvs"])),
                                           ("the supply-net check", supply_miss(s["supply"] or {}))) if miss]
        if failing:
            pytest.fail(f"post-layout rows not run: the layout fails {' and '.join(failing)}", pytrace=False)
        if reference:
            progress(f"post-layout rows: the reference's figures (its corners: {', '.join(reference['corners'])})")
            return dict(views=reference["views"]["post"], corners=reference["corners"])
        pex_venv()
        progress("extraction: klayout-pex 2.5D RC (dotank/pex.py in .venv-pex)")
        rc = layoutflow.pex(gds, rundir / "pex", CELL)
        progress(f"post-layout benches at {', '.join(SP['corners'])} on the extracted netlist")
        sims = core.run(rc, design.CORE, SP["corners"], rundir / "sim_post", step=False, log=progress,
                        guess=core.SHIFT_GUESS_POST)
        lim = spec.limit(next(r for r in SP["rows"] if r["id"] == "amplitude"))
        return dict(views={c: checker.figures(s_, design.CORE, lim) for c, s_ in sims.items()}, corners=list(SP["corners"]))
    return settle(run, signoff, gds)


def test_drc(drc):
    """The kit's DRC (every FEOL and BEOL table, the antenna rules, no density): no violation."""
    d = ok(drc)
    note(f"DRC: {d['count']} violations" + (": " + ", ".join(f"{k} {v}" for k, v in d["by_rule"].items())
                                            if d["count"] else "") + (f" (report in {d['rundir']})" if d.get("rundir") else ""))
    verdict([drc_miss(d)])


def test_lvs(lvs):
    """The kit's LVS (deep) against dco_core's schematic: the netlists match, no own cell as a black box."""
    v = ok(lvs)
    note(f"LVS: {v['verdict']}" + (f"; {'; '.join(v['notes'])}" if v.get("notes") else "")
         + ("" if v["match"] else f" (the kit's report: {v.get('rundir', '')}, open its .lvsdb in KLayout)"))
    verdict([lvs_miss(v)])


def test_supply(supply):
    """Each supply is one net in metal alone (no substrate) holding its device terminals as LVS extracts
    them (and, VSS, every substrate tie), with the schematic's device terminals on it."""
    s = ok(supply)
    note("supply nets: " + "; ".join(flow.supply_text(k, v) for k, v in (s or {}).items()))
    verdict([supply_miss(s or {})])


@pytest.mark.parametrize("rid", BINDING)
def test_post_row(post, rid):
    """Each binding row after R and C extraction, at every corner (a layout identical to the reference's:
    at the corners its run holds)."""
    p = ok(post)
    row = next(r for r in SP["rows"] if r["id"] == rid)
    cells = post_cells(row, p["views"], p["corners"])
    note(f"post {rid}: " + ", ".join(f"{c} {shown_post(v)}{'' if m else ' MISS'}" for c, v, m in cells)
         + f" (row: {row['spec']})")
    verdict([post_miss(row, cells)])
