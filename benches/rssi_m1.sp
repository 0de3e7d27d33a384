caylog rssi staircase, 5 MHz, mode 1
.include spice/caylog.spice
.include tests/cases/rssi_m1_amplitude.inc

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

* stepped tone, peak differential amplitude on node amplitude
vcm cm 0 0.75
vcarrier carrier 0 sin(0 1 5meg)
bsp sp cm v = 0.5 * v(amplitude) * v(carrier)
bsn sn cm v = -0.5 * v(amplitude) * v(carrier)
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
save v(rssi) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)

tran 2n 38u 0 10n
* a transient fallback leaves the loop or the bias unsettled at the first point
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "err_db = 99"
end
let rssi = v(rssi)
set wr_singlescale
set wr_vecnames
wrdata rssi_m1.txt rssi
.endc
.end
