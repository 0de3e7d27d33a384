.subckt integrator VDD VSS INP INN CORP CORN VREF VBN VBF MODE MODEB

* reference, about 30 na from vbn
* 1u x 3u units track the tail unit over corners, 1u long ones do not
xr1 PB VBN REF1 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.34p ps=0.38u pd=2.68u
xr2 REF1 VBN REF2 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr3 REF2 VBN REF3 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr4 REF3 VBN REF4 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr5 REF4 VBN REF5 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr6 REF5 VBN REF6 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr7 REF6 VBN REF7 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr8 REF7 VBN REF8 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr9 REF8 VBN REF9 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr10 REF9 VBN REF10 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr11 REF10 VBN REF11 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr12 REF11 VBN REF12 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr13 REF12 VBN REF13 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr14 REF13 VBN REF14 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr15 REF14 VBN REF15 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xr16 REF15 VBN VSS VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xpb PB PB VDD VDD sg13_lv_pmos w=7u l=2u ng=7 as=1.63p ad=1.33p ps=12.26u pd=9.66u

* tail bias, mode 0 keeps one unit of four
* small w/l puts vbi near 0.2 v, so the idle units are really off at 105 c
xpv VBI PB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbi1 VBI VBI BI1 VSS sg13_lv_nmos w=0.3u l=8u as=0.057p ad=0.102p ps=0.38u pd=1.28u
xbi2 BI1 VBI BI2 VSS sg13_lv_nmos w=0.3u l=8u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xbi3 BI2 VBI BI3 VSS sg13_lv_nmos w=0.3u l=8u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xbi4 BI3 VBI VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xsw VBI MODE VBIS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsd VBIS MODEB VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair
* two diodes in each source widen the linear range about three times
* the long input device keeps its drain out of triode at slow_cold
xm1 DP INP SP1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1a SP1 SP1 SP2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b SP2 SP2 TAIL VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 DN INN SN1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2a SN1 SN1 SN2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2b SN2 SN2 TAIL VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xt0 TAIL VBI VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1 TAIL VBIS VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2 TAIL VBIS VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3 TAIL VBIS VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* current division by 256
* narrow last device keeps the p+ drain on the cap node small, its well leakage is most of the error at 105 c
xlp DP DP VDD VDD sg13_lv_pmos w=4.8u l=3u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xln DN DN VDD VDD sg13_lv_pmos w=4.8u l=3u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xop1 OP1 DP VDD VDD sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xop2 OP2 DP OP1 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop3 OP3 DP OP2 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop4 OP4 DP OP3 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop5 OP5 DP OP4 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop6 OP6 DP OP5 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop7 OP7 DP OP6 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop8 OP8 DP OP7 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop9 OP9 DP OP8 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop10 OP10 DP OP9 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop11 OP11 DP OP10 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop12 OP12 DP OP11 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop13 OP13 DP OP12 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop14 OP14 DP OP13 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop15 OP15 DP OP14 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xop16 CAPP DP OP15 VDD sg13_lv_pmos w=0.15u l=3u as=0.0285p ad=0.051p ps=0.38u pd=0.98u
xon1 ON1 DN VDD VDD sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xon2 ON2 DN ON1 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon3 ON3 DN ON2 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon4 ON4 DN ON3 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon5 ON5 DN ON4 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon6 ON6 DN ON5 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon7 ON7 DN ON6 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon8 ON8 DN ON7 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon9 ON9 DN ON8 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon10 ON10 DN ON9 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon11 ON11 DN ON10 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon12 ON12 DN ON11 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon13 ON13 DN ON12 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon14 ON14 DN ON13 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon15 ON15 DN ON14 VDD sg13_lv_pmos w=0.3u l=3u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xon16 CAPN DN ON15 VDD sg13_lv_pmos w=0.15u l=3u as=0.0285p ad=0.051p ps=0.38u pd=0.98u

* sinks, each side mirrors the other side's current
* 14 of 16 feed units match the nmos ratio to the pmos stack, so the trim sits near zero
* narrow long nmos units keep the diode voltage near 0.1 v at 105 c, so it stays saturated
xfgp GP DP VDD VDD sg13_lv_pmos w=4.2u l=3u ng=14 as=0.888p ad=0.798p ps=10.72u pd=9.52u
xfgn GN DN VDD VDD sg13_lv_pmos w=4.2u l=3u ng=14 as=0.888p ad=0.798p ps=10.72u pd=9.52u
xgp GP GP VSS VSS sg13_lv_nmos w=2.4u l=12u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xgn GN GN VSS VSS sg13_lv_nmos w=2.4u l=12u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xkp1 CAPP GN KP1 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.051p ps=0.38u pd=0.98u
xkp2 KP1 GN KP2 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp3 KP2 GN KP3 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp4 KP3 GN KP4 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp5 KP4 GN KP5 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp6 KP5 GN KP6 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp7 KP6 GN KP7 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp8 KP7 GN KP8 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp9 KP8 GN KP9 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp10 KP9 GN KP10 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp11 KP10 GN KP11 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp12 KP11 GN KP12 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp13 KP12 GN KP13 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp14 KP13 GN KP14 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp15 KP14 GN KP15 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkp16 KP15 GN VSS VSS sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.0285p ps=0.98u pd=0.38u
xkn1 CAPN GP KN1 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.051p ps=0.38u pd=0.98u
xkn2 KN1 GP KN2 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn3 KN2 GP KN3 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn4 KN3 GP KN4 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn5 KN4 GP KN5 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn6 KN5 GP KN6 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn7 KN6 GP KN7 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn8 KN7 GP KN8 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn9 KN8 GP KN9 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn10 KN9 GP KN10 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn11 KN10 GP KN11 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn12 KN11 GP KN12 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn13 KN12 GP KN13 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn14 KN13 GP KN14 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn15 KN14 GP KN15 VSS sg13_lv_nmos w=0.15u l=12u as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xkn16 KN15 GP VSS VSS sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.0285p ps=0.98u pd=0.38u

* integrator capacitors
xcp0 CAPP VSS cap_cmim w=129u l=129u
xcp1 CAPP VSS cap_cmim w=129u l=129u
xcp2 CAPP VSS cap_cmim w=129u l=129u
xcp3 CAPP VSS cap_cmim w=129u l=129u
xcn0 CAPN VSS cap_cmim w=129u l=129u
xcn1 CAPN VSS cap_cmim w=129u l=129u
xcn2 CAPN VSS cap_cmim w=129u l=129u
xcn3 CAPN VSS cap_cmim w=129u l=129u

* output followers, well tied to the source
* the correction gates tunnel up to a nanoampere, so they hang on the followers, not on the caps
* small width keeps the gate-drain tunnelling on the cap node low
xfp VSS CAPP CORP CORP sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfn VSS CAPN CORN CORN sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfsp CORP PB VDD VDD sg13_lv_pmos w=5u l=2u ng=5 as=1.25p ad=0.95p ps=9.5u pd=6.9u
xfsn CORN PB VDD VDD sg13_lv_pmos w=5u l=2u ng=5 as=1.25p ad=0.95p ps=9.5u pd=6.9u

* common-mode sense against vref
xca1 CMS CORP CA1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca1a CA1 CA1 CAT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2 CMR VREF CA2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2a CA2 CA2 CAT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcat0 CAT VBI VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcat1 CAT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcat2 CAT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcat3 CAT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1 CMS CORN CB1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb1a CB1 CB1 CBT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2 CMR VREF CB2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2a CB2 CB2 CBT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbt0 CBT VBI VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbt1 CBT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbt2 CBT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbt3 CBT VBIS VSS VSS sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* common-mode trim into both sink diodes, half of sense minus reference
xcs CMS CMS VDD VDD sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcr CMR CMR VDD VDD sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcsp GP CMS VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsn GN CMS VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrm CMN CMR VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn CMN CMN VSS VSS sg13_lv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnp GP CMN VSS VSS sg13_lv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnn GN CMN VSS VSS sg13_lv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
cwcp CAPP VSS 200f
cwcn CAPN VSS 200f
cwop CORP VSS 100f
cwon CORN VSS 100f
cwvb VBIS VSS 20f
.ends
