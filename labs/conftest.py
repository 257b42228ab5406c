"""The labs' checkers (pytest): a submission is a Python file with the functions of the lab's student.py.

  make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
  .venv/bin/python -m pytest labs/lab1_bias/checker.py --submission PATH

Each test of a checker is one named check; the summary at the end shows the submission's figures
beside the limits. Runs go to build/labs/lab<N>/<submission name>/ (nothing the student wrote is touched).
"""
import contextlib
import importlib.util
import math
import shutil
import sys
import time
from numbers import Real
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


@pytest.fixture(scope="module")
def progress(request):
    """say(what): one line '[<lab> mm:ss] what runs' on the terminal as a step starts, live while pytest
    captures the checks' output (as `make all` prints its steps); the clock starts at the first step."""
    plugins = request.config.pluginmanager
    capman, tr = plugins.get_plugin("capturemanager"), plugins.get_plugin("terminalreporter")
    lab, t0 = request.module.LAB, time.monotonic()

    def say(what):
        m, s = divmod(int(time.monotonic() - t0), 60)
        line = f"[{lab} {m:02d}:{s:02d}] {what}"
        with capman.global_and_fixture_disabled() if capman else contextlib.nullcontext():
            if tr:
                tr.ensure_newline()
                if tr._tw.width_of_current_line:        # after the checks' dots: a line of its own
                    tr.write("\n")
                tr.write_line(line)
                tr.flush()
            else:
                print(line, file=sys.__stderr__, flush=True)
    return say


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


# ---- judgements shared by the checkers (plain functions: tests/test_lab_checks.py holds them) -------

def finite(x):
    """True for a finite real number (a bool is none, nor is NaN or inf)."""
    return isinstance(x, Real) and not isinstance(x, bool) and math.isfinite(x)


def shown(x, n=60):
    """A submission's answer as a failure line shows it: its repr, cut to n characters."""
    s = repr(x)
    return s if len(s) <= n else s[:n - 3] + "..."


def not_number(name, x):
    """One line naming the function and what it returned when x is no finite number, else None."""
    return None if finite(x) else f"{name} returned {shown(x)}, not a finite number"


def not_fields(name, x, keys, shape):
    """One line naming the function and what it returned when x is no dict holding a finite number at
    each key (shape: what it must return), else None."""
    if not isinstance(x, dict):
        return f"{name} returned {shown(x)}, not {shape}"
    for k in keys:
        if k not in x:
            return f"{name} returned no {k}: {shown(x)}, not {shape}"
        if not finite(x[k]):
            return f"{name} returned {k}={shown(x[k])}, not a finite number"
    return None


def number(name, x, where=""):
    """x as a float; anything else fails the check in one line (not_number, and where it was asked)."""
    bad = not_number(name, x)
    if bad:
        pytest.fail(bad + (f" ({where})" if where else ""), pytrace=False)
    return float(x)


def fields(name, x, keys, shape):
    """x when it is a dict with a finite number at each key; else the check fails in one line."""
    bad = not_fields(name, x, keys, shape)
    if bad:
        pytest.fail(bad, pytrace=False)
    return x


def rel(a, b):
    """a / b - 1; NaN when either is no finite number or b is 0 (a miss wherever it is judged)."""
    if not finite(a) or not finite(b) or b == 0:
        return math.nan
    return a / b - 1


def within(err, tol):
    """|err| <= tol; a NaN or missing error never is."""
    return finite(err) and abs(err) <= tol


def pct(err):
    """A relative error as a failure line gives it: '+1.23 %', or 'no number' for NaN."""
    return f"{100 * err:+.2f} %" if finite(err) else "no number"


def val(x, scale=1.0, unit=""):
    """A figure in a failure line: x / scale with its unit, or what it is when it is no finite number."""
    if finite(x):
        return f"{x / scale:.6g}{' ' + unit if unit else ''}"
    return "not measured" if x is None else shown(x)


def off(what, got, want, err, tol, scale=1.0, unit=""):
    """None when |err| <= tol; else one line: what, got against want, by how much, the tolerance. A NaN
    err (a value that is no finite number) is a miss."""
    if within(err, tol):
        return None
    return f"{what}: {val(got, scale, unit)} against {val(want, scale, unit)}, {pct(err)} (tolerance {100 * tol:g} %)"


def past_limit(what, value, lim, side, scale=1.0, unit="", limit="the limit"):
    """None when value meets the limit (side 'min': value >= lim, 'max': value <= lim); else one line:
    what, the value, the limit (named limit), by how much. A NaN or missing value misses."""
    if finite(value) and (value >= lim if side == "min" else value <= lim):
        return None
    if not finite(value):
        return f"{what} {val(value)} ({limit} {val(lim, scale, unit)})"
    word = "under" if side == "min" else "over"
    return (f"{what} {val(value, scale, unit)} {word} {limit} {val(lim, scale, unit)} by "
            f"{val(abs(value - lim), scale, unit)}")


def worst(errs):
    """(item, error) of {item: error} with the largest |error|, a NaN or missing error the worst of all
    (Python's max keeps a first NaN and drops a later one); (None, nan) when there is none."""
    if not errs:
        return None, math.nan
    return max(errs.items(), key=lambda kv: abs(kv[1]) if finite(kv[1]) else math.inf)


def least(values):
    """The smallest of values; NaN when any is no finite number or there is none (min drops a later NaN)."""
    values = list(values)
    return min(values) if values and all(map(finite, values)) else math.nan


def greatest(values):
    """The largest of values; NaN when any is no finite number or there is none."""
    values = list(values)
    return max(values) if values and all(map(finite, values)) else math.nan


def listed(items, n=4):
    """Up to n items of a list for a failure line, and how many more."""
    items = list(items)
    return ", ".join(map(str, items[:n])) + (f" and {len(items) - n} more" if len(items) > n else "")


def verdict(lines):
    """The check fails in one line with the misses given (None for each term met); passes without any."""
    bad = [ln for ln in lines if ln]
    if bad:
        pytest.fail("; ".join(bad), pytrace=False)


def note(line):
    """A line for the summary."""
    LINES.append(line)


def pytest_terminal_summary(terminalreporter):
    if LINES:
        terminalreporter.write_sep("=", "submission figures")
        for ln in LINES:
            terminalreporter.write_line(ln)
