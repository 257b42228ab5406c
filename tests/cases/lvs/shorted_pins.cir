* A KLayout LVS netlist in the form run_lvs.py writes (cut down): pins P and N shorted in the layout,
* two caps combined into one device with m=2, an anonymous net.
.SUBCKT top C_0 VSS N|P VDD
C$1 N|P N|P cap_cmim w=20u l=20u A=400p P=80u m=2
M$2 \$I7 C_0 \$I8 VSS sg13_lv_nmos L=0.13u W=12u AS=2.73p AD=2.73p PS=16.2u PD=13.3u
R$3 \$I7 VSS VSS rhigh w=0.5u l=56u ps=0u b=0 m=1
R$4 VSS VSS ptap1 A=0.6084p P=3.12u
Q$5 N|P N|P \$9 VSS npn13G2 we=70n le=900n Nx=4 m=1
.ENDS top
