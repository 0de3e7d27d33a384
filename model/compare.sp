caylog model: delay of the comparator and the output inverter, one mode
.include header.spice
.include netlist.spice
.include params.inc

vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}
xinv modeb mode vdd 0 sg13g2_inv_1
xbias vdd 0 vbn vbf vref bias

* comparator and output inverter, driven with cell 7's swing and edge through 500 ohm a side
vkcm kcm 0 {cellcm}
vtone tone 0 pulse({-swing} {swing} {0.25 / tone} {edge} {edge} {0.5 / tone - edge} {1 / tone})
bkp kp 0 v = v(kcm) + 0.5 * v(tone)
bkn kn 0 v = v(kcm) - 0.5 * v(tone)
rkp kp kip 500
rkn kn kin 500
xcomp vdd 0 kip kin cout vbn mode modeb comparator
xoutinv out cout vdd 0 sg13g2_inv_1
xoutload outb out vdd 0 sg13g2_inv_1
cload out 0 10f

.control
set wr_singlescale
set wr_vecnames
op
* three tone periods
if v(mode) > 0.5
  tran 0.1n 0.6u
else
  tran 2n 18.75u
end
let out = v(out)
wrdata compare.txt out
.endc
.end
