caylog model: four-level rssi staircase at 500 kHz, mode 1, as the rssi_m1 bench drives it
.include header.spice
.include netlist.spice
.include caylog.spice
.include amplitude.inc

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

vcm cm 0 0.75
vcarrier carrier 0 sin(0 1 500k)
bsp sp cm v = 0.5 * v(amplitude) * v(carrier)
bsn sn cm v = -0.5 * v(amplitude) * v(carrier)
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* first-order gear and klu, as in the rssi_m1 bench
.options maxord=1 klu
.control
save v(rssi) v(out) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)
tran 2n {stop} 0 10n
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: mode 1 operating point not settled at the transient's first point"
end
let c7 = v(xdut.c7p) - v(xdut.c7n)
let rssiv = v(rssi)
let outv = v(out)
set wr_singlescale
set wr_vecnames
wrdata staircase.txt c7 rssiv outv
.endc
.end
