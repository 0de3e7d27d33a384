.subckt bias VDD VSS VBN VBF VREF

* beta multiplier core, K = 8
xm1 ngate ngate VSS VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 55 nA a square keeps it in weak inversion
xm2a drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; eight copies of m1 make K = 8
xm2b drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2c drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2d drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2e drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2f drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2g drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2h drain2 ngate source2 VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xrb source2 VSS VSS rppd w=1u l=108u b=0 ; R_B, 12.5 uA in the VBN diode at typ

* in weak inversion these devices gain about 50 % of drain current from 0.15 to 0.75 V of drain voltage,
* even at l = 2u. the cascodes hold drain2 one n*U_T*ln(8) above ngate, so m2 sees the drain voltage of m1.
xc1 cgate cgate ngate VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; weak inversion, like m1
xc2a pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; eight copies of c1, as m2
xc2b pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2c pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2d pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2e pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2f pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2g pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc2h pgate cgate drain2 VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* pmos mirror, 5u fingers at l = 4u for matching and output resistance
xp1 pgate pgate VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp2 cgate pgate VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
cwpgate pgate VSS 30f ; wire
cwngate ngate VSS 30f ; wire

* start-up
xpu startup reference VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, nearly off once reference is up
xnd startup ngate VSS VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; outpulls pu eightfold at fast
xns pgate startup cgate VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short channel, no leakage once startup is low

* VBN
xpn VBN pgate VDD VDD sg13_lv_pmos w=115u l=4u ng=23 as=22.6p ad=22.6p ps=129u pd=129u ; 23 fingers for 12.5 uA
xmn VBN VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; tail unit

* V_GS/R current
xpa sense pgate VDD VDD sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one finger, 0.55 uA
xma sense vgs VSS VSS sg13_lv_nmos w=36u l=20u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; l = 20u has the least V_T spread for its slope
xmb ctat sense vgs VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follower, its offset is inside the loop
xrn vgs VSS VSS rppd w=0.5u l=460u b=0 ; sets the CTAT share
xcs sense VSS cap_cmim w=45u l=45u ; 3 pF gives 65 degrees around ma and mb
xpc ctat ctat VDD VDD sg13_lv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; copies are doubled

* VBF, PTAT plus CTAT
xpfp VBF pgate VDD VDD sg13_lv_pmos w=15u l=4u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 and 4 fingers give the mix that holds VREF over the corners
xpfc VBF ctat VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmf VBF VBF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; flat unit

* VREF, the same sum into rppd
xprp reference pgate VDD VDD sg13_lv_pmos w=15u l=4u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xprc reference ctat VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrref reference VSS VSS rppd w=0.5u l=504u b=0 ; 0.75 V at typ
xrf reference VREF VSS rppd w=0.5u l=960u b=0 ; 500k
xcf VREF VSS cap_cmim w=110u l=110u ; 18 pF, corner near 18 kHz
.ends
