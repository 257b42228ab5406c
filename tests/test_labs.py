"""The labs' checkers grade: each lab's reference passes every check, its student start fails, and each
known-bad submission (tests/cases/labN/*.py, MUST_FAIL) fails the check it names; Lab 5's planted layout
faults (tests/cases/lab5/*.patch, MUST_FAIL line) are applied to copies of the reference layout script
and graded the same way, through the Lab 5 checker. Bad input is refused in one line."""
import ast
import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dotank import benches, flow, signoff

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
    out += [(5, p) for p in sorted((CASES / "lab5").glob("*.patch"))]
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
    sub = path
    if path.suffix == ".patch":         # a planted fault: a patched copy of the reference is the submission
        sub = flow.patched_copy(path, ROOT / "build" / "labs" / f"lab{lab}_patched" / f"{path.stem}.py")
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(LABS[lab] / "checker.py"),
                           "--submission", str(sub), f"--junitxml={xml}", *select], cwd=ROOT, capture_output=True,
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
    """The MUST_FAIL list of a known-bad submission, read without importing it (a patch: its
    'MUST_FAIL: check ...' line)."""
    if path.suffix == ".patch":
        line = next((ln for ln in path.read_text().splitlines() if ln.startswith("MUST_FAIL:")), None)
        assert line and line.split()[1:], f"{path.name}: no MUST_FAIL line"
        return line.split()[1:]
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


def failure_lines(lab, path):
    """{check: its failure line} from the junit report of grade(lab, path)."""
    root = ET.parse(OUT / f"lab{lab}_{path.stem}.xml").getroot()
    return {tc.get("name").removeprefix("test_"): ch.text or "" for tc in root.iter("testcase") for ch in tc
            if ch.tag in ("failure", "error")}


# Lab 5's known-bad scripts that draw nothing, and what their failure line says
NO_LAYOUT = {"typo_name": "raised NameError: name 'unwried' is not defined (", "no_gds": "wrote no GDS"}


@pytest.mark.parametrize("name", NO_LAYOUT)
def test_broken_layout_named(name):
    """A layout script that raises or writes no GDS fails every check that needs the layout with one
    line, the script's own error, and nothing runs after the layout (no DRC, no LVS)."""
    path = CASES / "lab5" / f"{name}.py"
    code, checks, out = grade(5, path)
    lines = failure_lines(5, path)
    want = f"layout: the script {name}.py {NO_LAYOUT[name]}"
    assert code != 0 and "Traceback" not in out, out[-3000:]
    for check in must_fail(path):
        assert lines.get(check, "").startswith(want) and "\n" not in lines[check], (check, lines.get(check), out[-3000:])
    assert not any((ROOT / "build" / "labs" / "lab5" / name / d).exists() for d in ("drc", "lvs", "netlist"))


@pytest.mark.parametrize("lab,pex", [(1, False), (5, True)])
def test_check_lab_makefile_makes_the_venvs(lab, pex):
    """make check-lab sets up what the lab needs: .venv for every lab, .venv-pex (the extraction's) for
    Lab 5 too. make -n -B prints the rule's commands, runs none."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}  # not a sub-make of make test
    proc = subprocess.run(["make", "--no-print-directory", "-n", "-B", "check-lab", f"LAB={lab}",
                           f"SUBMISSION={LABS[lab] / 'reference.py'}"], cwd=ROOT, capture_output=True, text=True, env=env)
    lines = proc.stdout.splitlines()
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert any(ln.endswith("-m venv .venv") for ln in lines), proc.stdout
    assert any(ln.endswith("-m venv .venv-pex") for ln in lines) == pex, proc.stdout
    assert lines[-1].endswith(f"--submission {LABS[lab] / 'reference.py'}"), proc.stdout


# ---- what the planted layout faults fail on, in detail (their runs: build/labs/lab5/<fault>/) -------------

def lab5_run(name):
    return ROOT / "build" / "labs" / "lab5" / name


def extracted(folder):
    """Device lines of a kit LVS run's layout netlist."""
    ext = next(Path(folder).glob("*_extracted.cir"))
    return [ln for ln in ext.read_text().splitlines() if ln[:1] and ln[:1] in "MmRrCcQqDd"]


def test_layout_only_size_miss_is_one_property(graded):
    """wide_mirror fails LVS on one device size alone: its layout netlist holds the reference layout's
    devices on the same named nets, one W differs (the schematic is unchanged). Devices are compared
    without their instance names and anonymous net names, which the extraction numbers in no fixed order."""
    def devices(folder):
        out = collections.Counter()
        for ln in extracted(folder):
            tok = ln.split()[1:]
            out[" ".join("*" if t.startswith(("$", "\\$")) else t for t in tok)] += 1
        return out
    ref, bad = devices(ROOT / "build" / "ref" / "lvs"), devices(lab5_run("wide_mirror") / "lvs")
    gone, new = list((ref - bad).elements()), list((bad - ref).elements())
    assert sum(ref.values()) == sum(bad.values()) and len(gone) == len(new) == 1, (gone, new)
    a, b = gone[0].split(), new[0].split()
    size = ("W=", "AS=", "AD=", "PS=", "PD=")          # the width and the diffusion areas that follow it
    assert [t for t in a if not t.startswith(size)] == [t for t in b if not t.startswith(size)], (a, b)
    assert {t for t in a + b if t.startswith("W=")} == {"W=4u", "W=4.5u"}


def test_swapped_plates_is_one_cap_turned(graded):
    """swapped_cap_plates fails LVS on one cap's terminal order alone: the layout netlist holds the
    reference's devices and sizes, and one more bank cap with P on its bottom plate (second terminal)."""
    def caps(folder):
        lines = [ln.split() for ln in extracted(folder)]
        sizes = sorted(" ".join([[x for x in t if "=" not in x][-1]] + [x for x in t if "=" in x]) for t in lines)
        return sizes, sum(1 for t in lines if "cap_cmim" in t and t[2] == "P")
    (ref, ref_turned), (bad, bad_turned) = caps(ROOT / "build" / "ref" / "lvs"), caps(lab5_run("swapped_cap_plates") / "lvs")
    assert ref == bad and ref_turned == 1 and bad_turned == 2


def drc_rules(name):
    return dict(signoff.count_lyrdb(next((lab5_run(name) / "drc").glob("*_full.lyrdb"))))


def test_spacing_cut_is_caught_by_rule(graded):
    """cut_tm1_m5_spacing: the kit deck finds exactly the two planted spacing violations."""
    assert drc_rules("cut_tm1_m5_spacing") == {"TM1.b": 1, "M5.b": 1}


def test_antenna_violation_is_caught(graded):
    """no_antenna_diode: DRC fails on the antenna rules alone (Ant.b on F_0's gate line)."""
    rules = drc_rules("no_antenna_diode")
    assert rules and all(r.startswith("Ant.b_") for r in rules), rules


def test_every_patch_says_it_is_a_test_bug():
    """Each planted fault's first line says it is a deliberate test bug; each names its checks."""
    for p in sorted(CASES.rglob("*.patch")):
        assert p.read_text().startswith("DELIBERATE TEST BUG"), p.name


def test_no_fault_switch_in_the_product():
    """No planted-fault switch in the layout, the engine or the labs: the faults live in tests/cases."""
    proc = subprocess.run(["git", "grep", "-n", "-I", "-E", r"\bfault\s*==?|\bFAULTS\b|-rd fault", "--",
                           "layout", "dotank", "labs"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 1 and proc.stdout == "", proc.stdout
