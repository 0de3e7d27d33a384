caylog integrator error current on the cap pair at full correction
* the integrator with its inputs balanced by a real cell, the correction gates of a
* differencing stage as its load, and CAPP held in turn at 0.5 V and 0.1 V, the design common
* mode (0.3 V) + and - 0.2 V, which is the largest correction. CAPN stays free, so the common-mode
* loop trims until CAPN's own net current is zero and the hold source carries the difference of the
* two caps' error currents.

.param md=0
vdd VDD 0 {vdd}
vmode MODE 0 {vdd*md}
xmodeinv MODEB MODE VDD 0 sg13g2_inv_1
xbias VDD 0 VBN VBF VREF bias

* a cell with its inputs at its own output common mode drives the integrator balanced
xcell VDD 0 MID MID C7P C7N VBN MODE MODEB gaincell
rmidp C7P MID 1meg
rmidn C7N MID 1meg

xint VDD 0 C7P C7N CORP CORN VREF VBN VBF MODE MODEB integrator
vcm CM 0 0.75
xgates VDD 0 CM CM CORP CORN LOADP LOADN VBN MODE MODEB diffstage

* cap hold, open at first
rhold xint.capp HOLD 1e12
vhold HOLD 0 dc 0.3

.control
foreach mode 0 1
  alterparam md=$mode
  reset
  alter rhold = 1e12
  alter vhold dc = 0.3
  op
  let common = (v(xint.capp) + v(xint.capn)) / 2
  echo "mode $mode free caps at $&common V"
  * capp above (1), then below (2) the common mode
  foreach side 1 2
    if $side = 1
      let target = 0.5
    else
      let target = 0.1
    end
    alter vhold dc = $&target
    alter rhold = 1
    op
    let capp = v(xint.capp)
    let capn = v(xint.capn)
    let error_pa = -i(vhold) * 1e12
    let half_pa = error_pa / 2
    echo "mode $mode side $side: capp $&capp V capn $&capn V hold current $&error_pa pA, (ip - in)/2 = $&half_pa pA"
    echo "error_m{$mode}_s{$side}_pa = $&half_pa"
    echo "capn_m{$mode}_s{$side} = $&capn"
    alter rhold = 1e12
  end
end
.endc
.end
