"""Two runs of the extraction wrapper (dotank/kpex_tiled.py) on one layout give one netlist (issue 17,
item 4).

tests/cases/pex/many_nodes.py draws two TopMetal1 buses over rows of Metal5 plates, one TopVia1 cut (one
node) per plate, with same-net shapes overlapping on a common lower-left corner: KLayout hands such
shapes to kpex in an order that changes from run to run, which moved the wrapper's tiles (before the fix:
16 to 33 of the netlist's 276 lines apart, in about 4 of 10 pairs of runs, as KLayout took one of a few
orders per run). The wrapper runs twice as dotank.pex runs it (pex.kpex_cmd, pex.run), and
a third time with KLayout's neighbour lists reversed before the wrapper sees them (REVERSED: the order
another run may give, so that the check does not rest on KLayout's luck), each in its own folder and
process; kpex's netlist and its reduced netlist must be the same bytes in all three but for the run's
date in kpex's header. A check that cannot run fails in one line.
"""
import re
import subprocess
from pathlib import Path

import pytest

from dotank import kpex_tiled, layoutflow, pex

CASE = Path(__file__).parent / "cases" / "pex" / "many_nodes.py"
CELL = "T"
# the wrapper, with the neighbour lists of kpex's overlap and edge visitors reversed before they reach it
REVERSED = """\
import sys
sys.path.insert(0, {dotank!r})
import kpex_tiled
from klayout_pex.rcx25.c import overlap_extractor as oe, sidewall_and_fringe_extractor as se
wrapper_patch = kpex_tiled.patch


def patch():
    wrapper_patch()
    area = oe.OverlapExtractor.PEXPolygonNeighborhoodVisitor
    edge = se.SidewallAndFringeExtractor.PEXEdgeNeighborhoodVisitor
    neighbors, on_edge = area.neighbors, edge.on_edge
    area.neighbors = lambda self, ly, cell, polygon, nb: neighbors(
        self, ly, cell, polygon, {{k: list(reversed(v)) for k, v in nb.items()}})
    edge.on_edge = lambda self, ly, cell, e, nb: on_edge(
        self, ly, cell, e, [(iv, {{k: list(reversed(v)) for k, v in by.items()}}) for iv, by in nb])


kpex_tiled.patch = patch
sys.exit(kpex_tiled.main(sys.argv[1:]))
"""
DATE = re.compile(rb"^\*\*\*     Date: .*$", re.M)      # kpex's header line with the run's date and time


def fail(msg):
    pytest.fail(msg, pytrace=False)


def netlists(gds, rundir, reversed_order=False):
    """kpex's netlist and reduced netlist (bytes) of one wrapper run in rundir."""
    rundir.mkdir()
    cmd = pex.kpex_cmd(gds, CELL, rundir / "kpex", python=layoutflow.PEX_PY)
    if reversed_order:
        driver = rundir / "kpex_reversed.py"
        driver.write_text(REVERSED.format(dotank=str(Path(pex.__file__).parent)))
        cmd[1] = str(driver)
    try:
        pex.run(cmd, rundir / "kpex.log", rundir)
    except pex.PexError as e:
        fail(f"extraction wrapper: {e}")
    out = []
    for name in (f"{CELL}_k25d_pex_netlist.spice", f"{CELL}_k25d_pex_netlist_reduced.spice"):
        f = rundir / "kpex" / f"{gds.stem}__{CELL}" / name
        if not f.is_file() or f.stat().st_size == 0:
            fail(f"extraction wrapper wrote no {name} in {f.parent}; see {rundir / 'kpex.log'}")
        text = f.read_bytes()
        if len(DATE.findall(text)) != 1:
            fail(f"{f}: no single '***     Date:' header line (kpex's header changed?)")
        out.append((name, DATE.sub(b"***     Date: (the run's)", text)))
    return out


def test_two_runs_give_one_netlist(kit_root, tmp_path):
    if not layoutflow.PEX_PY.is_file():
        fail(f"extraction: no venv {layoutflow.PEX_PY.parents[1]} (klayout-pex, Python 3.12): "
             "make it with `make venv`")
    gds = tmp_path / "many_nodes.gds"
    proc = subprocess.run([str(layoutflow.PEX_PY), str(CASE), str(gds)], capture_output=True, text=True)
    if proc.returncode or not gds.is_file():
        fail(f"{CASE.name} drew no GDS (exit {proc.returncode}): "
             f"{(proc.stderr.strip().splitlines() or ['no output'])[-1]}")
    first = netlists(gds, tmp_path / "run1")
    others = {"a second run": netlists(gds, tmp_path / "run2"),
              "a run with KLayout's neighbour lists reversed":
                  netlists(gds, tmp_path / "run3", reversed_order=True)}

    # the case is one for the tiles: bus A's net has more resistor-network nodes than kpex_tiled.LIMIT
    nodes = set(re.findall(rb"A_L\|A_R\.\$\d+\.\w+", first[0][1]))
    assert len(nodes) > kpex_tiled.LIMIT, f"bus A has {len(nodes)} nodes, not more than {kpex_tiled.LIMIT}"
    for what, other in others.items():
        for (name, a), (_, b) in zip(first, other):
            if a != b:
                la, lb = a.splitlines(), b.splitlines()
                apart = sum(1 for x, y in zip(la, lb) if x != y) + abs(len(la) - len(lb))
                at = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
                fail(f"{name}: {what} {apart} lines apart from the first, first at line {at + 1}: "
                     f"{la[at].decode() if at < len(la) else '(end)'} | "
                     f"{lb[at].decode() if at < len(lb) else '(end)'}")
