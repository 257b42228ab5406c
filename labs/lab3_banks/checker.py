"""Lab 3 checker: the banks (binary coarse, unary fine) built into dco_core.

  make check-lab LAB=3 SUBMISSION=labs/lab3_banks/student.py

The submission's size_banks (from the committed kit data of the corners) is built into the core (the
reference's pair, bias and fixed caps, the stated coil) and the AC tuning sweep runs at every corner:
every coarse code with the fine bank off and on, the pick of the coarse code, every fine count there.
At the sizing corner (slow_lv: the slow corner's sections at 125 C and 1.08 V, the coil's lowest Q and the
switches' highest R_on) the loop gain and the start-up transient hold the banks' loss to their rows.
"""
import copy
import math

import pytest

from dotank import benches, core, design, gen, spec
from labs.conftest import (answer, call, finite, greatest, least, listed, need, not_fields, note, off, ok, past_limit,
                           rel, settle, shown, val, verdict)
from labs.lab3_banks import reference as ref          # the kit data and the band only

LAB = "lab3"
CORNERS = ("tt", "slow", "fast")
ROWS = {r["id"]: r for r in spec.load()["rows"]}
RANGES = {("cap", "w"): (1e-6, 30e-6), ("cap", "l"): (1e-6, 30e-6), ("sw", "w"): (0.15e-6, 100e-6),
          ("sw", "l"): (0.13e-6, 10e-6), ("rb", "w"): (0.4e-6, 10e-6), ("rb", "l"): (1e-6, 500e-6)}
EST_TOL = 0.10              # the submission's fine step at the band edges against the sweep's


def valid(banks):
    """One line naming the first size out of range (or no number), or what size_banks returned when it is
    not the dict it must be; None when every size is in range."""
    shape = "dict(coarse=dict(bits, cap, sw, rb), fine=dict(units, cap, sw, rb))"
    if not isinstance(banks, dict) or set(banks) != {"coarse", "fine"} or \
            not all(isinstance(b, dict) for b in banks.values()):
        return f"returned {shown(banks)}, not {shape}"
    for b, bank in banks.items():
        for (part, k), (lo, hi) in RANGES.items():
            d = bank.get(part)
            v = d.get(k) if isinstance(d, dict) else None
            if not finite(v) or not lo <= v <= hi:
                return f"{b} {part} {k} = {shown(v)} outside {lo:g}..{hi:g} m"
        ng = bank["sw"].get("ng", 0)
        if not finite(ng) or int(ng) < 1:
            return f"{b} switch needs fingers (ng a number >= 1), not {shown(ng)}"
    bits, units = banks["coarse"].get("bits", 0), banks["fine"].get("units", 0)
    if not finite(bits) or not finite(units) or not 1 <= bits <= 8 or not 1 <= units <= 255:
        return f"coarse bits 1..8, fine units 1..255, not {shown(bits)} and {shown(units)}"
    return None


def coverage_misses(corner, lo, hi, band):
    """The two ends of coverage: the fine range's low end (Hz) at or under the band's low edge, its top at
    or over the band's high edge (band in GHz); a NaN end misses."""
    return [past_limit(f"{corner}: the fine range's low end", lo, band[0] * 1e9, "max", 1e9, "GHz",
                       "the band's low edge"),
            past_limit(f"{corner}: the fine range's top", hi, band[1] * 1e9, "min", 1e9, "GHz", "the band's high edge")]


def fine_step_misses(corner, steps, lim, want):
    """The fine word's steps (Hz, count k to k+1): want of them, each > 0 and at most lim. A line for the
    count and one naming the steps outside (a NaN step is outside)."""
    out = [None if len(steps) == want else f"{corner}: {len(steps)} fine steps, the word has {want}"]
    bad = [f"count {k} to {k + 1}: {s / 1e6:.4f} MHz" if finite(s) else f"count {k} to {k + 1}: {shown(s)}"
           for k, s in enumerate(steps) if not (finite(s) and 0 < s <= lim)]
    if bad:
        out.append(f"{corner}: {len(bad)} of {len(steps)} fine steps outside (0, {lim / 1e6:g} MHz]: {listed(bad)}")
    return out


def coarse_rises(f, codes, fine):
    """[(c, k)]: the coarse codes c after which code c + 1 does not lower f (Hz, {(coarse, fine): f}) at
    fine count k; a NaN or missing f counts as not lowered."""
    bad = []
    for k in fine:
        for c in codes[:-1]:
            a, b = f.get((c, k)), f.get((c + 1, k))
            if not (finite(a) and finite(b) and b < a):
                bad.append((c, k))
    return bad


def coarse_miss(corner, f, bad):
    """One line naming the coarse steps that do not lower f (bad: coarse_rises), with f at both codes; None
    without any."""
    def ghz(x):
        return f"{x / 1e9:.6f}" if finite(x) else shown(x)
    return (f"{corner}: f does not fall from one coarse code to the next at " + listed(
        f"coarse {c} to {c + 1}, fine {k}: {ghz(f.get((c, k)))} to {ghz(f.get((c + 1, k)))} GHz" for c, k in bad)
            if bad else None)


def overlap_rooms(f, codes, nf, band):
    """{c: room (Hz)} for each coarse code c but the last (f: {(coarse, fine): Hz} at fine counts 0 and nf):
    code c's fine range f(c, 0) - f(c, nf), less the band, less the step to code c + 1 with the fine bank
    off, f(c, 0) - f(c + 1, 0). That is f(c + 1, 0) - f(c, nf) - band: the same room as the step with the
    fine bank on against code c + 1's range. Below 0, the band falls in a gap between the two codes at
    some shift of f. A NaN or missing f gives NaN."""
    out = {}
    for c in codes[:-1]:
        top, low = f.get((c + 1, 0)), f.get((c, nf))
        out[c] = top - low - band if finite(top) and finite(low) else math.nan
    return out


def overlap_miss(corner, f, rooms, nf, band):
    """One line naming the coarse step with the least room (a NaN the least) and how many have none: the
    step (fine bank off) against that code's fine range less the band, by how much; None when every room
    is 0 or more."""
    bad = [c for c, r in rooms.items() if not (finite(r) and r >= 0)]
    if not bad:
        return None
    c = min(bad, key=lambda c: rooms[c] if finite(rooms[c]) else -math.inf)
    where = (f"{corner}: {len(bad)} of {len(rooms)} coarse steps leave the band no room; the worst, coarse {c} to "
             f"{c + 1}")
    if not finite(rooms[c]):
        return (f"{where}: f not measured (code {c}, fine bank on: {val(f.get((c, nf)), 1e9, 'GHz')}; code {c + 1}, "
                f"fine bank off: {val(f.get((c + 1, 0)), 1e9, 'GHz')})")
    top = f.get((c, 0))
    if not finite(top):             # the room needs not code c's top; the step does
        return (f"{where}: code {c + 1} (fine bank off) reaches {(rooms[c] + band) / 1e6:.2f} MHz over code {c} "
                f"(fine bank on), under the band {band / 1e6:g} MHz by {-rooms[c] / 1e6:.2f} MHz (code {c}, fine "
                f"bank off: {val(top, 1e9, 'GHz')})")
    step, span = top - f[(c + 1, 0)], top - f[(c, nf)]
    return (f"{where}: step {step / 1e6:.2f} MHz (fine bank off) over code {c}'s fine range less the band, "
            f"{span / 1e6:.2f} - {band / 1e6:g} = {(span - band) / 1e6:.2f} MHz, by {-rooms[c] / 1e6:.2f} MHz")


def bank_loss_misses(loop, amp, row_loop, row_amp):
    """The two terms of bank_loss at the sizing corner: the loop gain and the amplitude (mV) meet their rows."""
    at = ref.sizing_corner()
    return [past_limit(f"{at}, fine bank on: loop gain", loop, row_loop, "min", limit="the loop-gain row"),
            past_limit(f"{at}, fine bank on: amplitude", amp, row_amp, "min", unit="mV", limit="the amplitude row")]


def nearest_step(f, edge):
    """Index k of the fine step (f[k] to f[k + 1]) whose midpoint lies nearest edge (Hz); a NaN f is never
    the nearest."""
    def dist(i):
        d = abs((f[i] + f[i + 1]) / 2 - edge)
        return d if finite(d) else math.inf
    return min(range(len(f) - 1), key=dist)


FIG_KEYS = ("c_on", "c_off", "ratio", "q_on", "q_off", "loss_on", "loss_off", "tau")


def valid_figures(figs):
    """One line naming what hand_figures returned when it is not dict(coarse=dict(c_on, ...), fine=dict(c_on,
    ..., steps={f: df})) of finite numbers; None when it is."""
    shape = "dict(coarse=dict(c_on=, c_off=, ...), fine=dict(c_on=, ..., steps={1.80e9: df, 1.86e9: df}))"
    if not isinstance(figs, dict) or not {"coarse", "fine"} <= set(figs):
        return f"hand_figures returned {shown(figs)}, not {shape}"
    for b in ("coarse", "fine"):
        bad = not_fields(f"hand_figures ({b})", figs[b], FIG_KEYS, shape)
        if bad:
            return bad
    steps = figs["fine"].get("steps")
    if not isinstance(steps, dict) or not all(finite(k) and finite(v) for k, v in steps.items()):
        return f"hand_figures (fine) returned steps={shown(steps)}, not {{f (Hz): df (Hz)}} of finite numbers"
    return None


def step_misses(given, f, band, tol=EST_TOL):
    """The hand steps ({edge (Hz): df}) against the sweep's step nearest each (f: the fine counts' f):
    a line for each off by more than tol (either side), and for each band edge (Hz) with no hand step."""
    steps = core.fine_steps(f)
    at = f"given at {listed(f'{x / 1e9:.4g} GHz' for x in given)}" if given else "none given"
    out = [f"no hand step at the band edge {e / 1e9:.2f} GHz ({at})"
           for e in band if not any(math.isclose(x, e, rel_tol=1e-6) for x in given)]
    for edge, est in given.items():
        k = nearest_step(f, edge)
        out.append(off(f"fine step at {edge / 1e9:.2f} GHz: hand against the sweep's (count {k} to {k + 1})", est,
                       steps[k], rel(est, steps[k]), tol, 1e6, "MHz"))
    return out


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
                                                 SWEEP=benches.tune_control(sz, codes, corner["vdd"])))
            tune.update({core.tag(c): v for c, v in benches.read_tune(d / "tune.txt", codes).items()})
        out[cn] = dict(tune=tune, cc=cc, f=[tune[core.tag((cc, k))][0] for k in range(nf + 1)])
    return out


@pytest.fixture(scope="module")
def slow(block, rundir):
    return settle(slow_benches, block, rundir)


def slow_benches(block, rundir):
    """At the sizing corner (slow_lv), at the slow corner's code (the same cap section), fine bank all on
    (the lowest f, the most bank loss): the loop gain and the start-up transient (a short one: amplitude
    only)."""
    sz, dut, s = block["sz"], block["dut"], block["slow"]
    code = (s["cc"], sz["fine"]["units"])
    corner = spec.load()["corners"][ref.sizing_corner()]
    f0 = s["tune"][core.tag(code)][0]
    loop = benches.run_bench("ac_loop", rundir / "slow_loop", core.loop_values(corner, code, dut, sz, f0))
    tran = benches.run_bench("tran", rundir / "slow_tran", dict(benches.values(corner, code, dut, sz),
                                                                 TSTOP=benches.TSHORT, TWIN=benches.TSHORTW))
    return dict(code=code, loop=loop["loopgain"], amp=tran.get("amp", 0.0) * 1e3)


def test_bank_sizes(banks):
    """size_banks gives sizes a designer can draw (the kit's ranges)."""
    b = ok(banks)
    note("banks: " + "; ".join(f"{k}: {v}" for k, v in b.items()))
    verdict([valid(b)])


@pytest.mark.parametrize("corner", CORNERS)
def test_coverage(block, corner):
    """At the coarse code the sweep picks, the fine range (AC, times the first guess of the large-signal
    shift) covers the band."""
    s = ok(block)[corner]
    lo, hi = (x * core.SHIFT_GUESS for x in (s["f"][-1], s["f"][0]))
    band = spec.limit(ROWS["coverage"])
    note(f"coverage {corner}: coarse code {s['cc']}, {lo / 1e9:.4f} to {hi / 1e9:.4f} GHz (band {band[0]}-{band[1]})")
    verdict(coverage_misses(corner, lo, hi, band))


@pytest.mark.parametrize("corner", CORNERS)
def test_fine_steps(block, corner):
    """The fine word's 63 steps (F[62:0]) are all there, each > 0 and within the fine-step row."""
    b = ok(block)
    steps = core.fine_steps(b[corner]["f"])
    lim = spec.limit(ROWS["fine_step"]) * 1e6
    note(f"fine steps {corner}: {len(steps)}, {least(steps) / 1e6:.3f} to {greatest(steps) / 1e6:.3f} MHz")
    want = design.CORE["fine"]["units"]          # the fine word's pins F[62:0]
    verdict(fine_step_misses(corner, steps, lim, want))


@pytest.mark.parametrize("corner", CORNERS)
def test_coarse_monotonic(block, corner):
    """Every coarse code lowers f below the one before, fine bank off and on."""
    b = ok(block)
    sz, tune = b["sz"], b[corner]["tune"]
    nf = sz["fine"]["units"]
    codes = range(2 ** sz["coarse"]["bits"])
    f = {(c, k): tune.get(core.tag((c, k)), (math.nan,))[0] for c in codes for k in (0, nf)}
    bad = coarse_rises(f, codes, (0, nf))
    note(f"coarse {corner}: {2 ** sz['coarse']['bits']} codes, {len(bad)} steps up")
    verdict([coarse_miss(corner, f, bad)])


@pytest.mark.parametrize("corner", CORNERS)
def test_coarse_overlap(block, corner):
    """Every coarse step leaves the band room: the step from code c to c + 1 (fine bank off) is at most
    code c's fine range less the band (the coverage row's width), so the fine ranges of adjacent codes
    overlap by the band and no shift of f puts the band in a gap between them. f is the AC sweep's times
    the first guess of the large-signal shift, as coverage takes it."""
    b = ok(block)
    sz, tune = b["sz"], b[corner]["tune"]
    nf = sz["fine"]["units"]
    codes = range(2 ** sz["coarse"]["bits"])
    f = {(c, k): tune.get(core.tag((c, k)), (math.nan,))[0] * core.SHIFT_GUESS for c in codes for k in (0, nf)}
    lo, hi = spec.limit(ROWS["coverage"])
    band = (hi - lo) * 1e9
    rooms = overlap_rooms(f, codes, nf, band)
    steps = [f[(c, k)] - f[(c + 1, k)] for c in codes[:-1] for k in (0, nf)]
    spans = [f[(c, 0)] - f[(c, nf)] for c in codes]
    note(f"coarse overlap {corner}: steps up to {greatest(steps) / 1e6:.2f} MHz, fine ranges {least(spans) / 1e6:.2f} "
         f"to {greatest(spans) / 1e6:.2f} MHz, band {band / 1e6:g} MHz; least room "
         f"{least(rooms.values()) / 1e6:.2f} MHz")
    verdict([overlap_miss(corner, f, rooms, nf, band)])


def test_bank_loss(slow):
    """At the sizing corner (slow_lv), fine bank all on: the loop gain and the amplitude rows hold with
    the banks' loss (a short start-up transient)."""
    s = ok(slow)
    note(f"{ref.sizing_corner()} {s['code']}: loop gain {s['loop']:.2f}, amplitude {s['amp']:.1f} mV")
    verdict(bank_loss_misses(s["loop"], s["amp"], spec.limit(ROWS["loop_gain"]), spec.limit(ROWS["amplitude"])))


def test_step_estimate(sub, banks, block):
    """The submission's hand step of one fine unit at the band's edges (hand_figures, tt) within 10 % of
    the tt sweep's step nearest each edge."""
    b, blk = ok(banks), ok(block)
    hand_figures, = need(sub, "hand_figures")
    figs = call(hand_figures, b, ref.kit_data(), blk["sz"], "tt")
    verdict([valid_figures(figs)])
    f = blk["tt"]["f"]
    steps = core.fine_steps(f)
    for edge, est in figs["fine"]["steps"].items():
        k = nearest_step(f, edge)
        note(f"fine step at {edge / 1e9:.2f} GHz: hand {est / 1e6:.3f} MHz, sweep {steps[k] / 1e6:.3f} MHz")
    c = figs["coarse"]
    note(f"coarse unit: Con {c['c_on'] * 1e15:.2f} fF, Coff {c['c_off'] * 1e15:.2f} fF (ratio {c['ratio']:.2f}), Q on "
         f"{c['q_on']:.0f}, off {c['q_off']:.0f}; loss share on {100 * c['loss_on']:.1f} %, off {100 * c['loss_off']:.1f} %; "
         f"tau {c['tau'] * 1e9:.1f} ns")
    c = figs["fine"]
    note(f"fine unit: Con {c['c_on'] * 1e15:.2f} fF, Coff {c['c_off'] * 1e15:.2f} fF (ratio {c['ratio']:.2f}), Q on "
         f"{c['q_on']:.0f}, off {c['q_off']:.0f}; loss share on {100 * c['loss_on']:.1f} %, off {100 * c['loss_off']:.1f} %; "
         f"tau {c['tau'] * 1e9:.1f} ns")
    verdict(step_misses(figs["fine"]["steps"], f, ref.BAND))
