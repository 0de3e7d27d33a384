.subckt gaincell VDD VSS INP INN OUTP OUTN VBN MODE MODEB

* loads, 3r part bypassed in mode 1
* r = 7k sets gain 4 with the pair ro at 32 uA a side; 3r trimmed to 2.67r to match mode 0 gain
xrtp VDD LOADP VSS rppd w=1u l=72u b=0
xrbp LOADP OUTP VSS rppd w=1u l=27u b=0
xrtn VDD LOADN VSS rppd w=1u l=72u b=0
xrbn LOADN OUTN VSS rppd w=1u l=27u b=0
* 8u/0.13u gives under 3 % of 3r at slow_cold, drawn as two separate 4u fingers
xswp LOADP MODEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xswn LOADN MODEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* input pair, ic about 0.15 at 25 uA
* two separate 20u fingers a side, because the extracted 5u fingers stalled the transients
xm1 OUTN INP TAIL VSS sg13_lv_nmos w=40u l=0.3u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xm2 OUTP INN TAIL VSS sg13_lv_nmos w=40u l=0.3u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u

* tail, one unit always on and three switched, each unit two separate 5u fingers
xt0 TAIL VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xt1 TAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xt2 TAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xt3 TAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xsb VBN MODE VBNSW VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg VBNSW MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
