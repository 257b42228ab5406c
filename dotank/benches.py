"""Render the ngspice decks in benches/ for one corner and code, run them in parallel, collect figures."""
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dotank import design, ngspice
from dotank.cdl import spice_lines

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CODES = [(0, 0), (0, 1), (1, 0), (1, 1)]          # (coarse MSB, fine unit) of the spine word
TSTOP, TWIN = 130e-9, 110e-9                       # short form of the start-up transient
TMC, TMCW = 60e-9, 40e-9                           # Monte Carlo transient: length, measuring window
MC_SEEDS, MC_PER_SEED = (7, 8), 4                  # short fixed-seed Monte Carlo of the fine step (tt)
MC_N = len(MC_SEEDS) * MC_PER_SEED


def _fill(text, values):
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    if "{{" in text:
        raise ValueError(f"bench placeholder left unfilled: {text[text.index('{{'):][:20]}")
    return text


PINS = dict(VDD="vdd", VSS="0", P="p", N="n", IREF="iref", BC="bc", BF="bf")   # DUT pin -> bench node


def hbt_nodes(dut):
    """(collector, emitter) bench node of each npn13G2 in the DUT netlist (pre- or post-layout)."""
    out = []
    for ln in spice_lines(Path(dut).read_text()):
        tok = [t for t in ln.split() if "=" not in t]
        if tok[0][0] in "xX" and tok[-1] == "npn13G2":
            c, e = tok[1], tok[3]
            out.append(tuple(PINS.get(n, f"xdut.{n}") for n in (c, e)))
    if len(out) != 2:
        raise ValueError(f"bench: {len(out)} npn13G2 in {dut}, the pair needs 2")
    return out


def values(corner, code, dut, coil=design.COIL):
    bc, bf = code
    (c1, e1), (c2, e2) = hbt_nodes(dut)
    return dict(VCE1=f"v({c1})-v({e1})", VCE2=f"v({c2})-v({e2})",MOS=corner["mos"], HBT=corner["hbt"], CAP=corner["cap"], RES=corner["res"],
                TEMP=corner["temp"], DUT=str(Path(dut).resolve()), VDD=design.VDD, IREF=design.IREF,
                BC=design.VDD * bc, BF=design.VDD * bf, LH=coil["L_diff"] / 2,
                RS=design.coil_rs_half(coil), CSUB=coil["C_sub"], F0=coil["f0"],
                RP=design.coil_rp(coil), TSTOP=TSTOP, TWIN=TWIN, TMC=TMC, TMCW=TMCW)


def run_bench(bench, rundir, vals):
    """Render bench (and its includes) into rundir and run it; returns the measured dict."""
    rundir = ngspice.prepare(rundir)
    for inc in ("corner.inc", "coil.inc"):
        (rundir / inc).write_text(_fill((BENCHES / inc).read_text(), vals))
    return ngspice.run(_fill((BENCHES / f"{bench}.cir").read_text(), vals), rundir, bench)


def _job(args):
    bench, rundir, vals, key = args
    return key, run_bench(bench, rundir, vals)


def run_all(dut, corners, rundir, jobs=None, mc=True):
    """Every bench at every corner (transient at every code) for one DUT netlist.

    Returns {corner: {"tran": {code: figures}, "ac": {code: figures}, "mc": {seed: figures}}}.
    """
    rundir = Path(rundir)
    work = []
    for cname, corner in corners.items():
        for code in CODES:
            tag = f"{code[0]}{code[1]}"
            work.append(("tran", rundir / f"{cname}_tran_{tag}", values(corner, code, dut), (cname, "tran", tag)))
        work.append(("ac_loop", rundir / f"{cname}_ac", values(corner, (1, 0), dut), (cname, "ac", "10")))
        if mc and cname == "tt":
            for seed in MC_SEEDS:
                vals = dict(values(corner, (1, 0), dut), SEED=seed, NMC=MC_PER_SEED)
                work.append(("mc_fine", rundir / f"{cname}_mc_{seed}", vals, (cname, "mc", str(seed))))
    jobs = jobs or max(1, min(len(work), (os.cpu_count() or 2) - 1))
    out = {c: {"tran": {}, "ac": {}, "mc": {}} for c in corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for (cname, kind, tag), figs in pool.map(_job, work):
            out[cname][kind][tag] = figs
    return out


def save(results, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(results, indent=1, sort_keys=True))
