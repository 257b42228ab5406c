"""Shared fixtures: the kit (or 'nokit'), the references and the planted-fault cases, run once."""
import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dotank import flow, kit, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
# the flow's cases: the schematic ones here, the planted layout faults as Lab 5's known-bad cases
CASE_FILES = sorted(CASES.glob("*.toml")) + sorted((CASES / "lab5").glob("*.toml"))


@pytest.fixture(scope="session")
def kit_root():
    try:
        return kit.kit_root()
    except kit.NoKit as err:
        pytest.fail(str(err), pytrace=False)


@pytest.fixture(scope="session")
def reports(kit_root, request):
    """Run the reference (dco_core through every step) and every case in tests/cases at once, each in its
    own build folder; their ngspice runs share one pool sized from the cores this process may use."""
    jobs = [("ref", dict(flow.REF_SHORT))] + [(p.stem, flow.load_case(p)) for p in CASE_FILES]
    capman = request.config.pluginmanager.get_plugin("capturemanager")
    lock = threading.Lock()

    def progress(line, flush=True):          # one line per step, live in the CI log (past pytest's capture)
        with lock, capman.global_and_fixture_disabled():
            print(line, flush=True)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(flow.run_case, case, flow.BUILD, progress) for name, case in jobs}
        return {name: f.result() for name, f in futures.items()}


def pytest_sessionstart(session):
    session.config.started = time.time()


def pytest_collection_finish(session):
    """The project's tests ran (not a lab checker grading a submission, which loads this file too)."""
    here = Path(__file__).parent
    session.config.project_tests = any(here in Path(item.path).parents for item in session.items)


def pytest_terminal_summary(terminalreporter, config):
    """CI prints the open-figures list on every run: the spec's [[open]] entries (rows not yet met or not
    measured), then what the brief asks for that is not built (specs/unbuilt.toml); and the labs' listed
    misses (known-bad submissions that a check does not catch yet)."""
    tr = terminalreporter
    if not getattr(config, "project_tests", False):
        return
    tr.write_sep("=", "open-figures list (no release while it holds an entry)")
    entries = spec.load()["open"]
    unbuilt = spec.load_unbuilt()
    ref = flow.BUILD / "ref" / "report.json"
    measured = json.loads(ref.read_text())["open"] if ref.is_file() else None
    for e in entries:
        tr.write_line(f"OPEN {e['row']}{' (' + e['view'] + ')' if e.get('view') else ''}: {e['reason']}")
    for u in unbuilt:
        tr.write_line(f"OPEN {u['kind']}: {u['what']} -- {u['reason']}")
    tr.write_line(f"{len(entries) + len(unbuilt)} open entries ({len(entries)} of the spec table, {len(unbuilt)} not built)"
                  + ("" if measured is None else f"; the reference run of this session finds {len(measured)} of the "
                     "spec table's still open") + ": no release")
    misses = ROOT / "build" / "labs" / "listed_misses.txt"
    if misses.is_file() and misses.stat().st_mtime >= config.started and misses.read_text().strip():
        tr.write_sep("=", "listed misses (known-bad submissions a check does not catch yet)")
        for line in misses.read_text().splitlines():
            tr.write_line(line)
