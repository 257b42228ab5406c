"""Lab 3 checker: the banks (binary coarse, unary fine) built into dco_core.

  make check-lab LAB=3 SUBMISSION=labs/lab3_banks/student.py

The submission's size_banks (from the committed kit data of the corners) is built into the core (the
reference's pair, bias and fixed caps, the stated coil) and the AC tuning sweep runs at every corner:
every coarse code with the fine bank off and on, the pick of the coarse code, every fine count there.
At the slow corner the loop gain and the start-up transient hold the banks' loss to their rows.
"""
import copy
import math

import pytest

from dotank import benches, core, design, gen, spec
from labs.conftest import answer, call, need, note, ok, settle
from labs.lab3_banks import reference as ref          # the kit data and the band only

LAB = "lab3"
CORNERS = ("tt", "slow", "fast")
ROWS = {r["id"]: r for r in spec.load()["rows"]}
RANGES = {("cap", "w"): (1e-6, 30e-6), ("cap", "l"): (1e-6, 30e-6), ("sw", "w"): (0.15e-6, 100e-6),
          ("sw", "l"): (0.13e-6, 10e-6), ("rb", "w"): (0.4e-6, 10e-6), ("rb", "l"): (1e-6, 500e-6)}
EST_TOL = 0.10              # the submission's fine step at the band edges against the sweep's


def valid(banks):
    """One line naming the first size out of range, or None."""
    if not isinstance(banks, dict) or set(banks) != {"coarse", "fine"}:
        return "size_banks must return dict(coarse=dict(bits, cap, sw, rb), fine=dict(units, cap, sw, rb))"
    for b, bank in banks.items():
        for (part, k), (lo, hi) in RANGES.items():
            v = (bank.get(part) or {}).get(k)
            if not isinstance(v, (int, float)) or not lo <= v <= hi:
                return f"{b} {part} {k} = {v} outside {lo:g}..{hi:g} m"
        if int(bank["sw"].get("ng", 0)) < 1:
            return f"{b} switch needs fingers (ng >= 1)"
    if not 1 <= banks["coarse"].get("bits", 0) <= 8 or not 1 <= banks["fine"].get("units", 0) <= 255:
        return "coarse bits 1..8, fine units 1..255"
    return None


@pytest.fixture(scope="module")
def banks(sub):
    base = dict(copy.deepcopy(design.CORE), coarse=None, fine=None)
    return answer(sub, "size_banks", (ref.kit_data(), base), valid)


@pytest.fixture(scope="module")
def block(banks, rundir):
    return settle(build, banks, rundir)


def build(banks, rundir):
    """The core with the submission's banks; the tuning sweep at every corner: {corner: dict(tune, cc)}."""
    sz = dict(copy.deepcopy(design.CORE), **copy.deepcopy(banks))
    dut = gen.write(rundir / "netlist", sz)
    out = dict(sz=sz, dut=dut)
    nf = sz["fine"]["units"]
    for cn in CORNERS:
        corner = spec.load()["corners"][cn]
        tune = {}
        for part, codes in (("coarse", core.coarse_codes(sz)), ("fine", None)):
            if codes is None:
                cc = core.pick_coarse(tune, sz, core.SHIFT_GUESS)
                codes = core.fine_codes(sz, cc)
            d = rundir / "tune" / cn / part
            (d / "tune.txt").unlink(missing_ok=True)
            benches.run_bench("tune_ac", d, dict(benches.values(corner, codes[0], dut, sz),
                                                 SWEEP=benches.tune_control(sz, codes)))
            tune.update({core.tag(c): v for c, v in benches.read_tune(d / "tune.txt", codes).items()})
        out[cn] = dict(tune=tune, cc=cc, f=[tune[core.tag((cc, k))][0] for k in range(nf + 1)])
    return out


@pytest.fixture(scope="module")
def slow(block, rundir):
    return settle(slow_benches, block, rundir)


def slow_benches(block, rundir):
    """At the slow corner's code, fine bank all on (the lowest f, the most bank loss): the loop gain and
    the start-up transient (a short one: amplitude only)."""
    sz, dut, s = block["sz"], block["dut"], block["slow"]
    code = (s["cc"], sz["fine"]["units"])
    corner = spec.load()["corners"]["slow"]
    f0 = s["tune"][core.tag(code)][0]
    loop = benches.run_bench("ac_loop", rundir / "slow_loop", core.loop_values(corner, code, dut, sz, f0))
    tran = benches.run_bench("tran", rundir / "slow_tran", dict(benches.values(corner, code, dut, sz),
                                                                 TSTOP=benches.TSHORT, TWIN=benches.TSHORTW))
    return dict(code=code, loop=loop["loopgain"], amp=tran.get("amp", 0.0) * 1e3)


def test_bank_sizes(banks):
    """size_banks gives sizes a designer can draw (the kit's ranges)."""
    b = ok(banks)
    note("banks: " + "; ".join(f"{k}: {v}" for k, v in b.items()))
    assert valid(b) is None


@pytest.mark.parametrize("corner", CORNERS)
def test_coverage(block, corner):
    """At the coarse code the sweep picks, the fine range (AC, times the first guess of the large-signal
    shift) covers the band."""
    s = ok(block)[corner]
    lo, hi = (x * core.SHIFT_GUESS for x in (s["f"][-1], s["f"][0]))
    band = spec.limit(ROWS["coverage"])
    note(f"coverage {corner}: coarse code {s['cc']}, {lo / 1e9:.4f} to {hi / 1e9:.4f} GHz (band {band[0]}-{band[1]})")
    assert lo <= band[0] * 1e9 and hi >= band[1] * 1e9


@pytest.mark.parametrize("corner", CORNERS)
def test_fine_steps(block, corner):
    """The fine word's 63 steps (F[62:0]) are all there, each > 0 and within the fine-step row."""
    b = ok(block)
    steps = core.fine_steps(b[corner]["f"])
    lim = spec.limit(ROWS["fine_step"]) * 1e6
    note(f"fine steps {corner}: {len(steps)}, {min(steps) / 1e6:.3f} to {max(steps) / 1e6:.3f} MHz")
    want = design.CORE["fine"]["units"]          # the fine word's pins F[62:0]
    assert len(steps) == want, f"{len(steps)} fine steps, the word has {want}"
    assert min(steps) > 0 and max(steps) <= lim


@pytest.mark.parametrize("corner", CORNERS)
def test_coarse_monotonic(block, corner):
    """Every coarse code lowers f below the one before, fine bank off and on."""
    b = ok(block)
    sz, tune = b["sz"], b[corner]["tune"]
    nf = sz["fine"]["units"]
    f = {(c, k): tune[core.tag((c, k))][0] for c in range(2 ** sz["coarse"]["bits"]) for k in (0, nf)}
    bad = [(c, k) for k in (0, nf) for c in range(2 ** sz["coarse"]["bits"] - 1) if f[(c + 1, k)] >= f[(c, k)]]
    note(f"coarse {corner}: {2 ** sz['coarse']['bits']} codes, {len(bad)} steps up")
    assert not bad, f"f rises at coarse codes {bad[:4]}"


def test_bank_loss(slow):
    """At the slow corner, fine bank all on: the loop gain and the amplitude rows hold with the banks'
    loss (a short start-up transient)."""
    s = ok(slow)
    note(f"slow {s['code']}: loop gain {s['loop']:.2f}, amplitude {s['amp']:.1f} mV")
    assert s["loop"] >= spec.limit(ROWS["loop_gain"])
    assert s["amp"] >= spec.limit(ROWS["amplitude"])


def test_step_estimate(sub, banks, block):
    """The submission's hand step of one fine unit at the band's edges (hand_figures, tt) within 10 % of
    the tt sweep's step nearest each edge."""
    b, blk = ok(banks), ok(block)
    hand_figures, = need(sub, "hand_figures")
    figs = call(hand_figures, b, ref.kit_data(), blk["sz"], "tt")
    f = blk["tt"]["f"]
    steps = core.fine_steps(f)
    for edge, est in figs["fine"]["steps"].items():
        k = min(range(len(steps)), key=lambda i: abs((f[i] + f[i + 1]) / 2 - edge))
        note(f"fine step at {edge / 1e9:.2f} GHz: hand {est / 1e6:.3f} MHz, sweep {steps[k] / 1e6:.3f} MHz")
        assert abs(est / steps[k] - 1) <= EST_TOL
    c = figs["coarse"]
    note(f"coarse unit: Con {c['c_on'] * 1e15:.2f} fF, Coff {c['c_off'] * 1e15:.2f} fF (ratio {c['ratio']:.2f}), Q on "
         f"{c['q_on']:.0f}, off {c['q_off']:.0f}; loss share on {100 * c['loss_on']:.1f} %, off {100 * c['loss_off']:.1f} %; "
         f"tau {c['tau'] * 1e9:.1f} ns")
    c = figs["fine"]
    note(f"fine unit: Con {c['c_on'] * 1e15:.2f} fF, Coff {c['c_off'] * 1e15:.2f} fF (ratio {c['ratio']:.2f}), Q on "
         f"{c['q_on']:.0f}, off {c['q_off']:.0f}; loss share on {100 * c['loss_on']:.1f} %, off {100 * c['loss_off']:.1f} %; "
         f"tau {c['tau'] * 1e9:.1f} ns")
