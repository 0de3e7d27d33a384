.subckt rectifier VDD VSS INP INN RSUM VBF MODE MODEB
* no wire loads in this block, because the drawn core must match it, and the inner nodes
* of ra, r0 and r1 outside the core each carry more than 100 fF of mirror gates

* unbalanced pairs, 4:1 in separate 1u unit fingers
xm1 BIG INP TAILA VSS sg13_lv_nmos w=4u l=0.2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xm2 SMALL INN TAILA VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 SMALL INP TAILB VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 BIG INN TAILB VSS sg13_lv_nmos w=4u l=0.2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* tails, each a stack of two flat units for half a unit's current, all from 4u fingers
* because a 12u finger carries half as much again as three 4u ones
xta1 TAILA VBF STACKA VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xta2 STACKA VBF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xta3 TAILA VBFS STACKAS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xta4 STACKAS VBFS VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xtb1 TAILB VBF STACKB VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtb2 STACKB VBF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtb3 TAILB VBFS STACKBS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xtb4 STACKBS VBFS VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u

* mode switches
xsw VBF MODE VBFS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd VBFS MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* big sum over 4 cancels the standing small sum, every device from 8u fingers
xpb BIG BIG VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xpc SMALL BIG VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* output mirror
xpd SMALL SMALL VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo RSUM SMALL VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

.ends
