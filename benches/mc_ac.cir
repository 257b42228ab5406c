* Fixed-seed mismatch Monte Carlo of the fine steps (AC). Each sample is a new draw of the kit's
* *_mismatch sections (reset); at the corner's coarse code the resonance of core plus coil is found
* at every fine count, as in tune_ac.cir. Rows go to tune.txt in sample order.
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
set wr_singlescale
set appendwrite
setseed {{SEED}}
let mc = 0
while mc < {{NMC}}
reset
save v(p) v(n)
{{SWEEP}}
let mc = mc + 1
end
.endc
.end
