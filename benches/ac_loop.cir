* Small-signal loop gain: differential admittance of the core at P-N, coil removed.
* P and N held at VDD (the centre-tap DC level) by sources carrying +-0.5 V AC.
* gm = -2 Re(Y_diff) at f0, the code's own resonance; loop gain = gm * Rp with Rp = Q(f0) omega0 L, the
* coil model's parallel loss at f0 (design.coil_rp_at; spec row loop_gain).
.include corner.inc
.include {{DUT}}
vdd vdd 0 {{VDD}}
iref vdd iref {{IREF}}
vp p 0 dc {{VDD}} ac 0.5
vn n 0 dc {{VDD}} ac 0.5 180
{{XDUT}}
{{GATES}}
.control
ac lin 1 {{F0}} {{F0}}
let ydiff = -(i(vp)-i(vn))/2
let gm = -2*real(ydiff)
let cdiff = imag(ydiff)/(2*pi*{{F0}})
let loopgain = gm*{{RP}}
print gm cdiff loopgain
.endc
.end
