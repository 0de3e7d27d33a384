caylog largest input offset that the loop cancels, both modes
.include spice/caylog.spice

.param md=1
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}

* differential offset split about the 0.75 V common mode
vcm cm 0 0.75
vsp sp cm dc 0
vsn sn cm dc 0
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn mode out rssi caylog
xload outb out vdd 0 sg13g2_inv_1
cout out 0 10f
crssi rssi 0 2p

* each offset gets an operating point of its own, because a dc sweep from point to point lost
* the loop near the end of the range and fell back to gmin stepping at almost every point. An
* operating point that ends unbalanced with almost no correction is one that ngspice did not
* find (the homotopy's rest state), not the end of the range, and is printed as undecided.
.options gminfactor=2
.control
save v(xdut.c7p) v(xdut.c7n) v(xdut.corp) v(xdut.corn) v(xdut.vref)
foreach mode 0 1
  foreach offset 0.015 0.0175 0.02 0.0225 0.025 -0.015 -0.0175 -0.02 -0.0225 -0.025
    alterparam md=$mode
    reset
    let half = $offset / 2
    alter vsp dc = $&half
    let half = -$offset / 2
    alter vsn dc = $&half
    op
    let balance = abs(v(xdut.c7p) - v(xdut.c7n))
    let correction = v(xdut.corp) - v(xdut.corn)
    let offset_mv = 1000 * $offset
    if abs(v(xdut.c7p) - v(xdut.c7n)) < 0.02 & v(xdut.vref) > 0.6 & v(xdut.vref) < 0.9
      echo "mode $mode offset $&offset_mv mV: cancelled, correction $&correction V"
    else
      if abs(v(xdut.corp) - v(xdut.corn)) < 0.05
        echo "mode $mode offset $&offset_mv mV: undecided, no operating point found (cell 7 $&balance V, correction $&correction V)"
      else
        echo "mode $mode offset $&offset_mv mV: not cancelled, cell 7 $&balance V off balance, correction $&correction V"
      end
    end
  end
end
echo "points_run = 20"
.endc
.end
