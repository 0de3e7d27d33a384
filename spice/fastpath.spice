* caylog fast path of the offset loop, not instantiated in the strip.
* A slew-only current of about 20 na into each integrator cap (up raises capp and lowers capn while
* cell 7 sits high, down the other way), signed cycle by cycle by two dead-zone comparators on cell
* 7 and enabled while one of two duty detectors sees a duty error beyond about 3.5 % (the sizes'
* figure, not shown by any run). It adds
* no small-signal gm to the loop. Nothing switches on the caps: the devices on them are off at zero
* gate drive with a guard holding their far nodes at the cap voltage. At rest (no tone, or a
* limiting tone at 50 % duty) every control node sits at a rail with the path off, and the arm
* stage holds it off while both caps sit near vss.
* With it in the integrator the strip's operating point converged, but the acquisition benches ran
* past 30 minutes a run at typ and its duty-threshold bench stopped with a collapsed time step, so
* the integrator does not instantiate it (doc/failures.rst, "Fast path and the operating point").
.subckt fastpath VDD VSS INP INN CAPP CAPN VBN VBF MODE MODEB

* reference, about 140 na from the flat line, divided by seven
* narrower or single copies of the 4u x 1u unit of the bias block spread twice as far over the corners
xr1 PBIAS VBF REF1 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.68p ps=0.38u pd=4.68u ; 2u x 1u units in the flat unit's length
xr2 REF1 VBF REF2 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr3 REF2 VBF REF3 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr4 REF3 VBF REF4 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr5 REF4 VBF REF5 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr6 REF5 VBF REF6 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr7 REF6 VBF REF7 VSS sg13_lv_nmos w=2u l=1u as=0.38p ad=0.38p ps=0.38u pd=0.38u
xr8 REF7 VBF VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.38p ps=4.68u pd=0.38u
xpb PBIAS PBIAS VDD VDD sg13_lv_pmos w=3.5u l=20u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u ; one finger is the pmos unit, 20 na
xpn NBIAS PBIAS VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pmos unit, so strong inversion at 20 na
xnb NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nmos unit, 20 na
* detector line, cascoded so that the sinks copy the diode at any drain voltage
xpd NCAS PBIAS VDD VDD sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3 of the unit, 6 na, the same device as the pumps
xndc NCAS NCAS NDET VSS sg13_lv_nmos w=5.5u l=4u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u ; same fingers as the cascodes it biases
xnd NDET NDET VSS VSS sg13_lv_nmos w=5.5u l=40u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u ; eleven fingers, so one finger carries 0.55 na

* input filter, a light load on cell 7
* long pmos channels with the gate at vss stand in for megaohm resistors; about 0.5 us keeps
* the dead zone closed for mode 1 tones above 2 MHz
xfp AP VSS INP VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; several megaohms, and only a junction on inp
xfn AN VSS INN VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcfp AP VSS cap_cmim w=8u l=8u ; 0.1 pF
xcfn AN VSS cap_cmim w=8u l=8u

* level shift
xsp VDD AP SP VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel keeps the shift small at slow_cold
xsn VDD AN SN VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp SP NBIAS VSS VSS sg13_lv_nmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; two units, 40 na against the comparator gates
xsbn SN NBIAS VSS VSS sg13_lv_nmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* dead-zone comparators
* an 8:1 output mirror sets each threshold at n*U_T*ln(8), about 70 mV at 27 C, so the
* balanced loop without a tone, which sits at the integrator offset, reads neither
xu1 USOURCE SP UTAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal pair, the mirror sets the threshold
xu2 UDIODE SN UTAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3 USOURCE USOURCE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu4 U USOURCE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu5 UDIODE UDIODE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu6 USINK UDIODE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu7 USINK USINK VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu8 U USINK VSS VSS sg13_lv_nmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xut UTAIL NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1 LSOURCE SN LTAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror image of the u comparator
xl2 LDIODE SP LTAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3 LSOURCE LSOURCE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl4 L LSOURCE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl5 LDIODE LDIODE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl6 LSINK LDIODE VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl7 LSINK LSINK VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl8 L LSINK VSS VSS sg13_lv_nmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xlt LTAIL NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* standing current in every comparator diode
* a diode that wakes from zero current at each edge of cell 7 collapsed the time step
xus1 USOURCE NDET USS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u ; half an ndet finger, 0.27 na
xus2 USS NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xud1 UDIODE NDET UDS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xud2 UDS NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xls1 LSOURCE NDET LSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xls2 LSS NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xld1s LDIODE NDET LDS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xld2s LDS NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u

* arm
* both caps sit near vss only early in power-up and under a shunt on every node (gmin stepping),
* which keeps the loop open. The comparator outputs are held low there, so that the fast path
* cannot take the loop over in a state the strip never reaches. The buffered caps are read, so
* the caps carry no more load. The pull-up is a long channel, not a current source, because a
* high-gain arm stage failed the operating point at slow in mode 0.
xab ARMB VSS VDD VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; several megaohms, about 50 na into a grounded node
xap ARMB KP VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; arms between about 0.07 and 0.25 v on either cap
xan ARMB KN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xug U ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides the comparator outputs
xlg L ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* u is high while cell 7 sits above the dead zone and l while it sits below
xiubn UB U VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits crowbar current on slow edges
xiubp UB U VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xilbn LB L VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xilbp LB L VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sharp copies for the detector switches, so that up and down share one threshold
xiudn UD UB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiudp UD UB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xildn LD LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xildp LD LB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* duty detectors
* two unipolar detectors that rest at vss, so that with no tone, at the balanced rest state and
* under gmin every node here sits where the fast path is off. vh pumps 6 na up while u and 6 na
* down while l, against a constant 0.27 na discharge and the clamp's 0.15 na at the trip point, so
* it trips only while the high duty exceeds the low duty by about 7 %, a duty error of 3.5 %; vl is
* its mirror image. Each trips a mirror stage at 0.1 to 0.3 v over the corners, so that the largest
* error takes at least 100 us (6 pf x 0.1 v / 5.7 na), and a weak diode clamps it about 0.13 v above
* the trip point, so that it lets go soon after the duty is back.
xch VH VSS cap_cmim w=63u l=63u ; 6 pf: 6 mv of ripple at 80 khz
xcl VL VSS cap_cmim w=63u l=63u
xhu HUP PBIAS VDD VDD sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 6 na, matched to xpd that feeds the sinks
xhu1 VH UB HUP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steered, not switched, so the unit never leaves saturation
xhu2 VSS UD HUP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhd HDC NDET VSS VSS sg13_lv_nmos w=5.5u l=40u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u ; the same eleven fingers as the ndet diode, 6 na
xhdc HDN NCAS HDC VSS sg13_lv_nmos w=5.5u l=4u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u ; cascode, so up and down match to a few %
xhd1 VH LD HDN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhd2 VDD LB HDN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlu LUP PBIAS VDD VDD sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror image for vl
xlu1 VL LB LUP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlu2 VSS LD LUP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xld LDC NDET VSS VSS sg13_lv_nmos w=5.5u l=40u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u
xldc LDN NCAS LDC VSS sg13_lv_nmos w=5.5u l=4u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u
xld1 VL UD LDN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xld2 VDD UB LDN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* constant discharge
xhk1 VH NDET HK VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u ; half an ndet finger, 4.5 % of the pump; long, so its current holds down to 0.1 v
xhk2 HK NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xlk1 VL NDET LK VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.095p ps=1.68u pd=0.88u
xlk2 LK NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.095p ad=0.17p ps=0.88u pd=1.68u
* trip stages, each an nmos on the detector mirrored by a pmos pair against an nmos unit sink, so
* that the output rests at vss, pulled there by the sink (and by gmin), and rises once the nmos
* carries more than the 20 na unit. One ndet finger keeps 0.55 na in the pmos diode, so that no
* node of the stage rests at zero current.
xth0 THD NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one ndet finger standing
xth1 THD VH VSS VSS sg13_lv_nmos w=2u l=4u as=0.38p ad=0.38p ps=4.38u pd=4.38u ; w/l = 0.5, 40 times the clamp
xth2 THD THD VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
xth3 THS THD VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 copy
xth4 THS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nmos unit, 20 na
xth5 THB THS VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits crowbar current on slow edges
xth6 THB THS VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xth7 TP THB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xth8 TP THB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtl0 TLD NDET VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtl1 TLD VL VSS VSS sg13_lv_nmos w=2u l=4u as=0.38p ad=0.38p ps=4.38u pd=4.38u
xtl2 TLD TLD VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtl3 TLS TLD VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtl4 TLS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtl5 TLB TLS VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtl6 TLB TLS VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtl7 TM TLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtl8 TM TLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* clamps, one 0.15u x 40u diode each: 1/130 of the trip device at the same gate voltage, so it
* takes 0.15 na at the trip point and the whole pump about 0.13 v above it. A single device,
* because the inner nodes of a stack of off devices would rest at no defined voltage.
xhc VH VH VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlc VL VL VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* steering logic, minimum devices
* up raises capp and lowers capn, the same way as the integrator while cell 7 sits high
xenpa ENMID TP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenpb ENB TM ENMID VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenna ENB TP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xennb ENB TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xuppa UPMID ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xupk UPMID VSS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper, so the inner node rests at vdd, not afloat between two off devices
xuppb UP UB UPMID VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xupna UP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupnb UP UB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdnpa DNMID ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdnk DNMID VSS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper, as xupk
xdnpb DOWN LB DNMID VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdnna DOWN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdnnb DOWN LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdpa GDMID UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgdpb GUARD DOWN GDMID VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgdna GUARD UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgdnb GUARD DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiupn UPB UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiupp UPB UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidnn DOWNB DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidnp DOWNB DOWN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* capp output
xosp SOURCEP PBIAS VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na up, steered into the far node or dumped
xosp1 FP UPB SOURCEP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xosp2 VSS UP SOURCEP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xokp SINKP NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na down, the same way
xokp1 FP DOWN SINKP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xokp2 VDD DOWNB SINKP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* devices on capp, the pmos in a well of its own on the far node
xcpp CAPP GATEP FP FP sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its gate edge tunnels into the cap
xcpn CAPP DOWN FP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short for the highest v_t; one device, because the inner nodes of an off stack rest at no defined voltage, and its gate sits 0.1 v or more below both ends
* guard, holds the far node at the cap voltage while idle
xgps FP GUARD KP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, the far node sits near vss
xgpt GTP PBIAS VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na, absorbs the idle leakage into the far node
* the pmos on the cap idles with its gate one v_sg above the cap, not at vdd, which
* halves the gate-drain tunnelling into the cap at 105 C
xgpn GATEP UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgpp GATEP UP GTP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgp1 GDP CAPP GTP VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow, its gate tunnels into the cap
xgp2 KP KP GTP VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgp3 GDP GDP VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, holds the offset to a few mV at 105 C
xgp4 KP GDP VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgpc KP VSS cap_cmim w=26u l=26u ; 1 pF puts the follower's pole below its mirror pole

* capn output
xosn SOURCEN PBIAS VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na up, steered into the far node or dumped
xosn1 FN DOWNB SOURCEN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xosn2 VSS DOWN SOURCEN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xokn SINKN NBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na down, the same way
xokn1 FN UP SINKN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xokn2 VDD UPB SINKN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* devices on capn, the pmos in a well of its own on the far node
xcnp CAPN GATEN FN FN sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its gate edge tunnels into the cap
xcnn CAPN UP FN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short for the highest v_t; one device, because the inner nodes of an off stack rest at no defined voltage, and its gate sits 0.1 v or more below both ends
* guard, holds the far node at the cap voltage while idle
xgns FN GUARD KN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, the far node sits near vss
xgnt GTN PBIAS VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 na, absorbs the idle leakage into the far node
* the pmos on the cap idles with its gate one v_sg above the cap, not at vdd, which
* halves the gate-drain tunnelling into the cap at 105 C
xgnn GATEN DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgnp GATEN DOWN GTN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn1 GDN CAPN GTN VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow, its gate tunnels into the cap
xgn2 KN KN GTN VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgn3 GDN GDN VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, holds the offset to a few mV at 105 C
xgn4 KN GDN VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgnc KN VSS cap_cmim w=26u l=26u ; 1 pF puts the follower's pole below its mirror pole

* edge rate
* every control net carries 0.1 pf and every steered source 0.02 pf, so that an edge takes tens of
* ns; with only gates and wire on them the edges of cell 7 and of the trip collapsed the time step
* of the strip's transients
xeub UB VSS cap_cmim w=8u l=8u
xelb LB VSS cap_cmim w=8u l=8u
xeud UD VSS cap_cmim w=8u l=8u
xeld LD VSS cap_cmim w=8u l=8u
xetp TP VSS cap_cmim w=8u l=8u
xetm TM VSS cap_cmim w=8u l=8u
xeenb ENB VSS cap_cmim w=8u l=8u
xeup UP VSS cap_cmim w=8u l=8u
xedown DOWN VSS cap_cmim w=8u l=8u
xeupb UPB VSS cap_cmim w=8u l=8u
xedownb DOWNB VSS cap_cmim w=8u l=8u
xeguard GUARD VSS cap_cmim w=8u l=8u
xegatep GATEP VSS cap_cmim w=8u l=8u
xegaten GATEN VSS cap_cmim w=8u l=8u
xehup HUP VSS cap_cmim w=3.65u l=3.65u
xehdn HDN VSS cap_cmim w=3.65u l=3.65u
xelup LUP VSS cap_cmim w=3.65u l=3.65u
xeldn LDN VSS cap_cmim w=3.65u l=3.65u
xesourcep SOURCEP VSS cap_cmim w=3.65u l=3.65u
xesinkp SINKP VSS cap_cmim w=3.65u l=3.65u
xesourcen SOURCEN VSS cap_cmim w=3.65u l=3.65u
xesinkn SINKN VSS cap_cmim w=3.65u l=3.65u

* wire
cwu U VSS 10f
cwl L VSS 10f
cwub UB VSS 10f
cwlb LB VSS 10f
cwud UD VSS 10f
cwld LD VSS 10f
cwtp TP VSS 10f
cwtm TM VSS 10f
cwenb ENB VSS 10f
cwup UP VSS 10f
cwdown DOWN VSS 10f
cwupb UPB VSS 10f
cwdownb DOWNB VSS 10f
cwguard GUARD VSS 10f
cwap AP VSS 5f
cwan AN VSS 5f
cwsp SP VSS 5f
cwsn SN VSS 5f
cwvh VH VSS 10f
cwvl VL VSS 10f
cwths THS VSS 5f
cwtls TLS VSS 5f
cwthb THB VSS 5f
cwtlb TLB VSS 5f
cwfp FP VSS 5f
cwfn FN VSS 5f
cwkp KP VSS 5f
cwkn KN VSS 5f
cwarmb ARMB VSS 5f
.ends
