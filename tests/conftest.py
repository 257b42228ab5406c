"""Shared fixtures: the kit (or 'nokit'), the references and the planted-fault cases, run once."""
import json
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dotank import flow, kit, spec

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
    jobs = [("ref", dict(flow.REF))] + [(p.stem, flow.load_case(p)) for p in CASE_FILES]
    capman = request.config.pluginmanager.get_plugin("capturemanager")
    lock = threading.Lock()

    def progress(line, flush=True):          # one line per step, live in the CI log (past pytest's capture)
        with lock, capman.global_and_fixture_disabled():
            print(line, flush=True)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(flow.run_case, case, flow.BUILD, progress) for name, case in jobs}
        return {name: f.result() for name, f in futures.items()}


def pytest_terminal_summary(terminalreporter):
    """CI prints the open-figures list on every run."""
    tr = terminalreporter
    tr.write_sep("=", "open-figures list (binding rows not yet met; no release while it holds a row)")
    ref = flow.BUILD / "ref" / "report.json"
    entries = spec.load()["open"]
    measured = json.loads(ref.read_text())["open"] if ref.is_file() else None
    for e in entries:
        tr.write_line(f"OPEN {e['row']}{' (' + e['view'] + ')' if e.get('view') else ''}: {e['reason']}")
    tr.write_line(f"{len(entries)} open figure(s)" + ("" if measured is None else
                  f"; the reference run of this session finds {len(measured)} open"))
