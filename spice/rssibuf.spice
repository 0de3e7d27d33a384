.subckt rssibuf VDD VSS RSUM RSSI VBN MODE MODEB
* load, R then 3R, in equal segments
xr1 RSUM LOAD1 VSS rppd w=1u l=20u b=0
xr2 LOAD1 TAP VSS rppd w=1u l=20u b=0
xr3 TAP LOAD2 VSS rppd w=1u l=20u b=0
xr4 LOAD2 LOAD3 VSS rppd w=1u l=20u b=0
xr5 LOAD3 LOAD4 VSS rppd w=1u l=20u b=0
xr6 LOAD4 LOAD5 VSS rppd w=1u l=20u b=0
xr7 LOAD5 LOAD6 VSS rppd w=1u l=20u b=0
xr8 LOAD6 VSS VSS rppd w=1u l=20u b=0
xsw TAP MODE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* averaging, 74 pF
xc1 RSUM VSS cap_cmim w=70u l=70u
xc2 RSUM VSS cap_cmim w=70u l=70u
xc3 RSUM VSS cap_cmim w=70u l=70u
xc4 RSUM VSS cap_cmim w=70u l=70u
xc5 RSUM VSS cap_cmim w=70u l=70u
xc6 RSUM VSS cap_cmim w=70u l=70u
xc7 RSUM VSS cap_cmim w=70u l=70u
xc8 RSUM VSS cap_cmim w=70u l=70u
xc9 RSUM VSS cap_cmim w=70u l=70u
xc10 RSUM VSS cap_cmim w=70u l=70u

* follower bias, one tail unit into four pmos units
xt REF VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xpr REF REF VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xps1 RSSI REF VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xps2 RSSI GATES VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xss REF MODEB GATES VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu GATES MODE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* follower, well tied to its source
xf VSS RSUM RSSI RSSI sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u

* wire
cw1 REF VSS 10f
cw2 GATES VSS 5f
.ends
