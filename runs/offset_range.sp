caylog largest input offset that the loop cancels, both modes
.include spice/caylog.spice

.param md=1
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

* differential offset split about the 0.75 V common mode
vcm cm 0 0.75
voffset offset 0 dc 0
esp sp cm offset 0 0.5
esn sn cm offset 0 -0.5
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.control
save v(offset) v(xdut.c7p) v(xdut.c7n) v(xdut.corp) v(xdut.corn)
foreach mode 0 1
  alterparam md=$mode
  reset
  * the loop holds cell 7 balanced until the correction runs out
  dc voffset 0 50m 0.25m
  let balance = abs(v(xdut.c7p) - v(xdut.c7n))
  let correction = v(xdut.corp) - v(xdut.corn)
  meas dc positive find v(offset) when balance=0.02 cross=1
  meas dc positive_swing find correction when balance=0.02 cross=1
  dc voffset 0 -50m -0.25m
  let balance = abs(v(xdut.c7p) - v(xdut.c7n))
  let correction = v(xdut.corp) - v(xdut.corn)
  meas dc negative find v(offset) when balance=0.02 cross=1
  meas dc negative_swing find correction when balance=0.02 cross=1
  let positive_mv = positive * 1e3
  let negative_mv = negative * 1e3
  echo "mode $mode cancels $&negative_mv mV to $&positive_mv mV, correction $&negative_swing V to $&positive_swing V"
end
.endc
.end
