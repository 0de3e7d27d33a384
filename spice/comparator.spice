.subckt comparator VDD VSS INP INN OUT VBN MODE MODEB

* local bias filter
* the collapsing tail kicks its gate line, and on the shared vbn that moved the
* correction-pair current enough to make out chatter at slow input edges
xrf VBN VBNL VSS rppd w=0.5u l=192u b=0
xcf VBNL VSS cap_cmim w=26u l=26u

* level shift, drops the input common mode by one vgs
xfp VDD INP SHP VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfn VDD INN SHN VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower sinks, quarter units
xsp0 SHP VBNL VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsp1 SHP VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsp2 SHP VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsp3 SHP VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsn0 SHN VBNL VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsn1 SHN VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsn2 SHN VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsn3 SHN VBNSW VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* pair with mirror load, out low when inp is high
xm1 OUT SHP TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 DIODE SHN TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 DIODE DIODE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 OUT DIODE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pair tail, half units
xt0 TAIL VBNL VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt1 TAIL VBNSW VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt2 TAIL VBNSW VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xt3 TAIL VBNSW VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* mode switch of the bias line
xsb VBNL MODE VBNSW VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg VBNSW MODEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
cwo OUT VSS 5f
cwp SHP VSS 3f
cwn SHN VSS 3f
.ends
