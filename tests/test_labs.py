"""The labs' checkers grade: each lab's reference passes every check, its student start fails, and each
known-bad submission (tests/cases/labN/*.py, MUST_FAIL) fails the check it names. Bad input is refused
in one line."""
import ast
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dotank import benches

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LABS = {1: ROOT / "labs" / "lab1_bias", 2: ROOT / "labs" / "lab2_tank", 3: ROOT / "labs" / "lab3_banks",
        4: ROOT / "labs" / "lab4_benches", 5: ROOT / "labs" / "lab5_layout"}
# the checks a student start is graded on in CI (Lab 5's start fails LVS and the supply check, which reads
# the LVS run; its DRC, a full deck run, and its post rows, which wait on it, are left to the student:
# `make check-lab LAB=5` runs them all)
START_FAILS = {5: ["lvs", "supply"]}
OUT = ROOT / "build" / "labs" / "junit"


def submissions():
    out = []
    for lab, d in LABS.items():
        out += [(lab, d / "reference.py"), (lab, d / "student.py")]
        out += [(lab, p) for p in sorted((CASES / f"lab{lab}").glob("*.py"))]
    return out


def only(lab, path):
    """The checks a known-bad submission or a student start is graded on in CI: the ones it must fail
    (a case runs only what its checks need); a reference is graded on every check."""
    if path.parent.parent == CASES:
        return must_fail(path)
    return START_FAILS.get(lab) if path.name == "student.py" else None


def grade(lab, path):
    """Run the lab's checker on a submission: (exit code, {check: 'passed'|'failed'}, output)."""
    OUT.mkdir(parents=True, exist_ok=True)
    xml = OUT / f"lab{lab}_{path.stem}.xml"
    xml.unlink(missing_ok=True)
    checks = only(lab, path)
    select = ["-k", " or ".join(checks)] if checks else []
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(LABS[lab] / "checker.py"),
                           "--submission", str(path), f"--junitxml={xml}", *select], cwd=ROOT, capture_output=True,
                          text=True)
    checks = {}
    if xml.is_file():
        for tc in ET.parse(xml).getroot().iter("testcase"):
            name = tc.get("name").split("[")[0].removeprefix("test_")
            bad = any(ch.tag in ("failure", "error") for ch in tc)
            checks[name] = "failed" if bad or checks.get(name) == "failed" else "passed"
    return proc.returncode, checks, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def graded():
    subs = submissions()
    with ThreadPoolExecutor(max_workers=benches.cores()) as pool:
        return dict(zip(subs, pool.map(lambda s: grade(*s), subs)))


def must_fail(path):
    """The MUST_FAIL list of a known-bad submission, read without importing it."""
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "MUST_FAIL" for t in node.targets):
            return ast.literal_eval(node.value)
    raise AssertionError(f"{path.name}: no MUST_FAIL")


@pytest.mark.parametrize("lab", LABS)
def test_reference_passes(graded, lab):
    code, checks, out = graded[(lab, LABS[lab] / "reference.py")]
    assert code == 0 and checks and all(v == "passed" for v in checks.values()), out[-3000:]


@pytest.mark.parametrize("lab", LABS)
def test_student_start_fails(graded, lab):
    code, checks, out = graded[(lab, LABS[lab] / "student.py")]
    must = START_FAILS.get(lab, list(checks))
    assert code != 0 and checks and all(checks.get(c) == "failed" for c in must), out[-3000:]


@pytest.mark.parametrize("lab,path", [s for s in submissions() if s[1].parent.parent == CASES],
                         ids=lambda x: x.stem if isinstance(x, Path) else f"lab{x}")
def test_known_bad_fails_its_check(graded, lab, path):
    code, checks, out = graded[(lab, path)]
    ref = graded[(lab, LABS[lab] / "reference.py")][1]
    assert code != 0, out[-3000:]
    for check in must_fail(path):
        assert ref.get(check) == "passed", f"the reference fails {check} too"
        assert checks.get(check) == "failed", f"{path.name}: {check} not caught ({checks})"


@pytest.mark.parametrize("lab", LABS)
def test_missing_submission_named(tmp_path, lab):
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(LABS[lab] / "checker.py"),
                           "--submission", str(tmp_path / "nothere.py")], cwd=ROOT, capture_output=True, text=True)
    lines = (proc.stdout + proc.stderr).strip().splitlines()
    assert proc.returncode != 0 and lines == [f"ERROR: submission: no file {tmp_path / 'nothere.py'}"]


def test_broken_submission_named(tmp_path):
    bad = tmp_path / "broken.py"
    bad.write_text("def size_tail(p:\n")
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(LABS[1] / "checker.py"),
                           "--submission", str(bad)], cwd=ROOT, capture_output=True, text=True)
    lines = (proc.stdout + proc.stderr).strip().splitlines()
    assert proc.returncode != 0 and len(lines) == 1 and f"submission {bad}: SyntaxError" in lines[0]
    assert bad.read_text() == "def size_tail(p:\n"           # the student's file is left as written


def test_check_lab_refuses_unknown_lab():
    proc = subprocess.run(["make", "-s", "check-lab", "LAB=9", "SUBMISSION=labs/lab1_bias/student.py"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "no lab '9'" in proc.stdout + proc.stderr
