"""The benches of one DCO core size, in two waves:

1. the tuning sweep (AC, every code of the word, every corner) and transients at the word's two
   extremes; the extremes give the corner's large-signal shift (transient over AC frequency, about
   +0.4 %), and the AC sweep scaled by it picks the corner's coarse code: the one whose fine range
   leaves the most band to spare at its worse edge;
2. at those codes: transients at the two codes in use (fine all off, all on) and at fine count 1
   (one fine step in transient); the loop gain (AC) at the codes in use;
   the mismatch Monte Carlo of the fine steps (AC) at tt and at the corner with the largest step, and
   of amplitude and core current (transient) at tt.

The spine (one coarse bit, one fine unit) runs every code of its word in transient instead.
"""
import math
from pathlib import Path

from dotank import benches, design

MC_SEEDS, MC_PER_SEED = (11, 12, 13, 14), 10      # 40 samples, fixed seeds (same on any machine)
TUNE_PARTS = 2                                    # tuning sweep split per corner (run folders)
BAND = (1.80e9, 1.86e9)                           # only to pick the coarse code; the gate reads the spec


def tag(code):
    return f"{code[0]}_{code[1]}"


def untag(t):
    c, k = t.split("_")
    return int(c), int(k)


def is_word(sz):
    """A size with a real word (more than one fine unit) is held to coverage and fine_step."""
    return sz["fine"]["units"] > 1


def shift(sim, sz):
    """Large-signal shift of a corner: transient over AC frequency, mean of the word's two extremes."""
    r = [sim["tran"][tag(c)]["freq"] / sim["tune"][tag(c)][0] for c in extremes(sz)]
    return sum(r) / len(r) if all(map(math.isfinite, r)) else 1.0


def pick_coarse(tune, sz, ratio=1.0, band=BAND):
    """Coarse code whose fine range (AC, times the large-signal shift) covers the band with the most
    to spare at its worse edge."""
    nf = sz["fine"]["units"]
    def spare(c):
        hi, lo = ratio * tune[tag((c, 0))][0], ratio * tune[tag((c, nf))][0]
        return min(hi - band[1], band[0] - lo)
    return max(range(2 ** sz["coarse"]["bits"]), key=spare)


def codes_in_use(sz, cc):
    return [(cc, 0), (cc, sz["fine"]["units"])]


def extremes(sz):
    return [(0, 0), (2 ** sz["coarse"]["bits"] - 1, sz["fine"]["units"])]


def fine_steps(freqs):
    """Steps (Hz) between consecutive fine counts: f(k) - f(k+1); positive when monotonic."""
    return [a - b for a, b in zip(freqs, freqs[1:])]


def run(dut, sz, corners, rundir, mc=True, log=print):
    """All benches of one size on one DUT netlist. Returns {corner: sim dict}."""
    rundir = Path(rundir)
    if not is_word(sz):
        return run_spine(dut, sz, corners, rundir, log)
    out = {c: {} for c in corners}
    work, ext = [], []
    for cn, corner in corners.items():
        work += [(cn, w) for w in benches.tune_jobs(dut, sz, corner, rundir / cn, benches.all_codes(sz), TUNE_PARTS)]
        ext += [("tran", rundir / cn / f"tran_{tag(code)}", benches.values(corner, code, dut, sz), (cn, "tran", tag(code)))
                for code in extremes(sz)]
    log(f"tuning sweep: {len(benches.all_codes(sz))} codes x {len(corners)} corners (AC); "
        f"transients at the word's extremes")
    res = benches.run_tune([w for _, w in work], ext)
    for i, (cn, _) in enumerate(work):
        out[cn].setdefault("tune", {}).update({tag(k): v for k, v in res[i].items()})
    for (cn, kind, key), figs in res["extra"].items():
        out[cn].setdefault(kind, {})[key] = figs
    for cn in corners:
        out[cn]["shift"] = shift(out[cn], sz)
        out[cn]["coarse"] = pick_coarse(out[cn]["tune"], sz, out[cn]["shift"])

    jobs = []
    nf = sz["fine"]["units"]
    for cn, corner in corners.items():
        cc = out[cn]["coarse"]
        for code in codes_in_use(sz, cc) + [(cc, 1)]:
            jobs.append(("tran", rundir / cn / f"tran_{tag(code)}", benches.values(corner, code, dut, sz),
                         (cn, "tran", tag(code))))
        for code in codes_in_use(sz, cc):
            f0 = out[cn]["tune"][tag(code)][0]
            jobs.append(("ac_loop", rundir / cn / f"loop_{tag(code)}", loop_values(corner, code, dut, sz, f0),
                         (cn, "loop", tag(code))))
    mc_corners = []
    if mc and "tt" in corners:
        biggest = max(corners, key=lambda c: max(fine_steps(
            [out[c]["tune"][tag((out[c]["coarse"], k))][0] for k in range(nf + 1)])))
        mc_corners = sorted({"tt", biggest})
        for cn in mc_corners:
            cc = out[cn]["coarse"]
            codes = [(cc, k) for k in range(nf + 1)]
            for seed in MC_SEEDS:
                vals = benches.mc_values(corners[cn], dict(benches.values(corners[cn], codes[0], dut, sz),
                                         SEED=seed, NMC=MC_PER_SEED, SWEEP=benches.tune_control(sz, codes)))
                jobs.append(("mc_ac", rundir / cn / f"mc_ac_{seed}", vals, (cn, "mc_ac", str(seed))))
        cc = out["tt"]["coarse"]
        for seed in MC_SEEDS:
            vals = benches.mc_values(corners["tt"], dict(benches.values(corners["tt"], (cc, 0), dut, sz),
                                     SEED=seed, NMC=MC_PER_SEED, FINE_ON=fine_on(sz, cc)))
            jobs.append(("mc_tran", rundir / "tt" / f"mc_tran_{seed}", vals, ("tt", "mc_tran", str(seed))))
    log(f"transients, loop gain and Monte Carlo: {len(jobs)} ngspice runs"
        f"{' (MC at ' + ', '.join(mc_corners) + ')' if mc_corners else ''}")
    for p in (j[1] for j in jobs if j[0] == "mc_ac"):
        (Path(p) / "tune.txt").unlink(missing_ok=True)
    for (cn, kind, key), figs in benches.run_jobs(jobs).items():
        out[cn].setdefault(kind, {})[key] = figs
    for cn in mc_corners:
        cc = out[cn]["coarse"]
        codes = [(cc, k) for k in range(nf + 1)]
        out[cn]["mc_ac"] = [s for seed in MC_SEEDS
                            for s in split_samples(rundir / cn / f"mc_ac_{seed}" / "tune.txt", codes)]
    return out


def split_samples(path, codes):
    """Resonances of each Monte Carlo sample (list of lists, fine count order) from an mc_ac tune.txt."""
    rows = benches.read_rows(path)
    n = 3 * len(codes)
    if len(rows) % n or not rows:
        raise RuntimeError(f"Monte Carlo sweep: {len(rows)} AC rows, not whole samples of {len(codes)} codes, in {path}")
    return [[benches.resonance(rows[s + 3 * i:s + 3 * i + 3])[0] for i in range(len(codes))]
            for s in range(0, len(rows), n)]


def fine_on(sz, cc):
    """Control lines that turn the whole fine bank on (the second code in use)."""
    g = benches.gates(sz, (cc, sz["fine"]["units"]))
    return "\n".join(f"alter v{benches.node(p)} dc = {design.VDD * on}" for p, on in g.items() if p.startswith("F"))


def loop_values(corner, code, dut, sz, f0, coil=design.COIL):
    return dict(benches.values(corner, code, dut, sz), F0=f"{f0:.9e}", RP=f"{design.coil_rp_at(f0, coil):.9e}")


SPINE_CODES = [(0, 0), (0, 1), (1, 0), (1, 1)]
SPINE_TMAX = "8p"           # the spine's frequencies serve its MSB-step check (25 %), not coverage


def run_spine(dut, sz, corners, rundir, log=print):
    """The spine: every code of its 2-bit word in transient, then the loop gain (AC) at each code's
    transient frequency (at the coil's f0 where a code does not oscillate)."""
    jobs = []
    for cn, corner in corners.items():
        for code in SPINE_CODES:
            jobs.append(("tran", rundir / cn / f"tran_{tag(code)}",
                         benches.values(corner, code, dut, sz, tmax=SPINE_TMAX), (cn, "tran", tag(code))))
    log(f"spine transients: {len(jobs)} ngspice runs")
    out = {c: {} for c in corners}
    for (cn, kind, key), figs in benches.run_jobs(jobs).items():
        out[cn].setdefault(kind, {})[key] = figs
    jobs = []
    for cn, corner in corners.items():
        for code in SPINE_CODES:
            f0 = out[cn]["tran"][tag(code)].get("freq", math.nan)
            f0 = f0 if math.isfinite(f0) else design.COIL["f0"]
            jobs.append(("ac_loop", rundir / cn / f"loop_{tag(code)}", loop_values(corner, code, dut, sz, f0),
                         (cn, "loop", tag(code))))
    for (cn, kind, key), figs in benches.run_jobs(jobs).items():
        out[cn].setdefault(kind, {})[key] = figs
    return out
