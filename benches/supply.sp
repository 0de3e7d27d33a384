caylog idle supply current, both modes
.include spice/caylog.spice

.param md=1
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

vcm cm 0 0.75
rsp cm inp 500
rsn cm inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.options method=gear reltol=1e-4
.control
save i(vdd)
op
tran 10n 5u
meas tran idd1 avg i(vdd) from=1u to=5u
let idd_m1_ma = -idd1 * 1e3
print idd_m1_ma
alterparam md=0
reset
op
tran 10n 5u
meas tran idd0 avg i(vdd) from=1u to=5u
let idd_m0_ma = -idd0 * 1e3
print idd_m0_ma
.endc
.end
