* Short-circuit differential noise current of the core at f0 (for the phase-noise stretch row).
* P and N held at VDD through noiseless sense resistors (noisy=0); the ac source iin (P<-N)
* is the noise input, so inoise_spectrum is the differential noise current in A/sqrt(Hz)
* whatever the sense resistance. Operating point only: cyclostationary shaping is ignored.
.include corner.inc
.include {{DUT}}
vdd vdd 0 {{VDD}}
iref vdd iref {{IREF}}
rsp p vdd {{RSENSE}} noisy=0
rsn n vdd {{RSENSE}} noisy=0
iin n p dc 0 ac 1
{{XDUT}}
{{GATES}}
.control
noise v(p,n) iin lin 1 {{FN}} {{FN}} 1
setplot noise1
let in_core = inoise_spectrum
print in_core
.endc
.end
