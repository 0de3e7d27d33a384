.subckt diffstage VDD VSS INP INN CORP CORN OUTP OUTN VBN MODE MODEB

* shared loads, 3r part bypassed in mode 1
* r = 2k sets gm_s*r = 4 with the correction current added
xrtp VDD LOADP VSS rppd w=2u l=35.4u b=0
xrbp LOADP OUTP VSS rppd w=2u l=13.8u b=0
xrtn VDD LOADN VSS rppd w=2u l=35.4u b=0
xrbn LOADN OUTN VSS rppd w=2u l=13.8u b=0
xswp LOADP MODEB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xswn LOADN MODEB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* signal pair, w*l = 100 um2 for flicker, gm about 2 ms at 100 ua
xm1 OUTN INP STAIL VSS sg13_lv_nmos w=200u l=0.5u ng=20 as=42p ad=38p ps=244.4u pd=207.6u
xm2 OUTP INN STAIL VSS sg13_lv_nmos w=200u l=0.5u ng=20 as=42p ad=38p ps=244.4u pd=207.6u

* signal tail, 16 units in mode 1 and 4 in mode 0
xts0 STAIL VBND VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts1 STAIL VBND VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts2 STAIL VBND VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts3 STAIL VBND VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts4 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts5 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts6 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts7 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts8 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts9 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts10 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts11 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts12 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts13 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts14 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xts15 STAIL VBNSW VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* correction pair, long and in weak inversion
xmc1 OUTP CORP CSP VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc2 OUTN CORN CSN VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* degeneration, 3r part bypassed in mode 1 so that k holds
xrdp CSP CDEG VSS rppd w=1u l=20u b=0
xrdm CDEG CDEGB VSS rppd w=1u l=100u b=0
xrdn CDEGB CSN VSS rppd w=1u l=20u b=0
xswd CDEG MODE CDEGB VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* correction tails, 4 x 10 ua a side in mode 1 and 1 in mode 0
xtcp0 CSP VBND VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcp1 CSP VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcp2 CSP VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcp3 CSP VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcn0 CSN VBND VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcn1 CSN VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcn2 CSN VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u
xtcn3 CSN VBNSW VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=18.72u pd=8.76u

* tails on a filtered copy of vbn
* the cells' tails kick vbn when they limit, and with an offset cancelled the signal and
* correction pairs each steer a large differential current, so a kick on their tails made
* cell 7 cross twice (out glitch at fast)
* 100k and 5 pF, 0.5 us against a few ns of kick, and no dc drop since only gates hang on vbnd
* the 5 pF dwarfs the gate and wire load of vbnd, so no separate wire cap
xrfd VBN VBND VSS rppd w=0.5u l=192u b=0
xcfd VBND VSS cap_cmim w=58u l=58u

* mode switch of the bias line
xsb VBND MODE VBNSW VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg VBNSW MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
cwop OUTP VSS 15f
cwon OUTN VSS 15f
cwt STAIL VSS 10f
cwbn VBNSW VSS 20f
.ends
