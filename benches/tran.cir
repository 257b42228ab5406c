* Start-up transient of the DCO core with the coil model at P/N.
* Measures frequency, differential peak amplitude, time to 90 % amplitude, core current, peak Vce, and
* the amplitude in each half of the window (dotank.checker: a run whose envelope still moves has not
* settled, and its start-up is not placed).
.include corner.inc
.include coil.inc
.include {{DUT}}
vdd vdd 0 pwl(0 0 1n {{VDD}})
iref vdd iref pwl(0 0 1n {{IREF}})
vct vdd ct 0
xcoil p n ct coil
{{XDUT}}
{{GATES}}
* a brief differential kick so start-up does not wait on numerical noise
ikick p n pwl(0 0 2n 0 2.1n 20u 2.2n 0)
* KLU sparse solver: the same figures as SPARSE on the schematic, faster on extracted netlists
.option klu
.control
tran 2p {{TSTOP}} 0 {{TMAX}}
let vd = v(p)-v(n)
meas tran vmax max vd from={{TWIN}} to={{TSTOP}}
meas tran vmin min vd from={{TWIN}} to={{TSTOP}}
let amp = (vmax-vmin)/2
print amp
* the envelope in each half of the window: a run whose envelope still moves has not settled
let tmid = ({{TWIN}}+{{TSTOP}})/2
meas tran vmax1 max vd from={{TWIN}} to=$&tmid
meas tran vmin1 min vd from={{TWIN}} to=$&tmid
meas tran vmax2 max vd from=$&tmid to={{TSTOP}}
meas tran vmin2 min vd from=$&tmid to={{TSTOP}}
let amp1 = (vmax1-vmin1)/2
let amp2 = (vmax2-vmin2)/2
print amp1
print amp2
let thr = 0.9*amp
meas tran t90 when vd=$&thr rise=1
meas tran tp1 when vd=0 rise=2 from={{TWIN}}
meas tran tp2 when vd=0 rise=42 from={{TWIN}}
let freq = 40/(tp2-tp1)
print freq
meas tran ivdd avg i(vdd) from={{TWIN}} to={{TSTOP}}
let icore = -ivdd
print icore
* Vce at each pair device's own collector and emitter nodes (pin or internal node of the DUT)
let vce1 = {{VCE1}}
let vce2 = {{VCE2}}
meas tran vce1max max vce1 from={{TWIN}} to={{TSTOP}}
meas tran vce2max max vce2 from={{TWIN}} to={{TSTOP}}
* the datasheet's start-up waveform (one run): wrdata of vd, else a comment
{{WAVE}}
.endc
.end
