caylog 1 mV tone with 15 mV input offset, both modes
.include spice/caylog.spice

.param md=0 ftone=100e3
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

* offset of 15 mV differential, 1 mV peak tone
vcm cm 0 0.75
vsp sp cm sin(7.5m 0.5m {ftone})
vsn sn cm sin(-7.5m -0.5m {ftone})
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* first-order gear, because second order stalled with "timestep too small" at inp near
* random zero crossings of the input. The operating point stalled at slow_cold in mode 1 with
* gmin steps of three (doc/failures.rst), and steps of four reach it at every corner.
* trtol of 3 in place of 7 takes shorter steps at the cascade's edges, where the default stalled
* at slow_cold with "timestep too small" (doc/failures.rst, "Substrate ties of the drawn core").
.options maxord=1 gminfactor=4 trtol=3
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.cout) v(xdut.vref) v(xdut.corp) v(xdut.corn) v(xdut.c7p) v(xdut.c7n)

tran 20n 200u 0 100n
* a transient fallback leaves the loop or the bias unsettled at the first point
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "freq_err_pct = 100"
end
meas tran cout_low_m0_v min v(xdut.cout) from=50u
meas tran cout_high_m0_v max v(xdut.cout) from=50u
meas tran out_low_m0_v min v(out) from=50u
meas tran out_high_m0_v max v(out) from=50u
let out = v(out)
wrdata tone_m0.txt out

alterparam md=1
alterparam ftone=5e6
reset
tran 0.5n 4u 0 2n
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "freq_err_pct = 100"
end
meas tran cout_low_m1_v min v(xdut.cout) from=1u
meas tran cout_high_m1_v max v(xdut.cout) from=1u
meas tran out_low_m1_v min v(out) from=1u
meas tran out_high_m1_v max v(out) from=1u
let out = v(out)
wrdata tone_m1.txt out
.endc
.end
