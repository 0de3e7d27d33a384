.subckt outstage VDD VSS CAPP CAPN CORP CORN GP GN VREF VBN VBF MODE MODEB

* flat line, a copy of the vref branch current
xfr1 FLAT VBF FLAT1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u x 2u units track the vbf diode over the corners
xfr2 FLAT1 VBF FLAT2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr3 FLAT2 VBF FLAT3 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr4 FLAT3 VBF FLAT4 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr5 FLAT4 VBF FLAT5 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr6 FLAT5 VBF FLAT6 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr7 FLAT6 VBF FLAT7 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr8 FLAT7 VBF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfd FLAT FLAT VDD VDD sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two 1u x 4u units of about 57 na

* ptat line
xpr1 PTAT VBN PTAT1 VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u x 3u units track the vbn tail unit
xpr2 PTAT1 VBN PTAT2 VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr3 PTAT2 VBN PTAT3 VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr4 PTAT3 VBN VSS VSS sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd PTAT PTAT VDD VDD sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units of about 32 na

* input pair, split tails, wells tied to the sources
* a constant-gm tail keeps 2/gm a fixed share of the degeneration
xtp SP PTAT VDD VDD sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 128 na a side
xtn SN PTAT VDD VDD sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xip DP CAPP SP SP sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow, its gate-drain tunnelling is error current on the cap
xin DN CAPN SN SN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdp SP CENTER VSS rppd w=0.5u l=5480u b=0 ; 2.85 mohm, sets the gain near 1 with the fold ratio of 2
xrdn CENTER SN VSS rppd w=0.5u l=5480u b=0
xcdp SP VSS cap_cmim w=28u l=28u ; zero that cancels the load filter for the signal, tuned for flat phase to 33 khz
xcdn SN VSS cap_cmim w=28u l=28u

* fold into the loads
xfp DP DP VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfn DN DN VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xop FOLDP DP VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; twice the pair current
xon FOLDN DN VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xocp CORP CASCODE FOLDP VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xocn CORN CASCODE FOLDN VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* cascode bias
* the fold mirrors gain over 20 % from dibl without the cascodes, which moves the
* output common mode, so two stacked diodes hold the mirror drains at the diode voltage
xcbt CASCODE PTAT VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb1 CASCODE CASCODE CASBASE VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same current density as the fold
xcb2 CASBASE CASBASE VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loads, the standing current is the fold current plus a flat copy
xsfp CORP FLAT VDD VDD sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; 450 na into the load
xsfn CORN FLAT VDD VDD sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xspp CORP PTAT VDD VDD sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; cancels the standing fold current
xspn CORN PTAT VDD VDD sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xrlp CORP VSS VSS rppd w=0.5u l=3300u b=0 ; 6.5 times the vref resistor, centres corp on vref
xrln CORN VSS VSS rppd w=0.5u l=3300u b=0

* noise filter
* the stage's own current noise in the megohm loads would reach the input through the correction
* pair, so the loads are filtered near 45 khz while the degeneration zero keeps the signal flat
xcfp CORP VSS cap_cmim w=34u l=34u
xcfn CORN VSS cap_cmim w=34u l=34u

* cap common-mode reference, 0.2 v plus 4 u_t
* the degeneration centre sits one v_sg above the cap common mode and the replica's source one v_sg above the reference
xtr REPLICA PTAT VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep CMREF CMREF REPLICA REPLICA sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pair's current density, the reference resistor takes up its 25 mv lower v_sg
xcf CMREF FLAT VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; flat part of the reference
xrpt CMREF CMTAP VSS rppd w=0.5u l=3520u b=0 ; 3.7 mohm in all, the ptat unit gives 4 u_t
xrpb CMTAP VSS VSS rppd w=0.5u l=3520u b=0

* common-mode amplifier, the degeneration centre against the replica
xca PUSH CENTER CMTAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb CMDIODE REPLICA CMTAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xct CMTAIL VBN VSS VSS sg13_lv_nmos w=0.6u l=10u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 140 na, the push authority
xcd CMDIODE CMDIODE VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcq PUSH CMDIODE VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* push, the excess of the centre side into both sink diodes
xpsd PUSH PUSH VDD VDD sg13_lv_pmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for matching, the push difference over 256 is cap error
xpsp GP PUSH VDD VDD sg13_lv_pmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsn GN PUSH VDD VDD sg13_lv_pmos w=2u l=100u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-up detector, the centre against a replica at half the reference
xtl LOWREF PTAT VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrl VSS CMTAP LOWREF LOWREF sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdc VDD CENTER DETTAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdl CHARGE LOWREF DETTAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdm DETBIAS PTAT VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdb DETBIAS DETBIAS VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdg DETTAIL TIMER DETGATE VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cuts the tail once the timer has run down
xdt DETGATE DETBIAS VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=0.82p ad=0.76p ps=6.04u pd=5.52u ; three ptat units, so the threshold below is a fixed two thirds of the tail
xdh CHARGE PTAT VDD VDD sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units, holds the charge gate at vdd once the caps are up

* power-up timer
* the supply ramp lifts the timer through its capacitor and a 1 na keeper runs it down in about 3 ms.
* at rest the timer sits at vss, so the detector has no tail in any operating point and the
* homotopy never sees the charge path.
xtc VDD TIMER cap_cmim w=52u l=52u ; 4 pF
xtk1 TIMER CASBASE TIMER1 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; the keeper's 1 na
xtk2 TIMER1 CASBASE TIMER2 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtk3 TIMER2 CASBASE TIMER3 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtk4 TIMER3 CASBASE VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* charge current
* each output is a two-device stack, and the cap device sits in a well of its own that a
* keeper holds about 0.15 v above the cap, so its drain junction and channel leak little when off
xcg CHARGE CHARGE VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one unit of excess gives about 20 na a cap
xchp1 CHARGEP CHARGE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchp2 CAPP CHARGE CHARGEP CHARGEP sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; smallest drain on the cap
xkpp CHARGEP CHARGEP SP CHARGEP sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; far below the pair's current density, so the well sits above the cap
xkpp1 CHARGEP CASBASE KEEPP1 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 1 na
xkpp2 KEEPP1 CASBASE KEEPP2 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpp3 KEEPP2 CASBASE KEEPP3 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpp4 KEEPP3 CASBASE VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xchn1 CHARGEN CHARGE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchn2 CAPN CHARGE CHARGEN CHARGEN sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpn CHARGEN CHARGEN SN CHARGEN sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpn1 CHARGEN CASBASE KEEPN1 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpn2 KEEPN1 CASBASE KEEPN2 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpn3 KEEPN2 CASBASE KEEPN3 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkpn4 KEEPN3 CASBASE VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire
cwcorp CORP VSS 20f
cwcorn CORN VSS 20f
cwcenter CENTER VSS 10f
.ends
