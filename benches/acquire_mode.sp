caylog acquisition after a MODE edge, 1 mV tone at 80 kHz with 15 mV of offset
.include spice/caylog.spice

* the row runs this deck at edge_from=0 (mode 0 to mode 1) and edge_from=1 (mode 1 to mode 0);
* the edge comes 50 us into the tone, through the 50 ns of a logic edge
.param edge_from=0
vdd vdd 0 {vdd}
vmode mode 0 pwl(0 {vdd*edge_from} 50u {vdd*edge_from} 50.05u {vdd*(1-edge_from)})

* the tone bench's 15 mV differential offset, 1 mV peak tone
vcm cm 0 0.75
vsp sp cm sin(7.5m 0.5m 80k)
vsn sn cm sin(-7.5m -0.5m 80k)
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
op
* a transient fallback leaves the loop or the bias unsettled
if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
  echo "error: operating point not settled"
  echo "acquire_mode_ms = 99"
end
* 1.2 ms of record reads a settling time of up to 1.1 ms, and keeps a mode 1 run near 6 minutes
tran 0.1u 1.2m 0 0.25u
* the transient starts from an operating point of its own, so that point is checked too
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "acquire_mode_ms = 99"
end
let out = v(out)
let supply = v(vdd)
let mode = v(mode)
wrdata acquire_mode.txt out supply mode
.endc
.end
