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


def test_tail_case_is_half_the_reference():
    """The planted mis-size stays what the brief names: the reference tail at half width, same fingers."""
    case = flow.load_case(CASES / "tail_half_width.toml")
    tail, ref = case["sizes"]["tail"], flow.BLOCKS[case["block"]]["tail"]
    assert tail["w"] == ref["w"] / 2 and tail["w"] / tail["ng"] == ref["w"] / ref["ng"]


def test_layout_only_size_miss_is_one_property(reports):
    """wide_mirror fails LVS on one device size alone: its layout netlist holds the reference layout's
    devices and nets, one W differs (the schematic is unchanged)."""
    def devices(case):
        ext = next((flow.BUILD / case / "lvs").glob("*_extracted.cir"))
        return sorted(ln for ln in ext.read_text().splitlines() if ln[:1] and ln[:1] in "MmRrCcQq")
    ref, bad = devices("ref"), devices("wide_mirror")
    diff = sorted(set(bad) ^ set(ref))
    assert len(ref) == len(bad) and len(diff) == 2, diff
    assert [d.split()[:5] for d in diff][0] == [d.split()[:5] for d in diff][1]
    assert {w for d in diff for w in d.split() if w.startswith("W=")} == {"W=4u", "W=4.5u"}


def test_spacing_cut_is_caught_by_rule(reports):
    """cut_tm1_m5_spacing: the kit deck finds exactly the two planted spacing violations."""
    assert reports["cut_tm1_m5_spacing"]["drc"]["by_rule"] == {"TM1.b": 1, "M5.b": 1}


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


def test_swapped_plates_is_one_cap_turned(reports):
    """swapped_cap_plates fails LVS on one cap's terminal order alone: the layout netlist holds the
    reference's devices and sizes, and one more bank cap with P on its bottom plate (second terminal)."""
    def caps(case):
        ext = next((flow.BUILD / case / "lvs").glob("*_extracted.cir"))
        lines = [ln.split() for ln in ext.read_text().splitlines() if ln[:1] and ln[:1] in "MmRrCcQqDd"]
        sizes = sorted(" ".join([[x for x in t if "=" not in x][-1]] + [x for x in t if "=" in x]) for t in lines)
        turned = sum(1 for t in lines if "cap_cmim" in t and t[2] == "P")
        return sizes, turned
    (ref, ref_turned), (bad, bad_turned) = caps("ref"), caps("swapped_cap_plates")
    assert ref == bad and ref_turned == 1 and bad_turned == 2


def test_antenna_violation_is_caught(reports):
    """no_antenna_diode: DRC fails on the antenna rules alone (Ant.b on F_0's gate line)."""
    rules = reports["no_antenna_diode"]["drc"]["by_rule"]
    assert rules and all(r.startswith("Ant.b_") for r in rules), rules


def test_patch_that_does_not_apply_is_refused(tmp_path):
    """A planted fault's patch that no longer applies to the file it names stops the case with one line;
    the case never runs unpatched, and the target is left as it was."""
    target = tmp_path / "dco_core.spice"
    target.write_text("* not the generated netlist\n")
    with pytest.raises(flow.CaseError, match="slow_start.patch does not apply") as err:
        flow.apply_patch(CASES / "slow_start.patch", target)
    assert "\n" not in str(err.value) and target.read_text() == "* not the generated netlist\n"
