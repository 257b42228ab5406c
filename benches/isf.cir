* Impulse-sensitivity function by charge injection (Hajimiri-Lee), one transient.
* The core with the coil model at P/N (as tran.cir) runs to steady state; then a train of
* short differential charge pulses (source iinj: one pwl, one pulse every few periods, each at a
* stepped phase of the period) is injected into P out of N. A reference run uses a
* zero-amplitude copy of the same pwl (same breakpoints). The rising zero crossings of
* V(P)-V(N) are taken from the written waveform (MEAS writes it); dotank/phasenoise.py turns their shifts into Gamma.
.include corner.inc
.include coil.inc
.include {{DUT}}
vdd vdd 0 pwl(0 0 1n {{VDD}})
iref vdd iref pwl(0 0 1n {{IREF}})
vct vdd ct 0
xcoil p n ct coil
{{XDUT}}
{{GATES}}
* a strong kick (40 mV differential) so steady state comes early
ikick p n pwl(0 0 2n 0 2.1n 1m 2.2n 0)
iinj n p pwl({{INJ}})
.options reltol={{RELTOL}} abstol=1e-14 vntol=1e-9 chgtol=1e-18
.control
tran {{TSTEP}} {{TSTOP}} {{TSTART}} {{TSTEP}}
let vd = v(p)-v(n)
{{MEAS}}
.endc
.end
