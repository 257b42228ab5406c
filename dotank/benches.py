"""Render the ngspice decks in benches/ for one corner and code, run them in parallel, collect figures.

A code is (coarse, fine): the coarse word as an integer (bit b drives pin C_b) and the fine word as a
thermometer count (fine units 0 .. fine-1 on).
"""
import math
import multiprocessing
import os
import threading
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dotank import design, ngspice
from labs.lab2_tank import reference as tank
from dotank.cdl import spice_lines

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TSTOP, TWIN = 80e-9, 50e-9                         # short form of the start-up transient: length, window
TMC, TMCW = 40e-9, 28e-9                           # Monte Carlo transient: length, measuring window
TMAX, TMCMAX = "4p", "16p"                         # largest time step: start-up bench (frequency to about
                                                   # 0.4 MHz), Monte Carlo (amplitude and current only)
TUNE_F = (0.9, 1.0, 1.1)                           # AC points of the tuning sweep, times the code's estimate
PUSH = 0.05                                        # supply pushing: the start-up transient at VDD (1 -+ PUSH)
TSHORT, TSHORTW = 50e-9, 25e-9                     # a short start-up transient (frequency over 41 periods
                                                   # from 25 ns): supply pushing, the labs' checkers


def cores():
    """Worker processes for the ngspice runs: the cores this process may use (not os.cpu_count())."""
    return max(1, len(os.sched_getaffinity(0)))


def _fill(text, values):
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    if "{{" in text:
        raise ValueError(f"bench placeholder left unfilled: {text[text.index('{{'):][:20]}")
    return text


def node(pin):
    """Bench node of a DUT pin."""
    return "0" if pin == "VSS" else pin.lower()


def gates(sz, code):
    """On/off of every gate pin for a code: {pin: 0 or 1}."""
    coarse, fine = code
    nb, nf = sz["coarse"]["bits"], sz["fine"]["units"]
    if not (0 <= coarse < 2 ** nb and 0 <= fine <= nf):
        raise ValueError(f"code {code} outside the word ({nb} coarse bits, {nf} fine units)")
    pins = design.pins(sz)[5:]
    cbits = pins[:nb][::-1]             # C_0 first
    fbits = pins[nb:][::-1]             # F_0 first
    out = {p: (coarse >> b) & 1 for b, p in enumerate(cbits)}
    out.update({p: int(u < fine) for u, p in enumerate(fbits)})
    return out


def gate_sources(sz, code, vdd):
    """A source per gate pin: the corner's supply vdd on, 0 off."""
    return "\n".join(f"v{node(p)} {node(p)} 0 {vdd * on}" for p, on in gates(sz, code).items())


def dut_line(sz):
    return f"xdut {' '.join(node(p) for p in design.pins(sz))} {sz['name']}"


def hbt_nodes(dut):
    """(collector, emitter) bench node of each npn13G2 in the DUT netlist (pre- or post-layout)."""
    out = []
    lines = spice_lines(Path(dut).read_text())
    top = next(ln.split() for ln in reversed(lines) if ln.lower().startswith(".subckt"))
    pins = set(top[2:])
    for ln in lines:
        tok = [t for t in ln.split() if "=" not in t]
        if tok[0][0] in "xX" and tok[-1] == "npn13G2":
            c, e = tok[1], tok[3]
            out.append(tuple(node(n) if n in pins else f"xdut.{n}" for n in (c, e)))
    if len(out) != 2:
        raise ValueError(f"bench: {len(out)} npn13G2 in {dut}, the pair needs 2")
    return out


def values(corner, code, dut, sz, coil=design.COIL, tmax=TMAX):
    """The placeholders of the benches at a corner (its sections, temperature and supply: the supply pin,
    IREF's source and the gate lines at its vdd; the coil's series loss at its temperature) and code."""
    (c1, e1), (c2, e2) = hbt_nodes(dut)
    return dict(VCE1=f"v({c1})-v({e1})", VCE2=f"v({c2})-v({e2})", MOS=corner["mos"], HBT=corner["hbt"],
                CAP=corner["cap"], RES=corner["res"], DIO=corner["dio"], TEMP=corner["temp"], DUT=str(Path(dut).resolve()),
                XDUT=dut_line(sz), GATES=gate_sources(sz, code, corner["vdd"]), VDD=corner["vdd"],
                IREF=sz["iref"], **tank.coil_pi(coil, corner["temp"]),
                TSTOP=TSTOP, TWIN=TWIN, TMC=TMC, TMCW=TMCW, TMAX=tmax, TMCMAX=TMCMAX, WAVE="* no waveform")


def mc_values(corner, vals):
    """The corner's *_mismatch sections (device mismatch on top of the corner; the antenna diodes, which
    have no mismatch section and sit on gate lines a source drives, keep the corner's)."""
    return dict(vals, MOS=corner["mos"] + "_mismatch", HBT=corner["hbt"] + "_mismatch",
                CAP=corner["cap"] + "_mismatch", RES=corner["res"] + "_mismatch")


def run_bench(bench, rundir, vals):
    """Render bench (and its includes) into rundir and run it; returns the measured dict."""
    rundir = ngspice.prepare(rundir)
    for inc in ("corner.inc", "coil.inc"):
        (rundir / inc).write_text(_fill((BENCHES / inc).read_text(), vals))
    return ngspice.run(_fill((BENCHES / f"{bench}.cir").read_text(), vals), rundir, bench)


# ---- the tuning sweep (AC): resonance of core plus coil at every code ----------------------------

def estimate_f(sz, code, coil=design.COIL):
    """Hand estimate of a code's resonance (Lab 2's tank at cap_typ with the estimated switch off C):
    where the AC points of the sweep are placed."""
    return tank.f_of(tank.tank_c(sz, code, tank.TYPICAL, coil), coil)


def tune_control(sz, codes, vdd, coil=design.COIL):
    """Control lines: for each code set the gates (only those that change; on is the corner's supply
    vdd), AC at three points around the code's estimate, append Re/Im of the tank admittance to tune.txt."""
    lines, prev = [], None
    for code in codes:
        g = gates(sz, code)
        for p, on in g.items():
            if prev is None or prev[p] != on:
                lines.append(f"alter v{node(p)} dc = {vdd * on}")
        prev = g
        f = estimate_f(sz, code, coil)
        lines.append(f"ac lin 3 {f * TUNE_F[0]:.6e} {f * TUNE_F[2]:.6e}")
        lines.append("let yt = 1/(v(p)-v(n))")
        lines.append("wrdata tune.txt real(yt) imag(yt)")
        lines.append("destroy all")
    return "\n".join(lines)


def resonance(rows):
    """Resonance (Hz) and tank conductance (S) at resonance from three AC points (f, Re Y, Im Y):
    Im Y * omega is fitted by a quadratic in omega^2 (an LC tank gives a line); its root is omega0^2."""
    import numpy as np
    f = np.array([r[0] for r in rows])
    w2 = (2 * math.pi * f) ** 2
    b = np.array([r[2] for r in rows]) * 2 * math.pi * f
    c2, c1, c0 = np.polyfit(w2, b, 2)
    roots = [r.real for r in np.roots([c2, c1, c0]) if abs(r.imag) < 1e-9 * abs(r) and r.real > 0]
    if not roots:
        return math.nan, math.nan
    x = min(roots, key=lambda r: abs(r - w2[1]))
    g = np.polyfit(w2, [r[1] for r in rows], 2)
    return math.sqrt(x) / (2 * math.pi), float(np.polyval(g, x))


def read_rows(path):
    """(f, Re Y, Im Y) rows of a tune.txt (wrdata, header lines dropped)."""
    rows = []
    for ln in Path(path).read_text().splitlines():
        tok = ln.split()
        try:
            rows.append(tuple(float(t) for t in tok[:3]))
        except ValueError:
            continue
    return rows


def read_tune(path, codes):
    """{code: (f0, G)} from the rows tune.txt gathered (three a code, in the order of codes)."""
    rows = read_rows(path)
    if len(rows) != 3 * len(codes):
        raise RuntimeError(f"tuning sweep: {len(rows)} AC rows for {len(codes)} codes in {path}")
    return {code: resonance(rows[3 * i:3 * i + 3]) for i, code in enumerate(codes)}


_POOL, _LOCK = None, threading.Lock()


def pool():
    """One pool of ngspice workers for the whole process, sized from the cores this process may use:
    the flows of several cases run in threads and share it, so ngspice runs never outnumber the cores."""
    global _POOL
    with _LOCK:
        if _POOL is None:
            # spawned, not forked: a forked worker would inherit the pipes of a tool that another thread
            # runs at that moment (klayout, kpex) and hold them open, and that thread would wait forever
            _POOL = ProcessPoolExecutor(max_workers=cores(), mp_context=multiprocessing.get_context("spawn"))
        return _POOL


def run_jobs(work):
    """Run [(bench, rundir, vals, key)] on the shared pool; returns {key: figures}."""
    return dict(pool().map(_job, work))


def _job(args):
    bench, rundir, vals, key = args
    return key, run_bench(bench, rundir, vals)


def tune_jobs(dut, sz, corner, rundir, codes, parts, tag=""):
    """Jobs of the tuning sweep over codes, split into parts (one run folder each)."""
    work = []
    for i in range(parts):
        chunk = codes[i::parts]
        vals = dict(values(corner, chunk[0], dut, sz), SWEEP=tune_control(sz, chunk, corner["vdd"]))
        work.append(("tune_ac", Path(rundir) / f"tune{tag}_{i}", vals, chunk))
    return work


def run_tune(work, extra=()):
    """Run tuning-sweep jobs (any number, any corners) and other jobs beside them on the pool; returns
    {chunk index: {code: (f0, G)}, "extra": {key: figures}}."""
    for _, rundir, _, _ in work:
        (Path(rundir) / "tune.txt").unlink(missing_ok=True)
    keyed = [(b, r, v, ("tune", i)) for i, (b, r, v, _) in enumerate(work)]
    done = run_jobs(keyed + list(extra))
    for i, (_, r, _, _) in enumerate(work):
        if done[("tune", i)].get("failed"):
            raise RuntimeError(f"tuning sweep in {Path(r).name}: {done[('tune', i)]['failed']}")
    out = {i: read_tune(Path(r) / "tune.txt", chunk) for i, (_, r, _, chunk) in enumerate(work)}
    out["extra"] = {k: v for k, v in done.items() if not (isinstance(k, tuple) and k[0] == "tune")}
    return out
