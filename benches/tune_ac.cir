* Tuning sweep: small-signal resonance of the core plus the coil model at every code of the word.
* A differential AC current (N -> P) into the tank; Y = 1/(V(P)-V(N)) at three points around each
* code's estimate is appended to tune.txt; dotank/benches.py finds Im Y = 0 (the resonance).
.include corner.inc
.include coil.inc
.include {{DUT}}
vdd vdd 0 {{VDD}}
iref vdd iref {{IREF}}
vct vdd ct 0
xcoil p n ct coil
{{XDUT}}
{{GATES}}
iac n p dc 0 ac 1
* noopiter: straight to gmin stepping; at the slow corner the direct Newton step fails at every code
.option noopiter
.control
save v(p) v(n)
set wr_singlescale
set appendwrite
{{SWEEP}}
.endc
.end
