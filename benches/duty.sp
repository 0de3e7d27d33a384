caylog duty cycle, 1 mV tone at 80 kHz, mode 0
.include spice/caylog.spice

vdd vdd 0 {vdd}
vmode mode 0 0

* 0.3 mV of offset from 62.5 us moves the duty, so the post script sees the integrator current's slope
vcm cm 0 0.75
voffp cmp cm pwl(0 0 62.5u 0 63.5u 0.15m)
voffn cmn cm pwl(0 0 62.5u 0 63.5u -0.15m)
vsp sp cmp sin(0 0.5m 80k)
vsn sn cmn sin(0 -0.5m 80k)
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* first-order gear, because second order stalled with "timestep too small" at inp near
* random zero crossings of the input
* klu, because sparse 1.3 spent most of a run factoring the matrix with the extracted core
.options maxord=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn) v(xdut.xint.capp) v(xdut.xint.capn)


tran 50n 125u 0 100n
* a transient fallback leaves the loop or the bias unsettled at the first point
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "duty_pct = 0"
end
let out = v(out)
let c7 = v(xdut.c7p) - v(xdut.c7n)
* every current into the caps, the fast path's too, shows in their voltages
let capdiff = v(xdut.xint.capp) - v(xdut.xint.capn)
wrdata duty.txt out c7 capdiff
.endc
.end
