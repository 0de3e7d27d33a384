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

.control
save i(vdd) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)
op
* a transient fallback leaves the loop or the bias unsettled
if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
  echo "error: operating point not settled"
  echo "idd_m1_ma = 99"
end
tran 10n 5u
* the transient starts from an operating point of its own, so that point is checked too
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "idd_m1_ma = 99"
end
meas tran idd1 avg i(vdd) from=1u to=5u
let idd_m1_ma = -idd1 * 1e3
print idd_m1_ma
alterparam md=0
reset
op
* a transient fallback leaves the loop or the bias unsettled
if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
  echo "error: operating point not settled"
  echo "idd_m0_ma = 99"
end
tran 10n 5u
if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9 | v(xdut.corp)[0] + v(xdut.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "idd_m0_ma = 99"
end
meas tran idd0 avg i(vdd) from=1u to=5u
let idd_m0_ma = -idd0 * 1e3
print idd_m0_ma
.endc
.end
