"""The labs' checkers grade: each lab's reference passes every check, its student start fails, and each
known-bad submission (tests/cases/labN/*.py, MUST_FAIL) fails the check it names; Lab 5's planted layout
faults (tests/cases/lab5/*.patch, MUST_FAIL line) are applied to copies of the reference layout script
and graded the same way, through the Lab 5 checker. Bad input is refused in one line.

A known-bad case its check misses stays in, listed: it carries MISSED = "one-line reason" (a patch: a
'MISSED: reason' line) beside MUST_FAIL. Its check passing fails nothing, and is written to
build/labs/listed_misses.txt (one line a case, emptied as the first known-bad case is judged); its check
catching it fails the test: 'caught now: drop MISSED'."""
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
MISSES = ROOT / "build" / "labs" / "listed_misses.txt"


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


def labs_read(items, module):
    """The labs whose grades the selected tests of module read: a test's lab parameter; every lab for a
    test that reads the grades without one (so `-k lab1` grades Lab 1 alone)."""
    labs = set()
    for item in items:
        if getattr(item, "module", None) is module and "graded" in getattr(item, "fixturenames", ()):
            lab = item.callspec.params.get("lab") if hasattr(item, "callspec") else None
            labs |= {lab} if lab else set(LABS)
    return labs


@pytest.fixture(scope="module")
def graded(request):
    """{(lab, submission): grade(lab, submission)} of every submission of the labs the selected tests
    read, graded in parallel."""
    labs = labs_read(request.session.items, request.module)
    subs = [s for s in submissions() if s[0] in labs]
    with ThreadPoolExecutor(max_workers=benches.cores()) as pool:
        return dict(zip(subs, pool.map(lambda s: grade(*s), subs)))


def case_value(path, name):
    """A known-bad case's constant name, read without importing it (a patch: its 'NAME: ...' line, the
    text after the colon); None when it has none."""
    if path.suffix == ".patch":
        line = next((ln for ln in path.read_text().splitlines() if ln.startswith(f"{name}:")), None)
        return None if line is None else line.split(":", 1)[1].strip()
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == name for t in node.targets):
            return ast.literal_eval(node.value)
    return None


def must_fail(path):
    """The MUST_FAIL list of a known-bad submission (a patch: its 'MUST_FAIL: check ...' line)."""
    value = case_value(path, "MUST_FAIL")
    if path.suffix == ".patch":
        assert value, f"{path.name}: no MUST_FAIL line"
        return value.split()
    assert value, f"{path.name}: no MUST_FAIL"
    return value


def missed(path):
    """The one-line reason a listed miss carries (MISSED), or None for a case its checks must catch."""
    reason = case_value(path, "MISSED")
    assert reason is None or (isinstance(reason, str) and reason.strip() and "\n" not in reason), \
        f"{path.name}: MISSED must be a one-line reason, not {reason!r}"
    return reason


def judge_case(name, must, checks, ref, reason=None):
    """A known-bad case graded: (failure line or None, listed-miss line or None). must: the checks it
    names; checks, ref: {check: 'passed'|'failed'} of the case and of the reference; reason: its MISSED.
    The reference must pass each named check. Without a reason every named check must fail; with one, a
    named check that ran and passed is the listed miss (one that did not run is no miss: the grading
    broke), every one failing is 'caught now: drop MISSED'."""
    bad_ref = [c for c in must if ref.get(c) != "passed"]
    if bad_ref:
        return f"the reference fails {', '.join(bad_ref)} too", None
    passed = [c for c in must if checks.get(c) != "failed"]
    if reason is None:
        return (f"{name}: {', '.join(passed)} not caught ({checks})" if passed else None), None
    if not passed:
        return f"{name}: caught now: drop MISSED", None
    unrun = [c for c in passed if c not in checks]
    if unrun:
        return f"{name}: {', '.join(unrun)} not graded ({checks})", None
    return None, f"{name}: {', '.join(passed)} {'passes' if len(passed) == 1 else 'pass'} it (listed miss: {reason})"


@pytest.fixture(scope="module")
def listed_misses():
    """build/labs/listed_misses.txt, emptied for this run; write(line) adds one."""
    MISSES.parent.mkdir(parents=True, exist_ok=True)
    MISSES.write_text("")

    def write(line):
        with MISSES.open("a") as fh:
            fh.write(line + "\n")
    return write


@pytest.mark.parametrize("lab", LABS, ids=lambda lab: f"lab{lab}")
def test_reference_passes(graded, lab):
    code, checks, out = graded[(lab, LABS[lab] / "reference.py")]
    assert code == 0 and checks and all(v == "passed" for v in checks.values()), out[-3000:]


@pytest.mark.parametrize("lab", LABS, ids=lambda lab: f"lab{lab}")
def test_student_start_fails(graded, lab):
    code, checks, out = graded[(lab, LABS[lab] / "student.py")]
    must = START_FAILS.get(lab, list(checks))
    assert code != 0 and checks and all(checks.get(c) == "failed" for c in must), out[-3000:]


@pytest.mark.parametrize("lab,path", [s for s in submissions() if s[1].parent.parent == CASES],
                         ids=lambda x: x.stem if isinstance(x, Path) else f"lab{x}")
def test_known_bad_fails_its_check(graded, listed_misses, lab, path):
    code, checks, out = graded[(lab, path)]
    ref = graded[(lab, LABS[lab] / "reference.py")][1]
    reason = missed(path)
    assert reason or code != 0, out[-3000:]
    bad, miss = judge_case(path.name, must_fail(path), checks, ref, reason)
    assert bad is None, bad
    if miss:
        listed_misses(f"lab{lab} {miss}")


@pytest.mark.parametrize("lab", LABS, ids=lambda lab: f"lab{lab}")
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


# ---- the listed misses (no simulation: judge_case on made-up grades, MISSED read from case files) ---------

REF = {"loop_gain": "passed", "uicm_fit": "passed"}


@pytest.mark.parametrize("reason", [None, "gm Rp at f0 is 4.6 % off, inside 40 %"], ids=["checked", "listed"])
def test_listed_miss_caught_or_not(reason):
    """A case whose check fails passes, or (MISSED) fails 'caught now: drop MISSED'; a case whose check
    passes fails naming it, or (MISSED) passes with the listed-miss line naming the check and reason."""
    caught = {"loop_gain": "failed"}
    bad, miss = judge_case("rp_at_f0.py", ["loop_gain"], caught, REF, reason)
    assert miss is None and bad == (None if reason is None else "rp_at_f0.py: caught now: drop MISSED")
    passed = {"loop_gain": "passed"}
    bad, miss = judge_case("rp_at_f0.py", ["loop_gain"], passed, REF, reason)
    if reason is None:
        assert miss is None and bad.startswith("rp_at_f0.py: loop_gain not caught")
    else:
        assert bad is None and miss == f"rp_at_f0.py: loop_gain passes it (listed miss: {reason})"


@pytest.mark.parametrize("order", [["loop_gain", "uicm_fit"], ["uicm_fit", "loop_gain"]])
def test_listed_miss_two_checks_in_either_order(order):
    """Caught only when every named check fails, whichever is named first; a check not graded at all
    (missing from the grades) is not caught, and for a listed miss no miss either: the grading broke."""
    for checks in ({"loop_gain": "failed", "uicm_fit": "passed"}, {"uicm_fit": "failed", "loop_gain": "passed"}):
        left = [c for c in order if checks.get(c) != "failed"]
        bad, miss = judge_case("x.py", order, checks, REF, "why")
        assert bad is None and miss == f"x.py: {left[0]} passes it (listed miss: why)"
        bad, miss = judge_case("x.py", order, checks, REF)
        assert miss is None and bad.startswith(f"x.py: {left[0]} not caught")
    both = {"loop_gain": "passed", "uicm_fit": "passed"}
    assert judge_case("x.py", order, both, REF, "why") == (None, f"x.py: {', '.join(order)} pass it (listed miss: why)")
    for reason, line in ((None, "x.py: loop_gain not caught"), ("why", "x.py: loop_gain not graded")):
        bad, miss = judge_case("x.py", order, {"uicm_fit": "failed"}, REF, reason)
        assert miss is None and bad.startswith(line)
    bad, _ = judge_case("x.py", order, {"loop_gain": "failed", "uicm_fit": "failed"}, REF, "why")
    assert bad == "x.py: caught now: drop MISSED"


@pytest.mark.parametrize("reason", [None, "why"], ids=["checked", "listed"])
def test_listed_miss_reference_must_pass(reason):
    bad, miss = judge_case("x.py", ["loop_gain"], {"loop_gain": "passed"}, {"loop_gain": "failed"}, reason)
    assert bad == "the reference fails loop_gain too" and miss is None


def test_missed_read_from_a_case_file(tmp_path):
    """MISSED beside MUST_FAIL (a .py case: a constant; a patch: a line), None without it; a reason on two
    lines or empty is refused."""
    case = tmp_path / "case.py"
    case.write_text('"""Known-bad."""\nMUST_FAIL = ["loop_gain"]\nMISSED = "Rp at f0: 4.6 % off, inside 40 %"\n')
    assert must_fail(case) == ["loop_gain"] and missed(case) == "Rp at f0: 4.6 % off, inside 40 %"
    case.write_text('MUST_FAIL = ["loop_gain"]\n')
    assert missed(case) is None
    patch = tmp_path / "case.patch"
    patch.write_text("DELIBERATE TEST BUG: x\nMUST_FAIL: drc lvs\nMISSED: the deck does not see it\n--- a\n")
    assert must_fail(patch) == ["drc", "lvs"] and missed(patch) == "the deck does not see it"
    patch.write_text("DELIBERATE TEST BUG: x\nMUST_FAIL: drc\n--- a\n")
    assert missed(patch) is None
    for bad in ('MISSED = "a\\nb"\n', 'MISSED = ""\n', 'MISSED = ["a"]\n'):
        case.write_text('MUST_FAIL = ["loop_gain"]\n' + bad)
        with pytest.raises(AssertionError, match="one-line reason"):
            missed(case)


def test_every_case_names_its_checks_and_misses_in_one_line():
    """Every known-bad case in tests/cases/lab1..lab5 has a MUST_FAIL, and a MISSED, where it has one, on one
    line."""
    for lab, path in submissions():
        if path.parent.parent == CASES:
            assert must_fail(path), path.name
            missed(path)


class Item:
    """A selected test as labs_read sees it."""
    def __init__(self, module, lab=None, fixtures=("graded",)):
        self.module, self.fixturenames = module, list(fixtures)
        if lab:
            self.callspec = type("Spec", (), {"params": {"lab": lab}})()


def test_grades_only_the_labs_selected():
    """Lab 1 and Lab 3's tests alone grade Lab 1 and 3; a test reading the grades without a lab grades all;
    tests that read none, or of another module, grade nothing."""
    here = sys.modules[__name__]
    assert labs_read([Item(here, 1), Item(here, 3), Item(here, 3)], here) == {1, 3}
    assert labs_read([Item(here, 1), Item(here)], here) == set(LABS)
    assert labs_read([Item(here, 5, ("tmp_path",)), Item(sys, 2)], here) == set()
