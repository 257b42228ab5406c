"""The benches of one DCO core size, in waves:

1. the coarse tuning sweep (AC, every coarse code with the fine bank all off and all on, every corner),
   which picks the corner's coarse code: the one whose fine range (times a first guess of the
   large-signal shift) leaves the most band to spare at its worse edge;
2. at that code: the fine tuning sweep (AC, every fine count), transients at the two codes in use (fine
   all off, all on) and at tt at fine count 1 (one fine step in transient), the loop gain (AC) at the codes
   in use. The transients give the corner's large-signal shift (transient over AC frequency, about
   +0.4 %); where the AC sweep scaled by it picks another coarse code, step 2 runs again there;
3. the mismatch Monte Carlo of the fine steps (AC) at tt and at the corner with the largest step, and
   of amplitude and core current (transient) at tt.
"""
import math
from pathlib import Path

from dotank import benches, design
from labs.lab2_tank import reference as tank

MC_FULL = ((11, 12, 13, 14), 10)                  # 40 samples, fixed seeds (same on any machine)
MC_SHORT = ((11,), 8)                             # the short post-layout Monte Carlo, at tt: fine
                                                  # steps, amplitude and current with the fine bank off
BAND = (1.80e9, 1.86e9)                           # only to pick the coarse code; the gate reads the spec
WAVE = "startup.txt"                              # the start-up waveform (tt, coarse code, fine off), build only
SHIFT_GUESS = 1.0063                              # first guess of the large-signal shift on the schematic
                                                  # (measured +0.57 to +0.67 %, make all on 0b91a15); the
                                                  # measured one decides, and a guess that picks the code
                                                  # it decides on saves the benches a second round
SHIFT_GUESS_POST = 1.009                          # after extraction (measured +0.73 to +0.88 %)
HOLD = 1e6                                        # Hz: a first pick within this of the best spare stands


def tag(code):
    return f"{code[0]}_{code[1]}"


def untag(t):
    c, k = t.split("_")
    return int(c), int(k)


GROW_MAX = 0.005     # envelope growth between the two halves of a start-up run's window above which the
                     # run has not settled (dotank.checker): the reference moves at most 0.06 % (post-layout,
                     # slow; make all on 2107a03); a core that starts after 100 ns grows by 7 to 20 %


def growth(run):
    """Relative change of a start-up run's envelope between the two halves of its window (NaN where the
    run did not give them)."""
    a1, a2 = run.get("amp1", math.nan), run.get("amp2", math.nan)
    return a2 / a1 - 1 if a1 and math.isfinite(a1) and math.isfinite(a2) else math.nan


def shift(sim, sz, cc):
    """Large-signal shift of a corner: transient over AC frequency, mean of the two codes in use at the
    coarse code cc; None where the core does not oscillate or has not settled (no shift to measure)."""
    runs = [sim["tran"][tag(c)] for c in codes_in_use(sz, cc)]
    r = [t.get("freq", math.nan) / sim["tune"][tag(c)][0] if abs(growth(t)) <= GROW_MAX else math.nan
         for c, t in zip(codes_in_use(sz, cc), runs)]
    return sum(r) / len(r) if all(map(math.isfinite, r)) else None


def spare(tune, sz, c, ratio=1.0, band=BAND):
    """The band a coarse code's fine range (AC, times the large-signal shift) leaves to spare at its worse
    edge (Hz); -inf for a code without a resonance (or not swept) at either end."""
    nf = sz["fine"]["units"]
    hi, lo = (ratio * tune.get(tag((c, k)), (math.nan,))[0] for k in (0, nf))
    if not (math.isfinite(hi) and math.isfinite(lo)):
        return -math.inf
    return min(hi - band[1], band[0] - lo)


def pick_coarse(tune, sz, ratio=1.0, band=BAND):
    """Coarse code whose fine range (AC, times the large-signal shift) covers the band with the most
    to spare at its worse edge."""
    return max(range(2 ** sz["coarse"]["bits"]), key=lambda c: spare(tune, sz, c, ratio, band))


def repick(tune, sz, first, ratio, band=BAND):
    """The coarse code once the large-signal shift is measured at the first pick: the best by pick_coarse,
    unless the first leaves within HOLD of its spare (the shift measured at one code moves a little at
    the next: two codes that close would take turns)."""
    best = pick_coarse(tune, sz, ratio, band)
    return first if spare(tune, sz, first, ratio, band) >= spare(tune, sz, best, ratio, band) - HOLD else best


def coarse_codes(sz):
    """The coarse tuning sweep: every coarse code with the fine bank all off and all on."""
    return [(c, k) for c in range(2 ** sz["coarse"]["bits"]) for k in (0, sz["fine"]["units"])]


def candidates(tune, sz, guess, band=BAND):
    """The short form's coarse codes to sweep with the fine bank on too, from the sweep with it off: those
    whose top (times guess) lies over the band by at most 1.5 times the code's fine range (Lab 2's hand
    estimate of its share of f): no other code can cover the band."""
    nf = sz["fine"]["units"]
    out = []
    for c in range(2 ** sz["coarse"]["bits"]):
        top = guess * tune[tag((c, 0))][0]
        span = top * (1 - benches.estimate_f(sz, (c, nf)) / benches.estimate_f(sz, (c, 0)))
        if band[1] <= top <= band[1] + 1.5 * span:
            out.append((c, nf))
    return out


def fine_codes(sz, cc):
    """The fine tuning sweep at a coarse code: every fine count between the two ends."""
    return [(cc, k) for k in range(1, sz["fine"]["units"])]


def codes_in_use(sz, cc):
    return [(cc, 0), (cc, sz["fine"]["units"])]


def extremes(sz):
    """The word's two extremes (in the coarse tuning sweep)."""
    return [(0, 0), (2 ** sz["coarse"]["bits"] - 1, sz["fine"]["units"])]


def fine_steps(freqs):
    """Steps (Hz) between consecutive fine counts: f(k) - f(k+1); positive when monotonic."""
    return [a - b for a, b in zip(freqs, freqs[1:])]


def run(dut, sz, corners, rundir, mc=None, step=True, log=print, push=False, guess=SHIFT_GUESS, short=False):
    """All benches of one size on one DUT netlist; mc: (seeds, samples per seed) of the mismatch Monte
    Carlo, or None (the full one, 40 samples, runs the fine steps at tt and at the corner with the
    largest step; a shorter one at tt only); step: one fine step in transient too, at tt; guess: the first
    guess of the large-signal shift that picks the coarse code the benches run at first; short: the short
    form's coarse sweep (every code with the fine bank off, and on only where a code may cover the band,
    with the word's extremes). Returns {corner: sim dict}."""
    rundir = Path(rundir)
    out = {c: dict(tune={}, tran={}, loop={}, vdd=corners[c]["vdd"], **({"push": {}} if push else {})) for c in corners}
    first = [c for c in coarse_codes(sz) if c[1] == 0 or c in extremes(sz)] if short else coarse_codes(sz)
    work = [w for cn, corner in corners.items()
            for w in benches.tune_jobs(dut, sz, corner, rundir / cn, first, 1)]
    log(f"coarse tuning sweep: {len(first)} codes x {len(corners)} corners (AC)"
        + (" (short form: the fine bank off, and the extremes)" if short else ""))
    res = benches.run_tune(work)
    for i, cn in enumerate(corners):
        out[cn]["tune"].update({tag(k): v for k, v in res[i].items()})
    if short:
        more = {cn: candidates(out[cn]["tune"], sz, guess) for cn in corners}
        work = [w for cn, corner in corners.items() if more[cn]
                for w in benches.tune_jobs(dut, sz, corner, rundir / cn, more[cn], 1, "_on")]
        log(f"coarse tuning sweep, fine bank on: {sum(map(len, more.values()))} codes where the band may fall (AC)")
        res = benches.run_tune(work)
        for i, cn in enumerate([cn for cn in corners if more[cn]]):
            out[cn]["tune"].update({tag(k): v for k, v in res[i].items()})
    picks = {cn: pick_coarse(out[cn]["tune"], sz, guess) for cn in corners}
    log(f"at each corner's coarse code {picks}: fine tuning sweep (AC), transients, loop gain"
        + (", supply pushing" if push else ""))
    at_code(dut, sz, corners, picks, rundir, out, step, push)
    moved, said = {}, []
    for cn in corners:
        s = shift(out[cn], sz, picks[cn])
        out[cn]["shift"] = 1.0 if s is None else s          # none measured: the first pick stands
        out[cn]["coarse"] = picks[cn] if s is None else repick(out[cn]["tune"], sz, picks[cn], s)
        if out[cn]["coarse"] != picks[cn]:
            moved[cn] = out[cn]["coarse"]
        said.append(f"{cn} " + ("not measured" if s is None else f"{s - 1:+.2%}"))
    shifts = ", ".join(said)
    if moved:
        log(f"large-signal shift {shifts} moves the coarse code {moved}: the same benches there")
        at_code(dut, sz, corners, moved, rundir, out, step, push)
    else:
        log(f"large-signal shift {shifts}: the coarse codes stand")

    nf = sz["fine"]["units"]
    jobs, mc_corners, (seeds, per_seed) = [], [], mc or ((), 0)
    if mc and "tt" in corners:
        def largest(c):                # the corner's largest fine step (a step not found counts as largest)
            steps = fine_steps([out[c]["tune"][tag((out[c]["coarse"], k))][0] for k in range(nf + 1)])
            return math.inf if any(map(math.isnan, steps)) else max(steps)
        biggest = max(corners, key=largest)
        mc_corners = sorted({"tt", biggest}) if mc == MC_FULL else ["tt"]
        for cn in mc_corners:
            cc = out[cn]["coarse"]
            codes = [(cc, k) for k in range(nf + 1)]
            for seed in seeds:
                vals = benches.mc_values(corners[cn], dict(benches.values(corners[cn], codes[0], dut, sz),
                                         SEED=seed, NMC=per_seed, SWEEP=benches.tune_control(sz, codes, corners[cn]["vdd"])))
                jobs.append(("mc_ac", rundir / cn / f"mc_ac_{seed}", vals, (cn, "mc_ac", str(seed))))
        cc = out["tt"]["coarse"]
        for seed in seeds:
            vals = benches.mc_values(corners["tt"], dict(benches.values(corners["tt"], (cc, 0), dut, sz),
                                     SEED=seed, NMC=per_seed, FINE_ON=fine_on(sz, cc, corners["tt"]["vdd"]),
                                     BOTH=int(mc == MC_FULL)))
            jobs.append(("mc_tran", rundir / "tt" / f"mc_tran_{seed}", vals, ("tt", "mc_tran", str(seed))))
    if not jobs:
        return out
    log(f"Monte Carlo at {', '.join(mc_corners)}: {len(jobs)} ngspice runs of {per_seed} samples")
    for p in (j[1] for j in jobs if j[0] == "mc_ac"):
        (Path(p) / "tune.txt").unlink(missing_ok=True)
    for cn in mc_corners:              # what the Monte Carlo is to give: the gate holds the results to it
        out[cn]["mc_plan"] = dict(ac=len(seeds) * per_seed)
    out["tt"]["mc_plan"]["tran"] = dict(seeds=list(seeds), per_seed=per_seed,
                                        codes=["off", "on"] if mc == MC_FULL else ["off"])
    done = benches.run_jobs(jobs)
    for (cn, kind, key), figs in done.items():
        out[cn].setdefault(kind, {})[key] = figs
    for cn in mc_corners:
        cc = out[cn]["coarse"]
        codes = [(cc, k) for k in range(nf + 1)]
        out[cn]["mc_ac"] = []
        for seed in seeds:             # a seed that failed is left out: the gate finds the samples short
            try:
                failed = done[(cn, "mc_ac", str(seed))].get("failed")
                if failed:
                    raise RuntimeError(failed)
                out[cn]["mc_ac"] += split_samples(rundir / cn / f"mc_ac_{seed}" / "tune.txt", codes)
            except RuntimeError as err:
                out[cn]["mc_plan"].setdefault("why", []).append(f"seed {seed}: {err}")
    return out


def at_code(dut, sz, corners, picks, rundir, out, step, push=False):
    """At each corner's coarse code (picks: {corner: code}): the fine tuning sweep (AC), transients at
    the codes in use (and at fine count 1 with step), the loop gain at the codes in use; with push, the
    transient at the coarse code, fine bank off, at VDD (1 - PUSH) and (1 + PUSH) too (the short one:
    its frequency is all it gives)."""
    work = [w for cn in picks
            for w in benches.tune_jobs(dut, sz, corners[cn], rundir / cn, fine_codes(sz, picks[cn]), 1,
                                       f"_fine{picks[cn]}")]
    jobs = []
    for cn, cc in picks.items():
        corner = corners[cn]
        for code in codes_in_use(sz, cc) + ([(cc, 1)] if step and cn == "tt" else []):
            vals = benches.values(corner, code, dut, sz)
            if push and cn == "tt" and code == (cc, 0):          # the datasheet's start-up waveform
                vals["WAVE"] = f"wrdata {WAVE} vd"
            jobs.append(("tran", rundir / cn / f"tran_{tag(code)}", vals, (cn, "tran", tag(code))))
        for side, k in (("lo", -1), ("hi", 1)) if push else ():
            vals = dict(benches.values(corner, (cc, 0), dut, sz), VDD=corner["vdd"] * (1 + k * benches.PUSH),
                        TSTOP=benches.TSHORT, TWIN=benches.TSHORTW)
            jobs.append(("tran", rundir / cn / f"push_{side}", vals, (cn, "push", side)))
        for code in codes_in_use(sz, cc):
            f0 = out[cn]["tune"][tag(code)][0]
            jobs.append(("ac_loop", rundir / cn / f"loop_{tag(code)}", loop_values(corner, code, dut, sz, f0),
                         (cn, "loop", tag(code))))
    res = benches.run_tune(work, jobs)
    for i, cn in enumerate(picks):
        out[cn]["tune"].update({tag(k): v for k, v in res[i].items()})
    for (cn, kind, key), figs in res["extra"].items():
        out[cn][kind][key] = figs


def split_samples(path, codes):
    """Resonances of each Monte Carlo sample (list of lists, fine count order) from an mc_ac tune.txt."""
    rows = benches.read_rows(path)
    n = 3 * len(codes)
    if len(rows) % n or not rows:
        raise RuntimeError(f"Monte Carlo sweep: {len(rows)} AC rows, not whole samples of {len(codes)} codes, in {path}")
    return [[benches.resonance(rows[s + 3 * i:s + 3 * i + 3])[0] for i in range(len(codes))]
            for s in range(0, len(rows), n)]


def fine_on(sz, cc, vdd):
    """Control lines that turn the whole fine bank on (the second code in use), gate lines at vdd."""
    g = benches.gates(sz, (cc, sz["fine"]["units"]))
    return "\n".join(f"alter v{benches.node(p)} dc = {vdd * on}" for p, on in g.items() if p.startswith("F"))


def loop_values(corner, code, dut, sz, f0, coil=design.COIL):
    """The loop-gain bench at the code's resonance f0 (at the coil's f0 where the AC sweep found none)."""
    f0 = f0 if math.isfinite(f0) else coil["f0"]
    return dict(benches.values(corner, code, dut, sz), F0=f"{f0:.9e}", RP=f"{tank.rp_at(f0, coil, corner['temp']):.9e}")
