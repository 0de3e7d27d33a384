* top, extracted
.subckt top VDD VSS INP INN OUT VB
X0 mid INP xa_tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X1 xa_tail INP mid VSS sg13_lv_nmos w=1u l=0.2u
X2 mid INP xa_tail VSS sg13_lv_nmos w=1u l=0.2u
X3 mid INP xa_tail VSS sg13_lv_nmos w=1u l=0.2u
X4 VDD INN xa_tail VSS sg13_lv_nmos w=1u l=0.2u
X5 xa_tail VB VSS VSS sg13_lv_nmos w=4u l=1u
X6 VSS VB xa_tail VSS sg13_lv_nmos w=4u l=1u
X7 xa_tail VB VSS VSS sg13_lv_nmos w=4u l=1u
X8 mid mid VDD VDD sg13_lv_pmos w=8u l=1u
X9 VDD mid mid VDD sg13_lv_pmos w=8u l=1u
X10 mid mid VDD VDD sg13_lv_pmos w=16u l=1u ng=2
X11 VSS VSS VSS VSS sg13_lv_nmos w=12u l=1u
X12 OUT mid xb_tail VSS sg13_lv_nmos w=4u l=0.2u ng=4
X13 VDD mid xb_tail VSS sg13_lv_nmos w=1u l=0.2u
X14 xb_tail VB VSS VSS sg13_lv_nmos w=12u l=1u ng=3
X15 OUT OUT VDD VDD sg13_lv_pmos w=8u l=1u
X16 OUT OUT VDD VDD sg13_lv_pmos w=8u l=1u
X17 OUT OUT VDD VDD sg13_lv_pmos w=8u l=1u
X18 OUT OUT VDD VDD sg13_lv_pmos w=8u l=1u
X19 VDD mid VSS rppd l=10u w=1u b=0
X20 VDD OUT VSS rppd l=10u w=1u b=0
Cw0 INP INN 1.2e-15
Cw1 mid VSS 5e-15
.ends
