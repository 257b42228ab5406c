* Coil pi-model attached at the tank ports (the spiral is outside the LVS cell).
* Differential L = 2*LH with centre tap CT, series loss RS per half giving Q at f0,
* shunt C to substrate per side. Values come from dotank/design.py COIL.
.subckt coil p n ct
l1 ct p1 {{LH}}
r1 p1 p {{RS}}
l2 ct n1 {{LH}}
r2 n1 n {{RS}}
cs1 p 0 {{CSUB}}
cs2 n 0 {{CSUB}}
.ends coil
