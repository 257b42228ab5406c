* Fixed-seed Monte Carlo of the fine step: device mismatch (the kit's *_mismatch sections).
* Each sample: reset (new mismatch draw), frequency with the fine unit off, then on; with it off
* also the differential amplitude and the core current (mirror and pair mismatch).
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.temp 27
.include coil.inc
.include {{DUT}}
vdd vdd 0 pwl(0 0 1n {{VDD}})
iref vdd iref pwl(0 0 1n {{IREF}})
vct vdd ct 0
xcoil p n ct coil
xdut vdd 0 p n iref bc bf dco_core_spine
vbc bc 0 {{BC}}
vbf bf 0 0
ikick p n pwl(0 0 2n 0 2.1n 20u 2.2n 0)
* KLU sparse solver: the same figures as SPARSE on the schematic, faster on extracted netlists
.option klu
.control
setseed {{SEED}}
let nmc = {{NMC}}
let k = 0
while k < nmc
  reset
  alter vbf dc = 0
  tran 4p {{TMC}} 0 4p
  meas tran ta when v(p)=v(n) rise=2 from={{TMCW}}
  meas tran tb when v(p)=v(n) rise=12 from={{TMCW}}
  let fa = 10/(tb-ta)
  echo "mcf0_$&k = $&fa"
  let vd = v(p)-v(n)
  meas tran vmax max vd from={{TMCW}} to={{TMC}}
  meas tran vmin min vd from={{TMCW}} to={{TMC}}
  let amp = (vmax-vmin)/2
  echo "mcamp_$&k = $&amp"
  meas tran ivdd avg i(vdd) from={{TMCW}} to={{TMC}}
  let icore = -ivdd
  echo "mcicore_$&k = $&icore"
  alter vbf dc = {{VDD}}
  tran 4p {{TMC}} 0 4p
  meas tran ta when v(p)=v(n) rise=2 from={{TMCW}}
  meas tran tb when v(p)=v(n) rise=12 from={{TMCW}}
  let fb = 10/(tb-ta)
  echo "mcf1_$&k = $&fb"
  let k = k + 1
end
.endc
.end
