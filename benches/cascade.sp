caylog seven-cell cascade bandwidth in place, mode 1
.include spice/caylog.spice
* the strip around the core, for signoff/core.toml, where only the core is a listed cell
.include spice/bias.spice
.include spice/diffstage.spice
.include spice/rectifier.spice
.include spice/integrator.spice
.include spice/outstage.spice
.include spice/rssibuf.spice
.include spice/comparator.spice

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

vcm cm 0 0.75
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.control
save v(xdut.d1p) v(xdut.d1n) v(xdut.c7p) v(xdut.c7n) v(xdut.vref) v(xdut.corp) v(xdut.corn)
op
set opbad = 0
if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
  set opbad = 1
  echo "error: operating point not settled"
end
ac dec 40 100k 1g
* cascade alone: cell 7 output over cell 1 input
let cascade = db((v(xdut.c7p) - v(xdut.c7n)) / (v(xdut.d1p) - v(xdut.d1n)))
meas ac flat find cascade at=1meg
let corner = flat - 3
meas ac bw when cascade=corner fall=1
let bw_m1_mhz = bw / 1e6
if $opbad > 0
  echo "bw_m1_mhz = 0"
end
print flat bw_m1_mhz
.endc
.end
