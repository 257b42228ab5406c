* Hdl21-style X-instance netlist: one own subckt used by the top cell
.SUBCKT bank
+ p n g vss 
xcp
+ p xp 
+ cap_cmim
+ w='0.000026' l='0.000026' m='1' 
xsw
+ xp g n vss 
+ sg13_lv_nmos
+ w='0.000048' l='1.3E-7' ng='16' m='1' 
xrp
+ xp vss vss 
+ rhigh
+ w='5E-7' l='0.0000075' m='1' 
.ENDS

.SUBCKT top
+ VDD VSS P N B 
xq1
+ P N E VSS 
+ npn13G2
+ Nx='4' Ny='1' m='1' 
xb
+ P N B VSS 
+ bank
* No parameters
xtap
+ VSS VSS 
+ ptap1
+ w='7.8E-7' l='7.8E-7' 
.ENDS
