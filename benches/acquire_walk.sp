caylog acquisition after a walked correction, 1 mV tone at 80 kHz, mode 0
.include spice/caylog.spice

* the state that a long strong tone leaves (DR-14): the correction walked by 18.8 mV at the
* input, 0.188 V on each cap at k = 1/20 (4 pA of error current), set by .ic on the caps about a
* 0.3 V common mode. The .ic holds the caps only through the operating point.
.param walk=0.188 capcm=0.3
.ic v(xdut.xint.capp)={capcm-walk} v(xdut.xint.capn)={capcm+walk}
vdd vdd 0 {vdd}
vmode mode 0 0

vcm cm 0 0.75
vsp sp cm sin(0 0.5m 80k)
vsn sn cm sin(0 -0.5m 80k)
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* first-order gear, as in the tone and duty benches
* klu, because sparse 1.3 spent most of a run factoring the matrix with the extracted core
.options maxord=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(mode) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)
tran 0.1u 2.1m 0 0.25u
* the walked correction must pin cell 7 at the start, with the bias settled
let walk = v(xdut.corp)[0] - v(xdut.corn)[0]
echo "correction held at the gates $&walk V"
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) < 0.1 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient does not start from the walked state"
  echo "acquire_walk_ms = 99"
end
let out = v(out)
let supply = v(vdd)
let mode = v(mode)
wrdata acquire_walk.txt out supply mode
.endc
.end
