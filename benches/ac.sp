caylog small-signal gain and offset-loop corner
.include spice/caylog.spice

.param md=1
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

* 1k differential source at 0.75 V common mode
vcm cm 0 0.75
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* caps at their common-mode target, because at slow in mode 0 the gmin steps stalled on the
* extracted core without it
.nodeset v(xdut.xint.capp)=0.3 v(xdut.xint.capn)=0.3

.control
save v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn) v(inp) v(inn)
foreach mode 0 1
  alterparam md=$mode
  reset
  op
  * a transient fallback leaves the loop or the bias unsettled
  set opbad = 0
  if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
    set opbad = 1
    echo "error: mode $mode operating point not settled"
  end
  ac dec 40 100 200meg
  let gain = db((v(xdut.c7p) - v(xdut.c7n)) / (v(inp) - v(inn)))
  * gain curves for the datasheet
  set wr_singlescale
  set wr_vecnames
  if $mode = 0
    wrdata ac_m0.txt gain
  else
    wrdata ac_m1.txt gain
  end
  if $mode = 0
    meas ac gain_m0_db find gain at=200k
    meas ac peak_m0_db max gain
    let corner = peak_m0_db - 3
    meas ac fhp when gain=corner rise=1
    let fhp_m0_khz = fhp / 1e3
    print fhp_m0_khz
    if $opbad > 0
      echo "gain_m0_db = 0"
    end
  else
    meas ac gain_m1_db find gain at=2meg
    if $opbad > 0
      echo "gain_m1_db = 0"
    end
  end
end
.endc
.end
