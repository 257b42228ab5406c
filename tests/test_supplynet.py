"""The supply-net check (dotank/supplynet.py) on layouts drawn here and their kit LVS runs: the reference
passes it; the VDD trunk cut (label only on the far stub, or on both sides), the VSS trunk cut, a layout
without its VDD label and a missing or garbled LVS database each fail it. About a minute on 2 cores."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from dotank import design, flow, gen, layoutflow, signoff, supplynet

CELL = design.CORE["name"]
FAULTS = ("none", "cut_vdd_trunk", "cut_vdd_trunk_labels", "cut_vss_trunk")
PATCHES = flow.ROOT / "tests" / "cases" / "lab5"


def draw(d, name):
    """The reference layout, or a copy of its script with the planted fault's patch (tests/cases/lab5)."""
    script = None if name == "none" else flow.patched_copy(PATCHES / f"{name}.patch", d / "src" / f"{name}.py")
    return layoutflow.layout(d / name / f"{CELL}.gds", CELL, script)


def relabelled(gds, out, text, new=None):
    """A copy of the layout with every pin text `text` removed, or a pin text `new` put beside each; the
    number of texts found."""
    ly = kdb.Layout()
    ly.read(str(gds))
    n = 0
    for li in ly.layer_indexes():
        shapes = ly.cell(CELL).shapes(li)
        for sh in [s for s in shapes.each() if s.is_text() and s.text_string == text]:
            if new:
                shapes.insert(kdb.Text(new, kdb.Trans(sh.text.x + 500, sh.text.y)))
            else:
                shapes.erase(sh)
            n += 1
    out.parent.mkdir(parents=True)
    ly.write(str(out))
    return n


@pytest.fixture(scope="module")
def runs(kit_root, tmp_path_factory):
    """{name: dict(gds, lvsdb, lvs, supply)}: each fault's layout, the reference without its VDD label
    (no_vdd_label) and with a VSS label beside it (vss_on_vdd), through the kit's LVS, two at a time, then
    the check."""
    d = tmp_path_factory.mktemp("supplynet")
    cdl = gen.write(d / "netlist").with_suffix(".cdl")
    with ThreadPoolExecutor(max_workers=2) as pool:
        gds = dict(zip(FAULTS, pool.map(lambda f: draw(d, f), FAULTS)))
        gds["no_vdd_label"] = d / "no_vdd_label" / f"{CELL}.gds"
        gds["vss_on_vdd"] = d / "vss_on_vdd" / f"{CELL}.gds"
        assert relabelled(gds["none"], gds["no_vdd_label"], "VDD") == 1
        assert relabelled(gds["none"], gds["vss_on_vdd"], "VDD", "VSS") == 1
        lvs = dict(zip(gds, pool.map(lambda n: signoff.lvs(gds[n], cdl, d / f"lvs_{n}", CELL), gds)))
    return {n: dict(gds=g, lvsdb=d / f"lvs_{n}" / f"{CELL}.lvsdb", lvs=lvs[n],
                    supply=supplynet.check(g, CELL, d / f"lvs_{n}" / f"{CELL}.lvsdb")) for n, g in gds.items()}


def test_reference_passes(runs):
    sup = runs["none"]["supply"]
    assert flow.supply_ok(sup), sup
    vss, vdd = sup["VSS"], sup["VDD"]
    assert vss["ties"] > 300 and vss["terms"] > 100 and vss["lvs_terms"] == vss["sch_terms"] > vss["terms"]
    assert vdd["terms"] == vdd["lvs_terms"] == vdd["sch_terms"] == 1         # cdec's top plate


def test_vdd_cut_label_on_stub_fails(runs):
    """The label on the stub alone: VDD is one labelled metal net, but the cap is off it; the LVS layout
    netlist holds no cap_cmim terminal on VDD where the schematic holds one."""
    r = runs["cut_vdd_trunk"]
    vdd = r["supply"]["VDD"]
    assert vdd["nets"] == 1 and vdd["lvs_terms"] == 0 and vdd["sch_terms"] == 1
    assert vdd["differs"] == "cap_cmim.mim_top 0/1"
    assert not flow.supply_ok(r["supply"])
    assert not r["lvs"]["match"]


def test_vdd_cut_labels_both_sides_fails(runs):
    """A label on both sides: LVS matches (the stub holds no device); VDD is two metal nets."""
    r = runs["cut_vdd_trunk_labels"]
    assert r["supply"]["VDD"]["nets"] == 2 and r["supply"]["VDD"]["differs"] == ""
    assert not flow.supply_ok(r["supply"])
    assert r["lvs"]["match"]


def test_vss_cut_still_fails(runs):
    """The VSS trunk cut: LVS matches through the substrate; VSS is two metal nets, with ties and device
    terminals off the labelled one."""
    r = runs["cut_vss_trunk"]
    vss = r["supply"]["VSS"]
    assert vss["nets"] == 2 and 0 < vss["ties_off"] < vss["ties"] and 0 < vss["terms_off"] < vss["terms"]
    assert not flow.supply_ok(r["supply"])
    assert r["lvs"]["match"]


def test_missing_label_fails(runs):
    sup = runs["no_vdd_label"]["supply"]
    why = sup["VDD"]["why"]
    assert "no VDD label" in why and "\n" not in why
    assert not flow.supply_ok(sup)


def test_supplies_shorted_fail(runs):
    """A VSS label on VDD's plate: both supplies fail, each with a one-line reason."""
    sup = runs["vss_on_vdd"]["supply"]
    assert all("labels on one metal net (a short)" in v["why"] for v in sup.values()), sup
    assert not flow.supply_ok(sup)


def garbled(src, dst, how):
    if how == "missing":
        return dst
    if how == "text":
        dst.write_text("not an LVS database\n")
    elif how == "empty":
        dst.write_text("")
    elif how == "cut":                       # the first half of the file
        raw = src.read_bytes()
        dst.write_bytes(raw[:len(raw) // 2])
    elif how == "netlist":                   # the extracted netlist in its place
        shutil.copyfile(src.with_name(f"{CELL}_extracted.cir"), dst)
    elif how == "no_connections":            # every layer connection line taken out
        dst.write_text("".join(ln for ln in src.read_text().splitlines(True) if not ln.startswith(" C(")))
    return dst


@pytest.mark.parametrize("how", ["missing", "text", "empty", "cut", "netlist", "no_connections"])
def test_bad_lvsdb_fails(runs, tmp_path, how):
    r = runs["none"]
    sup = supplynet.check(r["gds"], CELL, garbled(r["lvsdb"], tmp_path / f"{CELL}.lvsdb", how))
    assert set(sup) == {"VSS", "VDD"} and all("\n" not in v["why"] for v in sup.values()), sup
    assert not flow.supply_ok(sup)


def test_unmeasured_forms_fail():
    """supply_ok passes only both supplies measured: never an empty or partial result, a run error or an
    older result without the device terminals."""
    good = dict(nets=1, ties=3, ties_off=0, terms=2, terms_off=0, lvs_terms=4, sch_terms=4, differs="")
    assert flow.supply_ok({"VSS": good, "VDD": good})
    for sup in ({}, {"VSS": good}, {"error": "no layout"}, {"VSS": good, "VDD": dict(why="no VDD label")},
                {"VSS": good, "VDD": dict(nets=1, ties=0, ties_off=0)}):
        assert not flow.supply_ok(sup), sup
        assert all(flow.supply_text(k, v) for k, v in sup.items())        # the datasheet prints each
    assert "not measured" in flow.supply_text("VDD", dict(nets=1, ties=0, ties_off=0))
