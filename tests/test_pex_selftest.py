"""The extraction route held to closed forms of the kit's own coefficients, on small layouts the project
draws (tests/cases/pex/selftest.py): a plate per metal over the substrate (area and perimeter
capacitance), TopMetal1 on Metal5 (overlap capacitance), two lines on Metal5 and on TopMetal1 at the
tank buses' spacing (lateral coupling, at its full coefficient), a Via4 chain (via and sheet
resistance), and a cap_cmim of the kit's PCells (the device as drawn, its Vmim array to TopMetal1 at the
via's resistance per cut, tests/cases/pex/selftest_cmim.py). The coefficients are read from the kit's Magic technology for SG13G2, section "extract"
(its typical values: the first "resist", "contact", "defaultareacap", "defaultperimeter",
"defaultoverlap" and "defaultsidewall" of each layer; capacitances in aF/um2 and aF/um, resistances in
milliohm per square and per cut). Each figure within TOL."""
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from dotank import benches, kit, layoutflow, pex
from dotank.reduce import reduce_subckt

CASES = pex.Path(__file__).parent / "cases" / "pex"
TOL = 1e-3                  # relative: kpex evaluates the same closed forms (it matched to 1e-5 when written)
MAGIC = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
         "TopMetal1": "metal6", "TopMetal2": "metal7"}


def drawing():
    """The drawing script's sizes (one source for them), read from its text: it needs klayout, which
    the pex venv has and this one need not."""
    text = (CASES / "selftest.py").read_text()
    consts = {}
    for name in ("PLATE", "LINE_L", "LINE_W", "SPACINGS", "OVERLAP", "CHAIN"):
        line = next(ln for ln in text.splitlines() if ln.startswith(f"{name} = "))
        consts[name] = eval(line.split("=", 1)[1].split("#")[0])          # noqa: S307 - our own file
    return consts


def coefficients(text):
    """The kit's typical coefficients from its Magic extraction technology: {(kind, layer...): value}.
    The first line of each kind and layer is the typical one (the corner variants follow it)."""
    out = {}
    for ln in text.splitlines():
        t = ln.split("#")[0].split()
        if not t:
            continue
        if t[0] == "resist" and t[1].startswith("(allm"):
            key = ("resist", t[1].split("/")[1])
        elif t[0] == "contact" and t[1].startswith("via"):
            key = ("contact", t[1])
        elif t[0] in ("defaultareacap", "defaultperimeter") and len(t) == 4:
            key = (t[0], t[2])
        elif t[0] == "defaultsidewall":
            key = (t[0], t[2])
            out.setdefault(key, (float(t[3]), float(t[4])))
            continue
        elif t[0] == "defaultoverlap" and len(t) == 6 and t[3].startswith("allm"):
            key = (t[0], t[2], t[4])
        else:
            continue
        out.setdefault(key, float(t[-1]))
    return out


def expected(k, d):
    """{case: {figure: value}}: capacitances in F, resistances in ohm, from coefficients k and sizes d."""
    a, p = d["PLATE"] ** 2, 4 * d["PLATE"]
    want = {"plates": {(m.upper(), "sub!"): (a * k[("defaultareacap", mm)] + p * k[("defaultperimeter", mm)]) * 1e-18
                       for m, mm in MAGIC.items()}}
    for case, metal in (("lines_m5", "metal5"), ("lines_tm1", "metal6")):
        c, o = k[("defaultsidewall", metal)]
        want[case] = {(f"A{i}", f"B{i}"): c * d["LINE_L"] / (s + o) * 1e-18 for i, s in enumerate(d["SPACINGS"])}
    want["overlap"] = {("BOT", "TOP"): d["OVERLAP"] ** 2 * k[("defaultoverlap", "metal6", "metal5")] * 1e-18}
    ch = d["CHAIN"]
    w = ch["cut"] + 2 * ch["enc"]
    sheet = k[("resist", "metal4")] / 1e3
    assert sheet == k[("resist", "metal5")] / 1e3           # one sheet figure for both link layers
    want["via_chain"] = {("A", "B"): ch["cuts"] * k[("contact", "via4")] / 1e3
                         + (ch["cuts"] - 1) * sheet * ch["pitch"] / w}
    return want


def figures(text):
    """{(a, b): C} of the netlist's capacitors and, between its pins, {(a, b): R} once the internal
    nodes are eliminated (series and star-mesh: exact for R)."""
    out = {}
    plain = []
    for ln in text.splitlines():                   # kpex writes 1.5f, 9: the values as plain numbers
        t = ln.split()
        plain.append(" ".join(t[:3] + [f"{pex.num(t[3]):.9g}"]) if len(t) == 4 and t[0][0] in "RC" else ln)
    text = "\n".join(plain)
    red, _ = reduce_subckt(text)
    for src, kinds in ((text, "Cc"), (red, "Rr")):
        for ln in src.splitlines():
            t = ln.split()
            if len(t) >= 4 and t[0][0] in kinds and not t[0].startswith("."):
                key = tuple(sorted((t[1], t[2]), key=lambda n: (n == "sub!", n)))
                out[key] = out.get(key, 0.0) + pex.num(t[3])
    return out


def misses(want, got, tol=TOL):
    """One line per figure that is off by more than tol (relative) or missing."""
    out = []
    for key, w in want.items():
        g = got.get(key, got.get(key[::-1]))
        if g is None or not math.isfinite(g):
            out.append(f"{'-'.join(key)}: not in the netlist")
        elif abs(g - w) > tol * abs(w):
            out.append(f"{'-'.join(key)}: {g:.6g} against {w:.6g} ({100 * (g - w) / w:+.3f} %)")
    return out


@pytest.fixture(scope="module")
def runs(kit_root, tmp_path_factory):
    """Each case drawn and extracted by the route's kpex call; {case: netlist text}."""
    if not layoutflow.PEX_PY.is_file():
        pytest.fail(f"no pex venv ({layoutflow.PEX_PY}): make venv", pytrace=False)
    out = tmp_path_factory.mktemp("pex_selftest")
    proc = subprocess.run([str(layoutflow.PEX_PY), str(CASES / "selftest.py"), str(out)], capture_output=True, text=True)
    if proc.returncode:
        pytest.fail(f"drawing the self-test layouts failed: {(proc.stderr or proc.stdout).strip()[-300:]}", pytrace=False)

    def one(case):
        d = out / case
        d.mkdir()
        pex.run(pex.kpex_cmd(out / f"{case}.gds", "T", d / "kpex", python=layoutflow.PEX_PY), d / "kpex.log", d)
        return case, (d / "kpex" / f"{case}__T" / "T_k25d_pex_netlist.spice").read_text()
    layoutflow.layout(out / "cmim.gds", "T", CASES / "selftest_cmim.py")
    names = list(expected(coefficients(kit_text()), drawing())) + ["cmim"]
    with ThreadPoolExecutor(max_workers=benches.cores()) as pool:
        got = dict(pool.map(one, names))
    got["cmim_vias"] = vmim_cuts(out / "cmim.gds")
    return got


def vmim_cuts(gds):
    """The Vmim cuts (129/0) the PCell drew, counted by the pex venv's klayout."""
    code = ("import klayout.db as db, sys; ly = db.Layout(); ly.read(sys.argv[1]); "
            "print(db.Region(ly.top_cell().begin_shapes_rec(ly.layer(129, 0))).count())")
    return int(subprocess.run([str(layoutflow.PEX_PY), "-c", code, str(gds)], capture_output=True, text=True,
                              check=True).stdout)


def cmim_figures(text):
    """(devices [(model, w, l)], conductance of the resistors between the MIM top plate and TopMetal1)."""
    devices, g = [], 0.0
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].startswith("X") and "cap_cmim" in t:
            p = dict(x.split("=") for x in t if "=" in x)
            devices.append(("cap_cmim", pex.num(p["w"]), pex.num(p["l"])))
        elif len(t) == 4 and t[0].startswith("R"):
            ends = {t[1].rsplit(".", 1)[-1], t[2].rsplit(".", 1)[-1]}
            if ends == {"MIM", "TopMetal1"}:
                g += 1 / pex.num(t[3])
    return devices, g


def test_cmim_and_its_via_array(runs):
    """One cap_cmim, 10 um x 10 um as drawn; its Vmim cuts in parallel between the top plate and
    TopMetal1: conductance = cuts / R_cut, R_cut the kit's TopVia1 contact (kpex joins Vmim with TopVia1;
    the kit's Magic technology, section extract, contact via5: 2.2 ohm)."""
    devices, g = cmim_figures(runs["cmim"])
    assert devices == [("cap_cmim", pytest.approx(10e-6), pytest.approx(10e-6))], devices
    want = runs["cmim_vias"] / (coefficients(kit_text())[("contact", "via5")] / 1e3)
    assert runs["cmim_vias"] == 64 and abs(g - want) <= TOL * want, (g, want)


def kit_text():
    return (kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()


@pytest.mark.parametrize("case", ["plates", "lines_m5", "lines_tm1", "overlap", "via_chain"])
def test_extraction_matches_the_kit(runs, case):
    want = expected(coefficients(kit_text()), drawing())[case]
    bad = misses(want, figures(runs[case]))
    assert not bad, f"{case}: " + "; ".join(bad)


def test_kit_coefficients_read():
    """The typical values (first of each kind) as the kit writes them, e.g. TopMetal1's lateral 162.172
    aF/um with offset 0.343 um, Metal5 88 milliohm per square, a Via4 cut 9 ohm."""
    k = coefficients(kit_text())
    assert k[("defaultsidewall", "metal6")] == (162.172, 0.343)
    assert k[("defaultsidewall", "metal5")] == (53.129, 0.021)
    assert k[("resist", "metal5")] == 88 and k[("contact", "via4")] == 9000
    assert k[("defaultoverlap", "metal6", "metal5")] == 42.708
    assert all(("defaultareacap", m) in k and ("defaultperimeter", m) in k for m in MAGIC.values())


def test_lateral_at_its_full_value_by_hand():
    """By hand: two TopMetal1 lines 100 um long, 7 um apart: 162.172 x 100 / (7 + 0.343) aF = 2.2085 fF,
    twice what kpex 0.6.12 gives without the wrapper's correction."""
    want = expected(coefficients(kit_text()), drawing())["lines_tm1"][("A1", "B1")]
    assert abs(want - 2.2085e-15) < 1e-19


@pytest.mark.parametrize("factor", [1 - 2 * TOL, 1 + 2 * TOL, 0.5])
def test_a_figure_off_by_more_than_the_tolerance_misses(factor):
    want = {("A0", "B0"): 1e-15, ("A1", "B1"): 2e-15}
    got = {("A0", "B0"): 1e-15, ("A1", "B1"): 2e-15 * factor}
    assert len(misses(want, got)) == 1 and "A1-B1" in misses(want, got)[0]
    inside = {("A0", "B0"): 1e-15 * (1 - TOL / 2), ("B1", "A1"): 2e-15 * (1 + TOL / 2)}
    assert misses(want, inside) == []


def test_a_missing_or_garbled_figure_misses():
    want = {("A0", "B0"): 1e-15}
    assert misses(want, {}) == ["A0-B0: not in the netlist"]
    assert misses(want, {("A0", "B0"): math.nan}) == ["A0-B0: not in the netlist"]
    with pytest.raises(ValueError):
        figures(".SUBCKT T A B\nCext_1 A B fF1.0\n.ENDS T\n")


def test_a_failed_extraction_fails(tmp_path):
    """The route's kpex call on a file that is not a layout fails in one line (pex.PexError), never reads
    as an empty netlist."""
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    if not layoutflow.PEX_PY.is_file():
        pytest.fail(f"no pex venv ({layoutflow.PEX_PY}): make venv", pytrace=False)
    with pytest.raises(pex.PexError, match="failed"):
        pex.run(pex.kpex_cmd(bad, "T", tmp_path / "kpex", python=layoutflow.PEX_PY), tmp_path / "kpex.log", tmp_path)


def test_plain_kpex_misses_the_lateral_coupling(kit_root, tmp_path):
    """The gate catches a route without the wrapper's lateral correction: kpex itself on the TopMetal1
    pair gives half the kit's coupling (-50 %), and its plate and overlap figures stay as the route's."""
    gds = tmp_path / "lines_tm1.gds"
    subprocess.run([str(layoutflow.PEX_PY), str(CASES / "selftest.py"), str(tmp_path)], check=True, capture_output=True)
    cmd = pex.kpex_cmd(gds, "T", tmp_path / "kpex", python=layoutflow.PEX_PY)
    cmd[1:2] = ["-m", "klayout_pex"]
    pex.run(cmd, tmp_path / "kpex.log", tmp_path)
    got = figures((tmp_path / "kpex" / "lines_tm1__T" / "T_k25d_pex_netlist.spice").read_text())
    want = expected(coefficients(kit_text()), drawing())["lines_tm1"]
    bad = misses(want, got)
    assert len(bad) == len(want) and all("(-50.000 %)" in x for x in bad), bad
