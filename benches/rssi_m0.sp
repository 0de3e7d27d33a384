caylog rssi staircase, 160 kHz, mode 0
.include spice/caylog.spice
.include tests/cases/rssi_m0_amplitude.inc

vdd vdd 0 {vdd}
vmode mode 0 0

* stepped tone, peak differential amplitude on node amplitude
vcm cm 0 0.75
vcarrier carrier 0 sin(0 1 160k)
bsp sp cm v = 0.5 * v(amplitude) * v(carrier)
bsn sn cm v = -0.5 * v(amplitude) * v(carrier)
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* first-order gear, because second order stalled with "timestep too small" at inp near
* random zero crossings of the input. The operating point stalled at slow with gmin steps of
* three (doc/failures.rst), and steps of two reach it at every corner. On the extracted core
* a 200 ns step limit stalled at slow_cold in the same way, so the step is held to 100 ns.
.options maxord=1 gminfactor=2
.control
save v(rssi) v(out) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)

tran 20n 343u 0 100n
* a transient fallback leaves the loop or the bias unsettled at the first point
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "err_db = 99"
end
let rssi = v(rssi)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata rssi_m0.txt rssi out
.endc
.end
