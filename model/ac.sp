caylog model: gains, poles and loop corner of the strip in both modes, and a four-level rssi staircase at 1 MHz
.include header.spice
.include netlist.spice
.include caylog.spice
.include amplitude.inc

.param md=0
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

* stepped 1 MHz tone for the transient, small-signal drive for ac, from 1k differential
vcm cm 0 0.75
vcarrier carrier 0 sin(0 1 1meg)
bsp sp cm v = 0.5 * v(amplitude) * v(carrier)
bsn sn cm v = -0.5 * v(amplitude) * v(carrier)
vap sp spa dc 0 ac 0.5
van sn sna dc 0 ac -0.5
rsp spa inp 500
rsn sna inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* caps at their common-mode target, as in the ac bench
.nodeset v(xdut.xint.capp)=0.3 v(xdut.xint.capn)=0.3

.options maxord=1
.control
set wr_singlescale
set wr_vecnames
set opbad = 0
foreach mode 0 1
  alterparam md=$mode
  reset
  save v(inp) v(inn) v(xdut.d1p) v(xdut.d1n) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn) v(xdut.rsum) v(rssi) v(out)
  op
  if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
    set opbad = 1
    echo "error: mode $mode operating point not settled"
  end
  let c7cm = 0.5 * (v(xdut.c7p) + v(xdut.c7n))
  let d1cm = 0.5 * (v(xdut.d1p) + v(xdut.d1n))
  let rsum = v(xdut.rsum)
  echo "point $mode c7cm $&c7cm d1cm $&d1cm rsum $&rsum"
  ac dec 40 100 3g
  let whole = mag((v(xdut.c7p) - v(xdut.c7n)) / (v(inp) - v(inn)))
  let front = mag((v(xdut.d1p) - v(xdut.d1n)) / (v(inp) - v(inn)))
  if $mode = 0
    wrdata ac_m0.txt whole front
  else
    wrdata ac_m1.txt whole front
    tran 2n {stop} 0 10n
    if abs(v(xdut.c7p)[0] - v(xdut.c7n)[0]) > 0.05 | v(xdut.vref)[0] < 0.6 | v(xdut.vref)[0] > 0.9
      set opbad = 1
      echo "error: transient starts from an unsettled operating point"
    end
    let vin = v(inp) - v(inn)
    let c7 = v(xdut.c7p) - v(xdut.c7n)
    let rssiv = v(rssi)
    let outv = v(out)
    wrdata staircase.txt vin c7 rssiv outv
  end
end
if $opbad > 0
  echo "error: an operating point was not settled"
  quit 1
end
.endc
.end
