caylog model: dc laws of a cell, the differencing stage and a rectifier, and the rssi load, one mode
.include header.spice
.include netlist.spice
.include params.inc

vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}
xinv modeb mode vdd 0 sg13g2_inv_1
xbias vdd 0 vbn vbf vref bias

* one differential sweep drives the cell, the differencing stage and the two rectifiers
vdiff diff 0 0
bcp lcp 0 v = {cellcm} + 0.5 * v(diff)
bcn lcn 0 v = {cellcm} - 0.5 * v(diff)
bip lip 0 v = 0.75 + 0.5 * v(diff)
bin lin 0 v = 0.75 - 0.5 * v(diff)

* a cell loaded by the next cell
xcell vdd 0 lcp lcn cp cn vbn mode modeb gaincell
xnext vdd 0 cp cn np nn vbn mode modeb gaincell

* the differencing stage with its correction gates at vref, loaded by cell 1
xfront vdd 0 lip lin vref vref dp dn vbn mode modeb diffstage
xfirst vdd 0 dp dn fp fn vbn mode modeb gaincell

* rectifier law at the input and at the cells' common mode, outputs held at the rssi node's
* level with no signal, and a third at the cells' common mode with its output near full scale
* r1 reads the differencing stage, whose common mode sits 26 to 103 mV below the cells' over
* the corners and modes, and is given the cells' law
xlawin vdd 0 lip lin sumin vbf mode modeb rectifier
xlawcell vdd 0 lcp lcn sumcell vbf mode modeb rectifier
xlawhigh vdd 0 lcp lcn sumhigh vbf mode modeb rectifier
vsumin sumin 0 {rsum}
vsumcell sumcell 0 {rsum}
vsumhigh sumhigh 0 {rsumhigh}

* rssi load with ten idle rectifiers on it, two at the input common mode and eight at the cells'
vqin qin 0 0.75
vqcell qcell 0 {cellcm}
xra vdd 0 qin qin fsum vbf mode modeb rectifier
xr0 vdd 0 qin qin fsum vbf mode modeb rectifier
xr1 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr2 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr3 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr4 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr5 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr6 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr7 vdd 0 qcell qcell fsum vbf mode modeb rectifier
xr8 vdd 0 qcell qcell fsum vbf mode modeb rectifier
cwsum fsum 0 80f
vextra extra 0 dc 0 ac 1
bextra 0 fsum i = {span} * v(extra)
xrssi vdd 0 fsum frssi vbn mode modeb rssibuf
cfrssi frssi 0 2p

.control
set wr_singlescale
set wr_vecnames
op
dc vdiff -0.6 0.6 5m
let cell = v(cp) - v(cn)
let front = v(dp) - v(dn)
let lawin = i(vsumin)
let lawcell = i(vsumcell)
let lawhigh = i(vsumhigh)
wrdata laws.txt cell front lawin lawcell lawhigh
dc vextra 0 1 5m
let rssi = v(frssi)
let sum = v(fsum)
wrdata rssi_dc.txt rssi sum
ac dec 20 1k 100meg
let rssi = mag(v(frssi))
wrdata rssi_ac.txt rssi
.endc
.end
