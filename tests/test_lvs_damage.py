"""LVS alone fails two damaged copies of the reference, and passes a change inside the deck's stated tolerance.

From a reference layout and CDL drawn here, copies are damaged and run through the kit's LVS (strict ports):
(a) the IREF mirror Mmref 5 nm (one grid step) off the schematic: W wider in the layout, L longer in the
    CDL (the kit compares MOS W and L exactly); the wider layout stays DRC clean;
(b) nets C_4 and C_0 swapped in the CDL body, the .SUBCKT line kept (16 switches against one);
and, inside the deck's 1 % tolerance on a diode's A and P, Dbf_0.da scaled by +0.5 % (match) and +1.5 %
(mismatch). Every LVS verdict is read from the kit's logs, and the supply-net check passes each run. The
undamaged copies match (the control). About a minute on 2 cores.
"""
import os
import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from dotank import design, flow, gen, layoutflow, signoff, supplynet

CELL = design.CORE["name"]
STEP = 5                      # nm: one grid step of the kit (the layout's database unit is 1 nm)
ACTIV, GATPOLY = (1, 0), (5, 0)
MREF = "Mmref"                # the IREF mirror: sg13_lv_nmos W=4u L=1u ng=1
MREF_GATE = (1000, 4000)      # its one gate in the layout, L x W in nm
DIODE = "Dbf_0.da"            # a dantenna (EnDiode: A and P compared within 1 %)


# ---- deliberate damages (each writes a damaged copy; the reference stays as drawn) -------------------

def widen_mref(gds, out):
    # deliberate damage for the test: Mmref's Activ 5 nm wider (W 4 -> 4.005 um) where its gate runs into the gate bar
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = mref_cell(ly)
    insts = [i.child_inst() for i in cell.each_parent_inst()]
    assert len(insts) == 1, f"{cell.name} is placed {len(insts)} times"
    inst, poly, gate = insts[0], region(ly, cell, GATPOLY).bbox(), gates(ly, cell).bbox()
    end = kdb.Region(kdb.Box(poly.left, poly.top, poly.right, poly.top + 1)).transformed(inst.trans)
    assert not region(ly, inst.parent_cell, GATPOLY).interacting(end).is_empty(), "no gate bar over the gate's top"
    static = ly.cell(ly.convert_cell_to_static(cell.cell_index()))     # no PCell context: read as drawn here
    static.name = "mref_damaged"
    activ = [s for s in static.shapes(ly.layer(*ACTIV)).each() if s.is_box() and s.box.top == gate.top]
    assert len(activ) == 1, f"{len(activ)} Activ shapes reach the gate's top end"
    b = activ[0].box
    activ[0].box = kdb.Box(b.left, b.bottom, b.right, b.top + STEP)
    inst.cell_index = static.cell_index()
    ly.delete_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def lengthen_mref(cdl, out):
    # deliberate damage for the test: Mmref's L 5 nm longer in the CDL
    return edited(cdl, out, MREF, dict(L=lambda v: v + STEP * 1e-9))


def swap_c4_c0(cdl, out):
    # deliberate damage for the test: nets C_4 and C_0 swapped in the body, the .SUBCKT line kept
    swap = {"C_4": "C_0", "C_0": "C_4"}
    lines = cdl.read_text().splitlines(True)
    body = [k for k, ln in enumerate(lines) if ln[:1].isalpha()]          # device lines only
    n4, n0 = (sum(lines[k].split().count(n) for k in body) for n in ("C_4", "C_0"))
    assert n4 and n0 and n4 != n0, f"C_4 on {n4} terminals, C_0 on {n0}: the swap would change nothing"
    for k in body:
        lines[k] = " ".join(swap.get(t, t) for t in lines[k].split()) + "\n"
    out.write_text("".join(lines))
    return out


def scale_diode(cdl, out, k):
    # deliberate change for the test: Dbf_0.da's A and P times k
    return edited(cdl, out, DIODE, dict(A=lambda v: v * k, P=lambda v: v * k))


# ---- helpers ---------------------------------------------------------------------------------------

def region(ly, cell, layer):
    return kdb.Region(cell.shapes(ly.layer(*layer)))


def gates(ly, cell):
    return (region(ly, cell, ACTIV) & region(ly, cell, GATPOLY)).merged()


def mref_cell(ly):
    """The one cell whose gates are a single L x W rectangle of MREF_GATE (the mirror's PCell variant)."""
    found = []
    for cell in ly.each_cell():
        gate = gates(ly, cell)
        if gate.count() == 1 and (gate.bbox().width(), gate.bbox().height()) == MREF_GATE:
            found.append(cell)
    assert len(found) == 1, f"{len(found)} cells with one {MREF_GATE} nm gate"
    return found[0]


def edited(cdl, out, device, change):
    """A copy of the CDL with the named device's parameters changed (NAME: function of the value)."""
    lines = cdl.read_text().splitlines(True)
    hits = [k for k, ln in enumerate(lines) if ln.split()[:1] == [device]]
    assert len(hits) == 1, f"{len(hits)} lines for {device} in {cdl}"
    toks = lines[hits[0]].split()
    for i, t in enumerate(toks):
        name, eq, v = t.partition("=")
        if eq and name in change:
            toks[i] = f"{name}={change.pop(name)(float(v)):.9g}"
    assert not change, f"{device} has no parameter {sorted(change)}"
    lines[hits[0]] = " ".join(toks) + "\n"
    out.write_text("".join(lines))
    return out


def unmatched_devices(lvsdb):
    """[(schematic device, layout parameters, schematic parameters)] of the device pairs LVS did not match
    cleanly (from the LVS database's cross-reference)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref, out = lvs.xref(), []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() != kdb.NetlistCrossReference.Match:
                a, b = dp.first(), dp.second()
                out.append((b.expanded_name() if b else None, params(a), params(b)))
    return out


def params(dev):
    return dev and {p.name: dev.parameter(p.name) for p in dev.device_class().parameter_definitions()
                    if p.is_primary}


def renamed_pins(lvsdb):
    """{(layout pin, schematic pin)} that LVS paired under different names."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    pairs = {(p.first().name(), p.second().name()) for cp in xref.each_circuit_pair()
             for p in xref.each_pin_pair(cp) if p.first() and p.second()}
    return {(a, b) for a, b in pairs if a.upper() != b.upper()}


# ---- runs ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(kit_root, tmp_path_factory):
    """{name: future of dict(lvs, lvsdb, supply)} for each (layout, CDL) pair, and 'drc': future of the DRC
    of the damaged layout. One drawn reference; the runs side by side on the cores this process may use.
    A run that cannot finish raises in the test that reads it."""
    d = tmp_path_factory.mktemp("lvs_damage")
    gds = layoutflow.layout(d / "ref" / f"{CELL}.gds", CELL)
    cdl = gen.write(d / "netlist").with_suffix(".cdl")
    dmg = d / "damaged"
    dmg.mkdir()
    wide = widen_mref(gds, dmg / "mref_wide" / f"{CELL}.gds")
    pairs = dict(control=(shutil.copyfile(gds, dmg / f"{CELL}.gds"), shutil.copyfile(cdl, dmg / "control.cdl")),
                 mref_wide_layout=(wide, cdl),
                 mref_long_cdl=(gds, lengthen_mref(cdl, dmg / "mref_long.cdl")),
                 c4_c0_swapped=(gds, swap_c4_c0(cdl, dmg / "c4_c0.cdl")),
                 diode_plus_0p5=(gds, scale_diode(cdl, dmg / "diode_0p5.cdl", 1.005)),
                 diode_plus_1p5=(gds, scale_diode(cdl, dmg / "diode_1p5.cdl", 1.015)))

    def lvs_and_supply(name):
        g, c = pairs[name]
        r = signoff.lvs(g, c, d / f"lvs_{name}", CELL)
        lvsdb = d / f"lvs_{name}" / f"{CELL}.lvsdb"
        return dict(lvs=r, lvsdb=lvsdb, supply=supplynet.check(g, CELL, lvsdb))
    pool = ThreadPoolExecutor(max_workers=min(len(pairs) + 1, len(os.sched_getaffinity(0))))
    out = {"drc": pool.submit(signoff.drc, wide, d / "drc_mref_wide", CELL)}
    out.update({name: pool.submit(lvs_and_supply, name) for name in pairs})
    yield out
    pool.shutdown(wait=True)


def checked(runs, name, verdict):
    """The run's result: LVS gave this verdict (a plain match or mismatch, read from the kit's logs) and the
    supply-net check passed."""
    r = runs[name].result()
    assert r["lvs"]["verdict"] == verdict and r["lvs"]["match"] == (verdict == "match"), r["lvs"]
    assert flow.supply_ok(r["supply"]), r["supply"]
    return r


def test_control_matches(runs):
    r = checked(runs, "control", "match")
    assert unmatched_devices(r["lvsdb"]) == [] and renamed_pins(r["lvsdb"]) == set()


def test_mref_wider_in_layout_fails(runs):
    """W 4.005 um drawn against 4 um in the schematic: the one device LVS pairs but does not match."""
    r = checked(runs, "mref_wide_layout", "mismatch")
    [(name, lay, sch)] = unmatched_devices(r["lvsdb"])
    assert name == MREF[1:].upper() and (lay["W"], lay["L"]) == pytest.approx((4.005, 1.0))
    assert (sch["W"], sch["L"]) == pytest.approx((4.0, 1.0))


def test_mref_wider_layout_is_drc_clean(runs):
    r = runs["drc"].result()
    assert r["count"] == 0, r["by_rule"]


def test_mref_longer_in_cdl_fails(runs):
    r = checked(runs, "mref_long_cdl", "mismatch")
    [(name, lay, sch)] = unmatched_devices(r["lvsdb"])
    assert name == MREF[1:].upper() and (sch["L"], lay["L"]) == pytest.approx((1.005, 1.0))


def test_c4_c0_swapped_fails(runs):
    """The comparer pairs the nets by what they connect (layout C_4 with schematic C_0 and back); the
    deck's strict port check fails the run on the names."""
    r = checked(runs, "c4_c0_swapped", "mismatch")
    assert renamed_pins(r["lvsdb"]) == {("C_4", "C_0"), ("C_0", "C_4")}
    assert unmatched_devices(r["lvsdb"]) == []


def test_diode_within_tolerance_matches(runs):
    """A and P +0.5 %: inside the deck's 1 % for the diode class."""
    r = checked(runs, "diode_plus_0p5", "match")
    assert unmatched_devices(r["lvsdb"]) == []


def test_diode_past_tolerance_fails(runs):
    """A and P +1.5 %: past the deck's 1 %."""
    r = checked(runs, "diode_plus_1p5", "mismatch")
    [(name, lay, sch)] = unmatched_devices(r["lvsdb"])
    assert name == DIODE[1:].upper() and sch["A"] == pytest.approx(lay["A"] * 1.015)
    assert sch["P"] == pytest.approx(lay["P"] * 1.015)
