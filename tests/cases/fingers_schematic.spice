.subckt top VDD VSS INP INN OUT VB
xa VDD VSS INP INN MID VB half
xb VDD VSS MID MID OUT VB half
.ends

.subckt half VDD VSS INP INN OUT VB
xm1 OUT INP TAIL VSS sg13_lv_nmos w=4u l=0.2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xm2 VDD INN TAIL VSS sg13_lv_nmos w=1u l=0.2u ng=1
xt TAIL VB VSS VSS sg13_lv_nmos w=12u l=1u ng=3
xp OUT OUT VDD VDD sg13_lv_pmos w=32u
+ l=1u ng=4
xr VDD OUT VSS rppd w=1u l=10u b=0
.ends
