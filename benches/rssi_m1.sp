caylog rssi staircase, 5 MHz, mode 1
.include spice/caylog.spice
.include tests/cases/rssi_m1_amplitude.inc

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

* stepped tone, peak differential amplitude on node amplitude
vcm cm 0 0.75
bsp sp cm v = 0.5 * v(amplitude) * sin(2 * pi * 5e6 * time)
bsn sn cm v = -0.5 * v(amplitude) * sin(2 * pi * 5e6 * time)
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.options method=gear reltol=1e-4
.control
save v(rssi)
op
tran 2n 81u 0 10n
let rssi = v(rssi)
set wr_singlescale
set wr_vecnames
wrdata rssi_m1.txt rssi
.endc
.end
