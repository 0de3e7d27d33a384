.subckt integrator VDD VSS INP INN CORP CORN VREF VBN VBF MODE MODEB

* reference, about 30 na from vbn
xr1 PB VBN REF1 VSS sg13_lv_nmos w=1u l=3u as=0.19p ad=0.34p ps=0.38u pd=2.68u ; sixteen 1u x 3u units track the tail unit over corners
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
xpb PB PB VDD VDD sg13_lv_pmos w=7u l=2u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u ; seven 1u fingers, one is the unit of xpv

* quiescent bias, mode 0 keeps one unit of four
xpv VBI PB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one finger of xpb, 4.4 na
xbi1 VBI VBI BI1 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.34p ps=0.38u pd=2.68u ; nine 1u x 8u units, the diode for four-unit copies
xbi2 BI1 VBI BI2 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi3 BI2 VBI BI3 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi4 BI3 VBI BI4 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi5 BI4 VBI BI5 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi6 BI5 VBI BI6 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi7 BI6 VBI BI7 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi8 BI7 VBI BI8 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbi9 BI8 VBI VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xsw VBI MODE VBIS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pass, static line
xsd VBIS MODEB VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; holds the idle gates at vss
xq01 SR VBI Q0M1 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.34p ps=0.38u pd=2.68u ; four units, 2.25 times the vbi current
xq02 Q0M1 VBI Q0M2 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xq03 Q0M2 VBI Q0M3 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xq04 Q0M3 VBI VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xq11 SR VBIS Q1M1 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.4012p ps=0.38u pd=3.04u ; 1.18u sets mode 1 at four times mode 0
xq12 Q1M1 VBIS Q1M2 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq13 Q1M2 VBIS Q1M3 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq14 Q1M3 VBIS VSS VSS sg13_lv_nmos w=1.18u l=8u as=0.4012p ad=0.2242p ps=3.04u pd=0.38u
xq21 SR VBIS Q2M1 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.4012p ps=0.38u pd=3.04u
xq22 Q2M1 VBIS Q2M2 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq23 Q2M2 VBIS Q2M3 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq24 Q2M3 VBIS VSS VSS sg13_lv_nmos w=1.18u l=8u as=0.4012p ad=0.2242p ps=3.04u pd=0.38u
xq31 SR VBIS Q3M1 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.4012p ps=0.38u pd=3.04u
xq32 Q3M1 VBIS Q3M2 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq33 Q3M2 VBIS Q3M3 VSS sg13_lv_nmos w=1.18u l=8u as=0.2242p ad=0.2242p ps=0.38u pd=0.38u
xq34 Q3M3 VBIS VSS VSS sg13_lv_nmos w=1.18u l=8u as=0.4012p ad=0.2242p ps=3.04u pd=0.38u

* common mode of the inputs
xrtp INP CMT VSS rppd w=0.5u l=1923u b=0 ; 1 mohm each, a light load on cell 7
xrtn CMT INN VSS rppd w=0.5u l=1923u b=0 ; as xrtp

* replica side, a follower from the input common mode
xmr VDD CMT RS1 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same size as xm1, narrow copies do not track
xmra RS1 RS1 SR VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; same size as xm1a

* common source held at the replica level
* the pair has no tail, so its current grows with the input until the shunt reaches its limit.
* long nmos conduct nanoamperes at vgs = 0 at 105 c, so the shunt and its mirrors are narrow.
xet ET PB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 9 na tail
xea FG SR ET VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long pmos pair at the low common source level
xeb EB CS ET VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xea
xec EB EB VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow and long, so it stays a mirror at 105 c
xed FG EB VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xec
xfs CS FG CL VSS sg13_lv_nmos w=0.4u l=12u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow and long, nearly off at vgs = 0 at 105 c
xla1 CL VBI LA1 VSS sg13_lv_nmos w=12u l=8u as=2.28p ad=4.08p ps=0.38u pd=24.68u ; limit of about 7 times the quiescent pair current
xla2 LA1 VBI LA2 VSS sg13_lv_nmos w=12u l=8u as=2.28p ad=2.28p ps=0.38u pd=0.38u
xla3 LA2 VBI LA3 VSS sg13_lv_nmos w=12u l=8u as=2.28p ad=2.28p ps=0.38u pd=0.38u
xla4 LA3 VBI VSS VSS sg13_lv_nmos w=12u l=8u as=4.08p ad=2.28p ps=24.68u pd=0.38u
xlb1 CL VBIS LB1 VSS sg13_lv_nmos w=36u l=8u as=6.84p ad=12.24p ps=0.38u pd=72.68u ; three times xla for mode 1
xlb2 LB1 VBIS LB2 VSS sg13_lv_nmos w=36u l=8u as=6.84p ad=6.84p ps=0.38u pd=0.38u
xlb3 LB2 VBIS LB3 VSS sg13_lv_nmos w=36u l=8u as=6.84p ad=6.84p ps=0.38u pd=0.38u
xlb4 LB3 VBIS VSS VSS sg13_lv_nmos w=36u l=8u as=12.24p ad=6.84p ps=72.68u pd=0.38u

* input pair
xm1 DP INP SP1 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wl 16 um2 for offset, light load on cell 7
xm1a SP1 SP1 CS VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; one diode widens the input range, wl 64 um2
xm2 DN INN SN1 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xm1
xm2a SN1 SN1 CS VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as xm1a

* sources, 64 parallel units into 4 in series, division by 256
xlp DP DP VDD VDD sg13_lv_pmos w=48u l=4u ng=64 as=9.345p ad=9.12p ps=74.42u pd=72.32u ; 64 units of 0.75u x 4u, the diode of the 1:256 divider
xln DN DN VDD VDD sg13_lv_pmos w=48u l=4u ng=64 as=9.345p ad=9.12p ps=74.42u pd=72.32u ; as xlp
xop1 CAPP DP OP1 VDD sg13_lv_pmos w=0.45u l=2.4u as=0.0855p ad=0.153p ps=0.38u pd=1.58u ; narrow drain on the cap, same l/w as a unit
xop2 OP1 DP OP2 VDD sg13_lv_pmos w=0.75u l=4u as=0.1425p ad=0.1425p ps=0.38u pd=0.38u ; three units below the narrow one make four in series
xop3 OP2 DP OP3 VDD sg13_lv_pmos w=0.75u l=4u as=0.1425p ad=0.1425p ps=0.38u pd=0.38u
xop4 OP3 DP VDD VDD sg13_lv_pmos w=0.75u l=4u as=0.255p ad=0.1425p ps=2.18u pd=0.38u
xon1 CAPN DN ON1 VDD sg13_lv_pmos w=0.45u l=2.4u as=0.0855p ad=0.153p ps=0.38u pd=1.58u ; as xop1
xon2 ON1 DN ON2 VDD sg13_lv_pmos w=0.75u l=4u as=0.1425p ad=0.1425p ps=0.38u pd=0.38u ; as xop2
xon3 ON2 DN ON3 VDD sg13_lv_pmos w=0.75u l=4u as=0.1425p ad=0.1425p ps=0.38u pd=0.38u
xon4 ON3 DN VDD VDD sg13_lv_pmos w=0.75u l=4u as=0.255p ad=0.1425p ps=2.18u pd=0.38u

* sinks, fed with a copy of the total pair current
* the sinks take 3/4 of the sources, so the common-mode push into gp and gn is one-signed
xfc PS FG CL VSS sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; three quarters of xfs, copies the pair current
xps PS PS VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; eight units, feeds are four each
xfgp GP PS VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; three eighths of the pair current, the sinks give 3/4 of the sources
xfgn GN PS VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xfgp
xgp GP HP VSS VSS sg13_lv_nmos w=4.8u l=24u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; sixteen 0.3u x 24u units, the diode of the 1:256 sink divider
xgn GN HN VSS VSS sg13_lv_nmos w=4.8u l=24u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xgp
xhp VDD GP HP VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow and long follower lifts the diode drain at 105 c
xhn VDD GN HN VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xhp
xbp1 HP VBI BP1 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.34p ps=0.38u pd=2.68u ; four-unit bias for the follower
xbp2 BP1 VBI BP2 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbp3 BP2 VBI BP3 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbp4 BP3 VBI VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xbn1 HN VBI BN1 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.34p ps=0.38u pd=2.68u ; as xbp1
xbn2 BN1 VBI BN2 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbn3 BN2 VBI BN3 VSS sg13_lv_nmos w=1u l=8u as=0.19p ad=0.19p ps=0.38u pd=0.38u
xbn4 BN3 VBI VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xkp1 CAPP HP KP1 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.102p ps=0.38u pd=1.28u ; sixteen units in series, low output conductance
xkp2 KP1 HP KP2 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp3 KP2 HP KP3 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp4 KP3 HP KP4 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp5 KP4 HP KP5 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp6 KP5 HP KP6 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp7 KP6 HP KP7 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp8 KP7 HP KP8 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp9 KP8 HP KP9 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp10 KP9 HP KP10 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp11 KP10 HP KP11 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp12 KP11 HP KP12 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp13 KP12 HP KP13 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp14 KP13 HP KP14 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp15 KP14 HP KP15 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkp16 KP15 HP VSS VSS sg13_lv_nmos w=0.3u l=24u as=0.102p ad=0.057p ps=1.28u pd=0.38u
xkn1 CAPN HN KN1 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.102p ps=0.38u pd=1.28u ; as xkp1
xkn2 KN1 HN KN2 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn3 KN2 HN KN3 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn4 KN3 HN KN4 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn5 KN4 HN KN5 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn6 KN5 HN KN6 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn7 KN6 HN KN7 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn8 KN7 HN KN8 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn9 KN8 HN KN9 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn10 KN9 HN KN10 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn11 KN10 HN KN11 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn12 KN11 HN KN12 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn13 KN12 HN KN13 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn14 KN13 HN KN14 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn15 KN14 HN KN15 VSS sg13_lv_nmos w=0.3u l=24u as=0.057p ad=0.057p ps=0.38u pd=0.38u
xkn16 KN15 HN VSS VSS sg13_lv_nmos w=0.3u l=24u as=0.102p ad=0.057p ps=1.28u pd=0.38u

* integrator capacitors
xcp0 CAPP VSS cap_cmim w=129u l=129u
xcp1 CAPP VSS cap_cmim w=129u l=129u
xcp2 CAPP VSS cap_cmim w=129u l=129u
xcp3 CAPP VSS cap_cmim w=129u l=129u
xcn0 CAPN VSS cap_cmim w=129u l=129u
xcn1 CAPN VSS cap_cmim w=129u l=129u
xcn2 CAPN VSS cap_cmim w=129u l=129u
xcn3 CAPN VSS cap_cmim w=129u l=129u

* output stage
xout VDD VSS CAPP CAPN CORP CORN GP GN VREF VBN VBF MODE MODEB outstage

* wire
cwcp CAPP VSS 200f
cwcn CAPN VSS 200f
cwvb VBIS VSS 20f
.ends
