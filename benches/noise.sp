caylog input-referred noise, mode 1
.include spice/caylog.spice

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

* one floating source so that .noise refers to the differential input
* source resistors are noiseless, so only the strip's own noise is counted
vcm cm 0 0.75
vsig sp cm dc 0 ac 1
rsp sp inp 500 noisy=0
rsn cm inn 500 noisy=0

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

.control
op
set opbad = 0
if abs(v(xdut.c7p) - v(xdut.c7n)) > 0.05 | v(xdut.vref) < 0.6 | v(xdut.vref) > 0.9 | v(xdut.corp) + v(xdut.corn) < 1.1
  set opbad = 1
  echo "error: operating point not settled"
end
noise v(xdut.c7p, xdut.c7n) vsig lin 2 1meg 1.01meg
* the spectrum plot is the one before the integrated-noise plot
setplot previous
let vn_m1_nv = inoise_spectrum[0] * 1e9
if $opbad > 0
  echo "vn_m1_nv = 1000"
end
print vn_m1_nv
.endc
.end
