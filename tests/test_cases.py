"""Planted faults (tests/cases): each known-bad submission must fail the checks it names, checks the
reference of its block passes. Malformed case files are refused in one line."""
from pathlib import Path

import pytest

from dotank import flow

CASES = Path(__file__).parent / "cases"
REF_OF = {block: ref["name"] for block, ref in flow.REFS.items()}


@pytest.mark.parametrize("path", sorted(CASES.glob("*.toml")) + sorted((CASES / "lab5").glob("*.toml")),
                         ids=lambda p: p.stem)
def test_fault_is_caught(reports, path):
    case = flow.load_case(path)
    failed = reports[case["name"]]["failed"]
    ref_failed = reports[REF_OF[case["block"]]]["failed"]
    for check in case["must_fail"]:
        assert check not in ref_failed, f"the reference fails {check} too; the case proves nothing"
        assert check in failed, f"{case['name']}: {check} not caught (failed: {failed})"


@pytest.mark.parametrize("path", sorted((CASES / "bad_case").glob("*.toml")), ids=lambda p: p.stem)
def test_malformed_case_refused(path):
    with pytest.raises(flow.CaseError) as err:
        flow.load_case(path)
    assert "\n" not in str(err.value) and path.name in str(err.value)


def test_missing_case_named():
    with pytest.raises(flow.CaseError, match="no file"):
        flow.load_case(CASES / "no_such_case.toml")


def test_tail_case_is_half_the_reference(tmp_path):
    """The planted mis-size stays what the brief names: the reference tail at about half width, the same
    fingers (its patch on a fresh netlist keeps ng // 2 of the tail's fingers, nothing else)."""
    from dotank import gen
    net = gen.write(tmp_path)
    ref = net.read_text().splitlines()
    flow.apply_patch(CASES / "tail_half_width.patch", net)
    bad = net.read_text().splitlines()
    diff = [(a.split(), b.split()) for a, b in zip(ref, bad) if a != b]
    t = flow.BLOCKS["dco_core"]["tail"]
    assert len(ref) == len(bad) and len(diff) == 1
    (a, b), = diff
    w = {x.split("=")[0]: float(x.split("=")[1].strip("'")) for x in a[1:]}
    w2 = {x.split("=")[0]: float(x.split("=")[1].strip("'")) for x in b[1:]}
    assert w == dict(w=t["w"], l=t["l"], ng=t["ng"], m=1)
    assert w2 == pytest.approx(dict(w, w=t["w"] / t["ng"] * (t["ng"] // 2), ng=t["ng"] // 2))


def test_vss_trunk_cut_is_caught_in_metal(reports):
    """cut_vss_trunk: VSS falls apart into two metal nets, the cut-off one holding substrate ties, which
    LVS joins through the substrate (it matches); the supply-net check names it. The extraction stops on
    the same split (terminals off VSS's resistor network) and every post-layout row misses with that
    reason, the flow does not crash."""
    r = reports["cut_vss_trunk"]
    vss = r["supply"]["VSS"]
    assert vss["nets"] == 2 and 0 < vss["ties_off"] < vss["ties"]
    assert r["lvs"]["match"]
    assert "not on the resistor network of its net VSS" in r["pex_error"]
    assert set(r["views"]["post"]) == {"tt"} and r["pex_error"] in r["views"]["post"]["tt"]["failed"]
    rows = [x for x in r["failures"] if not x.startswith("supply:")]
    assert len(rows) == 6 and all("post/tt=not measured (RuntimeError: extraction failed: " in x for x in rows)


def test_patch_that_does_not_apply_is_refused(tmp_path):
    """A planted fault's patch that no longer applies to the file it names stops the case with one line;
    the case never runs unpatched, and the target is left as it was."""
    target = tmp_path / "dco_core.spice"
    target.write_text("* not the generated netlist\n")
    with pytest.raises(flow.CaseError, match="slow_start.patch does not apply") as err:
        flow.apply_patch(CASES / "slow_start.patch", target)
    assert "\n" not in str(err.value) and target.read_text() == "* not the generated netlist\n"
