caylog acquisition from power-up, 1 mV tone at 80 kHz with 2 mV of offset, mode 0
.include spice/caylog.spice

* supply from zero in 1 us, so every node and both caps start discharged
vdd vdd 0 pwl(0 0 1u {vdd})
vmode mode 0 0

* 2 mV differential offset, 1 mV peak tone
vcm cm 0 0.75
vsp sp cm sin(1m 0.5m 80k)
vsn sn cm sin(-1m -0.5m 80k)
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
save v(out) v(vdd) v(mode) v(xdut.xint.capp) v(xdut.xint.capn)
tran 0.1u 2.4m 0 0.25u
* the transient's own operating point, at zero supply, must leave the strip discharged
if v(vdd)[0] > 1m | abs(v(xdut.xint.capp)[0]) > 1m | abs(v(xdut.xint.capn)[0]) > 1m
  echo "error: transient does not start from a discharged strip"
  echo "acquire_power_ms = 99"
end
let out = v(out)
let supply = v(vdd)
let mode = v(mode)
wrdata acquire_power.txt out supply mode
.endc
.end
