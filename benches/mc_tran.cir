* Fixed-seed mismatch Monte Carlo of amplitude and core current (transient) at the two codes in use
* of the corner: its coarse code with the fine bank all off, then (BOTH = 1) all on. Each sample is a
* new draw of the kit's *_mismatch sections (reset). Start-up as tran.cir, shorter.
.include corner.inc
.include coil.inc
.include {{DUT}}
vdd vdd 0 pwl(0 0 1n {{VDD}})
iref vdd iref pwl(0 0 1n {{IREF}})
vct vdd ct 0
xcoil p n ct coil
{{XDUT}}
{{GATES}}
ikick p n pwl(0 0 2n 0 2.1n 20u 2.2n 0)
.option klu
.control
setseed {{SEED}}
let mc = 0
while mc < {{NMC}}
reset
save v(p) v(n) i(vdd)
tran 2p {{TMC}} 0 {{TMCMAX}}
let vd = v(p)-v(n)
meas tran vmax max vd from={{TMCW}} to={{TMC}}
meas tran vmin min vd from={{TMCW}} to={{TMC}}
let amp = (vmax-vmin)/2
echo "mcampoff_$&mc = $&amp"
meas tran ivdd avg i(vdd) from={{TMCW}} to={{TMC}}
let icore = -ivdd
echo "mcicoreoff_$&mc = $&icore"
destroy all
if {{BOTH}}
{{FINE_ON}}
tran 2p {{TMC}} 0 {{TMCMAX}}
let vd = v(p)-v(n)
meas tran vmax max vd from={{TMCW}} to={{TMC}}
meas tran vmin min vd from={{TMCW}} to={{TMC}}
let amp = (vmax-vmin)/2
echo "mcampon_$&mc = $&amp"
meas tran ivdd avg i(vdd) from={{TMCW}} to={{TMC}}
let icore = -ivdd
echo "mcicoreon_$&mc = $&icore"
destroy all
end
let mc = mc + 1
end
.endc
.end
