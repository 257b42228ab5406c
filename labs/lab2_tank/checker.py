"""Lab 2 checker: the tank (coil pi-model, its parallel loss, the tank capacitance per code).

  make check-lab LAB=2 SUBMISSION=labs/lab2_tank/student.py

Each test is one named check. The submission's coil model is built in ngspice and measured as the thesis
measures a coil (4.2: L from the low-frequency reactance, the loss from the real part, the shunt C from
the self-resonance); its tank capacitance is held against the AC tuning sweep of dco_core (core plus the
stated coil) at three codes and every corner. The transformer resonator is printed, not graded.
"""
import math

import pytest

from dotank import benches, design, gen, spec
from labs import sim
from labs.conftest import call, finite, need, note, number, off, ok, rel, settle, shown, verdict
from labs.lab2_tank import reference as ref          # kit data (corner_caps) and the stated coil only

LAB = "lab2"
CORNERS = ("tt", "slow", "fast")
COIL = ref.COIL
TOL = 0.01                  # Rp
TOL_TANK = 0.02             # the tank capacitance against the AC sweep: the reference reads -1.6 % (slow, where
                            # the core's own capacitance grows beyond the hand's stated pair) to +0.5 % (fast)
                            # on the 5.5 nH tank; the coil's C_sub left out (35 fF across it, 2.3 to 3.6 %)
                            # falls outside
TOL_L, TOL_C = 0.01, 0.03   # the model's inductance; its shunt C (from the self-resonance)
CODES = [(0, 0), (32, 32), (63, 63)]     # the word's two ends and its middle (6 coarse bits)


def coil_deck(pi):
    """The coil subcircuit of the benches (benches/coil.inc) with the submission's element values, driven
    differentially (centre tap at AC ground): Y at f0/20, at f0 and the band edges, and the self-resonance."""
    inc = benches._fill((benches.BENCHES / "coil.inc").read_text(), {k: f"{pi[k]:.9e}" for k in ("LH", "RS", "CSUB")})
    f0 = COIL["f0"]
    pts = {"lo": f0 / 20, "f0": f0, "b1": 1.80e9, "b2": 1.86e9}
    lines = [inc, "xc p n 0 coil", "vp p 0 dc 0 ac 0.5", "vn n 0 dc 0 ac 0.5 180", ".control"]
    for k, f in pts.items():
        lines += [f"ac lin 1 {f:.6e} {f:.6e}", "let y = -(i(vp)-i(vn))/2",
                  f"let re{k} = real(y)", f"let im{k} = imag(y)", f"print re{k} im{k}", "destroy all"]
    lines += ["ac dec 400 2e9 200e9", "let y = -(i(vp)-i(vn))/2", "let b = imag(y)",
              "meas ac fsr when b=0 cross=1", ".endc"]
    return "\n".join(lines), pts


def measure(pi, rundir):
    """The model's L (H), Rp (ohm) at each point, and its differential shunt C (F) from the self-resonance."""
    deck, pts = coil_deck(pi)
    out = sim.run(deck, "coil", rundir)
    y = {k: complex(out[f"re{k}"], out[f"im{k}"]) for k in pts}
    lmeas = (1 / y["lo"]).imag / (2 * math.pi * pts["lo"])
    rp = {k: 1 / y[k].real for k in pts}
    fsr = out.get("fsr", math.nan)
    return dict(L=lmeas, rp=rp, f=pts, fsr=fsr, c_shunt=1 / ((2 * math.pi * fsr) ** 2 * lmeas))


def valid_pi(pi):
    """One line naming what coil_pi returned when it is not dict(LH=, RS=, CSUB=) of finite numbers, LH above
    0 and the others not below; None when it is."""
    if not isinstance(pi, dict) or not {"LH", "RS", "CSUB"} <= set(pi):
        return f"coil_pi returned {shown(pi)}, not dict(LH=, RS=, CSUB=)"
    if not all(finite(pi[k]) and pi[k] >= 0 for k in ("LH", "RS", "CSUB")) or pi["LH"] <= 0:
        return f"coil_pi: element values must be positive numbers in SI units: {shown(pi, 120)}"
    return None


def coil_misses(m, coil=COIL):
    """The three terms of coil_model, each within its tolerance on either side: the model's L against the
    stated coil's, its Rp at f0 against Q omega0 L, its shunt C a side (from the self-resonance) against
    C_sub. A NaN (no self-resonance) is a miss."""
    want_rp = coil["Q"] * 2 * math.pi * coil["f0"] * coil["L_diff"]
    c_side = 2 * m["c_shunt"]
    return [off("inductance of the model", m["L"], coil["L_diff"], rel(m["L"], coil["L_diff"]), TOL_L, 1e-9, "nH"),
            off("parallel loss at f0 against Q omega0 L", m["rp"]["f0"], want_rp, rel(m["rp"]["f0"], want_rp), TOL,
                unit="ohm"),
            off("shunt C to the substrate a side", c_side, coil["C_sub"], rel(c_side, coil["C_sub"]), TOL_C, 1e-15,
                "fF")]


def rp_misses(got, edges, m):
    """rp() against the model's Rp at f0, rp_at at each band edge against the model's there: a line for
    each point off by more than TOL (either side)."""
    out = [off("rp() against the model's Rp at f0", got, m["rp"]["f0"], rel(got, m["rp"]["f0"]), TOL, unit="ohm")]
    for k, v in edges.items():
        out.append(off(f"rp_at({m['f'][k] / 1e9:.2f} GHz) against the model's", v, m["rp"][k], rel(v, m["rp"][k]), TOL,
                       unit="ohm"))
    return out


def tank_misses(corner, rows):
    """rows: [(code, tank_c, the AC sweep's C)]: a line for each code whose tank_c is off the sweep's by
    more than TOL (either side); a code the sweep has no resonance at is a miss."""
    return [off(f"{corner} code {code}: tank_c against the AC sweep's", c, c_ac, rel(c, c_ac), TOL_TANK, 1e-12, "pF")
            for code, c, c_ac in rows]


@pytest.fixture(scope="module")
def model(sub, rundir):
    def build():
        coil_pi, = need(sub, "coil_pi")
        pi = call(coil_pi, COIL)
        verdict([valid_pi(pi)])
        return measure(pi, rundir / "coil")
    return settle(build)


@pytest.fixture(scope="module")
def sweep(rundir):
    """The AC tuning sweep of the reference dco_core with the stated coil at CODES, every corner, and the
    kit's capacitance data of each corner."""
    sz = design.CORE
    dut = gen.write(rundir / "netlist", sz)
    out = {}
    for cn in CORNERS:
        corner = spec.load()["corners"][cn]
        d = rundir / "tune" / cn
        vals = dict(benches.values(corner, CODES[0], dut, sz), SWEEP=benches.tune_control(sz, CODES, corner["vdd"]))
        (d / "tune.txt").unlink(missing_ok=True)
        benches.run_bench("tune_ac", d, vals)
        res = benches.read_tune(d / "tune.txt", CODES)
        out[cn] = dict(f={c: res[c][0] for c in CODES}, caps=ref.corner_caps(cn, sz, rundir / "caps" / cn))
    return out


def test_coil_model(model):
    """The submission's pi-model is the stated coil: L within 1 %, Rp at f0 within 1 % of Q omega0 L
    (thesis 2.4 eq. 2.2-2.3), the shunt C per side within 3 % (self-resonance, as thesis 4.2 eq. 4.2)."""
    m = ok(model)
    want_rp = COIL["Q"] * 2 * math.pi * COIL["f0"] * COIL["L_diff"]
    c_side = 2 * m["c_shunt"]
    note(f"coil model: L {m['L'] * 1e9:.4f} nH (stated {COIL['L_diff'] * 1e9} nH), Rp at f0 {m['rp']['f0']:.1f} ohm "
         f"(Q omega0 L = {want_rp:.1f} ohm), self-resonance {m['fsr'] / 1e9:.2f} GHz: shunt C {c_side * 1e15:.1f} fF "
         f"a side (stated {COIL['C_sub'] * 1e15:.0f} fF)")
    verdict(coil_misses(m))


def test_rp(sub, model):
    """rp() within 1 % of the model's Rp = 1/Re(Y) at f0, and rp_at(f) at the band's edges likewise."""
    m = ok(model)
    rp, rp_at = need(sub, "rp", "rp_at")
    got = number("rp", call(rp, COIL))
    edges = {k: number("rp_at", call(rp_at, m["f"][k], COIL), f"at {m['f'][k] / 1e9:.2f} GHz") for k in ("b1", "b2")}
    note(f"rp: submission {got:.1f} ohm, model {m['rp']['f0']:.1f} ohm at f0; rp_at band edges "
         + ", ".join(f"{edges[k]:.1f} / {m['rp'][k]:.1f}" for k in edges))
    verdict(rp_misses(got, edges, m))


@pytest.mark.parametrize("corner", CORNERS)
def test_tank_resonance(sub, sweep, corner):
    """tank_c at the word's two ends and its middle within 1 % of the capacitance the AC tuning sweep
    resonates with the coil (C = 1 / (omega0^2 L)), at each corner with the kit's data of that corner."""
    tank_c, = need(sub, "tank_c")
    s = sweep[corner]
    rows = []
    for code in CODES:
        c_ac = ref.c_at(s["f"][code]) if finite(s["f"][code]) and s["f"][code] > 0 else math.nan
        c = number("tank_c", call(tank_c, design.CORE, code, s["caps"]), f"{corner}, code {code}")
        rows.append((code, c, c_ac))
        note(f"tank {corner} {code}: submission {c * 1e12:.4f} pF, AC sweep {c_ac * 1e12:.4f} pF "
             f"({100 * rel(c, c_ac):+.2f} %), f0 {s['f'][code] / 1e9:.4f} GHz")
    verdict(tank_misses(corner, rows))


@pytest.fixture(scope="module", autouse=True)
def transformer(sub):
    """The transformer resonator (thesis 3.2 eq. 3.1) on the thesis' example (5.3, Table 5.5), printed
    beside our single coil: not a pass mark, so no check holds it."""
    t = ref.thesis_transformer()
    try:
        got = sub.transformer_rp(t["L1"], t["Q1"], t["Q2"], t["k_m"], t["f"])
        line = (f"Rp {got:.0f} ohm against {t['single']:.0f} ohm for the primary alone (gain {got / t['single']:.2f})")
    except Exception as err:          # noqa: BLE001 - printed only
        line = f"transformer_rp: {type(err).__name__} {err}"
    note(f"transformer (thesis 5.3, Table 5.5, eq. 3.1; printed only): {line}; eq. 3.1 gives {t['rp']:.0f} ohm, "
         f"the thesis' model {t['thesis_rp']:.0f} ohm (Figure 5.14); our single coil {ref.rp():.0f} ohm at "
         f"{COIL['f0'] / 1e9:.2f} GHz")
