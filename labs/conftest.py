"""The labs' checkers (pytest): a submission is a Python file with the functions of the lab's student.py.

  make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
  .venv/bin/python -m pytest labs/lab1_bias/checker.py --submission PATH

Each test of a checker is one named check; the summary at the end shows the submission's figures
beside the limits. Runs go to build/labs/lab<N>/<submission name>/ (nothing the student wrote is touched).
"""
import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

from labs import sim

LINES = []


def pytest_addoption(parser):
    parser.addoption("--submission", default=None, help="path of the submission to grade (a .py file)")


def load(path):
    """The submission as a module; a missing or broken file is one line naming the problem."""
    p = Path(path)
    if not p.is_file():
        raise pytest.UsageError(f"submission: no file {p}")
    if p.suffix != ".py":
        raise pytest.UsageError(f"submission: {p} is not a Python file")
    name = f"submission_{p.stem}"
    spec = importlib.util.spec_from_file_location(name, p)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    sys.dont_write_bytecode = True              # no __pycache__ beside the student's file
    try:
        spec.loader.exec_module(mod)
    except Exception as err:          # noqa: BLE001 - any error in the student's file is reported as one line
        raise pytest.UsageError(f"submission {p}: {type(err).__name__}: {str(err).splitlines()[0] if str(err) else ''}")
    return mod


def pytest_configure(config):
    """Load the submission before any check runs: bad input stops the checker with one line. A layout
    submission (Lab 5: a KLayout script, run by klayout itself) is only read and compiled here."""
    path = config.getoption("--submission")
    if not path:
        raise pytest.UsageError("checker: give the submission: --submission PATH (make check-lab SUBMISSION=PATH)")
    if any("lab5_layout" in str(a) for a in config.args):
        config.submission = compiled(path)
    else:
        config.submission = load(path)


def compiled(path):
    """A script submission's path, once it compiles; a missing or broken file is one line."""
    p = Path(path)
    if not p.is_file():
        raise pytest.UsageError(f"submission: no file {p}")
    try:
        compile(p.read_text(), str(p), "exec")
    except SyntaxError as err:
        raise pytest.UsageError(f"submission {p}: SyntaxError: {err.msg} (line {err.lineno})")
    return p.resolve()


@pytest.fixture(scope="session")
def sub(request):
    return request.config.submission


@pytest.fixture(scope="module")
def rundir(request, sub):
    """build/labs/<lab>/<submission name>: one folder per checker run (the checker module's LAB), emptied
    first (it holds only what the checker wrote)."""
    d = sim.BUILD / request.module.LAB / Path(request.config.getoption("--submission")).stem
    if d.is_dir():
        shutil.rmtree(d)
    return d


def need(sub, *names):
    """The submission's functions by name; a missing one fails the check that needs it."""
    missing = [n for n in names if not callable(getattr(sub, n, None))]
    if missing:
        pytest.fail(f"submission has no function {', '.join(missing)}", pytrace=False)
    return [getattr(sub, n) for n in names]


def call(fn, *args):
    """Call a submission function; a TODO left (NotImplementedError) or a crash fails the check in one line."""
    try:
        return fn(*args)
    except NotImplementedError as err:
        pytest.fail(f"{fn.__name__}: not done yet ({err})", pytrace=False)
    except Exception as err:          # noqa: BLE001
        pytest.fail(f"{fn.__name__}: {type(err).__name__}: {err}", pytrace=False)


class Problem(str):
    """A fixture's failure, carried to every check that needs it (so each fails, named, not 'error')."""


def settle(fn, *args):
    """fn(*args), or the Problem that failed it (a submission's TODO, crash or bad answer)."""
    if any(isinstance(a, Problem) for a in args):
        return next(a for a in args if isinstance(a, Problem))
    try:
        return fn(*args)
    except pytest.fail.Exception as err:
        return Problem(str(err))
    except Exception as err:          # noqa: BLE001 - a run the submission broke fails the checks that need it
        return Problem(f"{type(err).__name__}: {err}")


def answer(sub, name, args, check):
    """The submission's name(*args), held by check (one line naming what is wrong, or None); or the
    Problem that stopped it."""
    def get():
        fn, = need(sub, name)
        value = call(fn, *args)
        bad = check(value)
        if bad:
            pytest.fail(f"{name}: {bad}", pytrace=False)
        return value
    return settle(get)


def ok(value):
    """The value, or the check fails with the Problem's line."""
    if isinstance(value, Problem):
        pytest.fail(value, pytrace=False)
    return value


def note(line):
    """A line for the summary."""
    LINES.append(line)


def pytest_terminal_summary(terminalreporter):
    if LINES:
        terminalreporter.write_sep("=", "submission figures")
        for ln in LINES:
            terminalreporter.write_line(ln)
