* Small-signal loop gain: differential admittance of the core at P-N, coil removed.
* P and N held at VDD (the centre-tap DC level) by sources carrying +-0.5 V AC.
* gm = -2 Re(Y_diff) at f0; loop gain = gm * Rp with Rp = Q omega L of the coil (spec row loop_gain).
.include corner.inc
.include {{DUT}}
vdd vdd 0 {{VDD}}
iref vdd iref {{IREF}}
vp p 0 dc {{VDD}} ac 0.5
vn n 0 dc {{VDD}} ac 0.5 180
xdut vdd 0 p n iref bc bf dco_core_spine
vbc bc 0 {{BC}}
vbf bf 0 {{BF}}
.control
ac lin 1 {{F0}} {{F0}}
let ydiff = -(i(vp)-i(vn))/2
let gm = -2*real(ydiff)
let cdiff = imag(ydiff)/(2*pi*{{F0}})
let loopgain = gm*{{RP}}
print gm cdiff loopgain
.endc
.end
