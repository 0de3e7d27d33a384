caylog rssi staircase, 160 kHz, mode 0
.include spice/caylog.spice
.include tests/cases/rssi_m0_amplitude.inc

vdd vdd 0 {vdd}
vmode mode 0 0

* stepped tone, peak differential amplitude on node amplitude
vcm cm 0 0.75
bsp sp cm v = 0.5 * v(amplitude) * sin(2 * pi * 160e3 * time)
bsn sn cm v = -0.5 * v(amplitude) * sin(2 * pi * 160e3 * time)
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
tran 20n 660u 0 200n
let rssi = v(rssi)
set wr_singlescale
set wr_vecnames
wrdata rssi_m0.txt rssi
.endc
.end
