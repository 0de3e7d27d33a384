caylog model: gains, poles and loop corner of the strip in both modes, as the ac bench drives it
.include header.spice
.include netlist.spice
.include caylog.spice

.param md=0
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

vcm cm 0 0.75
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* caps at their common-mode target, as in the ac bench
.nodeset v(xdut.xint.capp)=0.3 v(xdut.xint.capn)=0.3

.control
set wr_singlescale
set wr_vecnames
set opbad = 0
foreach mode 0 1
  alterparam md=$mode
  reset
  save v(inp) v(inn) v(xdut.d1p) v(xdut.d1n) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn) v(xdut.rsum)
  op
  if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
    set opbad = 1
    echo "error: mode $mode operating point not settled"
  end
  let c7cm = 0.5 * (v(xdut.c7p) + v(xdut.c7n))
  let d1cm = 0.5 * (v(xdut.d1p) + v(xdut.d1n))
  let rsum = v(xdut.rsum)
  echo "point $mode c7cm $&c7cm d1cm $&d1cm rsum $&rsum"
  ac dec 20 100 3g
  let whole = mag((v(xdut.c7p) - v(xdut.c7n)) / (v(inp) - v(inn)))
  let front = mag((v(xdut.d1p) - v(xdut.d1n)) / (v(inp) - v(inn)))
  if $mode = 0
    wrdata ac_m0.txt whole front
  else
    wrdata ac_m1.txt whole front
  end
end
.endc
.end
