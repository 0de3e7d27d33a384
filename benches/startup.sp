caylog bias start-up from supply ramps of 1 us and 1 ms
.include spice/caylog.spice

.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})

vcm cm 0 0.75
rsp cm inp 500
rsn cm inn 500

* mode 1 follows the supply, so every tail unit is on
xdut vdd 0 inp inn vdd out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.control
foreach ramp 1u 1m
  alterparam ramp=$ramp
  reset
  save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] @n.xdut.xdiff.xts0.nsg13_lv_nmos[ids]
  if $ramp = 1u
    tran 20n 101u 0 0.2u
    let ramp_end = 1u
  else
    tran 0.2u 1.1m 0 1u
    let ramp_end = 1m
  end
  let n = length(time)
  let core = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
  let tail = @n.xdut.xdiff.xts0.nsg13_lv_nmos[ids]
  let core_end = mean(core[n-10,n-1])
  let tail_end = mean(tail[n-10,n-1])
  * last time either current lies outside 2 % of its final value
  let outside = (abs(core / core_end - 1) gt 0.02) + (abs(tail / tail_end - 1) gt 0.02)
  let settle = (vecmax(time * (outside gt 0)) - ramp_end) * 1e6
  if settle < 0
    let settle = 0
  end
  echo "ramp $ramp core $&core_end A tail $&tail_end A settle $&settle us"
end
let settle_us = tran1.settle
if tran2.settle > settle_us
  let settle_us = tran2.settle
end
echo "settle_us = $&settle_us"
.endc
.end
