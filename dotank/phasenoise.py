"""Phase noise at 1 MHz offset (stretch row), Hajimiri-Lee: ISF x device noise current.

1. benches/isf.cir: start-up transient to steady state (stage 1 gives period T, amplitude and a
   rising zero crossing t0); then (stage 2) a train of K short differential charge pulses dq,
   pulse k at phase k/K of a period, M periods apart, against a reference run with a
   zero-amplitude copy of the same pwl. The shift of the rising zero crossing of V(P)-V(N) just
   before pulse k+1, less that before pulse k, is the phase step of pulse k:
   Gamma(phi_k) = dphi_k * qmax / dq with qmax = C_diff * V_peak, C_diff = 1/(w0^2 L_diff).
   Two dq values check linearity; a second zero-amplitude run with its breakpoints moved by
   T/(2K) gives the numerical floor of the crossing times.
2. benches/noise.cir: .noise of the core alone at f0 with P, N held at VDD through noiseless
   sense resistors: short-circuit differential noise current in A/sqrt(Hz). The coil's loss
   noise 4kT/Rp (Rp = Q w L at f0, Lab 2 rp_at) is added by hand: the coil is a stated model.
3. L(df) = 10 log10(Gamma_rms^2 * in2 / (2 qmax^2 dw^2)).
Assumptions: white noise around f0, noise from the DC operating point (both pair devices on,
cyclostationary shaping ignored: an upper estimate), no 1/f up-conversion (offset >> corner).
"""
import math
import time
from pathlib import Path

import numpy as np

from dotank import benches, design
from labs.lab2_tank import reference as tank

K, M = 8, 4              # ISF points per period; periods between pulses
DQ = (0.01, 0.02)        # pulse charge as a fraction of qmax (linearity check at two values)
TSET = 40e-9             # end of stage 1: bias and amplitude settled (start-up about 15 ns at tt; checked below)
SETTLED = 0.02           # stage-1 amplitude within 2 % of that over the pulse train
TSTEP, RELTOL = "2p", 1e-5
TW = 2e-12               # half-width of the triangular current pulse
OFFSET = 1e6             # phase-noise offset, Hz
RSENSE = 1.0             # noiseless sense resistor per side, ohm
KB = 1.380649e-23


def _pwl(times, amp):
    pts = ["0 0"]
    for t in times:
        pts.append(f"{t - TW:.15e} 0 {t:.15e} {amp:.9e} {t + TW:.15e} 0")
    pts.append("1 0")
    return " ".join(pts)


def _isf_vals(corner, dut, sz, code, tstop, tstart, inj, amp):
    meas = "set numdgt=15\nwrdata vd.txt vd"
    return dict(benches.values(corner, code, dut, sz), TSTOP=f"{tstop:.15e}", TSTEP=TSTEP,
                RELTOL=RELTOL, INJ=_pwl(inj, amp), MEAS=meas, TSTART=f"{tstart:.15e}")


def _runs(work):
    """Run [(bench, rundir, vals)] on the shared ngspice pool; each ISF run gets its rising crossings."""
    res = benches.run_jobs([(b, r, v, i) for i, (b, r, v) in enumerate(work)])
    out = []
    for i, (bench, rundir, _) in enumerate(work):
        if bench == "isf":
            data = np.loadtxt(Path(rundir) / "vd.txt")
            res[i]["crossings"] = rising_crossings(data[:, 0], data[:, 1])
        out.append(res[i])
    return out


def rising_crossings(t, v):
    """Times where v rises through 0: root of a cubic through the 4 samples around each."""
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    idx = idx[(idx >= 1) & (idx + 2 < len(t))]
    out = []
    for i in idx:
        tt = t[i - 1:i + 3] - t[i]
        c = np.polyfit(tt, v[i - 1:i + 3], 3)
        x = -v[i] * tt[2] / (v[i + 1] - v[i])              # linear start, then Newton
        for _ in range(8):
            x -= np.polyval(c, x) / np.polyval(np.polyder(c), x)
        out.append(t[i] + x)
    return np.array(out)


def _index(cross, t):
    """Index of the last crossing at or before t."""
    return int(np.searchsorted(cross, t, side="right")) - 1


def measure(dut_netlist, corner_dict, rundir, sz, code):
    """Phase noise of the core at OFFSET; returns pn_dbc, gamma_rms, qmax, in2, f0 and the evidence."""
    start = time.monotonic()
    rundir = Path(rundir)
    dut = Path(dut_netlist)
    if not dut.is_file():
        raise FileNotFoundError(f"phasenoise: no DUT netlist at {dut}")
    # stage 1: steady state, period, amplitude, reference crossing
    s1 = _isf_vals(corner_dict, dut, sz, code, TSET, TSET - 10e-9, [], 0.0)
    c1 = _runs([("isf", rundir / "isf_settle", s1)])[0]["crossings"]
    if len(c1) < 12:
        raise RuntimeError(f"phasenoise: the core does not oscillate by {TSET * 1e9:.0f} ns ({len(c1)} crossings)")
    per = (c1[-1] - c1[-11]) / 10
    t0 = c1[-1]
    f0 = 1 / per
    cdiff = 1 / ((2 * math.pi * f0) ** 2 * design.COIL["L_diff"])
    inj = [t0 + (k * M + 2 + k / K) * per for k in range(K)]
    tstop = t0 + (K * M + 4) * per
    qset = cdiff * _amplitude(rundir / "isf_settle" / "vd.txt", TSET - 5e-9)
    peak = [dq * qset / TW for dq in DQ]
    runs = {"ref": (inj, 0.0), "ref_shift": ([t + per / (2 * K) for t in inj], 0.0)}
    runs.update({f"dq{i}": (inj, p) for i, p in enumerate(peak)})
    work = [("isf", rundir / f"isf_{name}", _isf_vals(corner_dict, dut, sz, code, tstop, t0 - per, ti, a))
            for name, (ti, a) in runs.items()]
    nvals = dict(benches.values(corner_dict, code, dut, sz), FN=f"{f0:.9e}", RSENSE=RSENSE)
    work.append(("noise", rundir / "noise", nvals))
    res = dict(zip(list(runs) + ["noise"], _runs(work)))
    amp = _amplitude(rundir / "isf_ref" / "vd.txt", t0)      # over the whole pulse train
    if abs(qset / cdiff / amp - 1) > SETTLED:
        raise RuntimeError(f"phasenoise: amplitude not settled by {TSET * 1e9:.0f} ns "
                           f"({qset / cdiff * 1e3:.0f} mV, then {amp * 1e3:.0f} mV)")
    qmax = cdiff * amp
    cref = res["ref"]["crossings"]
    marks = [_index(cref, t - 2 * TW) for t in inj] + [_index(cref, tstop - per)]
    phases = [((t - cref[m]) / (cref[m + 1] - cref[m])) % 1.0 for t, m in zip(inj, marks)]
    gammas = []
    for i, dq in enumerate(DQ):
        shift = _shift(res[f"dq{i}"]["crossings"], cref, per, f"dq{i}")
        dphi = [-2 * math.pi * (shift[b] - shift[a]) / per for a, b in zip(marks[:-1], marks[1:])]
        gammas.append([d * qmax / (dq * qset) for d in dphi])
    floor = float(np.max(np.abs(_shift(res["ref_shift"]["crossings"], cref, per, "ref_shift")[1:-1])))
    g = np.array(gammas[0])
    gamma_rms = float(np.sqrt(np.mean(g ** 2)))
    if "in_core" not in res["noise"]:
        raise RuntimeError(f"phasenoise: .noise gave no result (see {rundir / 'noise' / 'noise.out'})")
    temp_k = corner_dict["temp"] + 273.15
    in2_core = res["noise"]["in_core"] ** 2
    in2_coil = 4 * KB * temp_k / tank.rp_at(f0)
    in2 = in2_core + in2_coil
    dw = 2 * math.pi * OFFSET
    pn = 10 * math.log10(gamma_rms ** 2 * in2 / (2 * qmax ** 2 * dw ** 2))
    step = [abs(d) * per / (2 * math.pi) * DQ[0] * qset / qmax for d in g]   # crossing shift per pulse, s
    return dict(pn_dbc=pn, gamma_rms=gamma_rms, qmax=qmax, in2=in2, f0=f0,
                in2_core=in2_core, in2_coil=in2_coil, amp=amp, amp_settle=qset / cdiff, cdiff=cdiff, phases=phases,
                gamma=[list(map(float, x)) for x in gammas], dq=list(DQ),
                gamma_mean=float(np.mean(g)),
                linearity=float(np.max(np.abs(np.array(gammas[1]) - g)) / gamma_rms),
                floor_s=floor, shift_rms_s=float(np.sqrt(np.mean(np.square(step)))),
                seconds=time.monotonic() - start)


def _amplitude(path, tfrom):
    data = np.loadtxt(path)
    v = data[data[:, 0] >= tfrom, 1]
    return float((v.max() - v.min()) / 2)


def _shift(cross, cref, per, name):
    """Crossing-time shift of each reference crossing against the nearest one of another run."""
    j = np.clip(np.searchsorted(cross, cref), 1, len(cross) - 1)
    near = np.where(np.abs(cross[j] - cref) < np.abs(cross[j - 1] - cref), cross[j], cross[j - 1])
    shift = near - cref
    if np.any(np.abs(shift[1:-1]) > per / 4):
        raise RuntimeError(f"phasenoise: run {name} lost track of the reference crossings")
    return shift
